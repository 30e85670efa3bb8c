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
     - 2.87 fF at tt, 2.83 fF at ss
   * - B
     - input
     - 3.09 fF at tt, 3.03 fF at ss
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

The cell is 3.36 um wide and 3.33 um tall, 7 sites of hs333, 11.1888 um2. Its layout has 0 met1 straps.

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
     - 108.4 / 186.1
     - 81.8 / 52.9
     - 17.33 / 43.84
   * - tt
     - A to Q
     - 122.5 ps, 5.477 fF
     - 176.2 / 259.1
     - 143.5 / 72.0
     - 17.54 / 47.52
   * - tt
     - A to Q
     - 1500 ps, 60 fF
     - 611.1 / 1167.8
     - 832.5 / 262.1
     - 25.40 / 116.74
   * - tt
     - B to Q
     - 10 ps, 0.5 fF
     - 110.2 / 182.6
     - 81.9 / 53.0
     - 19.86 / 43.30
   * - tt
     - B to Q
     - 122.5 ps, 5.477 fF
     - 184.8 / 255.1
     - 143.5 / 72.0
     - 20.32 / 46.71
   * - tt
     - B to Q
     - 1500 ps, 60 fF
     - 628.4 / 1321.8
     - 832.9 / 258.2
     - 28.15 / 132.72
   * - ss
     - A to Q
     - 10 ps, 0.5 fF
     - 152.4 / 224.9
     - 107.1 / 67.0
     - 14.13 / 31.41
   * - ss
     - A to Q
     - 122.5 ps, 5.477 fF
     - 244.9 / 301.7
     - 185.5 / 92.9
     - 14.28 / 33.19
   * - ss
     - A to Q
     - 1500 ps, 60 fF
     - 983.9 / 1165.9
     - 1062.5 / 361.9
     - 19.36 / 65.78
   * - ss
     - B to Q
     - 10 ps, 0.5 fF
     - 155.6 / 220.0
     - 107.3 / 67.0
     - 16.07 / 30.82
   * - ss
     - B to Q
     - 122.5 ps, 5.477 fF
     - 255.1 / 294.8
     - 185.5 / 92.9
     - 16.51 / 32.40
   * - ss
     - B to Q
     - 1500 ps, 60 fF
     - 1010.8 / 1304.9
     - 1063.4 / 358.1
     - 21.35 / 72.41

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
     - 0.302
   * - tt
     - !A&B&!Q
     - 0.3102
   * - tt
     - !A&B&Q
     - 0.5712
   * - tt
     - A&!B&!Q
     - 0.3057
   * - tt
     - A&!B&Q
     - 0.2494
   * - tt
     - A&B&Q
     - 0.02253
   * - ss
     - !A&!B&!Q
     - 1.884
   * - ss
     - !A&B&!Q
     - 1.909
   * - ss
     - !A&B&Q
     - 2.903
   * - ss
     - A&!B&!Q
     - 1.908
   * - ss
     - A&!B&Q
     - 1.762
   * - ss
     - A&B&Q
     - 0.2528

6. Specification
----------------

No specification row of signoff/shareddiff.toml names the cell.
