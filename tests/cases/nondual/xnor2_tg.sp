* ==============================================================================
* xnor2_tg.sp   exclusive NOR of a transmission gate and a clocked inverter
* ==============================================================================

* Y = !(A ^ B). While B is low the clocked inverter drives Y = !A, and
* while B is high the gate passes A; bn is the inverted B.
.subckt xnor2_tg A B VGND VNB VPB VPWR Y
XP1 bn B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 bn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 Y B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y bn n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP4 Y bn A VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN4 Y B A VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
