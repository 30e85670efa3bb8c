* ==============================================================================
* nand2_folded.sp   two-input NAND with XP1 folded into eight fingers
* ==============================================================================

* XP1 at 10 um folds into eight fingers of 1.25 um, seven of which stand
* over no N finger.
.subckt nand2_folded A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=10.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Y A MID VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN2 MID B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
.ends
