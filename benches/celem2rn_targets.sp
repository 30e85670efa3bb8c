* ==============================================================================
* celem2rn_targets.sp   celem2rn_1's delay against the hs speed target
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* A 20 to 80 % slew of 100 ps is a straight ramp of 100 ps / 0.6 from rail to rail.
.param slew     = 100p
.param ramp     = {slew / 0.6}
.param gap      = 2n
.param load     = 10f

* Q rises on A with B high, falls on A with B low, then the same on B.
.param b_up_1   = {1 * gap}
.param a_up_1   = {2 * gap}
.param b_down_1 = {3 * gap}
.param a_down_1 = {4 * gap}
.param a_up_2   = {5 * gap}
.param b_up_2   = {6 * gap}
.param a_down_2 = {7 * gap}
.param b_down_2 = {8 * gap}
.param stop     = {9 * gap}

* Supplies
Vvpwr  vpwr  0  {vdd}
Vvpb   vpb   0  {vdd}
Vvgnd  vgnd  0  0
Vvnb   vnb   0  0

* Inputs
Va  a  0  pwl(0 0  {a_up_1} 0  {a_up_1 + ramp} {vdd}  {a_down_1} {vdd}  {a_down_1 + ramp} 0
+              {a_up_2} 0  {a_up_2 + ramp} {vdd}  {a_down_2} {vdd}  {a_down_2 + ramp} 0)
Vb  b  0  pwl(0 0  {b_up_1} 0  {b_up_1 + ramp} {vdd}  {b_down_1} {vdd}  {b_down_1 + ramp} 0
+              {b_up_2} 0  {b_up_2 + ramp} {vdd}  {b_down_2} {vdd}  {b_down_2 + ramp} 0)

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------

Xdut   a  b  q  vpwr  vgnd  vnb  vpb  vpwr  celem2rn_1
Cload  q  0  {load}

* ------------------------------------------------------------------------------
* Transient and delays
* ------------------------------------------------------------------------------

.control
set num_threads = 1
tran 1p 18n 0 1p

* Edge delays
* Both waveforms are divided by the supply, so 0.5 is the 50 % point at every corner.
let a_level = v(a) / v(vpwr)
let b_level = v(b) / v(vpwr)
let q_level = v(q) / v(vpwr)
meas tran a_rise_s  trig a_level val=0.5 rise=1  targ q_level val=0.5 rise=1
meas tran a_fall_s  trig a_level val=0.5 fall=1  targ q_level val=0.5 fall=1
meas tran b_rise_s  trig b_level val=0.5 rise=2  targ q_level val=0.5 rise=2
meas tran b_fall_s  trig b_level val=0.5 fall=2  targ q_level val=0.5 fall=2

* Figures in picoseconds
* A failed measure leaves no vector, so the lines below stop with an error and
* nothing is printed, which voids the run instead of giving 0.
let celem2rn_1_a_rise_ps = a_rise_s * 1e12
let celem2rn_1_a_fall_ps = a_fall_s * 1e12
let celem2rn_1_b_rise_ps = b_rise_s * 1e12
let celem2rn_1_b_fall_ps = b_fall_s * 1e12

* Worst edge
let celem2rn_1_delay_ps = celem2rn_1_a_rise_ps
if celem2rn_1_a_fall_ps > celem2rn_1_delay_ps
  let celem2rn_1_delay_ps = celem2rn_1_a_fall_ps
end
if celem2rn_1_b_rise_ps > celem2rn_1_delay_ps
  let celem2rn_1_delay_ps = celem2rn_1_b_rise_ps
end
if celem2rn_1_b_fall_ps > celem2rn_1_delay_ps
  let celem2rn_1_delay_ps = celem2rn_1_b_fall_ps
end
print celem2rn_1_a_rise_ps celem2rn_1_a_fall_ps celem2rn_1_b_rise_ps celem2rn_1_b_fall_ps celem2rn_1_delay_ps
.endc
