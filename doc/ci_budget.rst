.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit a287e0f, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-20. Each stage printed its own line through GNU time.
The run took 859 s of wall time and 1,315 s of CPU time over its stages,
against a budget of 60 minutes on two cores.

2. Stages
---------

The table sets each stage of the plan's budget beside its measured CPU time.
Stages whose parts are not built yet have no figure. The characterisation
stage ran the transients of inv_1 and celem2_1 at both corners, one ngspice
process a cell and corner. The thresholds stage ran benches/slow_slope.sp on
the extracted celem2_1 at both corners for its datasheet. The signoff stage ran
its own ngspice transients for the target rows, the slow-slope rows, the logic
and arcs checks, and the two planted keeper faults. The study cell stages draw
the conventional C-element of the C-element study and run it through
signoff/celem2_study.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - plan, CPU min
     - CPU s
     - wall s
   * - set-up (venv and packages)
     - 3, with the unit tests
     - 14.2
     - 14.7
   * - unit tests
     -
     - 124.3
     - 124.6
   * - rule probes
     - 3
     - 10.4
     - 10.7
   * - synthesis of four cells
     - 2, with the next two
     - 4.6
     - 4.2
   * - abstract of four cells
     -
     - 3.2
     - 2.7
   * - extraction, a cell at a time
     -
     - 9.9
     - 9.5
   * - characterisation, two corners
     - 40
     - 120.6
     - 61.6
   * - slow-slope thresholds of celem2_1 for the datasheets
     -
     - 19.6
     - 19.5
   * - views (Verilog and datasheets)
     -
     - 1.2
     - 1.1
   * - characterisation tests
     -
     - 6.1
     - 6.0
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
     - 99.7
     - 54.0
   * - case suite, synthesis of 30 cases
     - 10, with the next line
     - 782.3
     - 458.7
   * - case suite, drc, lvs and the planted fault
     -
     - 58.8
     - 34.0
   * - study cell, synthesis of celem2_conventional
     -
     - 34.9
     - 34.8
   * - study cell, drc, abutment, lvs, lef and pex
     -
     - 25.3
     - 14.9

3. Reading
----------

The case suite outgrows its line of 10 CPU minutes. Its synthesis took 782 s
of CPU time, and its drc, lvs and fault check 59 s more, against 600 s. The
two cases that the router refuses, fa_mirror and nor2_fold, spent 239 s and
105 s, because each is tried at its least width, with spare sites and with the
port nets first before it is refused. ao_complex16 drew after 104 s. The 28
cases that draw took 2.7 s at the median. Over all 30 cases the median is
3.0 s, and ten cases took more than 10 s, so the aim of issue 11 (a median
under 2 s and no case over 10 s) is not met. The same cases took about a sixth
less CPU time in the run at 803e21a that this document gave before, with the
same placer, router and order search for netlists without hints, so the CPU
time of a stage varies by that much between runs on this machine. The whole run stays well inside its budget of 60 minutes on
two cores, at 14 minutes of wall time. The stage is reported here, as the plan
asks of a stage that outgrows its line. Every other stage lies inside its line.

``make study`` writes the C-element study apart from CI, since its document
names its own commit and CPU time. Its last run took 86 s of ngspice CPU time
and 5.6 s to extract celem2_conventional and the kit's maj3_1, as
doc/study/celem2.rst gives.
