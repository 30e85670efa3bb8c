* ==============================================================================
* superscript_m.sp   a multiplier written with a superscript two
* ==============================================================================

.subckt bad A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 m=²
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
