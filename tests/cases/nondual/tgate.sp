* ==============================================================================
* tgate.sp   transmission gate, enable inverted inside
* ==============================================================================

* Z follows A while EN is high; enn is the inverted enable.
.subckt tgate A EN VGND VNB VPB VPWR Z
XP1 enn EN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 enn EN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 Z enn A VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2 Z EN A VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
