* ==============================================================================
* clkinv.sp   clocked inverter with both clock phases as ports
* ==============================================================================

* Y = !A while CLK is high and CLKN low, else Y floats.
.subckt clkinv A CLK CLKN VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP2 Y CLKN p1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN2 Y CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
