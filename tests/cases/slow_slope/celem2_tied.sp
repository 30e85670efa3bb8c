* ==============================================================================
* celem2_tied.sp   C-element whose output never switches
* ==============================================================================
*
* The output inverter's gate is tied to VGND instead of the storage node, so
* Q stays at VDD through every ramp of the slow-slope bench. It is a bench
* input only, and the synthesiser would refuse its tied gate.

.subckt celem2_tied A B VGND VNB VPB VPWR Q
*.storage qn
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP3 Q VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
XN3 Q VGND VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.73
.ends
