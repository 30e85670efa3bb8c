* ==============================================================================
* and2.sp   two-input AND, a NAND2 and its output inverter
* ==============================================================================

.subckt and2 A B VGND VNB VPB VPWR X
XP1 n A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP2 n B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 n B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 X n VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
