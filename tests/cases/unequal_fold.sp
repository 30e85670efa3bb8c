* ==============================================================================
* unequal_fold.sp   inverter with two P fingers over one N finger
* ==============================================================================

* The P device folds in two and the N device stays whole. Equal counts
* would cut the N device into two 0.32 um fingers, under the narrowest
* model bin.
.subckt unequal_fold A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15
.ends
