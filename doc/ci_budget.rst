.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit 803e21a, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-20. Each stage printed its own line through GNU time.
The run took 701 s of wall time and 1,089 s of CPU time in all, against a
budget of 60 minutes on two cores.

2. Stages
---------

The table sets each stage of the plan's budget beside its measured CPU time.
Stages whose parts are not built yet have no figure. The characterisation
stage ran the transients of inv_1 and celem2_1 at both corners, one ngspice
process a cell and corner. The signoff stage ran its own ngspice transients
for the target rows, the slow-slope rows, the logic and arcs checks, and the
two planted keeper faults.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - plan, CPU min
     - CPU s
     - wall s
   * - set-up (venv and packages)
     - 3, with the unit tests
     - 16.3
     - 16.8
   * - unit tests
     -
     - 120.5
     - 120.6
   * - rule probes
     - 3
     - 10.1
     - 10.3
   * - synthesis of four cells
     - 2, with the next two
     - 4.8
     - 4.3
   * - abstract of four cells
     -
     - 3.6
     - 3.1
   * - extraction, a cell at a time
     -
     - 10.3
     - 10.3
   * - characterisation, two corners
     - 40
     - 116.3
     - 59.9
   * - views (Verilog and datasheets)
     -
     - 0.9
     - 0.8
   * - characterisation tests
     -
     - 5.6
     - 5.5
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
     - 102.5
     - 56.0
   * - case suite, synthesis of 30 cases
     - 10, with the next line
     - 655.9
     - 381.3
   * - case suite, drc, lvs and the planted fault
     -
     - 42.1
     - 25.6

3. Reading
----------

The case suite outgrows its line of 10 CPU minutes. Its synthesis took 656 s
of CPU time, and its drc, lvs and fault check 42 s more, against 600 s. The
two cases that the router refuses, fa_mirror and nor2_fold, spent 189 s and
90 s, because each is tried at its least width, with spare sites and with the
port nets first before it is refused. ao_complex16 drew after 89.6 s, on the
fourteenth placement. The 28 cases that draw took 2.6 s at the median. Over
all 30 cases the median is 3.0 s, and nine cases took more than 10 s, so the
aim of issue 11 (a median under 2 s and no case over 10 s) is not met. The
whole run stays well inside its budget of 60 minutes on two cores, at 12
minutes of wall time. The stage is reported here, as the plan asks of a stage
that outgrows its line. Every other stage lies inside its line.

``make study`` writes the C-element study apart from CI, since its document
names its own commit and CPU time. Its last run took 58 s of ngspice CPU time
and 3.2 s to extract the kit's maj3_1, as doc/study/celem2.rst gives.
