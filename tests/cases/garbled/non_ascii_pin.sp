* ==============================================================================
* non_ascii_pin.sp   a pin name outside ASCII
* ==============================================================================

.subckt pin A VGND VNB VPB VPWR Ÿ
XP1 Ÿ A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Ÿ A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
.ends
