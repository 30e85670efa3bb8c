* ==============================================================================
* einv.sp   tristate inverter, enable inverted inside
* ==============================================================================

* Z = !A while TE is high, else Z floats; ten is the inverted enable.
.subckt einv A TE VGND VNB VPB VPWR Z
XP1 ten TE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 ten TE VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 Z ten p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN3 Z TE n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
