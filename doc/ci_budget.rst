.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit 6c8bbf1, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-20. Each stage printed its own line through GNU time.
The run took 701 s of wall time and 953 s of CPU time in all, against a
budget of 60 minutes on two cores.

2. Stages
---------

The table sets each stage of the plan's budget beside its measured CPU time.
Stages whose parts are not built yet have no figure. The characterisation
stage ran 100 transients, 50 for inv_1 at each corner, and an operating point
in each of inv_1's two static states at each corner. The characterisation
tests ran three more transients of their own. The signoff stage ran its own
ngspice transients for the target rows and for the logic and arcs checks.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - plan, CPU min
     - CPU s
     - wall s
   * - set-up (venv and packages)
     - 3, with the unit tests
     - 20.9
     - 22.0
   * - unit tests
     -
     - 38.1
     - 38.2
   * - rule probes
     - 3
     - 12.0
     - 12.6
   * - synthesis of three cells
     - 2, with the next two
     - 2.8
     - 2.4
   * - abstract of three cells
     -
     - 2.9
     - 2.5
   * - extraction, a cell at a time
     -
     - 8.8
     - 8.9
   * - characterisation, two corners
     - 40
     - 13.8
     - 7.6
   * - views (Verilog and datasheets)
     -
     - 1.0
     - 0.8
   * - characterisation tests
     -
     - 11.3
     - 11.5
   * - study benches
     - 6
     - not built
     -
   * - block
     - 4
     - not built
     -
   * - signoff run
     - 30
     - 37.5
     - 20.9
   * - case suite, synthesis of 30 cases
     - 10, with the next line
     - 753.0
     - 532.1
   * - case suite, drc, lvs and the planted fault
     -
     - 52.6
     - 31.6

3. Reading
----------

The case suite outgrows its line of 10 CPU minutes. Its synthesis took 753 s
of CPU time, and its drc, lvs and fault check 53 s more, against 600 s. One
case, fa_mirror, spent 376 s of it before the contact search stopped at its
limit of 600 attempts. The 21 cases that draw took 4.4 s at the median. The
whole run stays well inside its budget of 60 minutes on two cores, at 12
minutes of wall time. The stage is reported here, as the plan
asks of a stage that outgrows its line. Every other stage lies inside its
line.
Characterisation of inv_1 takes 7 s of ngspice CPU a corner, because the
model section is written into the deck and every transient of the cell runs
in one process.
