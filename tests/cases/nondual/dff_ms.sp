* ==============================================================================
* dff_ms.sp   master-slave D flip-flop without set or reset
* ==============================================================================

* Q takes D on CLK rising. The master passes D while CLK is low and the
* slave passes the master while CLK is high, each with a clocked-inverter
* feedback. clkn and clkp are the inverted and buffered clock.
.subckt dff_ms CLK D VGND VNB VPB VPWR Q
*.storage m s
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 m clkp D VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN3 m clkn D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4 mn m VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN4 mn m VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP5 f1 mn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP6 m clkn f1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 f2 mn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN6 m clkp f2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP7 s clkn mn VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN7 s clkp mn VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP8 Q s VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN8 Q s VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP9 g1 Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP10 s clkp g1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN9 g2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN10 s clkn g2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
