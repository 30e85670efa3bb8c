* ==============================================================================
* ha.sp   half adder with its ports in the kit's order
* ==============================================================================

* COUT = A & B through a NAND2 and an inverter, SUM = !(COUT | !(A | B)).
.subckt ha A B VGND VNB VPB VPWR COUT SUM
XP1 cn A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP2 cn B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XP3 COUT cn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP5 on B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP6 p2 COUT VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP7 SUM on p2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 cn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 COUT cn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 on A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN5 on B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN6 SUM COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN7 SUM on VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
