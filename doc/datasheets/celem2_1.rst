.. ==============================================================================
.. celem2_1.rst   datasheet of celem2_1
.. ==============================================================================
.. Written by `make views` (shareddiff/views/datasheet.py) from
.. build/lib/shareddiff__tt_025C_1v80.lib
.. build/lib/shareddiff__ss_100C_1v60.lib
.. build/lef/celem2_1.lef
.. build/gds/celem2_1.synth
.. cells/celem2_1.sp
.. signoff/shareddiff.toml
.. build/thresholds/celem2_1.json

celem2_1
========

This sheet describes celem2_1, two-input C-element, weak-feedback keeper, a cell of the shareddiff library on the hs333 row.

1. Function
-----------

The symbol of the cell follows.

::

        +-------+
   A ---|       |
        |   C   |--- Q
   B ---|       |
        +-------+

Q holds its state in the node IQ of the Liberty statetable, and its next state is Q+ = (A&B) | (Q&(A|B)). The state table follows, in which Q stands for the state held.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Q+
   * - 0
     - 0
     - 0
   * - 0
     - 1
     - Q
   * - 1
     - 0
     - Q
   * - 1
     - 1
     - 1

2. Pins
-------

The pins of the cell follow, with each input's capacitance at both corners.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - pin
     - direction
     - capacitance
   * - A
     - input
     - 2.88 fF at tt, 2.83 fF at ss
   * - B
     - input
     - 3.12 fF at tt, 3.07 fF at ss
   * - Q
     - output
     -
   * - VGND
     - supply
     -
   * - VNB
     - supply
     -
   * - VPB
     - supply
     -
   * - VPWR
     - supply
     -

3. Size
-------

The cell is 3.84 um wide and 3.33 um tall, 8 sites of hs333, 12.7872 um2. Its layout has 0 met1 straps.

4. Delay and energy
-------------------

The table gives each arc at three points of the Liberty grid at both corners: the fastest input slew with the least load, the middle point and the slowest slew with the largest load. Slews are 20 % to 80 %, delays are taken at 50 %, and energy is the internal energy of the output transition.

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - slew, load
     - delay rise / fall, ps
     - transition rise / fall, ps
     - energy rise / fall, fJ
   * - tt
     - A to Q
     - 10 ps, 0.5 fF
     - 111.0 / 180.8
     - 75.4 / 46.1
     - 18.95 / 47.67
   * - tt
     - A to Q
     - 122.5 ps, 5.477 fF
     - 175.3 / 244.3
     - 127.8 / 57.2
     - 19.29 / 50.38
   * - tt
     - A to Q
     - 1500 ps, 60 fF
     - 569.8 / 1041.9
     - 718.0 / 165.0
     - 27.08 / 109.71
   * - tt
     - B to Q
     - 10 ps, 0.5 fF
     - 112.7 / 178.0
     - 75.5 / 46.2
     - 21.44 / 47.15
   * - tt
     - B to Q
     - 122.5 ps, 5.477 fF
     - 184.8 / 240.7
     - 127.8 / 57.5
     - 22.14 / 49.60
   * - tt
     - B to Q
     - 1500 ps, 60 fF
     - 593.1 / 1198.4
     - 718.5 / 161.4
     - 30.09 / 125.96
   * - ss
     - A to Q
     - 10 ps, 0.5 fF
     - 157.3 / 224.5
     - 97.8 / 56.9
     - 15.58 / 34.70
   * - ss
     - A to Q
     - 122.5 ps, 5.477 fF
     - 242.0 / 290.7
     - 162.8 / 71.8
     - 15.77 / 36.09
   * - ss
     - A to Q
     - 1500 ps, 60 fF
     - 913.1 / 1035.0
     - 898.0 / 220.2
     - 20.70 / 63.98
   * - ss
     - B to Q
     - 10 ps, 0.5 fF
     - 160.3 / 220.6
     - 98.0 / 56.9
     - 17.49 / 34.13
   * - ss
     - B to Q
     - 122.5 ps, 5.477 fF
     - 252.5 / 284.7
     - 162.8 / 71.7
     - 18.04 / 35.34
   * - ss
     - B to Q
     - 1500 ps, 60 fF
     - 947.8 / 1175.8
     - 899.0 / 215.9
     - 22.83 / 70.67

5. Leakage
----------

Leakage is the power drawn from VPWR and VPB in each static state.

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - leakage, nW
   * - tt
     - !A&!B&!Q
     - 0.4397
   * - tt
     - !A&B&!Q
     - 0.4479
   * - tt
     - !A&B&Q
     - 0.5787
   * - tt
     - A&!B&!Q
     - 0.4434
   * - tt
     - A&!B&Q
     - 0.257
   * - tt
     - A&B&Q
     - 0.0301
   * - ss
     - !A&!B&!Q
     - 2.444
   * - ss
     - !A&B&!Q
     - 2.469
   * - ss
     - !A&B&Q
     - 2.937
   * - ss
     - A&!B&!Q
     - 2.468
   * - ss
     - A&!B&Q
     - 1.796
   * - ss
     - A&B&Q
     - 0.2863

6. Slow-slope thresholds
------------------------

The thresholds come from benches/slow_slope.sp on build/extracted/celem2_1.spice, with 50 us ramps, run by tools/slow_slope.py at each corner under `make views`. Q drives inv_1 of build/extracted/inv_1.spice, whose unity-gain points give V_IL and V_IH. V_TH is the level of a rising input at which the output crosses VDD/2, and V_TL that of a falling input. The last two columns are the margins that architecture section 9 binds, V_TL < V_TH and V_TH < V_IH. All figures are in volts.

.. list-table::
   :header-rows: 1

   * - corner
     - input
     - V_TH
     - V_TL
     - V_IL
     - V_IH
     - V_TH - V_TL
     - V_IH - V_TH
   * - tt
     - A
     - 0.728
     - 0.521
     - 0.655
     - 0.921
     - 0.206
     - 0.193
   * - tt
     - B
     - 0.741
     - 0.412
     - 0.655
     - 0.921
     - 0.328
     - 0.181
   * - ss
     - A
     - 0.731
     - 0.536
     - 0.664
     - 0.878
     - 0.196
     - 0.146
   * - ss
     - B
     - 0.740
     - 0.448
     - 0.664
     - 0.878
     - 0.292
     - 0.138

7. Specification
----------------

The rows of signoff/shareddiff.toml that name the cell follow. The signoff run measures them on the extracted layout. A stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corners
     - about
   * - celem2_1_delay_tt
     - at most 218 ps
     - tt
     - celem2_1 worst edge from A or B at 0.1 ns slew and 10 fF, no slower than the hs C-element
   * - celem2_1_delay_ss
     - at most 308 ps
     - ss
     - celem2_1 worst edge from A or B at 0.1 ns slew and 10 fF, no slower than the hs C-element
   * - celem2_1_delay_stretch
     - at most 175 ps, stretch
     - tt
     - celem2_1 worst edge at 0.8 of the hs C-element's delay
   * - celem2_1_a_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input A on 50 us ramps (findings R2, R3)
   * - celem2_1_b_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input B on 50 us ramps (findings R2, R3)
   * - celem2_1_a_th_below_ih
     - at least 0.001 V
     - all
     - V_IH of inv_1 less V_TH of input A (thesis equation 2.30)
   * - celem2_1_b_th_below_ih
     - at least 0.001 V
     - all
     - V_IH of inv_1 less V_TH of input B (thesis equation 2.30)
   * - celem2_1_a_il_below_tl
     - at least 0.001 V, stretch
     - all
     - V_TL of input A less V_IL of inv_1 (thesis equation 2.29, finding R4)
   * - celem2_1_b_il_below_tl
     - at least 0.001 V, stretch
     - all
     - V_TL of input B less V_IL of inv_1 (thesis equation 2.29, finding R4)
