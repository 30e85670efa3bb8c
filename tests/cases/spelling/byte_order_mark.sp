* ==============================================================================
* byte_order_mark.sp   an inverter saved with a UTF-8 byte order mark
* ==============================================================================

.subckt byte_order_mark A VGND VNB VPB VPWR Y
*.function Y (!A)
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
.ends
