* ==============================================================================
* celem2rn_reset.sp   celem2rn_1 reset from each state that holds Q = 1
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Three reset phases, one for each state of A and B in which Q holds 1. Each
* phase raises A and B to set Q, lowers the input that the state needs low,
* lowers RN, then lowers A and B and raises RN again with Q at 0. The last
* phase sets Q, lowers RN, and moves A and B through every state with RN low.
.param hold    = 5n
.param edge    = 0.2n
.param step    = 10p
.param period  = {5 * hold}
.param p11     = {hold}
.param p10     = {p11 + period}
.param p01     = {p10 + period}
.param walk    = {p01 + period}
.param stop    = {walk + 9 * hold}

.csparam supply     = {vdd}
.csparam hold_time  = {hold}
.csparam edge_time  = {edge}
.csparam step_time  = {step}
.csparam stop_time  = {stop}
.csparam p11_time   = {p11}
.csparam p10_time   = {p10}
.csparam p01_time   = {p01}
.csparam walk_time  = {walk}

* Supplies
Vvpwr  vpwr  0  {vdd}
Vvpb   vpb   0  {vdd}
Vvgnd  vgnd  0  0
Vvnb   vnb   0  0

* Inputs
* In each reset phase A and B rise at its start, the state's low input falls
* one hold later, RN falls at two holds, A and B fall at three and RN rises
* at four. The walk lowers RN at one hold and then steps A and B through
* 10, 00, 01, 11, 00 and 11 (both at once), one step a hold.
Va   a   0  pwl(0 0
+  {p11} 0  {p11 + edge} {vdd}  {p11 + 3 * hold} {vdd}  {p11 + 3 * hold + edge} 0
+  {p10} 0  {p10 + edge} {vdd}  {p10 + 3 * hold} {vdd}  {p10 + 3 * hold + edge} 0
+  {p01} 0  {p01 + edge} {vdd}  {p01 + hold} {vdd}  {p01 + hold + edge} 0
+  {walk} 0  {walk + edge} {vdd}  {walk + 3 * hold} {vdd}  {walk + 3 * hold + edge} 0
+  {walk + 5 * hold} 0  {walk + 5 * hold + edge} {vdd}  {walk + 6 * hold} {vdd}  {walk + 6 * hold + edge} 0
+  {walk + 7 * hold} 0  {walk + 7 * hold + edge} {vdd})
Vb   b   0  pwl(0 0
+  {p11} 0  {p11 + edge} {vdd}  {p11 + 3 * hold} {vdd}  {p11 + 3 * hold + edge} 0
+  {p10} 0  {p10 + edge} {vdd}  {p10 + hold} {vdd}  {p10 + hold + edge} 0
+  {p01} 0  {p01 + edge} {vdd}  {p01 + 3 * hold} {vdd}  {p01 + 3 * hold + edge} 0
+  {walk} 0  {walk + edge} {vdd}  {walk + 2 * hold} {vdd}  {walk + 2 * hold + edge} 0
+  {walk + 4 * hold} 0  {walk + 4 * hold + edge} {vdd}  {walk + 6 * hold} {vdd}  {walk + 6 * hold + edge} 0
+  {walk + 7 * hold} 0  {walk + 7 * hold + edge} {vdd})
Vrn  rn  0  pwl(0 {vdd}
+  {p11 + 2 * hold} {vdd}  {p11 + 2 * hold + edge} 0  {p11 + 4 * hold} 0  {p11 + 4 * hold + edge} {vdd}
+  {p10 + 2 * hold} {vdd}  {p10 + 2 * hold + edge} 0  {p10 + 4 * hold} 0  {p10 + 4 * hold + edge} {vdd}
+  {p01 + 2 * hold} {vdd}  {p01 + 2 * hold + edge} 0  {p01 + 4 * hold} 0  {p01 + 4 * hold + edge} {vdd}
+  {walk + hold} {vdd}  {walk + hold + edge} 0)

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

Xdut    a  b     q    rn   vgnd  vnb  vpb  vpwr  celem2rn_1
Xload   q  vgnd  vnb  vpb  vpwr  qb   inv_1

* ------------------------------------------------------------------------------
* Reset times and the held level
* ------------------------------------------------------------------------------
*
* No measure here may fail. Each reset time reads a copy of Q that is forced
* to 0 one hold after RN falls, so a Q that never falls reads about one hold.
* Each phase therefore also prints Q just before A and B fall (q_11 and so
* on) and Q just before RN falls (set_11 and so on), which say whether Q was
* set and whether it fell.

.control
set num_threads = 1
tran $&step_time $&stop_time 0 $&step_time
let level = v(q) / v(vpwr)
let middle = edge_time / 2

* State A = 1, B = 1
let falling = p11_time + 2 * hold_time
let q_read = level * (time lt (falling + hold_time))
meas tran set_11 find v(q) at=$&falling
let before = falling + 0.9 * hold_time
meas tran q_11 find v(q) at=$&before
meas tran cross_11 when q_read=0.5 fall=1 from=$&falling
let reset_11 = cross_11 - falling - middle

* State A = 1, B = 0
let falling = p10_time + 2 * hold_time
let q_read = level * (time lt (falling + hold_time))
meas tran set_10 find v(q) at=$&falling
let before = falling + 0.9 * hold_time
meas tran q_10 find v(q) at=$&before
meas tran cross_10 when q_read=0.5 fall=1 from=$&falling
let reset_10 = cross_10 - falling - middle

* State A = 0, B = 1
let falling = p01_time + 2 * hold_time
let q_read = level * (time lt (falling + hold_time))
meas tran set_01 find v(q) at=$&falling
let before = falling + 0.9 * hold_time
meas tran q_01 find v(q) at=$&before
meas tran cross_01 when q_read=0.5 fall=1 from=$&falling
let reset_01 = cross_01 - falling - middle

* Walk with RN low
let falling = walk_time + hold_time
meas tran set_walk find v(q) at=$&falling
let settled = falling + hold_time
meas tran q_walk_peak max v(q) from=$&settled to=$&stop_time

print reset_11 reset_10 reset_01
.endc
