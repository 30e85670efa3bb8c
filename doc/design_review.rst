.. ==============================================================================
.. design_review.rst   findings of the plan reviews and what covers each
.. ==============================================================================

Design review findings
======================

1. Scope
--------

Four reviews of the plan gave the findings below. The first gave findings R1
to R15. The second gave four cases, C1 to C4, read from the plan and the
specification without simulation. The third, of the change that put the gate
columns on the site edges, gave findings T1 to T3. The fourth, of the changes
to non-dual stacks, thresholds under mismatch and the central block, gave
findings M1 to M3. This document lists each finding with its
failing case, its severity, the fix that the library carries, and the test or
run that covers it. A finding whose part is not built yet says so and names
the part of the plan that will cover it.

2. First review
---------------

The findings of the first review follow in their order.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The stock block flow stops with RSZ-0022 on a library with no buffer, and timing-driven placement removes buf_2.
     - high
     - The project's own OpenROAD script without the resizer, every instance dont_touch.
     - Not built yet. The routed FIFO block of plan section 10 will cover it through ``make block`` and the routed check. Listed as ``block:fifo4`` in signoff/pending.
   * - R2
     - The faster C-element is a conventional one whose thresholds are inverted.
     - high
     - Each structure is sized into the working zone at tt and ss before the speed comparison.
     - doc/study/celem2_sizing.rst, written by tools/size_celem2.py, sizes both structures so that V_TL < V_TH and V_TH < V_IH hold at tt and ss under the margin rule of finding M1. doc/study/celem2.rst, written by tools/celem2_study.py, extracts both and gives their thresholds at both corners beside their speed.
   * - R3
     - A 0.42 um keeper never resets, and a keeper fault aimed at the V_TH row is not caught.
     - high
     - Keeper and stack sized together, and the keeper fault names each V_TL < V_TH row.
     - Section 8 of doc/study/celem2_sizing.rst runs the keeper at the stack's size at schematic level and lists the V_TL < V_TH rows that fail. The faults keeper_matches_stack_a and keeper_matches_stack_b of signoff/shareddiff.toml plant tests/faults/keeper_matches_stack.patch in celem2_1, and keeper_matches_stack_rn_a and _rn_b plant the same patch in celem2rn_1. Each must fail one input's V_TL < V_TH row after extraction, and all four were caught in the sign-off run on c040295.
   * - R4
     - V_IL < V_TL fails a normally sized C-element by about 0.25 V.
     - medium
     - V_IL < V_TL is a stretch row, and a ramp that never switches prints VDD.
     - benches/slow_slope.sp, whose measures cannot fail. tests/test_slow_slope.py runs it on a C-element whose output never switches, which reads VDD for each threshold. signoff/shareddiff.toml binds V_TL < V_TH and V_TH < V_IH of celem2_1 at tt and ss, and prints V_IL < V_TL as a stretch row.
   * - R5
     - A view that carries its commit can never equal its rebuild.
     - medium
     - No view carries a hash or a date. The GDS writer stamps a fixed time so that two runs are byte-identical, and the Verilog models and datasheets name the make target and the files that made them.
     - The rebuilt check over lef/, lib/, verilog/ and doc/datasheets/ in every CI run, tests/test_synth.py, which compares two synthesis runs byte for byte, tests/test_char.py, which writes one Liberty twice and checks a datasheet for a year or a commit.
   * - R6
     - Characterisation overruns the CI budget.
     - high
     - One ngspice process a cell and corner, with the model section written into the deck, every transient of the cell in that process through alterparam and reset, and constraint searches of at most six steps.
     - The characterisation stage of ``make check``, whose CPU time and transient count doc/ci_budget.rst records. inv_1 takes 50 transients a corner. The constraint searches come with the sequential cells (``cell:dfrsq_1``, ``char:removal_search``).
   * - R7
     - Two gate contacts in one split poly column, 0.37 um apart, break poly.2.
     - high
     - The two contacts of a split column lie flat, 0.33 um wide and 0.27 um tall, 0.48 um apart at any legal height that the router picks, and a split column takes one site more than a shared one.
     - The split-column probe of tests/rules, clean at 0.48 um and raising poly.2 at 0.475 um. tests/test_place.py places a split column one site further than a shared one. The router's check that a split column's N contact stands below its P contact is in shareddiff/route.py. The non-dual cases of tests/cases/nondual draw split columns, and the fault split_contact of signoff/cases.toml, which leaves out the licon of one split column's upper contact, must fail lvs on the clocked inverter.
   * - R8
     - The order search over a flip-flop needs millions of states, and a capped search returns the netlist's order.
     - high
     - Channel-connected stages, each searched exactly with the fingers of one device counted rather than told apart, the stages ordered by a search over subsets, a break only where no common trail exists, and a limit of 200,000 states a search that fails with the cell and stage named, never a partial best.
     - tests/test_order.py: known best orders, a graph with no common trail that gets exactly its least number of breaks, a device folded into eight fingers that orders as one finger does, a five-stage flip-flop within the limit, the limit held at the needed count and failing one under, and netlists with their device lines shuffled under fixed seeds, among them the D-latch case dlatch_tg. dfrsq_1 itself comes with its layout (``cell:dfrsq_1``).
   * - R9
     - A fixed contact row leaves no li1 track, and inv_1's output strap crowds its input pad.
     - medium
     - The router chooses each gate contact's height and sideways offset in the gap and routes li1 around it. A met1 strap completes an internal net that li1 cannot, and is counted in the synthesis report.
     - tests/test_synth.py checks that inv_1's output keeps li.3 to its input pad, and that aoi21's internal node gets one met1 strap. The drc check passes on inv_1 and on the cases that ``make cases`` runs. The cases that do not route yet are listed in signoff/pending under ``cases:``. nor2_1 and dfrsq_1 come later.
   * - R10
     - Internal energy subtracted C V^2 on both edges, 3.8 times too low.
     - medium
     - Subtract the load's C V^2 only on the edge whose supply charges it.
     - tests/test_char.py on the energy function with a rising and a falling output, tests/test_char_runs.py, where inv_1's energy at 60 fF agreed within 0.3 % on both edges with the supply charge integrated by the test from its own transient, and the signoff run of issue 3, whose energy items gave 6.894 fJ from Liberty against 6.887 fJ from ngspice at tt.
   * - R11
     - celem2rn_1's recovery and removal were taken on an edge with no race.
     - medium
     - Recovery and removal of RN rising against A falling and B falling.
     - cells/celem2rn_1.arcs gives recovery and removal of RN rising against A falling and against B falling, from A = B = 1 with RN low. The sign-off's arcs check passed all four at tt and ss in the run on c040295, the cell working at each value and disturbed 30 % short of it.
   * - R12
     - One cell that fails LVS stops the extraction of all cells, and the run never reaches SIGNOFF OPEN.
     - medium
     - tools/extract_cells.py runs ``signoff extract`` a cell at a time and skips, with a printed line, a cell whose layout rows are pending.
     - tests/test_extract_cells.py, the extract stage of every CI run, and a scratch run on a clone of this change. In it inv_1's N source licons were removed from its GDS and its lvs and spec items listed as pending. The extraction skipped inv_1 with a printed line, and the run ended SIGNOFF OPEN.
   * - R13
     - Equal finger counts push N fingers under 0.42 um.
     - medium
     - Each device gets its own finger count, unpaired fingers are costed like split columns, and a device with no legal fold is refused by name.
     - tests/test_fold.py folds a 2.0 um P device over a 0.64 um N device into two P fingers over one N finger, and the case unequal_fold draws that pair clean through drc and lvs. With the largest N finger at 0.85 um every width from 0.42 um has a legal fold, so the refusal is tested on a copy of the rule table whose largest N finger is 0.75 um, where a 0.80 um device has none.
   * - R14
     - The kit's models hold no nfet_01v8_lvt under 0.42 um.
     - medium
     - The reader reads the model bins from the kit and refuses a finger that no bin holds, naming the device.
     - tests/test_netlist.py with a 0.36 um and a 0.415 um lvt nfet, which are refused, and a 0.42 um one, which is read.
   * - R15
     - The drc check places a row cell between taps, so tap_1 and fill_1 must exist first.
     - medium
     - tap_1 and fill_1 are template cells, drawn with inv_1.
     - The drc and abutment checks of every CI run, which pass on all three cells.

3. Second review
----------------

Each case of the second review held for the plan as it stood. Their entries
follow.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Removal is searched on a CLK to Q push-out, which exists only where removal is already violated, so the search finds nothing or a violating point.
     - high
     - Removal is found by bisection on whether Q keeps its set or reset value, with a stated limit on the glitch at Q, and the extra steps are counted in the budget.
     - Not built yet. The sequential characteriser of issue 4 and onward, listed as ``char:removal_search``.
   * - C2
     - The LEF had no antenna data, so a router cannot see a long wire on an inverter input.
     - medium
     - ``shareddiff abstract`` traces each signal pin through licon and poly and writes ANTENNAGATEAREA and ANTENNADIFFAREA.
     - tests/test_abstract.py compares inv_1's areas with a hand calculation. The router's antenna check in block/flow.tcl comes with the block (``block:antenna``).
   * - C3
     - A flip-flop that needs a met1 strap could never leave the pending list, and would lose its Liberty as well.
     - medium
     - A met1 strap is a normal part of the template, drawn as OBS in the LEF and counted in the synthesis report, not listed as pending.
     - tests/test_synth.py synthesises aoi211, whose internal node p1 gets one strap, and finds the strap's met1 and mcon under OBS in its LEF. A scratch signoff run with aoi211 passed drc and lvs.
   * - C4
     - The speed and area targets of plan section 7.3 had no sign-off row, and no ss figure existed.
     - high
     - Spec rows for inv_1's delay at tt and ss on the target bench, with the ss limit (120.99 ps) measured on the hs inverter with the same bench by benches/hs_reference.py, and a goal on inv_1's area. The hs figures come from a C-only extraction, as the plan defines them, while signoff simulates inv_1 from its RC extraction, so inv_1 is judged on the stricter side. The first inv_1 missed 101 ps by 2.4 ps; the nwell edge moved to 1.50 um to make room for a 1.335 um P finger.
     - The ``targets`` bench, the rows inv_1_delay_tt and inv_1_delay_ss and the area goal in signoff/shareddiff.toml, met at 98.8 ps and 116.2 ps in the signoff run of this change. The rows of the other cells come with each cell (``spec:targets``).

4. Review of the template change
--------------------------------

The third review worked inv_1, a two-input NOR, a long-L keeper and mirrored
abutment through the rules by hand. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With inv_1's gate at x = 0.48 um, a centred li1 pad lies 0.045 um from the drain strap, against li.3 of 0.17 um.
     - high
     - The router picks each gate contact's sideways offset along a poly stub as well as its height, and npc keeps half of npc.2 from the side edge. inv_1's contact stands at x = 0.325 um.
     - tests/test_synth.py checks li.3 between A and Y and the contact's offset, and that the second track point of A costs one of VPWR's four source contacts rather than one of VGND's two, in either order of the candidates. The signoff run of this change passed inv_1 in two sites through drc, abutment, lvs, pex, lef, rebuilt, spec (99.6 ps at tt, 117.0 ps at ss) and the area goal of 3.20 um2.
   * - T2
     - A long gate costs more than the plan counted: L/2 + 0.355 um to the next gate and L/2 + 0.40 um to the side edge.
     - high
     - Each device is drawn at its netlist L from 0.15 um to 1.0 um. A long gate may stand on a site centre, which costs one site up to L = 0.73 um between two gates and up to 0.64 um at the end of a run, and two above.
     - tests/test_place.py at and one grid step past each limit, tests/test_netlist.py at 0.15, 0.145, 1.0 and 1.005 um, and the cases long_l (L = 1.0 um, four sites) and keeper_l07 (L = 0.7 um, one site more than at 0.15 um). ``make cases`` passed both through drc and lvs, and Magic extracted l=1 for both devices of long_l.
   * - T3
     - met1 straps on any net could hide a routing fault on an output.
     - medium
     - A port net is completed in li1 alone. Where it cannot be, synthesis fails with the net and the shape in its way, and writes no GDS.
     - tests/test_synth.py with tests/cases/unroutable/crossed_outputs.sp, whose outputs X and Y must cross. Y is refused by name and no file is written.

5. Review of the third turn's changes
-------------------------------------

The findings of the fourth review follow in their order.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Thirty seeds do not decide a three-sigma margin: two lists of 30 seeds gave standard deviations of 25.2 mV and 20.6 mV on one cell, and a limit stored in volts outlived a change of sizes.
     - high
     - The margin rule of plan section 9.1. Each input's nominal V_TH - V_TL is at least three times the one-sided 95 % upper confidence bound of the standard deviation of 30 mismatch samples, 1.28 times the sample's. Every sample holds V_TL < V_TH, and the sizes of the measurement are stored beside its limits.
     - tools/mismatch.py runs 30 fixed seeds under tt_mm and ss_mm, and tests/test_mismatch.py holds it to hand calculations of the standard deviation and of the chi-square factor, a margin just under and just over the limit, an inverted or failed sample and 29 samples. tools/margins.py wrote signoff/celem2_1.margins.toml at 3c23067 from the extracted celem2_1, and a second run under ``make study`` at f7cbc9e gave the same figures to the printed digit. tests/test_margins.py fails when cells/celem2_1.sp no longer has its recorded sizes or a margin row of signoff/shareddiff.toml differs from the record. The sign-off checks the four margin rows, two rows on 30 samples of its own at tt, and the faults keeper_matches_stack_margin_a and _b. doc/study/celem2_sizing.rst sizes both structures by the rule.
   * - M2
     - A tied SET_B becomes a power net in OpenROAD's link_design, which leaves the tied pins floating in the routed block.
     - medium
     - SET_B from a block input port that the testbench holds high, no constant in any block netlist, and conb_1 for constants in the FIFO.
     - Not built yet. The central block of plan section 10 will cover it through its routed check and testbench. Listed as ``block:fifo4`` in signoff/pending.
   * - M3
     - The case suites' lvs would fail every port_order item if it ran without LEFs.
     - none in the project
     - tools/synth_cases.py writes each case's abstract, and signoff/cases.toml lists those LEFs.
     - The abstract step of ``make cases``, in which tools/synth_cases.py writes each drawn case's LEF with ``shareddiff abstract`` before the sign-off run. Its lvs items include CASE/port_order for every drawn case of the suite, of the families in tests/cases/npc and tests/cases/ports, and of the non-dual family in tests/cases/nondual.

