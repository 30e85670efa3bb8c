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
     - 108.4 / 185.8
     - 81.0 / 52.1
     - 17.33 / 43.68
   * - tt
     - A to Q
     - 122.5 ps, 5.477 fF
     - 177.0 / 259.1
     - 142.9 / 71.5
     - 17.59 / 47.35
   * - tt
     - A to Q
     - 1500 ps, 60 fF
     - 619.4 / 1160.5
     - 835.3 / 263.8
     - 25.57 / 115.67
   * - tt
     - B to Q
     - 10 ps, 0.5 fF
     - 110.1 / 182.7
     - 81.1 / 52.2
     - 19.86 / 43.13
   * - tt
     - B to Q
     - 122.5 ps, 5.477 fF
     - 185.8 / 255.5
     - 142.9 / 71.5
     - 20.41 / 46.56
   * - tt
     - B to Q
     - 1500 ps, 60 fF
     - 637.9 / 1316.0
     - 835.9 / 260.1
     - 28.39 / 131.80
   * - ss
     - A to Q
     - 10 ps, 0.5 fF
     - 153.3 / 227.9
     - 106.1 / 66.2
     - 14.19 / 31.58
   * - ss
     - A to Q
     - 122.5 ps, 5.477 fF
     - 246.2 / 305.6
     - 184.5 / 92.6
     - 14.35 / 33.39
   * - ss
     - A to Q
     - 1500 ps, 60 fF
     - 994.9 / 1169.0
     - 1065.2 / 363.8
     - 19.51 / 65.78
   * - ss
     - B to Q
     - 10 ps, 0.5 fF
     - 156.4 / 223.7
     - 106.2 / 66.3
     - 16.12 / 30.98
   * - ss
     - B to Q
     - 122.5 ps, 5.477 fF
     - 256.7 / 299.3
     - 184.6 / 92.5
     - 16.60 / 32.61
   * - ss
     - B to Q
     - 1500 ps, 60 fF
     - 1023.8 / 1308.3
     - 1066.3 / 360.0
     - 21.56 / 72.42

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
     - 0.3023
   * - tt
     - !A&B&!Q
     - 0.3105
   * - tt
     - !A&B&Q
     - 0.5714
   * - tt
     - A&!B&!Q
     - 0.3059
   * - tt
     - A&!B&Q
     - 0.2495
   * - tt
     - A&B&Q
     - 0.02263
   * - ss
     - !A&!B&!Q
     - 1.886
   * - ss
     - !A&B&!Q
     - 1.911
   * - ss
     - !A&B&Q
     - 2.904
   * - ss
     - A&!B&!Q
     - 1.91
   * - ss
     - A&!B&Q
     - 1.763
   * - ss
     - A&B&Q
     - 0.2535

6. Specification
----------------

No specification row of signoff/shareddiff.toml names the cell.
