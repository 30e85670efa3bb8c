* ==============================================================================
* celem2rn_1.sp   two-input C-element with active-low reset
* ==============================================================================
*
* celem2_1's structure and sizes, with XP5 pulling qn to VPWR beside the P
* stack and XN5 in series with the N stack, so that reset never fights the
* inputs.

.subckt celem2rn_1 A B Q RN VGND VNB VPB VPWR
*.next_state Q RN&((A&B) | (Q&(A|B)))
*.storage qn

* Input stage
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 n1 A n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Reset
XP5 qn RN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 n2 RN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Output inverter
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15

* Keeper
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0
.ends
