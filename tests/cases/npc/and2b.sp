* ==============================================================================
* and2b.sp   two-input AND with input A_N inverted inside
* ==============================================================================

.subckt and2b A_N B VGND VNB VPB VPWR X
XP0 a A_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN0 a A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 n a VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP2 n B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 n1 a VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 n B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 X n VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
