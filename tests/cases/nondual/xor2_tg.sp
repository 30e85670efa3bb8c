* ==============================================================================
* xor2_tg.sp   exclusive OR of transmission gates
* ==============================================================================

* Y = A ^ B. The gates pass A while B is low and an while B is high; an and
* bn are the inverted inputs.
.subckt xor2_tg A B VGND VNB VPB VPWR Y
XP1 an A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 an A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XP2 bn B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN2 bn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 Y B A VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN3 Y bn A VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XP4 Y bn an VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN4 Y B an VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
