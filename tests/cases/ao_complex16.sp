* ==============================================================================
* ao_complex16.sp   sixteen-device and-or-invert with nested OR terms
* ==============================================================================

* Y = !((A1 & (A2 | A3)) | (B1 & B2) | (C1 & (C2 | C3))). The P path
* through A2, A3, B1, C2 and C3 is five devices deep, so every P device
* is one full 1.335 um finger.
.subckt ao_complex16 A1 A2 A3 B1 B2 C1 C2 C3 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 p2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP3 p1 A3 p2 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP4 p3 B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP5 p3 B2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP6 Y C1 p3 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP7 p4 C2 p3 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP8 Y C3 p4 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 Y B1 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 n3 C2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN7 n3 C3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN8 Y C1 n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
