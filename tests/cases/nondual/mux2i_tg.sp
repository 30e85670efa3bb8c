* ==============================================================================
* mux2i_tg.sp   inverting 2-to-1 multiplexer of transmission gates
* ==============================================================================

* Y = !(S ? A1 : A0). The gates pass A0 while S is low and A1 while it is
* high onto m, and the inverter drives Y; sn is the inverted select.
.subckt mux2i_tg A0 A1 S VGND VNB VPB VPWR Y
XP1 sn S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 sn S VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 m S A0 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2 m sn A0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XP3 m sn A1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN3 m S A1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XP4 Y m VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN4 Y m VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
