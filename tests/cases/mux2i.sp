* ==============================================================================
* mux2i.sp   inverting 2-to-1 multiplexer, select inverted inside
* ==============================================================================

* Y = !((A0 & sn) | (A1 & S)), with sn the inverted select.
.subckt mux2i A0 A1 S VGND VNB VPB VPWR Y
XP1 sn S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP2 p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 p1 sn VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP5 Y S p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 sn S VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 n1 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Y sn n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN4 n2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN5 Y S n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
