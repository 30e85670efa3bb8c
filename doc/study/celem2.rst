.. ==============================================================================
.. celem2.rst   C-element structures beside the hd maj3 C-element
.. ==============================================================================
.. Written by tools/celem2_study.py from cells/celem2_1.sp, cells/celem2_1.arcs,
.. cells/study/celem2_conventional.sp, benches/slow_slope.sp, build/extracted/,
.. build/gds/celem2_1.gds, build/study/gds/celem2_conventional.gds and build/lib/.

C-element study
===============

1. Run
------

The figures below come from ``taskset -c 2,3 .venv/bin/python -m
tools.celem2_study`` at commit e655cc5, on the library that ``make views``
builds and the study cell that ``make study-cells`` draws. The command
extracted celem2_conventional and sky130_fd_sc_hd__maj3_1 with ``signoff
extract``, which took 5.6 s of CPU time, and made 12 ngspice runs, one for each
bench, cell and corner, on 2 workers. They took 86 s of ngspice CPU time, and
the whole command 53 s of wall time. No mismatch run was made.

2. Cells
--------

The three C-elements of the study follow, each with the netlist that its decks
read.

.. list-table::
   :header-rows: 1

   * - cell
     - structure
     - netlist
     - level
     - devices
   * - celem2_1
     - weak-feedback
     - ``build/extracted/celem2_1.spice``
     - extracted by ``signoff extract``, parasitics rc
     - sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8_lvt
   * - celem2_conventional
     - conventional
     - ``build/extracted/celem2_conventional.spice``
     - extracted by ``signoff extract``, parasitics rc
     - sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8_lvt
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - majority gate
     - ``build/study/celem2_maj3.sp``
     - extracted by ``signoff extract``, parasitics rc
     - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt

The synthesiser draws celem2_conventional from
cells/study/celem2_conventional.sp into build/study/gds/ in the row that the
netlist's ``*.hint order`` lines give, since the row that the order search
picks does not route at the least width or with one or two spare sites. ``make
study-cells`` runs drc, abutment, lvs, lef and pex on it through
signoff/celem2_study.toml, and the generator extracts it through the same
configuration.

The kit cell is extracted where it lies in the kit, through a configuration
that the generator writes to build/study/celem2_maj3.toml with the parasitics
that signoff/shareddiff.toml sets for celem2_1. Its wrapper joins X and C as Q
and the other ports by name.

3. Bench
--------

Every cell runs on the characteriser's own deck (shareddiff/char,
doc/characterisation.rst) with the arcs of cells/celem2_1.arcs and the input
sequences that set each arc's initial state. The point is the middle one of the
tables of celem2_1 in build/lib/shareddiff__tt_025C_1v80.lib, a slew of 0.1225
ns from 20 % to 80 % and a load of 0.005477 pF. Delays are taken at 50 %, and
slews from 20 % to 80 %. The energy of an arc is its internal energy as the
Liberty gives it, the energy that VPWR and VPB deliver over the transient less
the final state's leakage, and less the load's C V^2 where the output rises.
Leakage is the mean over the six static states, each input assignment with each
value that Q holds under it.

The thresholds come from benches/slow_slope.sp through tools/slow_slope.py,
with 50 us ramps. The extracted inv_1 is the load of Q and the inverter whose
unity-gain points give V_IL and V_IH, as the table below gives for each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD V
     - temperature C
     - V_IL V
     - V_IH V
   * - tt
     - tt
     - 1.8
     - 25
     - 0.655
     - 0.921
   * - ss
     - ss
     - 1.6
     - 100
     - 0.664
     - 0.878

4. Summary
----------

The table below sets the three cells side by side. The worst delay is the
largest of the four arcs of section 5.

.. list-table::
   :header-rows: 1

   * - cell
     - area um2
     - worst delay tt, ps
     - worst delay ss, ps
   * - celem2_1
     - 12.79
     - 244.3 (A to Q falling)
     - 290.7 (A to Q falling)
   * - celem2_conventional
     - 17.58
     - 428.4 (B to Q falling)
     - 635.4 (B to Q falling)
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - 10.01
     - 429.5 (A to Q falling)
     - 704.5 (A to Q falling)

The weak-feedback celem2_1 is faster than the conventional structure on the
worst A or B to Q delay at the middle grid point, 244.3 ps against 428.4 ps at
tt and 290.7 ps against 635.4 ps at ss, the weak-feedback figure first.

The areas of celem2_1 and celem2_conventional are those of the prBoundary of
build/gds/celem2_1.gds and build/study/gds/celem2_conventional.gds, and that of
sky130_fd_sc_hd__maj3_1 is its area in the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib. The plan's delay targets (architecture
section 7.3) are set at 0.1 ns and 10 fF, another point, so this study does not
weigh the cells against them.

5. Delay and slew
-----------------

The delay of each arc from its input's 50 % crossing to Q's follows in ps.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - A to Q rising
     - A to Q falling
     - B to Q rising
     - B to Q falling
     - worst
   * - celem2_1
     - tt
     - 175.3
     - 244.3
     - 184.8
     - 240.7
     - 244.3
   * - celem2_1
     - ss
     - 242.0
     - 290.7
     - 252.5
     - 284.7
     - 290.7
   * - celem2_conventional
     - tt
     - 157.6
     - 423.0
     - 160.7
     - 428.4
     - 428.4
   * - celem2_conventional
     - ss
     - 223.4
     - 628.5
     - 224.1
     - 635.4
     - 635.4
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - tt
     - 236.6
     - 429.5
     - 241.0
     - 425.0
     - 429.5
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - ss
     - 367.4
     - 704.5
     - 367.7
     - 700.4
     - 704.5

The slew of Q on each arc, from its 20 % crossing to its 80 % crossing, follows
in ps.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - A to Q rising
     - A to Q falling
     - B to Q rising
     - B to Q falling
     - worst
   * - celem2_1
     - tt
     - 127.8
     - 57.2
     - 127.8
     - 57.5
     - 127.8
   * - celem2_1
     - ss
     - 162.8
     - 71.8
     - 162.8
     - 71.7
     - 162.8
   * - celem2_conventional
     - tt
     - 92.7
     - 83.7
     - 92.8
     - 83.7
     - 92.8
   * - celem2_conventional
     - ss
     - 117.9
     - 115.4
     - 117.9
     - 115.3
     - 117.9
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - tt
     - 125.4
     - 113.8
     - 125.2
     - 112.8
     - 125.4
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - ss
     - 176.1
     - 177.2
     - 176.0
     - 175.6
     - 177.2

6. Energy and leakage
---------------------

The internal energy of each arc follows in fJ, with the mean leakage in nW.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - A to Q rising
     - A to Q falling
     - B to Q rising
     - B to Q falling
     - leakage nW
   * - celem2_1
     - tt
     - 19.29
     - 50.38
     - 22.14
     - 49.60
     - 0.366
   * - celem2_1
     - ss
     - 15.77
     - 36.09
     - 18.04
     - 35.34
     - 2.067
   * - celem2_conventional
     - tt
     - 16.32
     - 34.56
     - 16.24
     - 35.59
     - 0.463
   * - celem2_conventional
     - ss
     - 13.83
     - 27.48
     - 13.76
     - 28.39
     - 2.552
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - tt
     - 14.30
     - 24.87
     - 15.48
     - 23.48
     - 0.022
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - ss
     - 11.60
     - 19.55
     - 12.53
     - 18.70
     - 0.023

7. Thresholds
-------------

The slow-slope thresholds of each input follow in volts. Each least margin
names its input.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - A V_TH
     - A V_TL
     - B V_TH
     - B V_TL
     - least V_TH - V_TL
     - least V_IH - V_TH
   * - celem2_1
     - tt
     - 0.728
     - 0.521
     - 0.741
     - 0.412
     - 0.206 (A)
     - 0.181 (B)
   * - celem2_1
     - ss
     - 0.731
     - 0.536
     - 0.740
     - 0.448
     - 0.196 (A)
     - 0.138 (B)
   * - celem2_conventional
     - tt
     - 0.770
     - 0.679
     - 0.788
     - 0.664
     - 0.091 (A)
     - 0.133 (B)
   * - celem2_conventional
     - ss
     - 0.755
     - 0.659
     - 0.765
     - 0.646
     - 0.096 (A)
     - 0.112 (B)
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - tt
     - 0.777
     - 0.781
     - 0.771
     - 0.778
     - -0.007 (B)
     - 0.144 (A)
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - ss
     - 0.717
     - 0.718
     - 0.713
     - 0.716
     - -0.003 (B)
     - 0.160 (A)

A binding row (architecture section 9) holds here above 0 V. The cell celem2_1
and the conventional structure hold both binding rows of each input at both
corners. The maj3_1 C-element fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A
V_TL < V_TH at ss, B V_TL < V_TH at ss.
