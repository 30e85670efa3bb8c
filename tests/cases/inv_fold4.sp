* ==============================================================================
* inv_fold4.sp   inverter folded into five P and four N fingers
* ==============================================================================

.subckt inv_fold4 A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=6.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=3.4 L=0.15
.ends
