* ==============================================================================
* fa_mirror.sp   28-transistor mirror full adder
* ==============================================================================

.subckt fa_mirror A B CI CO S VGND VNB VPB VPWR
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 con CI p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP5 con B p2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP6 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP7 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP8 p3 CI VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP9 sn con p3 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP10 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP11 p5 B p4 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP12 sn CI p5 VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XP13 CO con VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP14 S sn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 con CI n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 con B n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN6 n3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN7 n3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN8 n3 CI VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN9 sn con n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN10 n4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN11 n5 B n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN12 sn CI n5 VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XN13 CO con VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN14 S sn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
