* ==============================================================================
* inv_wide.sp   inverter with 20 um devices on both sides
* ==============================================================================

.subckt inv_wide A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=20 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15
.ends
