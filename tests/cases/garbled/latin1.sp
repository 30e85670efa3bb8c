* ==============================================================================
* latin1.sp   a netlist in Latin-1, not UTF-8
* ==============================================================================

.subckt invé A VGND VNB VPB VPWR Y
.ends
