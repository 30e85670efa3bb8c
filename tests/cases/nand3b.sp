* ==============================================================================
* nand3b.sp   three-input NAND with input A_N inverted inside
* ==============================================================================

.subckt nand3b A_N B C VGND VNB VPB VPWR Y
XP0 a A_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN0 a A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 Y a VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 a VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y C n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
