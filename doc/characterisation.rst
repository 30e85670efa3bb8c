.. ==============================================================================
.. characterisation.rst   how the Liberty views are measured
.. ==============================================================================

Characterisation
================

1. Inputs
---------

The characteriser reads, for each cell, the netlist that ``signoff extract``
wrote into build/extracted/, the cell's netlist in cells/ for its ports and its
``*.function`` lines, its arc file cells/X.arcs and its LEF in build/lef/ for
the area. Cells whose layout rows are listed in signoff/pending are skipped,
and the skip is printed. Template cells (tap_1 and fill_1) enter the Liberty
with their area and supply pins only.

The corners are those of signoff/shareddiff.limits.toml. Their voltage and
temperature are read from the operating conditions of the kit's
sky130_fd_sc_hd Liberty file of the same name, and a limits file that gives
other values is refused. The models are the corner's section of the kit's
libs.tech/combined library, written into the deck in place of a ``.lib`` card.

.. list-table::
   :header-rows: 1

   * - corner
     - library
     - voltage
     - temperature
   * - tt
     - shareddiff__tt_025C_1v80
     - 1.8 V
     - 25 C
   * - ss
     - shareddiff__ss_100C_1v60
     - 1.6 V
     - 100 C

2. Runs
-------

One ngspice process runs one cell at one corner, with one thread, in its own
folder build/char/CELL/CORNER. It loops over every transient with alterparam
and reset, then takes an operating point in each static state of the inputs.
A pool of ``nproc`` workers runs the cell and corner pairs. Every search and
window has a fixed length, and no limit is set in seconds.

Each transient is one arc of the arc file at one slew, one load and one side
state. The active input is a straight ramp from rail to rail that lasts the
slew over 0.6, so that its 20 % to 80 % time is the slew, and the transient
lasts the ramp and 5 ns more. A side input given as ``*`` is run at 0 and at
1, and where both make the output switch, the slower one is kept at each grid
point.

The grid has five slews and five loads, evenly spaced on a log scale, as the
table below gives. The Liberty's max_transition and max_capacitance are the
last point of each.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - slew, ns
     - 0.01, 0.035, 0.1225, 0.4286, 1.5
   * - load, pF
     - 0.0005, 0.001655, 0.005477, 0.01813, 0.06

3. Figures
----------

Each figure is measured as the table below gives. Energies are in pJ,
capacitances in pF and leakage in nW, as the library header states.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - measurement
   * - delay
     - from the input's 50 % crossing to the output's
   * - transition
     - from the output's 20 % crossing to its 80 % crossing
   * - internal energy
     - the energy that VPWR and VPB deliver over the transient, less the leakage of the final state over the same time, less the load's C V^2 only where the output rises, because only then does the supply charge the load (design review finding R10)
   * - pin capacitance
     - the charge that the driver delivers into the input over its transition, over the swing, at the middle grid point; capacitance is the mean of rise and fall
   * - leakage
     - the power drawn from VPWR and VPB at an operating point in each static state, with cell_leakage_power their mean
   * - function
     - each output in each static state must settle within 10 % of the rail that its ``*.function`` gives, or the run fails

4. Views
--------

``shareddiff views`` writes a Verilog model of each cell from the typical
Liberty: a UDP for each output, built from the truth table of its function,
and a specify block whose delays are the cell_rise and cell_fall tables at the
middle grid point. It also writes a one-page datasheet from both Liberty files,
the LEF, the synthesis report and the specification rows. No view carries a
commit or a date, so a committed view equals its rebuild (design review
finding R5).

5. Checks
---------

tests/test_char_runs.py compares two kinds of figure that signoff does not
simulate with its own ngspice runs against a second simulation written in the
test. inv_1's internal energy at the middle slew and 60 fF agreed within 0.3 %
on both edges with the supply charge integrated in Python from a transient,
and its input capacitance agreed within 7 % with the time that a 20 kOhm
resistor takes to charge the input to half the supply. Both figures come from
the run of that test on this change, and both tests bound the agreement
tightly enough to catch a factor of 2 or C V^2 taken off the wrong edge.
