# ==============================================================================
# size_celem2.py   slow-slope sizing sweep of both C-element structures
# ==============================================================================
#
# Writes doc/study/celem2_sizing.rst. Each size set is the study netlist with
# the W and L of its device roles replaced, and the chosen set must equal the
# committed netlist, so that the document and the netlists cannot drift apart.

import argparse
import dataclasses
import math
import multiprocessing
import re
import resource
import sys
import textwrap
import time
from pathlib import Path

from tools import provenance, slow_slope

ROOT     = slow_slope.ROOT
DOCUMENT = ROOT / "doc" / "study" / "celem2_sizing.rst"
OUTPUT   = ROOT / "build" / "size_celem2"
WORKERS  = 3
AIM      = 0.10
STEPS    = ["20n", "1n", "0.3n"]

BINDING = ("th_over_tl", "ih_over_th")
STRETCH = "tl_over_il"
ROWS    = {"th_over_tl": "V_TL < V_TH", "ih_over_th": "V_TH < V_IH", "tl_over_il": "V_IL < V_TL"}


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Structures and size sets
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Structure:
    name: str
    title: str
    netlist: Path
    roles: tuple
    p_stack: str
    n_stack: str
    keepers: tuple


@dataclasses.dataclass(frozen=True)
class Sizes:
    label: str
    note: str
    sizes: tuple

    def of(self, role):
        return dict(self.sizes)[role]


WEAK = Structure(
    "weak", "weak-feedback", ROOT / "cells" / "celem2_1.sp",
    (("P stack",  ("XP1", "XP2")),
     ("N stack",  ("XN1", "XN2")),
     ("P keeper", ("XP4",)),
     ("N keeper", ("XN4",)),
     ("output P", ("XP3",)),
     ("output N", ("XN3",))),
    "P stack", "N stack", ("P keeper", "N keeper"))

CONVENTIONAL = Structure(
    "conventional", "conventional", ROOT / "cells" / "study" / "celem2_conventional.sp",
    (("P stack",          ("XP1", "XP2")),
     ("N stack",          ("XN1", "XN2")),
     ("P keeper, Q",      ("XP4",)),
     ("P keeper, A and B", ("XP5", "XP6")),
     ("N keeper, Q",      ("XN4",)),
     ("N keeper, A and B", ("XN5", "XN6")),
     ("output P",         ("XP3",)),
     ("output N",         ("XN3",))),
    "P stack", "N stack", ("P keeper, Q", "P keeper, A and B", "N keeper, Q", "N keeper, A and B"))


def weak(label, note, p_stack, n_stack, keeper_length, output_p, output_n=0.85):
    return Sizes(label, note, (("P stack", (p_stack, 0.15)), ("N stack", (n_stack, 0.15)),
                               ("P keeper", (0.42, keeper_length)), ("N keeper", (0.42, keeper_length)),
                               ("output P", (output_p, 0.15)), ("output N", (output_n, 0.15))))


def conventional(label, note, p_stack, n_stack, p_keeper, n_keeper_q, n_keeper_inputs):
    return Sizes(label, note, (("P stack", (p_stack, 0.15)), ("N stack", (n_stack, 0.15)),
                               ("P keeper, Q", (p_keeper, 0.15)), ("P keeper, A and B", (p_keeper, 0.15)),
                               ("N keeper, Q", (n_keeper_q, 0.15)), ("N keeper, A and B", (n_keeper_inputs, 0.15)),
                               ("output P", (1.0, 0.15)), ("output N", (0.85, 0.15))))


# The plan's rows first, then the steps taken from them.
TRIED = {
    "weak": [
        weak("W1", "plan, keeper at L 0.73 um",                               1.335, 0.65, 0.73, 0.74),
        weak("W2", "plan, keeper at L 1.0 um",                                1.335, 0.65, 1.0,  1.0),
        weak("W3", "plan's failing row, P stack 1.0 um, keeper at L 0.5 um",  1.0,   0.65, 0.5,  0.74),
        weak("W4", "W1 with the N stack at one whole finger",                 1.335, 0.85, 0.73, 0.74),
        weak("W5", "W2 with the N stack at one whole finger",                 1.335, 0.85, 1.0,  1.0),
        weak("W6", "W4 with a wider output inverter, for speed",              1.335, 0.85, 0.73, 0.9, 1.7),
        weak("W7", "W6 with each P stack device in two fingers and the output N in one, for speed",
             2.67, 0.85, 0.73, 0.9, 0.85),
        weak("W8", "W7 with each N stack device in two fingers as well",      2.67,  1.7,  0.73, 0.9, 0.85),
    ],
    "conventional": [
        conventional("C1", "minimum keeper (finding R2)",                        1.0,  0.65, 0.42,  0.42, 0.42),
        conventional("C2", "plan, keeper 1.335 / 0.85 um",                       1.0,  0.65, 1.335, 0.85, 0.85),
        conventional("C3", "C2 with a weaker P stack",                           0.55, 0.65, 1.335, 0.85, 0.85),
        conventional("C4", "C2 with the least P stack and a whole N finger",     0.42, 0.85, 1.335, 0.85, 0.85),
        conventional("C5", "C2 with the input-gated N keeper in two fingers",    1.0,  0.65, 1.335, 0.85, 1.7),
        conventional("C6", "C5 with a weaker P stack and a whole N finger",      0.55, 0.85, 1.335, 0.85, 1.7),
        conventional("C7", "C5 with the least P stack and a whole N finger",     0.42, 0.85, 1.335, 0.85, 1.7),
        conventional("C8", "C7 with the Q-gated N keeper at 1.7 um as well",     0.42, 0.85, 1.335, 1.7,  1.7),
    ],
}
CHOSEN = {"weak": "W6", "conventional": "C7"}
FOLDED = ("W7", "W8")
STRUCTURES = {"weak": WEAK, "conventional": CONVENTIONAL}


def fault(structure, chosen):
    """The chosen sizes with every keeper device at the W and L of the stack device of its polarity."""
    sizes = dict(chosen.sizes)
    for role in structure.keepers:
        sizes[role] = sizes[structure.p_stack if role.startswith("P") else structure.n_stack]
    return Sizes(f"{chosen.label}K", f"{chosen.label} with the keeper at the stack's W and L", tuple(sizes.items()))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"(?im)^(X\w+)(\s.*?)\bW=(\S+)\s+L=(\S+)\s*$")


def devices_of(structure, sizes):
    return {device: sizes.of(role) for role, names in structure.roles for device in names}


def netlist_sizes(path):
    """W and L of each device line of a netlist, in micrometres."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    return {match[1]: (float(match[3]), float(match[4])) for match in DEVICE.finditer(text)}


def render(structure, sizes):
    """The structure's netlist with the W and L of each device replaced by the size set's."""
    text = structure.netlist.read_text()
    wanted = devices_of(structure, sizes)
    missing = set(wanted) - set(netlist_sizes(structure.netlist))
    if missing:
        raise SizingError(f"{structure.netlist}: has no device line {', '.join(sorted(missing))} with W and L")

    def replace(match):
        width, length = wanted.get(match[1], (float(match[3]), float(match[4])))
        return f"{match[1]}{match[2]}W={width:g} L={length:g}"
    return DEVICE.sub(replace, text)


def check_chosen(structure, chosen):
    found = netlist_sizes(structure.netlist)
    for device, size in devices_of(structure, chosen).items():
        if found.get(device) != size:
            raise SizingError(f"{structure.netlist}: {device} is {found.get(device)} um, and the chosen set "
                              f"{chosen.label} gives {size}; put the chosen sizes in the netlist")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    """One run of the bench; returns the job's key, its figures or its error, and ngspice's CPU seconds."""
    key, text, corner, step = job
    folder = OUTPUT / key
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.sp"
    netlist.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = slow_slope.measure(corner, netlist, folder, step=step)
    except slow_slope.SlowSlopeError as error:
        result = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return key, result, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def jobs_of(corners):
    jobs, sets = [], []
    for name, structure in STRUCTURES.items():
        chosen = next(sizes for sizes in TRIED[name] if sizes.label == CHOSEN[name])
        check_chosen(structure, chosen)
        for sizes in [*TRIED[name], fault(structure, chosen)]:
            sets.append((structure, sizes))
            for corner in corners.values():
                jobs.append((f"{sizes.label}/{corner.name}", render(structure, sizes), corner, None))
    chosen = next(sizes for sizes in TRIED["weak"] if sizes.label == CHOSEN["weak"])
    for step in STEPS:
        jobs.append((f"{chosen.label}/tt_step_{step}", render(WEAK, chosen), corners["tt"], step))
    # The finest step runs longest, so it starts first.
    jobs.sort(key=lambda job: job[3] != STEPS[-1])
    return sets, jobs


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def least(figures, margin):
    """The smaller of the two inputs' figures for a margin, with its input."""
    a, b = figures[f"a_{margin}"], figures[f"b_{margin}"]
    return (a, "A") if a <= b else (b, "B")


def failures(results, label, corners):
    """Each binding row that a size set fails, as 'input row at corner'."""
    found = []
    for corner in corners:
        figures = results[f"{label}/{corner}"]
        for pin in ("a", "b"):
            for margin in BINDING:
                if figures[f"{pin}_{margin}"] <= 0:
                    found.append(f"{pin.upper()} {ROWS[margin]} at {corner}")
    return found


def verdict(results, label, corners):
    failed = failures(results, label, corners)
    if failed:
        return "fails " + ", ".join(failed)
    lowest = min(least(results[f"{label}/{corner}"], margin)[0] for corner in corners for margin in BINDING)
    return "meets the aim" if lowest >= AIM else f"holds, least margin {lowest * 1000:.1f} mV"


def claims(results):
    """The document's sentences about the chosen sets, checked against this run."""
    corners = ("tt", "ss")
    for name in TRIED:
        for sizes in TRIED[name]:
            for corner in corners:
                if f"{sizes.label}/{corner}" not in results:
                    raise SizingError(f"no run of {sizes.label} at {corner}")
    for name, label in CHOSEN.items():
        if verdict(results, label, corners) != "meets the aim":
            raise SizingError(f"the chosen set {label} {verdict(results, label, corners)}, under the aim of {AIM:.2f} V")
    for sizes in TRIED["conventional"]:
        if verdict(results, sizes.label, corners) == "meets the aim" and (
                sizes.of("P stack")[0] != 0.42 or sizes.of("N keeper, A and B")[0] != 1.7):
            raise SizingError(f"{sizes.label} meets the aim without the least P stack and a folded input-gated N keeper")
    old, new = (least(results[f"{label}/ss"], "ih_over_th")[0] for label in ("W1", "W4"))
    if new <= old:
        raise SizingError("W4 does not widen the V_IH - V_TH margin at ss over W1")
    chosen, base = (next(sizes for sizes in TRIED["weak"] if sizes.label == label) for label in (CHOSEN["weak"], "W4"))
    inverter = ("output P", "output N")
    if any(chosen.of(role) != base.of(role) for role, _ in WEAK.roles if role not in inverter) or all(
            chosen.of(role)[0] <= base.of(role)[0] for role in inverter):
        raise SizingError(f"{CHOSEN['weak']} is not W4 with a wider output inverter, as the document says")
    for label in FOLDED:
        if verdict(results, label, corners) == "meets the aim":
            raise SizingError(f"{label}, with a folded P stack, meets the aim, against the document")
    for corner in corners:
        moved = max(abs(results[f"C8/{corner}"][name] - results[f"{CHOSEN['conventional']}/{corner}"][name])
                    for name in slow_slope.THRESHOLDS)
        if moved > 0.005:
            raise SizingError(f"the Q-gated N keeper moves a threshold by {moved * 1000:.1f} mV at {corner}")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def um(value):
    """A size in micrometres with at least one decimal, as the netlists write it."""
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def wrapped(part):
    """A sentence paragraph broken at 79 columns; comments, tables and titles as they are."""
    if part.startswith("..") or "\n" in part or len(part) <= 79:
        return part
    # A line that starts with "- " would read as a list item, so the minus
    # of a difference stays with both its terms.
    text = textwrap.fill(part.replace(" - ", "\0-\0"), 79, break_long_words=False, break_on_hyphens=False)
    return text.replace("\0", " ")


def spoken(step):
    return f"{step[:-1]} ns"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def size_table(structure, sets):
    header = ["set", *[role for role, _ in structure.roles], "note"]
    rows = []
    for sizes in sets:
        rows.append([sizes.label, *[f"{um(sizes.of(role)[0])} / {um(sizes.of(role)[1])}" for role, _ in structure.roles],
                     sizes.note])
    return table(header, rows)


def threshold_table(sets, results, corners):
    header = ["set", "corner", "A V_TH", "A V_TL", "B V_TH", "B V_TL",
              "least V_TH - V_TL", "least V_IH - V_TH", "least V_TL - V_IL"]
    rows = []
    for sizes in sets:
        for corner in corners:
            figures = results[f"{sizes.label}/{corner}"]
            rows.append([sizes.label, corner, *[f"{figures[name]:.3f}" for name in slow_slope.THRESHOLDS],
                         *[f"{value:.3f} ({pin})" for value, pin in
                           (least(figures, margin) for margin in (*BINDING, STRETCH))]])
    return table(header, rows)


def verdict_table(sets, results, corners):
    return table(["set", "verdict"], [[sizes.label, verdict(results, sizes.label, corners)] for sizes in sets])


def chosen_table(structure, chosen):
    rows = [[", ".join(names), role, um(chosen.of(role)[0]), um(chosen.of(role)[1])]
            for role, names in structure.roles]
    return table(["devices", "role", "W um", "L um"], rows)


def output_shift(results):
    """The largest move of a threshold, in volts, from W4 to the chosen weak set, over both corners."""
    return max(abs(results[f"{CHOSEN['weak']}/{corner}"][name] - results[f"W4/{corner}"][name])
               for corner in ("tt", "ss") for name in slow_slope.THRESHOLDS)


def document(sets, results, corners, seconds, wall, command, commit, workers):
    names = list(corners)
    structures = {name: [sizes for structure, sizes in sets if structure.name == name and sizes in TRIED[name]]
                  for name in STRUCTURES}
    faults = [(structure, sizes) for structure, sizes in sets if sizes not in TRIED[structure.name]]
    step = slow_slope.step_of()
    if not re.fullmatch(r"[0-9.]+n", step):
        raise SizingError(f"the bench's step {step} is not written in nanoseconds")
    step_keys = {other: f"{CHOSEN['weak']}/tt_step_{other}" for other in STEPS}
    step_keys[step] = f"{CHOSEN['weak']}/tt"
    reference = results[step_keys[STEPS[-1]]]
    runs = len(results)

    out = []
    out.append(".. " + "=" * 78)
    out.append(".. celem2_sizing.rst   slow-slope sizing of both C-element structures")
    out.append(".. " + "=" * 78)
    out.append(".. Written by tools/size_celem2.py from cells/celem2_1.sp,")
    out.append(".. cells/study/celem2_conventional.sp, cells/inv_1.sp and benches/slow_slope.sp.")
    out.append("")
    out.append("Sizing of the two C-element structures")
    out.append("======================================")
    out.append("")
    out.append("1. Run")
    out.append("------")
    out.append("")
    out.append(f"The figures below come from ``{command}`` at commit {commit}. The command made "
               f"{runs} ngspice runs of benches/slow_slope.sp through tools/slow_slope.py on {workers} workers, "
               f"which took {seconds:.0f} s of ngspice CPU time and {wall:.0f} s of wall time. Every run is "
               "at schematic level, with the kit's libs.tech/combined models and no wiring, so the thresholds "
               "after extraction will differ. No mismatch run and no delay run was made.")
    out.append("")
    out.append("2. Bench")
    out.append("--------")
    out.append("")
    out.append("The C-element drives inv_1, both at schematic level (cells/inv_1.sp). For each input, both "
               "inputs are first set low, the other input is "
               "raised and the measured input ramps up over 50 us, which gives V_TH where Q crosses VDD/2. The "
               "other input is then lowered and the measured input ramps down, which gives V_TL. A ramp on "
               "which Q does not cross VDD/2 reads VDD. V_IL and V_IH are the unity-gain points of a second "
               "inv_1 on a DC sweep of the same deck, as the table below gives for each corner.")
    out.append("")
    rows = []
    for name, corner in corners.items():
        figures = results[f"{CHOSEN['weak']}/{name}"]
        rows.append([name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                     f"{figures['inv_1_vil']:.3f}", f"{figures['inv_1_vih']:.3f}"])
    out.append(table(["corner", "process", "VDD V", "temperature C", "V_IL V", "V_IH V"], rows))
    out.append(f"The largest time step is {spoken(step)}. Section 7 compares it with finer and coarser steps.")
    out.append("")
    out.append("3. Aim")
    out.append("------")
    out.append("")
    out.append("The binding rows are V_TL < V_TH and V_TH < V_IH for each input at tt and ss. V_IL < V_TL is "
               "a stretch row (design review finding R4). The sizing aims at a margin of "
               f"{AIM:.2f} V on each binding row, because the QDI robustness thesis (section 6.2) reports "
               "standard deviations of several tens of millivolts for the thresholds of a 45 nm cell and "
               "sizes to three of them. A row counts as held here only above 0, since a cell that switches "
               "on neither ramp reads V_TH = V_TL = VDD and so 0. Each verdict below names the binding rows "
               "that fail, or the least binding margin where it is under the aim.")
    out.append("")
    for number, name in ((4, "weak"), (5, "conventional")):
        structure = STRUCTURES[name]
        title = f"{number}. {structure.title.capitalize()} structure"
        out += [title, "-" * len(title), ""]
        out.append(f"The size sets tried follow, each device role as W / L in um. The devices of each role "
                   f"are named in section 6.")
        out.append("")
        out.append(size_table(structure, structures[name]))
        out.append("The thresholds of each set follow in volts. Each least margin names its input.")
        out.append("")
        out.append(threshold_table(structures[name], results, names))
        out.append("The verdicts of the sets follow.")
        out.append("")
        out.append(verdict_table(structures[name], results, names))

    out += ["6. Chosen sizes", "---------------", ""]
    out.append(f"The weak-feedback cell takes {CHOSEN['weak']}. It is W4, the plan's first row with the N stack "
               "at one whole N finger, with a wider output inverter. The wider N stack lowers V_TH, which widens "
               "the V_IH - V_TH margin at ss. The output inverter, P 0.9 um and N 1.7 um in two fingers, serves "
               "the delay rows of signoff/shareddiff.toml, which these runs do not measure, and moves no "
               f"threshold of W4 by more than {math.ceil(output_shift(results) * 1000):.0f} mV. A faster cell "
               "needs a stronger P stack, which raises V_TL towards V_TH. W7 and W8 fold each P stack device into "
               "two fingers, and neither meets the aim, as the verdicts above give. The conventional "
               "cell takes "
               f"{CHOSEN['conventional']}. Its V_TL is set by the P stack against the input-gated N keeper, "
               "and only the least P stack against two N fingers on each of XN5 and XN6 meets the aim. The "
               "synthesiser folds each of XN5 and XN6 into two fingers of 0.85 um. The Q-gated XN4 barely "
               "moves the thresholds, so it keeps one finger. The chosen sizes are those of the committed "
               "netlists, as the tables below give.")
    out.append("")
    for name in ("weak", "conventional"):
        chosen = next(sizes for sizes in TRIED[name] if sizes.label == CHOSEN[name])
        out.append(f"The {STRUCTURES[name].title} cell, {STRUCTURES[name].netlist.relative_to(ROOT)}, set {chosen.label}:")
        out.append("")
        out.append(chosen_table(STRUCTURES[name], chosen))

    out += ["7. Time step", "------------", ""]
    out.append(f"Set {CHOSEN['weak']} was run at tt with other largest steps. The table gives each step's "
               f"thresholds in volts and their largest distance from the {spoken(STEPS[-1])} run in millivolts.")
    out.append("")
    rows = []
    for other in sorted(step_keys, key=lambda other: -float(other[:-1])):
        figures = results[step_keys[other]]
        distance = max(abs(figures[name] - reference[name]) for name in slow_slope.THRESHOLDS) * 1000
        rows.append([spoken(other), *[f"{figures[name]:.4f}" for name in slow_slope.THRESHOLDS], f"{distance:.2f}"])
    out.append(table(["step", "A V_TH", "A V_TL", "B V_TH", "B V_TL", "largest distance mV"], rows))

    out += ["8. Keeper fault", "---------------", ""]
    out.append("The keeper fault of issue 5 sets every keeper device of the chosen cell to the W and L of "
               "the stack device of its polarity. The sizes follow, then the thresholds and the binding rows "
               "that then fail.")
    out.append("")
    for structure, sizes in faults:
        out.append(f"The {structure.title} cell:")
        out.append("")
        out.append(size_table(structure, [sizes]))
    out.append(threshold_table([sizes for _, sizes in faults], results, names))
    out.append("The V_TL < V_TH row of each input under the fault follows, with its figure V_TH - V_TL in volts. "
               "A figure of 0 means that Q switched on neither ramp of that input.")
    out.append("")
    rows = []
    for structure, sizes in faults:
        for name in names:
            figures = results[f"{sizes.label}/{name}"]
            for pin in ("a", "b"):
                value = figures[f"{pin}_th_over_tl"]
                rows.append([sizes.label, name, pin.upper(), f"{value:.3f}", "fails" if value <= 0 else "holds"])
    out.append(table(["set", "corner", "input", "V_TH - V_TL", "row"], rows))
    return "\n".join(wrapped(part) for part in out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_of(argv):
    return provenance.command_line("tools.size_celem2", argv)


def commit_of():
    """The commit of HEAD, and the inputs that differ from it."""
    try:
        return provenance.commit(("benches", "cells", "tools", "shareddiff"))
    except provenance.ProvenanceError as error:
        raise SizingError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slow-slope sizing sweep of the two C-element structures")
    parser.add_argument("--output", default=str(DOCUMENT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = slow_slope.corners()
        if set(corners) != {"tt", "ss"}:
            raise SizingError(f"the limits name the corners {', '.join(corners)}, not tt and ss")
        commit = commit_of()
        sets, jobs = jobs_of(corners)
    except (SizingError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1
    with multiprocessing.Pool(arguments.workers) as pool:
        done = pool.map(simulate, jobs)
    errors = [f"{key}: {result}" for key, result, _ in done if isinstance(result, str)]
    if errors:
        print("size_celem2: " + "\n    ".join(["runs failed:", *errors]), file=sys.stderr)
        return 1
    results = {key: result for key, result, _ in done}
    seconds = sum(spent for _, _, spent in done)
    try:
        claims(results)
        text = document(sets, results, corners, seconds, time.monotonic() - started, command_of(argv), commit,
                        arguments.workers)
    except (SizingError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"size_celem2: {len(jobs)} runs, {seconds:.0f} s ngspice CPU; wrote {arguments.output}")
    for structure, sizes in sets:
        print(f"    {sizes.label:<4}{verdict(results, sizes.label, list(corners))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
