# shareddiff

shareddiff is a Python tool and a standard-cell library for SKY130. The tool
turns a hand-written transistor netlist into a DRC- and LVS-clean cell on the
3.33 um hs333 row (site 0.48 um). The library adds the C-elements and reset
flip-flops that asynchronous designs need and the kit lacks.

## 1. Two commands

On a machine with the tools of section 2, two commands build and check
everything from a clean clone.

| command      | what it does |
|--------------|--------------|
| `make`       | creates the project's virtual environment in .venv when it is missing, installs the package there, synthesises every cell into build/gds/ and writes its LEF abstract into build/lef/ |
| `make check` | runs the unit tests and the rule probes, rebuilds every view, extracts and characterises each cell, writes the Verilog models and datasheets, runs the sign-off, prints signoff/pending, runs the tests that read the characterised views, runs the synthesiser cases through drc and lvs, and runs the study's conventional C-element through drc, abutment, lvs, lef and pex |

The `shareddiff` command lives in .venv/bin. Put it on PATH from the
project's root with `export PATH="$PWD/.venv/bin:$PATH"`, after which the
command lines of section 3 work as written. `.ci/run` is the CI entry. It
starts with an empty HOME and no .venv, puts .venv/bin on PATH in the same
way, installs the system packages it uses and calls `make check`.

`make char` characterises every cell into build/lib/ and `make views` writes
the Verilog models and datasheets from it. `make study` writes the C-element
study, doc/study/celem2.rst, from the characterised library. It names its
commit and CPU time, so `make check` leaves it alone. `make block`, whose stage
is not built yet, stops with a line that says so.

## 2. Tools the project needs

The sign-off command `signoff` judges the library. Its last line is the
verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in signoff/pending, which `make check`
prints. The library is not signed off while that list holds a row.

The flow also needs the following tools on PATH and the SKY130 kit under
`$PDK_ROOT` (default /opt/pdk).

| tool       | used for |
|------------|----------|
| signoff    | sign-off of every cell, and `signoff extract` for each cell's netlist |
| Magic      | the rule probes and extraction |
| KLayout    | the rule probes, with the kit's sky130A_mr.drc deck |
| ngspice    | benches |
| Python 3.11 with venv | the package, with gdstk, networkx and pytest from PyPI in .venv |
| GNU time   | the CPU and wall time of each stage |

## 3. Synthesiser

The command line draws one cell from its netlist and writes its abstract.
`--rules` defaults to rules/hs333.py and `-o` to build/gds/, so from the
project's root these two lines give the committed view of inv_1.

```
shareddiff synth cells/inv_1.sp --show-order
shareddiff abstract build/gds/inv_1.gds > build/lef/inv_1.lef
```

From Python the same synthesis is one call.

```python
import shareddiff
cell = shareddiff.synth("cells/inv_1.sp", "rules/hs333.py")
print(cell.order)          # the P and N rows of --show-order
cell.write_gds("build/gds/inv_1.gds")
```

A netlist holds one `.subckt` with `X` devices of the kit's models
sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt, bodies on VPB and
VNB. Sizes are in micrometres. The cell name and the ports are plain
identifiers, and the LEF lists its pins in the order of the port line, which
the synthesiser keeps in the GDS as property 1 of the prBoundary. A GDS without
that property gets its pins in alphabetical order, and `abstract` says so on
stderr. Keywords, parameters, unit suffixes and model names are read in any
case, and each device keeps the kit's spelling of its model. Cell, port, net
and device names are read as written. A byte order mark at the start of the
file is skipped.

Every refusal, of a netlist, a rule table, a GDS or an output path, is one
line `shareddiff: FILE[:LINE]: reason` with exit status 1, and nothing is
written. A refusal to write names the folder given or the file to be written
in it, never a temporary file, and `Cell.write_gds` gives the same reason as
the command line for the same path. From Python every refusal is a
`shareddiff.SynthesisError`. The row template is described in doc/template.rst.

Two kinds of `*.hint` line steer the synthesiser, as the table below gives.
Other kinds are read and not used yet.

| hint | effect |
|---|---|
| `*.hint fingers XP1 2` | folds XP1 into 2 fingers instead of the fewest that fit |
| `*.hint order P XP3 XP5 XP4 ...` | fixes the P row, left to right, one device name a finger and `.` for a column with no P finger |
| `*.hint order N XN3 XN5 XN4 ...` | fixes the N row in the same way, with as many columns as the P row |

Under an order hint the synthesiser turns each finger so that the row breaks
its diffusion least, and the report's `row order` line says that the row was
hinted.

A fingers hint names a device of the netlist and a whole count of 1 or more
whose fingers stay within the widths that the row draws, and each device takes
one such line at most. A fingers or order hint that breaks its rules, or that
stands in a template cell, is refused with its file and line.

Transmission gates and clocked inverters give P and N rows that are not
duals. The order search may then pair two different gate nets in one split
column, with the poly cut in the gap and a gate contact for each half, at one
site more than a shared column. Every net that joins the P and N rows cuts
the li1 of the gap in two, and a port net is completed in li1 alone. Where the
cheapest row makes one port net cross another, the synthesiser weighs up to
20,000 other rows built from each stage's cheapest rows for every pair of end
outlines, and routes up to two that no port net crosses, those whose met1
straps cross least first, then the cheapest, the second at its least width
only. A row with a split column, or
with a P and an N finger between the same two signal nets, routes its port
nets before the others. An internal net that li1 cannot complete takes a met1
strap, and where one strap cannot reach past another, a path that changes
between li1 and met1 at mcons. The report's `met1 straps` line counts both.

## 4. Characterisation and views

`shareddiff char` characterises each cell on the netlist that
`signoff extract` wrote, at the corners of the locked limits, whose voltage
and temperature it reads from the kit's sky130_fd_sc_hd Liberty headers. One
ngspice process runs one cell at one corner, with one thread, in its own
folder under build/char/, and a pool of `nproc` workers runs them all. The
method is described in doc/characterisation.rst. A cell's netlist names each
output's Liberty function in a `*.function` line, or for an output that holds
a state its next value in a `*.next_state` line such as
`*.next_state Q (A&B) | (Q&(A|B))`. Its arc file cells/X.arcs gives the
switching arcs in the vector notation of the paper on characterization of
sequential self-timed elements (section 2.2), for example `A : Y [A=R, Y=F]`.
An output's value in a vector is its initial state, R starting from 0 and F
from 1. An arc file may also name recovery and removal vectors such as
`recovery RN : A [A=F, B=1, RN=R, Q=R]`, whose output value is what Q does
when the constraint is met. The characteriser finds each by bisection on that
outcome and writes them as Liberty constraint groups, as
doc/characterisation.rst describes. The characteriser checks every static state against the
function before it writes build/lib/shareddiff__tt_025C_1v80.lib and
build/lib/shareddiff__ss_100C_1v60.lib.

`shareddiff views` writes from those files a Verilog model of each cell, with a
specify block at the middle grid point of the typical Liberty, into
build/verilog/, and a one-page datasheet into build/doc/. A cell whose Liberty
holds recovery and removal, such as celem2rn_1's RN against A and B, gets
`$recrem` lines in its model, repeated in code for Icarus Verilog, and a reset
section in its datasheet. It reads each
Liberty file whole before it writes anything, and it refuses a figure that is
not a finite number, a table whose rows do not fill its grid, and a grid other
than the characteriser's. A datasheet gives the met1 straps of the cell's
synthesis report build/gds/X.synth. A missing report, or one without that
line, fails the views, except for a cell without devices such as tap_1. The
committed copies in lib/, verilog/ and doc/datasheets/ are compared with a
fresh build by the sign-off's rebuilt check, and `make refresh` renews them.

## 5. Case suite

The 30 top-level netlists of tests/cases/ are the synthesiser's case suite,
written by the project without hints. `make cases` synthesises them with
tools/synth_cases.py, which prints each case's CPU time and the median and
maximum, runs signoff/cases.toml through drc, lvs and the planted faults of
tests/faults/, and prints the score of tools/case_score.py. The suite's gate
is 27 clean cases of 30, and `make cases` fails below it. In the run that
doc/ci_budget.rst records, 29 cases were clean in drc and lvs, and that
document gives the suite's CPU times. signoff/pending lists fa_mirror, the
case that does not synthesise, with its reason.

Two families of netlists in subfolders of tests/cases/ guard one repair each,
as the table below gives. `make cases` synthesises them after the suite, runs
them through the same sign-off and prints each family's score without a gate
of its own. A family case that fails and has no row in signoff/pending fails
the sign-off run, and with it `make cases`. All eight family cases were clean
in drc and lvs in the run that doc/ci_budget.rst records.

| family | cases | guards |
|---|---|---|
| tests/cases/npc | OR2, AND2, OR3, AND3 and the inverted-input OR2B and AND2B, each a NOR or NAND with its output inverter | npc joined across a corner gap between neighbouring columns' gate contacts (npc.1 and npc.2) |
| tests/cases/ports | an inverter whose port line runs backwards, and a half adder in the kit's order with COUT and SUM last | the LEF's pins in the order of the port line (lvs port_order) |

The twelve netlists of tests/cases/nondual/ are the non-dual family, written
by the project without hints. `make cases` synthesises them after the other
families with the same tool, which prints each case's CPU time, runs them
through the same sign-off and prints their score apart, as the table below
lists them. The plan's gate for the family is 8 clean cases of 12. It is not
in `make cases` yet, because fewer are clean, and signoff/pending lists the
gate and each case that does not synthesise with its reason.

| case | circuit |
|---|---|
| clkinv | clocked inverter with both clock phases as ports |
| einv | tristate inverter with its enable inverted inside |
| tgate | transmission gate with its enable inverted inside |
| mux2i_tg | inverting two-input multiplexer of transmission gates |
| xor2_tg | exclusive OR of two transmission gates |
| xnor2_tg | exclusive NOR of a transmission gate and a clocked inverter |
| dlatch_ci | D-latch, transmission-gate input, clocked-inverter feedback |
| dlatch_tg | D-latch, transmission-gate input and feedback |
| dlatch_c2mos | D-latch of clocked inverters |
| dlatch_ci_rn | dlatch_ci with an active-low reset in a NAND of the loop |
| dlatch_tg_rn | dlatch_tg with an active-low reset in a NAND of the loop |
| dff_ms | master-slave D flip-flop without set or reset |

## 6. Cells

The cells built so far follow. The plan's other cells are listed in
signoff/pending until they are built.

| cell     | function | size |
|----------|----------|------|
| inv_1    | Y = !A | 2 sites, 0.96 by 3.33 um |
| celem2_1 | Q+ = A B + Q (A + B), weak-feedback keeper | 8 sites, 3.84 by 3.33 um |
| celem2rn_1 | Q+ = RN (A B + Q (A + B)), active-low reset | 9 sites, 4.32 by 3.33 um |
| tap_1    | ntap to VPWR, ptap to VGND | 1 site |
| fill_1   | rails and wells only | 1 site |

The cells are characterised and checked at the tt and ss corners of
doc/characterisation.rst only, and their Liberty files bound no other
condition. celem2rn_1 fails to reset from Q = 1 with A and B high at -40 C on
typical devices at 1.8 V, and on slow devices at 1.6 V from 0 C down. At
100 C on typical devices at 1.8 V, V_TL exceeds V_TH on both inputs of
celem2_1 and celem2rn_1, so the slow-slope rows fail there.

celem2_1 is the weak-feedback C-element of the C-element study,
doc/study/celem2.rst, at the sizes of set W10 of the sizing sweep,
doc/study/celem2_sizing.rst. The conventional structure,
cells/study/celem2_conventional.sp, is drawn at set C13 in the row that its
`*.hint order` lines give, 10 sites by 3.33 um, and `make study-cells` runs it
through drc, abutment, lvs, lef and pex with signoff/celem2_study.toml. The
study extracts both structures and finds the weak-feedback one faster at both
corners. After extraction the conventional one falls short of the margin rule
below on input A at tt, though its schematic holds it.

Each input's V_TH - V_TL must be at least three times the 95 % upper
confidence bound of its standard deviation under the kit's mismatch models
(architecture section 9.1). The tools of the table below measure it, and
none of them runs in CI. The sign-off runs 30 samples of its own at tt for
the rows that every sample must hold.

| command | what it does |
|---|---|
| `make margins` | runs tools/margins.py, 30 fixed seeds of the slow-slope bench under tt_mm and ss_mm on the extracted celem2_1 and celem2rn_1, and writes signoff/CELL.margins.toml with the sizes measured; a rerun that repeats the figures keeps the file |
| `make study` | runs `make margins` and writes doc/study/celem2.rst |
| `python -m tools.size_celem2 --workers 6` | the sizing sweep of both structures, which writes doc/study/celem2_sizing.rst |

The margin rows of signoff/shareddiff.toml repeat the limits of each record,
and tests/test_margins.py fails when a row or the sizes of cells/celem2_1.sp
or cells/celem2rn_1.sp leave it.

celem2rn_1 is celem2_1 at the same sizes with an active-low reset, a P
device from qn to VPWR and an N device in series with the N stack. The
slow-slope and mismatch runners take it with `--hold RN=1`, which ties RN to
VPWR in the bench's wrapper. `python -m tools.reset cells/celem2rn_1.sp`
runs benches/celem2rn_reset.sp, which lowers RN from each state that holds
Q = 1 and then moves A and B with RN low. Its recovery and removal are those
of RN rising against A falling and against B falling from A = B = 1, the only
state in which the order of the two edges decides Q (design review finding
R11).

A sign-off deck instantiates its cell by name, so celem2rn_1's rows run on
copies of celem2_1's benches with RN tied to VPWR,
benches/celem2rn_slow_slope.sp and benches/celem2rn_targets.sp, which
tests/test_celem2rn_benches.py holds line by line to their sources.

## 7. Repository

The folders follow the flow.

| path | holds |
|------|-------|
| shareddiff/ | the package |
| rules/hs333.py | the rule table and layers of the template |
| cells/ | cell netlists and their arc files, and in cells/study/ the C-element structure that the study did not choose |
| shareddiff/char/, shareddiff/views/ | the characteriser and the generators of the Verilog and datasheet views |
| lef/ | committed LEF views, refreshed by `make refresh`, and lef/site.lef |
| lib/, verilog/ | committed Liberty files and Verilog models, refreshed by `make refresh` |
| benches/ | sign-off benches, the slow-slope thresholds among them |
| block/ | routing tracks of the row |
| signoff/ | the sign-off configurations of the library, of the cases and of the study's C-element, the locked limits and the pending list |
| tests/ | unit tests, the rule probes (tests/rules/) and test inputs (tests/cases/), whose top-level netlists are the synthesiser cases |
| tools/ | the per-cell extraction, the synthesis of the case suite with its CPU times, the suite's score, the slow-slope and reset runners, the C-element sizing sweep and study, and the command and commit that each generated document names |
| doc/ | the template, the characterisation method, the design review table, the CI budget, the cells' datasheets in doc/datasheets/ and the studies in doc/study/ |

The locked limits file signoff/shareddiff.limits.toml is copied from the
project's shared lock by `make lock`, never by CI.
