* ==============================================================================
* star.sp   P graph with six odd vertices and no common trail
* ==============================================================================

* The P devices meet at x, which leaves VPWR, V, W, Y and Z as ends of
* degree one, so the P row needs three trails and two breaks.
.subckt star A B C D E V VGND VNB VPB VPWR W Y Z
XP1 x A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B x VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 Z C x VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP4 W D x VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP5 V E x VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Y A Z VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN3 Z C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN4 W D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN5 V E VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
