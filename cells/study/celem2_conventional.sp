* ==============================================================================
* celem2_conventional.sp   two-input C-element, conventional keeper
* ==============================================================================
*
* Sizes from doc/study/celem2_sizing.rst. XN5 and XN6 are wider than one N
* finger, because the keeper's input-gated N devices set V_TL, and at 1.2 um
* (set C12) input A's V_TH - V_TL falls under the limit of the margin rule.

.subckt celem2_conventional A B Q VGND VNB VPB VPWR
*.storage qn

* At the sizes of set C7 the row that the order search picks did not route at
* the least width or with one or two spare sites, and at these sizes the
* search ran past 15 minutes without an end. This row sets the keeper's Q
* column beside the output inverter, so that Q stays short, and each input's
* keeper fingers side by side, so that A and B each cross the other's pads
* once.
*.hint order P XP3 XP4 XP2 XP1 XP5 . XP6 .
*.hint order N XN3 XN4 XN1 XN2 XN5 XN5 XN6 XN6

* Input stage
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15

* Keeper, cut off when the inputs agree
XP5 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP6 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 qn Q p2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN5 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15
XN6 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15
XN4 qn Q n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Output inverter
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
.ends
