* ==============================================================================
* nand2.sp   two-input NAND
* ==============================================================================

.subckt nand2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
