* ==============================================================================
* dlatch_tg_rn.sp   D-latch with active-low reset, transmission-gate feedback
* ==============================================================================

* Q follows D while GATE is high and holds it while GATE is low; RESET_B low
* sets Q low through the NAND that drives qn from m. The feedback gate
* closes the loop from Q back to m while GATE is low.
.subckt dlatch_tg_rn D GATE RESET_B VGND VNB VPB VPWR Q
*.storage m
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 m gn D VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 m GATE D VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 qn m VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP4 qn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN3 qn m n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XN4 n1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
XP5 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN5 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP6 m GATE Q VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN6 m gn Q VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
