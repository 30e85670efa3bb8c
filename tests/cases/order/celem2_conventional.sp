* ==============================================================================
* celem2_conventional.sp   conventional C-element, one finger a device
* ==============================================================================

.subckt celem2_conventional A B Q VGND VNB VPB VPWR
*.storage qn
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP5 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP6 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP4 qn Q p2 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN5 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN6 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN4 qn Q n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
.ends
