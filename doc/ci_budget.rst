.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit c19741d, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-21. Each stage printed its own line through GNU time.
The run took 1447 s of wall time and 2568 s of CPU time over its stages,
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
     - 8.8
     - 9.2
   * - unit tests
     -
     - 108.5
     - 107.6
   * - rule probes
     - 3
     - 5.5
     - 5.5
   * - synthesis of five cells
     - 2, with the next two
     - 3.1
     - 2.6
   * - abstract of five cells
     -
     - 2.4
     - 1.9
   * - extraction, a cell at a time
     -
     - 9.3
     - 9.1
   * - characterisation, two corners
     - 40
     - 827.8
     - 433.3
   * - slow-slope thresholds of celem2_1 for the datasheets
     -
     - 8.2
     - 8.1
   * - slow-slope thresholds of celem2rn_1, RN held high
     -
     - 12.6
     - 12.5
   * - views (Verilog and datasheets)
     -
     - 0.7
     - 0.6
   * - characterisation tests
     -
     - 5.3
     - 5.7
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
     - 947.6
     - 478.6
   * - case suite, synthesis of 30 cases
     - 10, with the next two lines
     - 530.0
     - 303.2
   * - case families npc and ports, synthesis of 8 cases
     -
     - 30.3
     - 24.3
   * - case suite and families, drc, lvs and the planted fault
     -
     - 48.6
     - 27.9
   * - study cell, synthesis of celem2_conventional
     -
     - 5.0
     - 4.9
   * - study cell, drc, abutment, lvs, lef and pex
     -
     - 14.1
     - 7.7

3. Reading
----------

Every stage but one lies inside its line. The case suite's synthesis took
530 s of CPU time, and with the two families and the sign-off of all 38 cases
609 s, against 600 s. Its median case took 2.11 s and fa_mirror the longest,
145.0 s. The same synthesiser took 500 s for the same three lines in the run
at 4ff21ef, and signoff/pending lists the excess as ci:case_suite_budget. The
two cases that the router refuses, fa_mirror and nor2_fold, took 222 s of
it, because each is tried at its least width, with spare sites and with the
port nets first before it is refused. The run at a287e0f that
this document gave before took 782 s for the same 30 cases. The synthesiser
of 4c7ad71 is the same as that of a287e0f, and it took 534 s and 464 s in two
runs of tools/synth_cases.py on two cores during this change. The CPU time of
a stage therefore varies by a third or more between runs on this machine.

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
