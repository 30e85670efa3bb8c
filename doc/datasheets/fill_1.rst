.. ==============================================================================
.. fill_1.rst   datasheet of fill_1
.. ==============================================================================
.. Written by `make views` (shareddiff/views/datasheet.py) from
.. build/lib/shareddiff__tt_025C_1v80.lib
.. build/lib/shareddiff__ss_100C_1v60.lib
.. build/lef/fill_1.lef
.. build/gds/fill_1.synth
.. cells/fill_1.sp
.. signoff/shareddiff.toml

fill_1
======

This sheet describes fill_1, one-site filler, rails and wells only, a cell of the shareddiff library on the hs333 row.

1. Function
-----------

fill_1 has no logic. It holds only VGND, VNB, VPB, VPWR.

2. Pins
-------

The pins of the cell follow, with each input's capacitance at both corners.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - pin
     - direction
     - capacitance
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

The cell is 0.48 um wide and 3.33 um tall, 1 site of hs333, 1.5984 um2. Its layout has 0 met1 straps.

4. Leakage
----------

The cell holds no device and draws no leakage of its own.

5. Specification
----------------

No specification row of signoff/shareddiff.toml names the cell.
