* ==============================================================================
* celem2_1.sp   two-input C-element, weak-feedback keeper
* ==============================================================================
*
* Sizes from doc/study/celem2_sizing.rst.

.subckt celem2_1 A B Q VGND VNB VPB VPWR
*.next_state Q (A&B) | (Q&(A|B))
*.storage qn

* Input stage
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Output inverter
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15

* Keeper
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0
.ends
