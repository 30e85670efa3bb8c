.. ==============================================================================
.. celem2.rst   C-element structures beside the hs and hd maj3 C-elements
.. ==============================================================================
.. Written by tools/celem2_study.py from cells/celem2_1.sp, cells/celem2_1.arcs,
.. cells/study/celem2_conventional.sp, benches/slow_slope.sp, build/extracted/,
.. build/gds/celem2_1.gds, build/study/gds/celem2_conventional.gds, build/lib/
.. and $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds.

C-element study
===============

1. Run
------

The figures below come from ``taskset -c 6,7 .venv/bin/python -m
tools.celem2_study`` at commit 9cd6440, on the library that ``make views``
builds and the study cell that ``make study-cells`` draws. The command
extracted celem2_conventional, sky130_fd_sc_hs__maj3_1 and
sky130_fd_sc_hd__maj3_1 with ``signoff extract``, the hs cell after Magic had
written its device netlist (section 2). The extraction took 10.6 s of CPU time
in all. It made 16 ngspice runs on the corners' own models, one for each bench,
cell and corner, and 124 runs of the slow-slope bench under the kit's mismatch
models (section 8), on 2 workers. They took 1034 s of ngspice CPU time, and the
whole command 568 s of wall time.

2. Cells
--------

The four C-elements of the study follow, each with the netlist that its decks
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
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - majority gate
     - ``build/study/celem2_maj3_hs.sp``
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

Each kit cell is extracted where its layout lies, through a configuration that
the generator writes to build/study/ (celem2_maj3.toml and celem2_maj3_hs.toml)
with the parasitics that signoff/shareddiff.toml sets for celem2_1. Each
wrapper joins X and C as Q and the other ports by name.

sky130_fd_sc_hs__maj3_1 comes from the ORFS platform's sky130_fd_sc_hs.gds. The
kit on this machine holds no SPICE netlist of the hs cells, so ``signoff
extract`` matches the layout against Magic's device netlist of the same layout,
written to build/study/magic/sky130_fd_sc_hs__maj3_1.spice. That match is
therefore no check of the layout, and serves only to give the hs cell the same
extraction as the others.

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

The energy a cycle is that of one rise and one fall of Q, the sum of the rising
and falling arcs of one input, taken for the input whose sum is larger and
named beside it. It leaves out the edges of the other input, on which Q does
not switch, because the characteriser measures no such arc.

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

The table below sets the four cells side by side. The worst delay is the
largest of the four arcs of section 5, and the energy a cycle is that of
section 6.

.. list-table::
   :header-rows: 1

   * - cell
     - area um2
     - worst delay tt, ps
     - worst delay ss, ps
     - energy a cycle tt, fJ
     - energy a cycle ss, fJ
   * - celem2_1
     - 12.79
     - 223.8 (A to Q falling)
     - 276.4 (A to Q falling)
     - 71.11 (B)
     - 54.29 (B)
   * - celem2_conventional
     - 15.98
     - 229.5 (A to Q falling)
     - 309.8 (A to Q falling)
     - 49.23 (B)
     - 40.15 (B)
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - 12.79
     - 232.4 (A to Q falling)
     - 321.8 (A to Q falling)
     - 53.67 (A)
     - 43.98 (A)
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - 10.01
     - 429.5 (A to Q falling)
     - 704.5 (A to Q falling)
     - 39.17 (A)
     - 31.23 (B)

The weak-feedback celem2_1 is faster than the conventional structure on the
worst A or B to Q delay at the middle grid point, 223.8 ps against 229.5 ps at
tt and 276.4 ps against 309.8 ps at ss, the weak-feedback figure first.

The areas of celem2_1 and celem2_conventional are those of the prBoundary of
build/gds/celem2_1.gds and build/study/gds/celem2_conventional.gds. That of
sky130_fd_sc_hs__maj3_1 is its area in the ORFS platform's
sky130_fd_sc_hs__tt_025C_1v80.lib, and that of sky130_fd_sc_hd__maj3_1 its area
in the kit's sky130_fd_sc_hd__tt_025C_1v80.lib. The plan's delay targets
(architecture section 7.3) are set at 0.1 ns and 10 fF, another point, so this
study does not weigh the cells against them.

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
     - 181.2
     - 223.8
     - 190.9
     - 221.2
     - 223.8
   * - celem2_1
     - ss
     - 249.6
     - 276.4
     - 260.3
     - 271.7
     - 276.4
   * - celem2_conventional
     - tt
     - 163.1
     - 229.5
     - 171.7
     - 224.5
     - 229.5
   * - celem2_conventional
     - ss
     - 234.2
     - 309.8
     - 242.8
     - 301.3
     - 309.8
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - tt
     - 176.2
     - 232.4
     - 183.8
     - 221.5
     - 232.4
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - ss
     - 255.6
     - 321.8
     - 262.6
     - 305.4
     - 321.8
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
     - 137.9
     - 57.5
     - 137.8
     - 57.4
     - 137.9
   * - celem2_1
     - ss
     - 175.5
     - 73.2
     - 175.6
     - 73.4
     - 175.6
   * - celem2_conventional
     - tt
     - 91.4
     - 54.8
     - 91.3
     - 54.7
     - 91.4
   * - celem2_conventional
     - ss
     - 117.2
     - 75.0
     - 117.2
     - 75.0
     - 117.2
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - tt
     - 97.0
     - 73.3
     - 96.8
     - 72.1
     - 97.0
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - ss
     - 126.4
     - 103.9
     - 126.3
     - 102.4
     - 126.4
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

The internal energy of each arc follows in fJ, with the energy a cycle of
section 3 and the mean leakage in nW.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - A to Q rising
     - A to Q falling
     - B to Q rising
     - B to Q falling
     - a cycle
     - leakage nW
   * - celem2_1
     - tt
     - 22.11
     - 46.72
     - 24.96
     - 46.15
     - 71.11 (B)
     - 0.366
   * - celem2_1
     - ss
     - 17.98
     - 34.59
     - 20.25
     - 34.03
     - 54.29 (B)
     - 2.066
   * - celem2_conventional
     - tt
     - 13.41
     - 34.55
     - 14.90
     - 34.34
     - 49.23 (B)
     - 0.559
   * - celem2_conventional
     - ss
     - 11.40
     - 27.83
     - 12.67
     - 27.48
     - 40.15 (B)
     - 3.262
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - tt
     - 16.18
     - 37.49
     - 18.35
     - 34.80
     - 53.67 (A)
     - 0.527
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - ss
     - 13.78
     - 30.19
     - 15.53
     - 27.95
     - 43.98 (A)
     - 3.159
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - tt
     - 14.30
     - 24.87
     - 15.48
     - 23.48
     - 39.17 (A)
     - 0.022
   * - sky130_fd_sc_hd__maj3_1, X fed back to C
     - ss
     - 11.60
     - 19.55
     - 12.53
     - 18.70
     - 31.23 (B)
     - 0.023

7. Thresholds
-------------

The slow-slope thresholds of each input follow in volts, on the corners' own
models. Each least margin names its input.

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
     - 0.610
     - 0.740
     - 0.532
     - 0.117 (A)
     - 0.181 (B)
   * - celem2_1
     - ss
     - 0.731
     - 0.601
     - 0.740
     - 0.536
     - 0.131 (A)
     - 0.138 (B)
   * - celem2_conventional
     - tt
     - 0.777
     - 0.728
     - 0.791
     - 0.718
     - 0.050 (A)
     - 0.130 (B)
   * - celem2_conventional
     - ss
     - 0.764
     - 0.713
     - 0.773
     - 0.704
     - 0.051 (A)
     - 0.104 (B)
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - tt
     - 0.782
     - 0.790
     - 0.785
     - 0.795
     - -0.010 (B)
     - 0.136 (B)
   * - sky130_fd_sc_hs__maj3_1, X fed back to C
     - ss
     - 0.767
     - 0.772
     - 0.765
     - 0.774
     - -0.009 (B)
     - 0.111 (A)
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
corners. The hs maj3_1 C-element fails A V_TL < V_TH at tt, B V_TL < V_TH at
tt, A V_TL < V_TH at ss, B V_TL < V_TH at ss. The hd maj3_1 C-element fails A
V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss, B V_TL < V_TH at
ss.

8. Thresholds under mismatch
----------------------------

The spread of V_TH - V_TL follows for the cell celem2_1 and the conventional
structure, on the extracted netlists of section 2. The generator ran
benches/slow_slope.sp through tools/mismatch.py under the tt_mm and ss_mm
sections of the kit's libs.tech/combined models with mc_mm_switch set, once for
each of the seeds 1 to 30 at each corner, each run in its own ngspice process
of one thread.

The margin rule is that of architecture section 9.1. The limit is 3 x 1.28 x s,
with s the standard deviation of the 30 samples and 1.28 the factor that gives
its one-sided 95 % upper confidence bound. An input holds when its nominal
V_TH - V_TL is at least the limit, every sample holds V_TL < V_TH and no seed
failed. The table gives each figure in volts, with the least sample and its
seed.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - input
     - nominal V_TH - V_TL
     - mean
     - s
     - limit
     - least sample
     - verdict
   * - celem2_1
     - tt
     - A
     - 0.1175
     - 0.1186
     - 0.0203
     - 0.0778
     - 0.0778 (seed 30)
     - holds
   * - celem2_1
     - tt
     - B
     - 0.2089
     - 0.2156
     - 0.0220
     - 0.0844
     - 0.1709 (seed 8)
     - holds
   * - celem2_1
     - ss
     - A
     - 0.1306
     - 0.1318
     - 0.0198
     - 0.0760
     - 0.0892 (seed 30)
     - holds
   * - celem2_1
     - ss
     - B
     - 0.2041
     - 0.2116
     - 0.0223
     - 0.0855
     - 0.1665 (seed 23)
     - holds
   * - celem2_conventional
     - tt
     - A
     - 0.0495
     - 0.0491
     - 0.0136
     - 0.0523
     - 0.0226 (seed 17)
     - fails (nominal 0.0495 V is under 3 x 1.28 x 0.0136 V = 0.0523 V)
   * - celem2_conventional
     - tt
     - B
     - 0.0731
     - 0.0765
     - 0.0163
     - 0.0625
     - 0.0524 (seed 28)
     - holds
   * - celem2_conventional
     - ss
     - A
     - 0.0512
     - 0.0504
     - 0.0131
     - 0.0504
     - 0.0250 (seed 17)
     - holds
   * - celem2_conventional
     - ss
     - B
     - 0.0688
     - 0.0721
     - 0.0160
     - 0.0615
     - 0.0473 (seed 4)
     - holds

The cell celem2_1 holds the rule on each input at both corners. The
conventional structure fails it on A at tt.

For each seed, ngspice hands out the draws in the order of the device instances
in the deck, so the same seed on another netlist is another die. The samples of
the two structures are therefore not paired, and only their spreads compare.

The hs maj3_1 C-element and the hd maj3_1 C-element are made of kit cells,
which this project does not size, so their thresholds are given nominally only,
in section 7.
