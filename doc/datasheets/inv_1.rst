.. ==============================================================================
.. inv_1.rst   datasheet of inv_1
.. ==============================================================================
.. Written by `make views` (shareddiff/views/datasheet.py) from
.. build/lib/shareddiff__tt_025C_1v80.lib
.. build/lib/shareddiff__ss_100C_1v60.lib
.. build/lef/inv_1.lef
.. build/gds/inv_1.synth
.. cells/inv_1.sp
.. signoff/shareddiff.toml

inv_1
=====

This sheet describes inv_1, inverter, drive 1, a cell of the shareddiff library on the hs333 row.

1. Function
-----------

The symbol of the cell follows.

::

        +---------+
   A ---|  inv_1  |--- Y
        +---------+

The Liberty function is Y = (!A). The truth table follows.

.. list-table::
   :header-rows: 1

   * - A
     - Y
   * - 0
     - 1
   * - 1
     - 0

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
     - 3.00 fF at tt, 2.95 fF at ss
   * - Y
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

The cell is 0.96 um wide and 3.33 um tall, 2 sites of hs333, 3.1968 um2. Its layout has 0 met1 straps.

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
     - A to Y
     - 10 ps, 0.5 fF
     - 18.7 / 12.8
     - 14.7 / 7.3
     - 8.24 / -1.37
   * - tt
     - A to Y
     - 122.5 ps, 5.477 fF
     - 85.3 / 50.8
     - 65.5 / 45.3
     - 8.55 / -1.56
   * - tt
     - A to Y
     - 1500 ps, 60 fF
     - 832.9 / 442.3
     - 674.1 / 486.0
     - 17.01 / 2.60
   * - ss
     - A to Y
     - 10 ps, 0.5 fF
     - 23.9 / 18.2
     - 19.4 / 11.4
     - 6.83 / -0.82
   * - ss
     - A to Y
     - 122.5 ps, 5.477 fF
     - 99.2 / 76.0
     - 73.9 / 51.9
     - 6.72 / -1.12
   * - ss
     - A to Y
     - 1500 ps, 60 fF
     - 951.6 / 707.4
     - 756.6 / 559.4
     - 8.98 / 0.23

5. Leakage
----------

Leakage is the power drawn from VPWR and VPB in each static state.

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - leakage, nW
   * - tt
     - !A
     - 0.006764
   * - tt
     - A
     - 0.5592
   * - ss
     - !A
     - 0.02957
   * - ss
     - A
     - 2.865

6. Specification
----------------

The binding rows of signoff/shareddiff.toml that name the cell follow. The signoff run measures them on the extracted layout.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corners
     - about
   * - inv_1_delay_tt
     - at most 101 ps
     - tt
     - inv_1 worst edge at 0.1 ns slew and 10 fF, no slower than hs inv_1
   * - inv_1_delay_ss
     - at most 120.99 ps
     - ss
     - inv_1 worst edge at 0.1 ns slew and 10 fF, no slower than hs inv_1
