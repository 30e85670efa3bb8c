* ==============================================================================
* opposite_phases.sp   transmission gate and clocked inverter on one node
* ==============================================================================

* The gate passes D onto m while CLK is high, and the clocked inverter drives
* m from Q while CLK is low, as in the input stage of a latch.
.subckt opposite_phases CLK CLKN D Q VGND VNB VPB VPWR
XP1 m CLKN D VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 m CLK D VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XP2 p1 Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP3 m CLK p1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2 n1 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XN3 m CLKN n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
