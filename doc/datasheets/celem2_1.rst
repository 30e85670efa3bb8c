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
     - 2.88 fF at tt, 2.84 fF at ss
   * - B
     - input
     - 3.17 fF at tt, 3.12 fF at ss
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
     - 117.1 / 165.1
     - 85.6 / 47.2
     - 21.78 / 44.88
   * - tt
     - A to Q
     - 122.5 ps, 5.477 fF
     - 181.2 / 223.8
     - 137.9 / 57.5
     - 22.11 / 46.72
   * - tt
     - A to Q
     - 1500 ps, 60 fF
     - 574.3 / 897.6
     - 725.4 / 166.6
     - 29.89 / 88.27
   * - tt
     - B to Q
     - 10 ps, 0.5 fF
     - 119.0 / 163.3
     - 85.8 / 47.3
     - 24.29 / 44.59
   * - tt
     - B to Q
     - 122.5 ps, 5.477 fF
     - 190.9 / 221.2
     - 137.8 / 57.4
     - 24.96 / 46.15
   * - tt
     - B to Q
     - 1500 ps, 60 fF
     - 597.8 / 1039.7
     - 725.9 / 164.9
     - 32.86 / 101.77
   * - ss
     - A to Q
     - 10 ps, 0.5 fF
     - 165.0 / 213.7
     - 110.7 / 59.5
     - 17.80 / 33.54
   * - ss
     - A to Q
     - 122.5 ps, 5.477 fF
     - 249.6 / 276.4
     - 175.5 / 73.2
     - 17.98 / 34.59
   * - ss
     - A to Q
     - 1500 ps, 60 fF
     - 918.9 / 930.1
     - 907.9 / 222.3
     - 22.89 / 54.93
   * - ss
     - B to Q
     - 10 ps, 0.5 fF
     - 168.3 / 211.0
     - 110.8 / 59.5
     - 19.72 / 33.14
   * - ss
     - B to Q
     - 122.5 ps, 5.477 fF
     - 260.3 / 271.7
     - 175.6 / 73.4
     - 20.25 / 34.03
   * - ss
     - B to Q
     - 1500 ps, 60 fF
     - 953.7 / 1053.8
     - 908.9 / 218.9
     - 25.00 / 60.10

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
     - 0.4394
   * - tt
     - !A&B&!Q
     - 0.4479
   * - tt
     - !A&B&Q
     - 0.5785
   * - tt
     - A&!B&!Q
     - 0.4432
   * - tt
     - A&!B&Q
     - 0.257
   * - tt
     - A&B&Q
     - 0.03021
   * - ss
     - !A&!B&!Q
     - 2.443
   * - ss
     - !A&B&!Q
     - 2.467
   * - ss
     - !A&B&Q
     - 2.937
   * - ss
     - A&!B&!Q
     - 2.466
   * - ss
     - A&!B&Q
     - 1.796
   * - ss
     - A&B&Q
     - 0.2865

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
     - 0.610
     - 0.655
     - 0.921
     - 0.117
     - 0.193
   * - tt
     - B
     - 0.740
     - 0.532
     - 0.655
     - 0.921
     - 0.209
     - 0.181
   * - ss
     - A
     - 0.731
     - 0.601
     - 0.664
     - 0.878
     - 0.131
     - 0.146
   * - ss
     - B
     - 0.740
     - 0.536
     - 0.664
     - 0.878
     - 0.204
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
   * - celem2_1_a_margin_tt
     - at least 0.0778 V
     - tt
     - V_TH - V_TL of input A at three times the upper bound of its mismatch spread
   * - celem2_1_b_margin_tt
     - at least 0.0844 V
     - tt
     - V_TH - V_TL of input B at three times the upper bound of its mismatch spread
   * - celem2_1_a_margin_ss
     - at least 0.076 V
     - ss
     - V_TH - V_TL of input A at three times the upper bound of its mismatch spread
   * - celem2_1_b_margin_ss
     - at least 0.0855 V
     - ss
     - V_TH - V_TL of input B at three times the upper bound of its mismatch spread
   * - celem2_1_a_samples_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input A in every one of 30 mismatch samples
   * - celem2_1_b_samples_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input B in every one of 30 mismatch samples
