* ==============================================================================
* dlatch_c2mos.sp   D-latch of clocked inverters
* ==============================================================================

* Q follows D while GATE is high and holds it while GATE is low. The input
* clocked inverter drives mn while GATE is high and the feedback one while
* it is low.
.subckt dlatch_c2mos D GATE VGND VNB VPB VPWR Q
*.storage mn
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP3 mn gn p1 VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 n1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN3 mn GATE n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4 Q mn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN4 Q mn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP5 p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP6 mn GATE p2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 n2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN6 mn gn n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
