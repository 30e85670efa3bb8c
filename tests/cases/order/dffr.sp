* ==============================================================================
* dffr.sp   master-slave flip-flop with reset for the order search tests
* ==============================================================================

* The clock inverters, the master latch, the reset NAND with the slave
* latch, and the output inverter make five stages. M with MB and S with Q
* are held in feedback loops.
.subckt dffr CLK D RESET_B VGND VNB VPB VPWR Q
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 M clkp D VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN3 M clkn D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4 f1 MB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP5 M clkn f1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN4 M clkp f2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN5 f2 MB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP6 MB M VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP7 MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN6 MB M n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XN7 n1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XP8 S clkn MB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN8 S clkp MB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP9 g1 Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP10 S clkp g1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN9 S clkn g2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN10 g2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP11 S RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP12 Q S VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN12 Q S VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
