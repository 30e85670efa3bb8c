.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit 5694606, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-21. Each stage printed its own line through GNU time.
The run took 3083 s of wall time and 5369 s of CPU time over its stages,
against a budget of 60 minutes on two cores.

2. Stages
---------

The table sets each stage of the plan's budget beside its measured CPU time.
Stages whose parts are not built yet have no figure. The characterisation
stage ran the transients of inv_1, celem2_1 and celem2rn_1 at both corners,
one ngspice process a cell and corner, and the recovery and removal searches
of celem2rn_1 in a second process of that cell and corner. celem2rn_1 took
497 transients at tt and 541 at ss, most of the stage. The thresholds stages
ran benches/slow_slope.sp on the extracted celem2_1 and celem2rn_1 at both
corners for their datasheets. The signoff stage ran its own ngspice transients
for the target rows, the slow-slope rows, the logic and arcs checks with
celem2rn_1's recovery and removal, and the six planted keeper faults. It also
ran the margin rows of both C-elements and 30 mismatch samples of each
C-element's slow-slope bench at tt, for the rows that every sample must hold.
The study cell stages draw the conventional C-element of the C-element study
and run it through signoff/celem2_study.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - plan, CPU min
     - CPU s
     - wall s
   * - set-up (venv and packages)
     - 3, with the unit tests
     - 18.7
     - 19.8
   * - unit tests
     -
     - 245.7
     - 247.5
   * - rule probes
     - 3
     - 10.8
     - 11.3
   * - synthesis of five cells
     - 2, with the next two
     - 6.1
     - 5.6
   * - abstract of five cells
     -
     - 4.4
     - 4.0
   * - extraction, a cell at a time
     -
     - 16.3
     - 16.3
   * - characterisation, two corners
     - 40
     - 1373.4
     - 729.3
   * - slow-slope thresholds of celem2_1 for the datasheets
     -
     - 19.0
     - 19.6
   * - slow-slope thresholds of celem2rn_1, RN held high
     -
     - 29.6
     - 30.0
   * - views (Verilog and datasheets)
     -
     - 1.1
     - 1.1
   * - characterisation tests
     -
     - 7.5
     - 8.3
   * - study benches
     - 6
     - not in CI
     -
   * - block
     - 4
     - not built
     -
   * - signoff run
     - 30
     - 1753.7
     - 901.3
   * - case suite, synthesis of 30 cases
     - 10, with the next three lines
     - 586.5
     - 385.5
   * - case families npc and ports, synthesis of 8 cases
     -
     - 54.1
     - 43.7
   * - non-dual family, synthesis of 12 cases
     -
     - 1047.2
     - 541.0
   * - case suite and families, drc, lvs and the planted faults
     -
     - 151.9
     - 79.2
   * - study cell, synthesis of celem2_conventional
     -
     - 14.1
     - 14.1
   * - study cell, drc, abutment, lvs, lef and pex
     -
     - 29.4
     - 16.5

3. Reading
----------

Two stages lie outside their lines. The case suite's synthesis took 587 s
of CPU time, and with the two families, the non-dual family of 12 cases and
the sign-off of all 50 cases 1840 s, against 600 s. The non-dual family alone
took 1047 s, of which the five cases that the router refuses took 712 s,
because each is tried in two rows, in both net orders, and the first row also
with spare sites, before it is refused. The characterisation took 1373 s
against 40 minutes, within its line, and the signoff run 1754 s, just under
its 30 minutes. The unit tests took 246 s, and with the set-up 264 s,
against the 3 minutes of their line.

The same stages ran at c19741d in 2568 s of CPU time in all, where this run
took 5369 s. Of the stages that this change does not touch, the
characterisation took 828 s there and 1373 s here, and the signoff run 948 s
and 1754 s, on the same cells, netlists and benches. This machine therefore
ran about 1.6 times slower than in that run, and the run's 3083 s of wall time
leaves 517 s of the 60 minutes. signoff/pending lists the case suite's excess
as ci:case_suite_budget, with the plan change that it needs.

A figure from another run therefore says little about a change. The suite's
30 cases were synthesised by tools/synth_cases.py at 4c7ad71 and at 76d5f21 at
the same time, each pinned to two cores of its own (``taskset -c 0,1`` and
``-c 2,3``), and the table below gives the CPU time of each whole run, with
its median and slowest case. The search at 76d5f21 routes each set of
contacts once, where 4c7ad71 routed the last pad's contacts twice.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - commit
     - CPU s
     - median s
     - slowest case, s
   * - 4c7ad71
     - 464.5
     - 1.87
     - fa_mirror, 151.2
   * - 76d5f21
     - 462.1
     - 1.84
     - fa_mirror, 142.7

The tools of the C-element sizing run apart from CI, since each document or
record that they write names its own commit and CPU time. The table below
gives their last runs, as the files that they wrote give them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - command
     - commit
     - ngspice CPU s
     - wall s
   * - ``python -m tools.margins``, run by ``make margins``
     - 3c23067
     - 654
     - not recorded
   * - ``python -m tools.celem2_study``, the last stage of ``make study``
     - 9cd6440
     - 1034
     - 568
   * - ``python -m tools.size_celem2 --workers 6``
     - 6df0bd2
     - 5919
     - 1038
