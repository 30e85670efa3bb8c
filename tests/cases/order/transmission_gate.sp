* ==============================================================================
* transmission_gate.sp   transmission gate alone for the order search tests
* ==============================================================================

* The gate has no rail, so its port line names only the bodies.
.subckt transmission_gate A CLK CLKN VNB VPB Z
XP1 Z CLKN A VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 Z CLK A VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
.ends
