* ==============================================================================
* inv_1_tied.sp   inverter whose output never switches
* ==============================================================================
*
* Both gates are tied to VGND, so Y stays at VDD and the transfer curve has
* no unity-gain point. It is a bench input only.

.subckt inv_1 A VGND VNB VPB VPWR Y
XP1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 Y VGND VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
.ends
