* ==============================================================================
* keeper_l07.sp   three-input NAND with a keeper-length middle gate
* ==============================================================================

* The series N stack fixes B between A and C, so its 0.7 um gate stands
* between two short gates.
.subckt keeper_l07 A B C VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.7
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.7
XN3 Y C n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
