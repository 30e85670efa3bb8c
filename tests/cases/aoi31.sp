* ==============================================================================
* aoi31.sp   and-or-invert, Y = !((A1 & A2 & A3) | B1)
* ==============================================================================

.subckt aoi31 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 p1 A3 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN2 n2 A2 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN3 Y A3 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
