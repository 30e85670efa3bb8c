* ==============================================================================
* celem2rn_1.sp   two-input C-element with active-low reset
* ==============================================================================
*
* celem2_1's structure and sizes, with XP5 pulling qn to VPWR beside the P
* stack and XN5 in series with the N stack, so that reset never fights the
* inputs. XP5 is the narrowest P device the rules allow and resets at ss from
* every state. XN5 takes the stack's width, because at 1.0, 1.275, 1.5 and
* 1.7 um the synthesiser folded it and the cell took a tenth site.
*
* The figures below are schematic runs at 1664d53 of
*   taskset -c 3 .venv/bin/python -m tools.reset cells/celem2rn_1.sp
*   taskset -c 2 .venv/bin/python -m tools.slow_slope cells/celem2rn_1.sp --hold RN=1
*   taskset -c 2,3 .venv/bin/python -m tools.mismatch cells/celem2rn_1.sp --hold RN=1 --workers 2
*
* Reset time from RN to Q, in ps, from each state that holds Q = 1
*   corner   A=1 B=1   A=1 B=0   A=0 B=1
*   tt         320.9     258.1     286.1
*   ss         407.5     325.4     358.7
*
* Thresholds with RN high, in V, and the margin rule's limit over 30 seeds
*   corner   input   V_TH - V_TL   limit    V_IH - V_TH
*   tt       A         0.1196      0.0612     0.1778
*   tt       B         0.2027      0.0802     0.1652
*   ss       A         0.1362      0.0604     0.1314
*   ss       B         0.2047      0.0795     0.1225
*
* Every sample holds V_TL < V_TH, the least by 0.0947 V (A at tt, seed 25).

.subckt celem2rn_1 A B Q RN VGND VNB VPB VPWR
*.next_state Q RN&((A&B) | (Q&(A|B)))
*.storage qn

* Input stage
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XN2 n1 A n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Reset
XP5 qn RN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN5 n2 RN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15

* Output inverter
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15

* Keeper
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0
.ends
