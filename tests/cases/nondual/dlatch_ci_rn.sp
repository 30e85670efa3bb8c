* ==============================================================================
* dlatch_ci_rn.sp   D-latch with active-low reset, clocked-inverter feedback
* ==============================================================================

* Q follows D while GATE is high and holds it while GATE is low; RESET_B low
* sets Q low. The reset acts in the NAND that drives Q from m and holds
* while GATE is low; the input gate lets D fight it while GATE is high.
.subckt dlatch_ci_rn D GATE RESET_B VGND VNB VPB VPWR Q
*.storage m
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 m gn D VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 m GATE D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 qn m VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP4 qn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN3 qn m n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XN4 n1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XP5 f1 qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP6 m GATE f1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 f2 qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN6 m gn f2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN7 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
