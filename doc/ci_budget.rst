.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit b8b6642, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-20. Each stage printed its own line through GNU time.
The run took 190 s of wall time and 246 s of CPU time in all, against a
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
     - 23.3
     - 25.2
   * - unit tests
     -
     - 32.0
     - 33.2
   * - rule probes
     - 3
     - 13.7
     - 14.6
   * - synthesis of three cells
     - 2, with the next two
     - 3.2
     - 3.2
   * - abstract of three cells
     -
     - 3.0
     - 2.8
   * - extraction, a cell at a time
     -
     - 9.9
     - 11.0
   * - characterisation, two corners
     - 40
     - 14.7
     - 8.1
   * - views (Verilog and datasheets)
     -
     - 1.0
     - 0.9
   * - characterisation tests
     -
     - 11.7
     - 12.4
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
     - 42.1
     - 24.9
   * - case suite, four cases (synthesis, abstract, drc and lvs)
     - 10
     - 47.8
     - 45.2

3. Reading
----------

Every stage built so far lies well inside its line. Characterisation of
inv_1 takes 7 s of ngspice CPU a corner, because the model section is written
into the deck and every transient of the cell runs in one process. The unit
tests grew to 32 s with the contact search, which synthesises the cases
several times. The signoff run is the largest stage, with abutment, arcs,
logic and drc the longest of its checks.
