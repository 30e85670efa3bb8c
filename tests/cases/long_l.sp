* ==============================================================================
* long_l.sp   inverter drawn at L = 1.0 um on both devices
* ==============================================================================

.subckt long_l A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0
.ends
