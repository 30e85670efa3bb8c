* ==============================================================================
* upper_case.sp   an inverter with its model names in capitals
* ==============================================================================

.SUBCKT upper_case A VGND VNB VPB VPWR Y
*.FUNCTION Y (!A)
XP1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8 W=1.335U L=0.15U
xn1 Y A VGND VNB Sky130_Fd_Pr__Nfet_01v8_Lvt w=740N l=150N M=1
.Ends
