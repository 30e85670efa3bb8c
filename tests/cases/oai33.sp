* ==============================================================================
* oai33.sp   or-and-invert of two OR triples
* ==============================================================================

.subckt oai33 A1 A2 A3 B1 B2 B3 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP2 p2 A2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP3 Y A3 p2 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP4 p3 B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP5 p4 B2 p3 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP6 Y B3 p4 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 n1 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 Y B1 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 Y B2 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 Y B3 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
