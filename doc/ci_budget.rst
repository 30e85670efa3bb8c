.. ==============================================================================
.. ci_budget.rst   CPU and wall time of each CI stage
.. ==============================================================================

CI budget
=========

1. Run
------

The figures below come from one run of ``.ci/run`` on a clean clone of main at
commit 854e287, pinned to two cores with ``taskset -c 0,1`` and started with an
empty HOME, on 2026-12-20. Each stage printed its own line through GNU time.
The run took 133 s of wall time and 147 s of CPU time in all, against a
budget of 60 minutes on two cores.

2. Stages
---------

The table sets each stage of the plan's budget beside its measured CPU time.
Stages whose parts are not built yet have no figure. No stage ran a transient
of its own. The signoff stage ran its own ngspice transients for the two
target rows, one at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - plan, CPU min
     - CPU s
     - wall s
   * - set-up (venv and packages)
     - 3, with the unit tests
     - 31.8
     - 34.2
   * - unit tests
     -
     - 18.7
     - 19.1
   * - rule probes
     - 3
     - 12.8
     - 14.6
   * - synthesis of three cells
     - 2, with the next two
     - 2.9
     - 2.7
   * - abstract of three cells
     -
     - 2.8
     - 2.6
   * - extraction, a cell at a time
     -
     - 7.8
     - 8.3
   * - characterisation
     - 40
     - not built
     -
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
     - 33.2
     - 18.7
   * - case suite, three cases (synthesis, abstract, drc and lvs)
     - 10
     - 31.9
     - 29.3

3. Reading
----------

Every stage built so far lies well inside its line. The unit tests grew from
4 s to 19 s with the contact search, which synthesises the cases several
times. The case suite's synthesis is dominated by the contact search, about
5 s for each three-column case. The signoff run is the largest stage, with
abutment, drc and spec the longest of its checks.
