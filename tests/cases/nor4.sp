* ==============================================================================
* nor4.sp   four-input NOR with a four-deep P stack
* ==============================================================================

.subckt nor4 A B C D VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP3 p3 C p2 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP4 Y D p3 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
