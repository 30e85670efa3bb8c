.. ==============================================================================
.. celem2rn_1.rst   datasheet of celem2rn_1
.. ==============================================================================
.. Written by `make views` (shareddiff/views/datasheet.py) from
.. build/lib/shareddiff__tt_025C_1v80.lib
.. build/lib/shareddiff__ss_100C_1v60.lib
.. build/lef/celem2rn_1.lef
.. build/gds/celem2rn_1.synth
.. cells/celem2rn_1.sp
.. signoff/shareddiff.toml

celem2rn_1
==========

This sheet describes celem2rn_1, two-input C-element with active-low reset, a cell of the shareddiff library on the hs333 row.

1. Function
-----------

The symbol of the cell follows.

::

         +-------+
    A ---|       |
         |       |
    B ---|   C   |--- Q
         |       |
   RN ---|       |
         +-------+

Q holds its state in the node IQ of the Liberty statetable, and its next state is Q+ = RN&((A&B) | (Q&(A|B))). The state table follows, in which Q stands for the state held.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - RN
     - Q+
   * - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0
   * - 0
     - 1
     - 1
     - Q
   * - 1
     - 0
     - 0
     - 0
   * - 1
     - 0
     - 1
     - Q
   * - 1
     - 1
     - 0
     - 0
   * - 1
     - 1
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
     - 2.92 fF at tt, 2.88 fF at ss
   * - B
     - input
     - 3.18 fF at tt, 3.14 fF at ss
   * - Q
     - output
     -
   * - RN
     - input
     - 2.11 fF at tt, 2.06 fF at ss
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

The cell is 4.32 um wide and 3.33 um tall, 9 sites of hs333, 14.3856 um2. Its layout has 0 met1 straps.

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
     - 141.0 / 187.2
     - 91.5 / 51.5
     - 23.12 / 46.79
   * - tt
     - A to Q
     - 122.5 ps, 5.477 fF
     - 209.0 / 247.1
     - 142.8 / 61.9
     - 23.45 / 48.55
   * - tt
     - A to Q
     - 1500 ps, 60 fF
     - 650.7 / 960.3
     - 729.1 / 172.1
     - 32.13 / 91.98
   * - tt
     - B to Q
     - 10 ps, 0.5 fF
     - 142.1 / 184.4
     - 91.6 / 51.5
     - 25.47 / 46.45
   * - tt
     - B to Q
     - 122.5 ps, 5.477 fF
     - 216.5 / 242.7
     - 142.7 / 62.0
     - 26.22 / 48.00
   * - tt
     - B to Q
     - 1500 ps, 60 fF
     - 669.6 / 1097.5
     - 729.6 / 170.1
     - 34.88 / 105.09
   * - tt
     - RN to Q
     - 10 ps, 0.5 fF
     - 147.8 / 435.6
     - 91.3 / 94.6
     - 25.72 / 68.64
   * - tt
     - RN to Q
     - 122.5 ps, 5.477 fF
     - 209.7 / 526.0
     - 142.7 / 110.1
     - 26.49 / 71.63
   * - tt
     - RN to Q
     - 1500 ps, 60 fF
     - 640.1 / 1666.6
     - 729.1 / 229.6
     - 36.65 / 125.71
   * - ss
     - A to Q
     - 10 ps, 0.5 fF
     - 207.5 / 237.7
     - 120.8 / 63.7
     - 18.91 / 34.62
   * - ss
     - A to Q
     - 122.5 ps, 5.477 fF
     - 294.9 / 301.6
     - 184.4 / 78.1
     - 19.05 / 35.62
   * - ss
     - A to Q
     - 1500 ps, 60 fF
     - 1020.8 / 982.0
     - 914.5 / 227.8
     - 24.54 / 56.55
   * - ss
     - B to Q
     - 10 ps, 0.5 fF
     - 209.5 / 233.9
     - 120.9 / 63.7
     - 20.73 / 34.16
   * - ss
     - B to Q
     - 122.5 ps, 5.477 fF
     - 302.5 / 295.5
     - 184.4 / 78.0
     - 21.26 / 35.08
   * - ss
     - B to Q
     - 1500 ps, 60 fF
     - 1049.4 / 1102.9
     - 915.5 / 224.3
     - 26.50 / 61.62
   * - ss
     - RN to Q
     - 10 ps, 0.5 fF
     - 218.3 / 562.0
     - 120.4 / 114.7
     - 20.91 / 47.99
   * - ss
     - RN to Q
     - 122.5 ps, 5.477 fF
     - 302.7 / 657.0
     - 184.3 / 135.3
     - 21.47 / 49.52
   * - ss
     - RN to Q
     - 1500 ps, 60 fF
     - 994.3 / 1753.1
     - 914.0 / 298.2
     - 26.70 / 73.75

5. Reset timing
---------------

The table gives the timing of RN at the middle point of each corner. The delay to Q is taken at 122.5 ps input slew and 5.477 fF load. Recovery is the least time by which the reset's edge must lead the related pin's edge, and removal the least time by which it must trail it, for the output to end as that order gives it, both at 122.5 ps slew on each pin. A negative figure allows the other order by that much. Times are in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - pins
     - time, ps
   * - tt
     - delay rise / fall
     - RN to Q
     - 209.7 / 526.0
   * - tt
     - recovery
     - RN rising before A falling
     - 118.0
   * - tt
     - removal
     - RN rising after A falling
     - -109.0
   * - tt
     - recovery
     - RN rising before B falling
     - 132.0
   * - tt
     - removal
     - RN rising after B falling
     - -120.0
   * - ss
     - delay rise / fall
     - RN to Q
     - 302.7 / 657.0
   * - ss
     - recovery
     - RN rising before A falling
     - 175.0
   * - ss
     - removal
     - RN rising after A falling
     - -161.0
   * - ss
     - recovery
     - RN rising before B falling
     - 193.0
   * - ss
     - removal
     - RN rising after B falling
     - -176.0

6. Leakage
----------

Leakage is the power drawn from VPWR and VPB in each static state.

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - leakage, nW
   * - tt
     - !A&!B&!RN&!Q
     - 0.4401
   * - tt
     - !A&!B&RN&!Q
     - 0.4399
   * - tt
     - !A&B&!RN&!Q
     - 0.4454
   * - tt
     - !A&B&RN&!Q
     - 0.4478
   * - tt
     - !A&B&RN&Q
     - 0.6052
   * - tt
     - A&!B&!RN&!Q
     - 0.4405
   * - tt
     - A&!B&RN&!Q
     - 0.4435
   * - tt
     - A&!B&RN&Q
     - 0.2832
   * - tt
     - A&B&!RN&!Q
     - 0.4532
   * - tt
     - A&B&RN&Q
     - 0.05608
   * - ss
     - !A&!B&!RN&!Q
     - 2.441
   * - ss
     - !A&!B&RN&!Q
     - 2.442
   * - ss
     - !A&B&!RN&!Q
     - 2.449
   * - ss
     - !A&B&RN&!Q
     - 2.467
   * - ss
     - !A&B&RN&Q
     - 3.133
   * - ss
     - A&!B&!RN&!Q
     - 2.444
   * - ss
     - A&!B&RN&!Q
     - 2.466
   * - ss
     - A&!B&RN&Q
     - 1.992
   * - ss
     - A&B&!RN&!Q
     - 2.473
   * - ss
     - A&B&RN&Q
     - 0.4824

7. Specification
----------------

The rows of signoff/shareddiff.toml that name the cell follow. The signoff run measures them on the extracted layout. A stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corners
     - about
   * - celem2rn_1_delay_tt
     - at most 218 ps
     - tt
     - celem2rn_1 worst edge from A or B with RN high at 0.1 ns slew and 10 fF, no slower than the hs C-element
   * - celem2rn_1_delay_ss
     - at most 308 ps
     - ss
     - celem2rn_1 worst edge from A or B with RN high at 0.1 ns slew and 10 fF, no slower than the hs C-element
   * - celem2rn_1_a_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input A with RN high on 50 us ramps (findings R2, R3)
   * - celem2rn_1_b_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input B with RN high on 50 us ramps (findings R2, R3)
   * - celem2rn_1_a_th_below_ih
     - at least 0.001 V
     - all
     - V_IH of inv_1 less V_TH of input A with RN high (thesis equation 2.30)
   * - celem2rn_1_b_th_below_ih
     - at least 0.001 V
     - all
     - V_IH of inv_1 less V_TH of input B with RN high (thesis equation 2.30)
   * - celem2rn_1_a_il_below_tl
     - at least 0.001 V, stretch
     - all
     - V_TL of input A with RN high less V_IL of inv_1 (thesis equation 2.29, finding R4)
   * - celem2rn_1_b_il_below_tl
     - at least 0.001 V, stretch
     - all
     - V_TL of input B with RN high less V_IL of inv_1 (thesis equation 2.29, finding R4)
   * - celem2rn_1_a_margin_tt
     - at least 0.0728 V
     - tt
     - V_TH - V_TL of input A with RN high at three times the upper bound of its mismatch spread
   * - celem2rn_1_b_margin_tt
     - at least 0.0766 V
     - tt
     - V_TH - V_TL of input B with RN high at three times the upper bound of its mismatch spread
   * - celem2rn_1_a_margin_ss
     - at least 0.0726 V
     - ss
     - V_TH - V_TL of input A with RN high at three times the upper bound of its mismatch spread
   * - celem2rn_1_b_margin_ss
     - at least 0.0732 V
     - ss
     - V_TH - V_TL of input B with RN high at three times the upper bound of its mismatch spread
   * - celem2rn_1_a_samples_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input A with RN high in every one of 30 mismatch samples
   * - celem2rn_1_b_samples_tl_below_th
     - at least 0.001 V
     - all
     - V_TH - V_TL of input B with RN high in every one of 30 mismatch samples
