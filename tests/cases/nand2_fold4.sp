* ==============================================================================
* nand2_fold4.sp   two-input NAND with five-finger N devices
* ==============================================================================

.subckt nand2_fold4 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=3.6 L=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=3.6 L=0.15
.ends
