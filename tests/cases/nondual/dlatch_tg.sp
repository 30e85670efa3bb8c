* ==============================================================================
* dlatch_tg.sp   D-latch, transmission-gate input and feedback
* ==============================================================================

* Q follows D while GATE is high and holds it while GATE is low. The loop
* runs from m through the inverters to Q and qn and back through the second
* gate, which conducts while GATE is low.
.subckt dlatch_tg D GATE VGND VNB VPB VPWR Q
*.storage m
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 m gn D VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 m GATE D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 qn m VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN3 qn m VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN4 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP5 m GATE Q VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 m gn Q VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
