* ==============================================================================
* celem2rn_slow_slope.sp   celem2rn_1's switching thresholds with RN high
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Each input in turn: both inputs low, the other input raised, the measured
* input ramped up; then the other input lowered and the measured input ramped
* down. The last phase leaves both inputs low for the next input.
.param ramp    = 50u
.param hold    = 1u
.param edge    = 1n
.param step    = 10n
.param a_up    = {2 * hold}
.param a_down  = {a_up + ramp + 2 * hold}
.param b_up    = {a_down + ramp + 2 * hold}
.param b_down  = {b_up + ramp + 2 * hold}
.param stop    = {b_down + ramp + hold}

.csparam supply       = {vdd}
.csparam ramp_time    = {ramp}
.csparam hold_time    = {hold}
.csparam a_up_time    = {a_up}
.csparam a_down_time  = {a_down}
.csparam b_up_time    = {b_up}
.csparam b_down_time  = {b_down}
.csparam stop_time    = {stop}
.csparam step_time    = {step}

* Supplies
Vvpwr  vpwr  0  {vdd}
Vvpb   vpb   0  {vdd}
Vvgnd  vgnd  0  0
Vvnb   vnb   0  0

* Inputs
Va  a  0  pwl(0 0  {a_up} 0  {a_up + ramp} {vdd}  {a_down} {vdd}  {a_down + ramp} 0
+              {b_up - hold} 0  {b_up - hold + edge} {vdd}  {b_down - hold} {vdd}  {b_down - hold + edge} 0)
Vb  b  0  pwl(0 0  {hold} 0  {hold + edge} {vdd}  {a_down - hold} {vdd}  {a_down - hold + edge} 0
+              {b_up} 0  {b_up + ramp} {vdd}  {b_down} {vdd}  {b_down + ramp} 0)

* Transfer curve input
Vsweep  sweep  0  0

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

Xdut    a      b     q     vpwr  vgnd  vnb  vpb  vpwr   celem2rn_1
Xload   q      vgnd  vnb   vpb  vpwr qb    inv_1
Xcurve  sweep  vgnd  vnb   vpb  vpwr curve inv_1

* ------------------------------------------------------------------------------
* Thresholds and margins
* ------------------------------------------------------------------------------
*
* No measure here may fail, so that a cell which never switches still prints
* every figure (design review finding R4). Each measure reads a copy of its
* waveform that is forced across its level after the window, and whose reading
* is VDD there. A ramp on which Q does not cross VDD/2 from the state that the
* other phases set therefore reads VDD.

.control
set num_threads = 1

* Unity-gain points of inv_1
* The gain is forced to -2 past the sweep's ends, so that a curve with no
* unity-gain point reads V_IL = VDD and V_IH = 0, and both margins fail.
dc vsweep 0 $&supply 1m
let gain      = deriv(v(curve))
let low_gain  = gain * (v(sweep) lt (supply - 10m)) - 2 * (v(sweep) ge (supply - 10m))
let low_read  = v(sweep) * (v(sweep) lt (supply - 20m)) + supply * (v(sweep) ge (supply - 20m))
let high_gain = gain * (v(sweep) gt 10m) - 2 * (v(sweep) le 10m)
let high_read = v(sweep) * (v(sweep) gt 20m)
meas dc inv_1_vil find low_read when low_gain=-1 fall=1
meas dc inv_1_vih find high_read when high_gain=-1 rise=last
set vil = "$&inv_1_vil"
set vih = "$&inv_1_vih"

* Ramps
* The largest step is bounded, because ngspice's default bound, a fiftieth of
* the run or 4 us, spans 0.15 V of a ramp. doc/study/celem2_sizing.rst
* compares steps.
tran $&step_time $&stop_time 0 $&step_time
let level = v(q) / v(vpwr)
let after = hold_time / 4
let again = hold_time / 2

* A rising
let ending = a_up_time + ramp_time
let q_read = level * (time lt (ending + after)) + (time ge (ending + again))
let a_read = v(a) * (time lt ending) + v(vpwr) * (time ge ending)
meas tran a_vth find a_read when q_read=0.5 rise=1 from=$&a_up_time

* A falling
let ending = a_down_time + ramp_time
let q_read = level * (time lt (ending + after)) + (time ge (ending + after)) * (time lt (ending + again))
let a_read = v(a) * (time lt ending) + v(vpwr) * (time ge ending)
meas tran a_vtl find a_read when q_read=0.5 fall=1 from=$&a_down_time

* B rising
let ending = b_up_time + ramp_time
let q_read = level * (time lt (ending + after)) + (time ge (ending + again))
let b_read = v(b) * (time lt ending) + v(vpwr) * (time ge ending)
meas tran b_vth find b_read when q_read=0.5 rise=1 from=$&b_up_time

* B falling
let ending = b_down_time + ramp_time
let q_read = level * (time lt (ending + after)) + (time ge (ending + after)) * (time lt (ending + again))
let b_read = v(b) * (time lt ending) + v(vpwr) * (time ge ending)
meas tran b_vtl find b_read when q_read=0.5 fall=1 from=$&b_down_time

* Margins
* V_TH - V_TL and V_IH - V_TH bind, V_TL - V_IL is a stretch row.
let inv_1_vil_read = $vil
let inv_1_vih_read = $vih
let a_th_over_tl = a_vth - a_vtl
let a_ih_over_th = inv_1_vih_read - a_vth
let a_tl_over_il = a_vtl - inv_1_vil_read
let b_th_over_tl = b_vth - b_vtl
let b_ih_over_th = inv_1_vih_read - b_vth
let b_tl_over_il = b_vtl - inv_1_vil_read
print a_th_over_tl a_ih_over_th a_tl_over_il
print b_th_over_tl b_ih_over_th b_tl_over_il
.endc
