* ==============================================================================
* dlatch_ci.sp   D-latch, transmission-gate input, clocked-inverter feedback
* ==============================================================================

* Q_N is the inverse of D while GATE is high and holds while GATE is low. m is
* the storage node, which the clocked inverter drives from Q_N while GATE is
* low.
.subckt dlatch_ci D GATE VGND VNB VPB VPWR Q_N
*.storage m
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 m gn D VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 m GATE D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 Q_N m VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 Q_N m VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP4 f1 Q_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP5 m GATE f1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN4 f2 Q_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN5 m gn f2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
