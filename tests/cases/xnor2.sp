* ==============================================================================
* xnor2.sp   exclusive NOR from an OAI22 and two inverters
* ==============================================================================

* Y = !((A | B) & (an | bn)), with an and bn the inverted inputs.
.subckt xnor2 A B VGND VNB VPB VPWR Y
XP1 an A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP2 bn B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 Y B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP5 p2 an VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP6 Y bn p2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 an A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 bn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 Y an n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 Y bn n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
