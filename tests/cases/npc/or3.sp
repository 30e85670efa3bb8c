* ==============================================================================
* or3.sp   three-input OR, a NOR3 and its output inverter
* ==============================================================================

.subckt or3 A B C VGND VNB VPB VPWR X
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 n C p2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 n B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN3 n C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4 X n VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN4 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
