* ==============================================================================
* nor2.sp   two-input NOR for the order search tests
* ==============================================================================

.subckt nor2 A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
