* ==============================================================================
* crossed_outputs.sp   two outputs that must cross on one layer
* ==============================================================================

* XN3 joins X and Y into one stage. Its order leaves X at the top left and
* the middle of the N row, with Y at the bottom left and on the right, so li1
* alone cannot join both and the net routed second fails.
.subckt crossed_outputs A B C VGND VNB VPB VPWR X Y
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 X B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y C X VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
