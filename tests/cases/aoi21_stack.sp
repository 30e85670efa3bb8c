* ==============================================================================
* aoi21_stack.sp   and-or-invert with the P stack turned over
* ==============================================================================

* B1 stands next to VPWR and the A pair next to Y, the reverse of
* aoi21, and the series devices are sized for their stacks.
.subckt aoi21_stack A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP3 Y A2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
