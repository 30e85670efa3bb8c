* ==============================================================================
* aoi22.sp   and-or-invert, Y = !((A1 & A2) | (B1 & B2))
* ==============================================================================

.subckt aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 n2 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 Y B2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
