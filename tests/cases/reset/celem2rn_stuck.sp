* ==============================================================================
* celem2rn_stuck.sp   resettable C-element whose reset never acts
* ==============================================================================
*
* The reset devices take VPWR on their gates in place of RN, so Q stays set
* when RN falls. It is a bench input only, and the synthesiser would refuse
* its tied gates.

.subckt celem2rn_stuck A B Q RN VGND VNB VPB VPWR
*.storage qn
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP5 qn VPWR VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 n1 A n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN5 n2 VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0
.ends
