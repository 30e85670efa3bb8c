* ==============================================================================
* oai21_wide.sp   or-and-invert with every device folded in two
* ==============================================================================

.subckt oai21_wide A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.4 L=0.15
XP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8 W=2.4 L=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.4 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.15
XN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.15
.ends
