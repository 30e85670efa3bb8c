* ==============================================================================
* aoi222.sp   and-or-invert of three AND pairs
* ==============================================================================

.subckt aoi222 A1 A2 B1 B2 C1 C2 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP3 p2 B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP4 p2 B2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP5 Y C1 p2 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP6 Y C2 p2 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 n2 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 Y B2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 n3 C1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 Y C2 n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
