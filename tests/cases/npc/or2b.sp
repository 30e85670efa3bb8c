* ==============================================================================
* or2b.sp   two-input OR with input B_N inverted inside
* ==============================================================================

.subckt or2b A B_N VGND VNB VPB VPWR X
XP0 b B_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN0 b B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP2 n b p1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 n A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 n b VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 X n VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
