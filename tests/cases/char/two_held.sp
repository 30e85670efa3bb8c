* ==============================================================================
* two_held.sp   two C-elements, the second held output declared first
* ==============================================================================
* Q reads A and B, P reads B and C. Q's next-state line comes before P's, so
* that the netlist's order is not the name order of the outputs.

.subckt two_held A B C VGND VNB VPB VPWR P Q
*.next_state Q (A&B) | (Q&(A|B))
*.next_state P (B&C) | (P&(B|C))
*.storage qn pn
XP1 q1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B q1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B q2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 q2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.73
XP5 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP6 pn C p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN5 pn C p2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 p2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP7 P pn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
XN7 P pn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP8 pn P VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN8 pn P VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.73
.ends
