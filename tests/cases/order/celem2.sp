* ==============================================================================
* celem2.sp   weak-feedback C-element for the order search tests
* ==============================================================================

* The keeper XPK and XNK holds X from Q, which the output inverter drives
* from X, so X and Q form a feedback loop.
.subckt celem2 A B VGND VNB VPB VPWR Q
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 X B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 X B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XPK X Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XNK X Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.73
XP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
XN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
.ends
