.. ==============================================================================
.. characterisation.rst   how the Liberty views are measured
.. ==============================================================================

Characterisation
================

1. Inputs
---------

The characteriser reads, for each cell, the netlist that ``signoff extract``
wrote into build/extracted/, the cell's netlist in cells/ for its ports and its
functions, its arc file cells/X.arcs and its LEF in build/lef/ for the area.
Cells whose layout rows are listed in signoff/pending are skipped, and the
skip is printed. Template cells (tap_1 and fill_1) enter the Liberty with their
area and supply pins only.

A cell netlist states each output's behaviour in one comment line, as the
table below gives. A state-holding output names its next value as a Liberty
function of the inputs and of the output itself, as in the architecture's
table of cells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - line
     - meaning
   * - ``*.function Y (!A)``
     - Y is combinational, with this Liberty function of the inputs
   * - ``*.next_state Q (A&B) | (Q&(A|B))``
     - Q holds a state, and settles to this function of the inputs and of its
       present value

The netlist reader refuses, with file and line, a ``*.next_state`` line that
names no signal port, reads a rail or another output, does not read its own
output, lets the output invert itself under some input assignment (it would
have no stable state), or never sets or never clears the output. An output
takes one such line.

An arc file gives one vector a line, in the notation of the paper on
characterization of sequential self-timed elements (section 2.2). Each vector
names the active input and output and gives every pin as 0, 1, R, F or ``*``.
An output's value is its initial state: R starts from 0 and F from 1. The
two-input C-element has the four vectors below.

.. code-block:: text

   A : Q [A=R, B=1, Q=R]
   A : Q [A=F, B=0, Q=F]
   B : Q [A=1, B=R, Q=R]
   B : Q [A=0, B=F, Q=F]

The arc reader refuses a vector that cannot switch its output from any of its
side states: the outputs must hold their initial values at the start, a
state-holding output must be reachable there (see section 2), and the active
input's edge must move the active output and leave the others. The initial
state of a state-holding output must be 0 or 1, never ``*``. Vectors of
combinational outputs are held against the function only after the static
states have borne the function out, so that a wrong function is named as such.

A recovery or removal vector names a race of two input edges, the
constrained pin first and the related pin second, after the word recovery or
removal. It gives both edges as R or F, every other input as 0 or 1, and each
output as it ends when the constraint is met: R or F where it switches, 0 or 1
where it holds. Recovery is met when the constrained pin moves first, and
removal when it moves second. The C-element with active-low reset of
tests/cases/char has the four vectors below, from A = B = 1 with RN low
(design review finding R11).

.. code-block:: text

   recovery RN : A [A=F, B=1, RN=R, Q=R]
   removal  RN : A [A=F, B=1, RN=R, Q=0]
   recovery RN : B [A=1, B=F, RN=R, Q=R]
   removal  RN : B [A=1, B=F, RN=R, Q=0]

The arc reader refuses a constraint vector whose start does not force each
state-holding output to its initial value, whose met order does not end as
the vector gives, whose held output moves on the way, or whose two orders end
alike, so that the edges do not race. The last is finding R11's case, RN and
A both rising from A = 0, B = 1. It also refuses a second vector of one
constraint and a ``*`` in a constraint vector.

The corners are those of signoff/shareddiff.limits.toml. Their voltage and
temperature are read from the operating conditions of the kit's
sky130_fd_sc_hd Liberty file of the same name, and a limits file that gives
other values is refused. The models are the corner's section of the kit's
libs.tech/combined library, written into the deck in place of a ``.lib`` card.

.. list-table::
   :header-rows: 1

   * - corner
     - library
     - voltage
     - temperature
   * - tt
     - shareddiff__tt_025C_1v80
     - 1.8 V
     - 25 C
   * - ss
     - shareddiff__ss_100C_1v60
     - 1.6 V
     - 100 C

2. Runs
-------

One ngspice process runs one cell at one corner, with one thread, in its own
folder build/char/CELL/CORNER. It loops over every transient with alterparam
and reset, then takes an operating point in each static state of the inputs.
A pool of ``nproc`` workers runs the cell and corner pairs. Every search and
window has a fixed length, and no limit is set in seconds.

Each transient is one arc of the arc file at one slew, one load and one side
state. The active input is a straight ramp from rail to rail that lasts the
slew over 0.6, so that its 20 % to 80 % time is the slew, and the transient
lasts the ramp and 5 ns more. A side input given as ``*`` is run at each value
from which the output switches. At each grid point the delay, the transition
and the energy are each the largest over those side states, so that one table
may take its points from different side states. The file sides.txt in the
run's folder names the side state that gave each figure, and ``shareddiff
char`` prints its path for each cell and corner that had such a choice.

A transient of a state-holding output first sets the arc's initial state by
an input sequence, the way the cell is used, and then ramps the active input.
The sequence starts from an input assignment that forces the output to its
initial value whatever it held, taken at the operating point, and moves one
input at a time to the arc's start, each step holding the output. The
shortest such sequence is taken, by a search that visits each assignment once.
Each later step lasts 1 ns, and sequences are padded at their start to the
longest of the cell, so that every transient of a deck shares one time line.
For the C-element the table below gives the sequence of each arc.

.. list-table::
   :header-rows: 1

   * - arc
     - operating point
     - step at 0.1 ns
     - ramp at 1.1 ns
   * - A rising, Q rising
     - A=0, B=0, Q=0
     - B rises
     - A rises
   * - A falling, Q falling
     - A=1, B=1, Q=1
     - B falls
     - A falls
   * - B rising, Q rising
     - A=0, B=0, Q=0
     - A rises
     - B rises
   * - B falling, Q falling
     - A=1, B=1, Q=1
     - A falls
     - B falls

Delays and slews are measured from the start of the ramp on, and the energy
and input charge over the ramp and the 5 ns after it, so that the sequence
counts in neither.

A cell with a state-holding output has two static states wherever its inputs
let it hold either value, six for the C-element. Each operating point places
the output with a ``.nodeset`` whose value is a parameter of the state, so
that the cell settles in the state named.

The grid has five slews and five loads, evenly spaced on a log scale, as the
table below gives. The Liberty's max_transition and max_capacitance are the
last point of each.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - slew, ns
     - 0.01, 0.035, 0.1225, 0.4286, 1.5
   * - load, pF
     - 0.0005, 0.001655, 0.005477, 0.01813, 0.06

Recovery and removal are found by bisection on the outcome of a transient,
never on a delay push-out. Each step depends on the outcome before it, so the
search cannot be written into a ``.control`` block. It runs in a second
ngspice process of the cell and corner, in build/char/CELL/CORNER/constraints,
whose commands come one transient at a time through a pipe (``ngspice -p``)
and whose output is kept in constraints.log.

In each transient the constrained pin's 50 % crossing leads the related pin's
by a set time, negative where it trails. Both are straight ramps of their own
slew over 0.6, the earlier starts at 0.1 ns, the transient lasts 5 ns past the
later ramp, and each output carries the middle load, 5.477 fF. The outcome is
read from each output's highest and lowest voltage over the transient and over
its last 1 ns. An output that has not settled within 10 % of a rail over the
last 1 ns is refused, with the vector and the lead named, because a pass or a
fail read from it would be a guess. A recovery transient passes where every
output ends as the met order gives it. A removal transient passes where, in
addition, a held output stays within 10 % of VDD of its rail over the whole
transient. That glitch limit is GLITCH_PCT in shareddiff/char/constraints.py,
and it stays under the 20 % threshold from which the library measures a
transition, so that a met removal never shows an edge at the output.

Recovery is the least lead, and removal the least trail, at which the
transient passes. The search centres a bracket 64 ps wide on its seed, moves
it by whole widths until its lower end fails and its upper end passes, and
halves it six times, to 1 ps. An outcome that passes below and fails above
is refused as not monotonic, and so is a bracket that finds no edge after 16
moves. The counts are set in shareddiff/char/constraints.py, as the table
below gives, and no limit is set in seconds. A search thus takes 8 transients
where its seed's bracket holds the edge, and at most 24.

.. list-table::
   :header-rows: 1

   * - name
     - value
     - meaning
   * - RESOLUTION_PS
     - 1
     - width of the bracket after the last halving
   * - STEPS
     - 6
     - halvings of the bracket, which is 2^STEPS resolutions wide
   * - SHIFTS
     - 16
     - moves of the bracket before the search is refused
   * - SETTLED_PCT
     - 10
     - band around a rail in which an output has settled
   * - GLITCH_PCT
     - 10
     - largest glitch of a held output at which removal is met

The grid has three slews of the related pin by three of the constrained pin,
0.01, 0.1225 and 1.5 ns, the ends and the middle of the delay grid. The points
are searched in row order, each seeded from its neighbour before it in its
row, the first of a row from the point above it, and the first point from 0.
A run of the whole grid of the four vectors above at tt took 297 transients.

3. Figures
----------

Each figure is measured as the table below gives. Energies are in pJ,
capacitances in pF and leakage in nW, as the library header states. The
delay and slew thresholds are set once, as DELAY_PCT and SLEW_PCT in
shareddiff/char/decks.py, and the decks, the ramp's length, the library
header and the datasheets all read them there.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - measurement
   * - delay
     - from the input's 50 % crossing to the output's
   * - transition
     - from the output's 20 % crossing to its 80 % crossing
   * - internal energy
     - the energy that VPWR and VPB deliver over the transient, less the leakage of the final state over the same time, less the load's C V^2 only where the output rises, because only then does the supply charge the load (design review finding R10)
   * - pin capacitance
     - the charge that the driver delivers into the input over its transition, over the swing, at the middle grid point, the largest over the arcs of each edge; capacitance is the mean of rise and fall
   * - leakage
     - the power drawn from VPWR and VPB at an operating point in each static state, with cell_leakage_power their mean; a state-holding output's value is part of the state and of its ``when``
   * - recovery
     - the least time by which the constrained pin's 50 % crossing must lead the related pin's for every output to end as the met order gives it
   * - removal
     - the least time by which the constrained pin's 50 % crossing must trail the related pin's for every output to end as the met order gives it, a held output within 10 % of VDD of its rail throughout
   * - function
     - each output in each static state must settle within 10 % of the rail that its ``*.function`` gives, or the value that its ``*.next_state`` holds, or the run fails

4. Views
--------

A state-holding output is written to the Liberty as a statetable group with
one row for each assignment of the inputs that its next state reads, an
internal pin for its node, named I and the output as in the kit's IQ, and a
state_function on the output. The C-element's group follows. Its timing arcs
from A and B are positive_unate and carry no ``when``, because the function
allows one side state for each edge.

.. code-block:: text

   statetable ("A B", "IQ") {
       table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
   }

Recovery and removal are written as timing groups on the constrained pin,
with the related pin named. The timing type follows the related pin's edge,
as the kit does for RESET_B of its flip-flops clocked on CLK_N, and the table
follows the constrained pin's edge. RN rising against A falling is therefore
a recovery_falling and a removal_falling group, each with a rise_constraint
table. The table's template constraint_3x3 takes the related pin's slew as
index_1 and the constrained pin's as index_2, and the library header holds it
only where some cell has a constraint, so the libraries of the present cells
are unchanged.

.. code-block:: text

   pin ("RN") {
       timing () {
           related_pin : "A";
           timing_type : "recovery_falling";
           rise_constraint ("constraint_3x3") { ... }
       }
   }

``shareddiff views`` writes a Verilog model of each cell from the typical
Liberty: a UDP for each output, built from the truth table of its function,
and a specify block whose delays are the cell_rise and cell_fall tables at the
middle grid point. A state-holding output gets a sequential UDP built from the
statetable, with the current state as a column. Its rows with an x input are
written where every value of the x gives the same next state, so that A = 0
with B unknown still holds Q = 0.

The model of a state-holding cell carries the self-timed discipline check of
the characterization paper (section 2.3): an input may move again only once
the output has followed its last edge. An input that returns before the
output has followed it toggles the reg notifier and prints one line. The
paper writes the check as ``$nochange``, but Icarus Verilog does not run
timing checks (with ``-gspecify`` it warns that they are not supported), so
the check is plain behavioural code. It only raises the notifier and leaves the
output as the table gives it, because an input withdrawn before it excited the
output leaves the transistors in a defined state. An input that only sets or
only clears the output, such as B of an asymmetric C-element, gets no check,
because the output never follows one of its edges.

Recovery and removal groups on an input pin become a ``$recrem`` line in the
specify block, the constrained pin's edge against the related pin's, with both
limits at the middle point of the typical table (``$recovery`` or
``$removal`` where the Liberty gives one). The line is enabled by a wire
``race_PIN_RELATED`` where the statetable lets the two orders end apart only
from some levels of the other inputs, so that RN rising against A falling is
checked only while B is high. Icarus Verilog does not run timing checks, so the
model repeats each window in code under ```ifdef __ICARUS__``, which Icarus
defines and other simulators do not. The related edge may then not come
within removal before or recovery after the constrained edge. An edge inside
that window toggles the notifier and prints one line with its lead. A pin
that carries recovery or removal is a reset. It gets no discipline check of
its own, and while it holds the output at its set level the other inputs may
move freely. A Liberty without constraint groups gives a model without these
checks, and the views refuse a constraint table off the 3 by 3 grid, a timing
type other than recovery or removal on an input, and a second group of one
kind for one pair of pins. Like the discipline check, a violation only raises
the notifier and leaves the output as the table gives it.

``shareddiff views`` also writes a one-page datasheet from both Liberty files,
the LEF, the synthesis report and the specification rows. It opens with the
cell's symbol, a box marked C for a C-element and with the cell's name
otherwise, and gives a state-holding output's state table with its next-state
function. A cell with recovery or removal gets a reset section, with each
reset's delay to the output and its recovery and removal at the middle point
of each corner. No view carries a commit or a date, so a committed view equals
its rebuild (design review finding R5).

A cell that a slow-slope specification row names also gets its thresholds.
The sign-off's own runs of benches/slow_slope.sp come after the views, so
``make views`` first runs the bench on the extracted netlist through
``tools/slow_slope.py --write build/thresholds/CELL.json``, one ngspice thread
and one folder for each corner. ``shareddiff views --thresholds FOLDER`` reads
that file and fails, naming it, when the file is missing or garbled, lacks a
corner or a figure, was made for another cell, bench, voltage or temperature,
or holds a margin that differs from its two thresholds by more than 0.5 mV.
The datasheet's banner names the file. A record made with ``--hold RN=1``
names RN in its held inputs and gives the figures of A and B alone, and the
datasheet says that RN is held. A held input that is no input of the cell,
or held at a level other than 0 or 1, is refused.

5. Checks
---------

tests/test_char_runs.py compares two kinds of figure that signoff does not
simulate with its own ngspice runs against a second simulation written in the
test. inv_1's internal energy at the middle slew and 60 fF agreed within 0.3 %
on both edges with the supply charge integrated in Python from a transient,
and its input capacitance agreed within 7 % with the time that a 20 kOhm
resistor takes to charge the input to half the supply. Both figures come from
the run of that test on this change, and both tests bound the agreement
tightly enough to catch a factor of 2 or C V^2 taken off the wrong edge.

tests/test_char_celem.py characterises the schematic celem2_1 of
tests/cases/char at tt at the middle grid point (122.5 ps, 5.477 fF) and
compares two arcs with a deck written in the test, on a time line of its own.
The table below gives the run of ``pytest -s -m simulation
tests/test_char_celem.py`` on commit 81b9372. The two edges of one input differ
by more than a third in delay and by a factor of three in energy, and the test
allows 2 % in delay and 3 % in energy, so it catches a swapped edge and a
factor of 2.

.. list-table::
   :header-rows: 1

   * - arc
     - delay, characteriser
     - delay, own deck
     - energy, characteriser
     - energy, own supply charge
   * - A rising, Q rising
     - 132.77 ps
     - 132.73 ps
     - 10.695 fJ
     - 10.671 fJ
   * - B falling, Q falling
     - 182.93 ps
     - 183.16 ps
     - 33.728 fJ
     - 33.773 fJ

tests/test_char_recovery.py searches the schematic celem2rn_1 of
tests/cases/char at tt at the middle point of the constraint grid (0.1225 ns
on both pins) and checks each value with a deck written in the test, on a
time line of its own. With RN 5 ps further from the related edge than the
value, Q must rise and stay high for recovery, and stay under the glitch limit
for removal. With RN 5 ps closer, Q must end low for recovery and pass the
glitch limit for removal. The table below gives the run of ``pytest -s
tests/test_char_recovery.py`` on this change. A negative removal means that RN
may rise that long before the related pin falls and Q still stays low.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - Q, 5 ps further
     - Q, 5 ps closer
   * - recovery RN : A
     - 91 ps
     - ends at 1.800 V
     - ends at 0.000 V
   * - recovery RN : B
     - 102 ps
     - ends at 1.800 V
     - ends at 0.000 V
   * - removal RN : A
     - -83 ps
     - peaks at 0.061 V
     - peaks at 0.433 V
   * - removal RN : B
     - -92 ps
     - peaks at 0.055 V
     - peaks at 0.387 V

The same test runs tests/cases/char/celem2rn_1_fight.sp, in which an
always-on pfet holds a low Q near 0.4 V, and the search is refused on its
first transient in which Q ends low.
