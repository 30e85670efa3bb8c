# ==============================================================================
# size_celem2.py   keeper sizing sweep of both C-element structures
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
import signal
import sys
import textwrap
import time
import tomllib
from pathlib import Path

from shareddiff import SynthesisError, fold, load_rules, synth
from shareddiff import netlist as reader
from shareddiff.char import decks, measure_cell
from tools import mismatch, provenance, slow_slope

ROOT      = slow_slope.ROOT
DOCUMENT  = ROOT / "doc" / "study" / "celem2_sizing.rst"
OUTPUT    = ROOT / "build" / "size_celem2"
CONFIG    = ROOT / "signoff" / "shareddiff.toml"
RULES     = ROOT / "rules" / "hs333.py"
SCHEMATIC = ROOT / "cells" / "celem2_1.sp"
ARCS      = ROOT / "cells" / "celem2_1.arcs"
WORKERS   = 3
STEPS     = ["20n", "1n", "0.3n"]
CORNERS   = ("tt", "ss")
AREA      = "celem2_1.area_um2"

# The synthesiser's order search on one conventional set ran past 29 CPU
# minutes without an end when this sweep was written, so each synthesis is
# stopped after this many CPU seconds and its set reported as not drawn.
SYNTHESIS_LIMIT = 300

INPUTS  = mismatch.INPUTS
EDGES   = ("R", "F")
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
    """A C-element structure; bounded when its sets must keep within celem2_1's area goal."""
    name: str
    title: str
    netlist: Path
    roles: tuple
    p_stack: str
    n_stack: str
    keepers: tuple
    bounded: bool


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
    "P stack", "N stack", ("P keeper", "N keeper"), True)

CONVENTIONAL = Structure(
    "conventional", "conventional", ROOT / "cells" / "study" / "celem2_conventional.sp",
    (("P stack",           ("XP1", "XP2")),
     ("N stack",           ("XN1", "XN2")),
     ("P keeper, Q",       ("XP4",)),
     ("P keeper, A and B", ("XP5", "XP6")),
     ("N keeper, Q",       ("XN4",)),
     ("N keeper, A and B", ("XN5", "XN6")),
     ("output P",          ("XP3",)),
     ("output N",          ("XN3",))),
    "P stack", "N stack", ("P keeper, Q", "P keeper, A and B", "N keeper, Q", "N keeper, A and B"), False)


def weak(label, note, p_stack=1.335, n_stack=0.85, p_keeper=(0.42, 0.73), n_keeper=(0.42, 0.73), output=(0.9, 1.7)):
    """A weak-feedback set; keepers as (W, L) and the output inverter as (P, N) widths, in um."""
    return Sizes(label, note, (("P stack", (p_stack, 0.15)), ("N stack", (n_stack, 0.15)),
                               ("P keeper", p_keeper), ("N keeper", n_keeper),
                               ("output P", (output[0], 0.15)), ("output N", (output[1], 0.15))))


def conventional(label, note, p_stack=0.42, n_stack=0.85, p_keeper=1.335, n_keeper_q=0.85, n_keeper_inputs=1.7,
                 output=(1.0, 0.85)):
    """A conventional set, every device at L 0.15 um; the P keeper width serves XP4, XP5 and XP6."""
    return Sizes(label, note, (("P stack", (p_stack, 0.15)), ("N stack", (n_stack, 0.15)),
                               ("P keeper, Q", (p_keeper, 0.15)), ("P keeper, A and B", (p_keeper, 0.15)),
                               ("N keeper, Q", (n_keeper_q, 0.15)), ("N keeper, A and B", (n_keeper_inputs, 0.15)),
                               ("output P", (output[0], 0.15)), ("output N", (output[1], 0.15))))


# The earlier sweep's sets first, then the steps that weaken the keeper.
TRIED = {
    "weak": [
        weak("W1", "plan, keeper at L 0.73 um", n_stack=0.65, output=(0.74, 0.85)),
        weak("W2", "plan, keeper at L 1.0 um", n_stack=0.65, p_keeper=(0.42, 1.0), n_keeper=(0.42, 1.0),
             output=(1.0, 0.85)),
        weak("W3", "plan's failing row, P stack 1.0 um, keeper at L 0.5 um", p_stack=1.0, n_stack=0.65,
             p_keeper=(0.42, 0.5), n_keeper=(0.42, 0.5), output=(0.74, 0.85)),
        weak("W4", "W1 with the N stack at one whole finger", output=(0.74, 0.85)),
        weak("W5", "W2 with the N stack at one whole finger", p_keeper=(0.42, 1.0), n_keeper=(0.42, 1.0),
             output=(1.0, 0.85)),
        weak("W6", "W4 with a wider output inverter, the earlier sweep's choice"),
        weak("W7", "W6 with each P stack device in two fingers and the output N in one", p_stack=2.67,
             output=(0.9, 0.85)),
        weak("W8", "W7 with each N stack device in two fingers as well", p_stack=2.67, n_stack=1.7,
             output=(0.9, 0.85)),
        weak("W9", "W6 with the N keeper at L 0.85 um", n_keeper=(0.42, 0.85)),
        weak("W10", "W6 with the N keeper at L 1.0 um", n_keeper=(0.42, 1.0)),
        weak("W11", "W6 with both keepers at L 1.0 um", p_keeper=(0.42, 1.0), n_keeper=(0.42, 1.0)),
        weak("W12", "W10 with the output P at 0.8 um", n_keeper=(0.42, 1.0), output=(0.8, 1.7)),
        weak("W13", "W11 with the P stack in two fingers of 0.8 um, since its keeper is the least the rules allow",
             p_stack=1.6, p_keeper=(0.42, 1.0), n_keeper=(0.42, 1.0)),
        weak("F1", "P stack and output P in two fingers each, keeper at L 0.3 um", p_stack=2.67,
             p_keeper=(0.42, 0.3), n_keeper=(0.42, 0.3), output=(1.8, 1.7)),
        weak("F2", "F1 with the keeper at L 0.5 um", p_stack=2.67, p_keeper=(0.42, 0.5), n_keeper=(0.42, 0.5),
             output=(1.8, 1.7)),
    ],
    "conventional": [
        conventional("C1", "minimum keeper (finding R2)", p_stack=1.0, n_stack=0.65, p_keeper=0.42,
                     n_keeper_q=0.42, n_keeper_inputs=0.42),
        conventional("C2", "plan, keeper 1.335 / 0.85 um", p_stack=1.0, n_stack=0.65, n_keeper_inputs=0.85),
        conventional("C3", "C2 with a weaker P stack", p_stack=0.55, n_stack=0.65, n_keeper_inputs=0.85),
        conventional("C4", "C7 with the input-gated N keeper at 0.85 um", n_keeper_inputs=0.85),
        conventional("C5", "C2 with the input-gated N keeper in two fingers", p_stack=1.0, n_stack=0.65),
        conventional("C6", "C5 with a weaker P stack and a whole N finger", p_stack=0.55),
        conventional("C7", "C5 with the least P stack and a whole N finger, the earlier sweep's choice"),
        conventional("C8", "C7 with the Q-gated N keeper at 1.7 um as well", n_keeper_q=1.7),
        conventional("C9", "C7 with the input-gated N keeper at 1.2 um", n_keeper_inputs=1.2),
        conventional("C10", "C7 with the P keepers at 1.0 um", p_keeper=1.0),
        conventional("C11", "C9 with the P keepers at 1.0 um", p_keeper=1.0, n_keeper_inputs=1.2),
        conventional("C12", "C5 with the input-gated N keeper at 1.2 um", p_stack=1.0, n_stack=0.65,
                     n_keeper_inputs=1.2),
        conventional("C13", "C5 with the P keepers at 1.0 um", p_stack=1.0, n_stack=0.65, p_keeper=1.0),
        conventional("C14", "C13 with the P keepers at 0.7 um", p_stack=1.0, n_stack=0.65, p_keeper=0.7),
    ],
}
CHOSEN = {"weak": "W12", "conventional": "C13"}
STRUCTURES = {"weak": WEAK, "conventional": CONVENTIONAL}


def named_set(name, label):
    found = [sizes for sizes in TRIED[name] if sizes.label == label]
    if len(found) != 1:
        raise SizingError(f"the {STRUCTURES[name].title} sweep has {len(found)} sets named {label}, not one")
    return found[0]


def fault(structure, chosen):
    """The chosen sizes with every keeper device at the W and L of the stack device of its polarity."""
    sizes = dict(chosen.sizes)
    for role in structure.keepers:
        sizes[role] = sizes[structure.p_stack if role.startswith("P") else structure.n_stack]
    return Sizes(f"{chosen.label}K", f"{chosen.label} with the keeper at the stack's W and L", tuple(sizes.items()))


def area_goal(config=CONFIG):
    """The upper bound in um2 of celem2_1's area goal in the sign-off configuration."""
    try:
        goals = tomllib.loads(Path(config).read_text()).get("goal", [])
    except OSError as error:
        raise SizingError(f"{config}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{config}: is no TOML file ({error})") from None
    bounds = [goal.get("max") for goal in goals if goal.get("figure") == AREA]
    if len(bounds) != 1 or not isinstance(bounds[0], (int, float)) or bounds[0] <= 0:
        raise SizingError(f"{config}: needs one [[goal]] on {AREA} with a positive max")
    return float(bounds[0])


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"(?im)^(X\w+)(\s.*?)\bW=(\S+)\s+L=(\S+)\s*$")
ORDER  = re.compile(r"(?im)^\*\.hint\s+order\s.*$")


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


def held_fingers(path, rules):
    """The netlist at path with a *.hint fingers line for each device that folds into fewer fingers than its
    *.hint order lines name.

    The conventional cell routes only in its hinted order, and its order
    search without the hint ran past 13 minutes when this sweep was written,
    so a set whose keeper is narrower keeps the committed row with narrower
    fingers. A device with more fingers than the hint names, or too narrow
    for its count, is left for the synthesiser to refuse.
    """
    path = Path(path)
    text = path.read_text()
    lines = ORDER.findall(text)
    if not lines:
        return text
    named = {}
    for line in lines:
        for name in line.split()[3:]:
            named[name] = named.get(name, 0) + 1
    source = reader.read(path, rules)
    added = [f"*.hint fingers {device.name} {named[device.name]}" for device in source.devices
             if named.get(device.name, 0) > fold.finger_count(device, rules)
             and fold.fits(device, named[device.name], rules)]
    if not added:
        return text
    last = lines[-1]
    return text.replace(last, "\n".join([last, *added]), 1)


def written(structure, sizes, rules, folder):
    """The set's netlist in build/size_celem2/<label>/<label>.sp, with any *.hint fingers lines it needs."""
    path = Path(folder) / sizes.label / f"{sizes.label}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(structure, sizes))
    path.write_text(held_fingers(path, rules))
    return path


def check_chosen(structure, chosen):
    found = netlist_sizes(structure.netlist)
    for device, size in devices_of(structure, chosen).items():
        if found.get(device) != size:
            raise SizingError(f"{structure.netlist}: {device} is {found.get(device)} um, and the chosen set "
                              f"{chosen.label} gives {size}; put the chosen sizes in the netlist")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Job:
    """One run: kind is sample (a seed, or None for the nominal run), step, arcs or synthesis."""
    kind: str
    label: str
    netlist: Path
    subckt: str
    corner: decks.Corner | None = None
    seed: int | None = None
    step: str | None = None

    @property
    def key(self):
        return (self.label, self.kind, self.corner.name if self.corner else None,
                self.seed if self.seed is not None else self.step)


def arcs_of(job):
    """Delay, slew and energy of each A and B to Q arc at the middle grid point, in ns, ns and pJ."""
    folder = OUTPUT / job.label / "arcs" / job.corner.name
    paths = {"rules": str(RULES), "schematic": str(SCHEMATIC), "arcs": str(ARCS), "extracted": str(job.netlist),
             "folder": str(folder)}
    point = (decks.MIDDLE, decks.MIDDLE)
    figures = measure_cell(job.subckt, job.corner, paths, grid={point})
    arcs = {}
    for (pin, output, edge, *indices), figure in figures.chosen.items():
        if tuple(indices) != point or output != "Q":
            raise SizingError(f"{job.label} at {job.corner.name}: the deck ran {pin} to {output} at {indices}")
        arcs[(pin, edge)] = figure
    missing = [f"{pin} {edge}" for pin in INPUTS for edge in EDGES if (pin.upper(), edge) not in arcs]
    if missing:
        raise SizingError(f"{job.label} at {job.corner.name}: no figure for {', '.join(missing)}")
    return {(pin.lower(), edge): figure for (pin, edge), figure in arcs.items()}


def stopped(signum, frame):
    raise SizingError(f"synthesis stopped after {SYNTHESIS_LIMIT} s of CPU time")


def drawn(netlist):
    """The sites and area in um2 of a synthesis, within SYNTHESIS_LIMIT CPU seconds."""
    signal.signal(signal.SIGVTALRM, stopped)
    signal.setitimer(signal.ITIMER_VIRTUAL, SYNTHESIS_LIMIT)
    try:
        cell = synth(netlist, RULES)
    finally:
        signal.setitimer(signal.ITIMER_VIRTUAL, 0)
    return cell.sites, cell.width / 1000 * cell.rules.CELL_HEIGHT


def simulate(job):
    """One job; returns its key, its result or the error that stopped it, ngspice's CPU seconds and its own."""
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.process_time()
    try:
        if job.kind == "sample":
            result = mismatch.sample(job.corner, job.netlist, job.seed, OUTPUT / job.label)
        elif job.kind == "step":
            result = slow_slope.measure(job.corner, job.netlist, OUTPUT / job.label / f"step_{job.step}",
                                        step=job.step)
        elif job.kind == "arcs":
            result = arcs_of(job)
        else:
            result = drawn(job.netlist)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        result = " ".join(str(error).replace(f"{ROOT}/", "").split())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (job.key, result, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
            time.process_time() - started)


def jobs_of(corners, rules, folder=None):
    """Every set of both structures with the run of each; refuses a committed netlist that is not its chosen set."""
    folder = folder or OUTPUT
    sets, faults, jobs = [], [], []
    for name, structure in STRUCTURES.items():
        chosen = named_set(name, CHOSEN[name])
        check_chosen(structure, chosen)
        for sizes in TRIED[name]:
            path = written(structure, sizes, rules, folder)
            sets.append((structure, sizes))
            subckt = slow_slope.subckt(path)[0]
            jobs.append(Job("synthesis", sizes.label, path, subckt))
            for corner in corners.values():
                jobs.append(Job("arcs", sizes.label, path, subckt, corner))
                jobs += [Job("sample", sizes.label, path, subckt, corner, seed) for seed in (None, *mismatch.SEEDS)]
        broken = fault(structure, chosen)
        path = written(structure, broken, rules, folder)
        faults.append((structure, broken))
        jobs += [Job("sample", broken.label, path, slow_slope.subckt(path)[0], corner) for corner in corners.values()]
    chosen = named_set("weak", CHOSEN["weak"])
    path = Path(folder) / chosen.label / f"{chosen.label}.sp"
    jobs += [Job("step", chosen.label, path, "celem2_1", corners["tt"], step=step) for step in STEPS]
    # The longest runs start first: syntheses, then the finest step.
    first = {"synthesis": 0, "step": 1}
    jobs.sort(key=lambda job: (first.get(job.kind, 2), job.step != STEPS[-1]))
    return sets, faults, jobs


def refusals(jobs):
    """Decks that cannot be written fail before any run."""
    for job in jobs:
        if job.kind == "sample" and job.seed is None:
            slow_slope.deck(job.corner, job.netlist)
            mismatch.deck(job.corner, job.netlist, mismatch.SEEDS[0])


# ------------------------------------------------------------------------------
# Outcomes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Outcome:
    """One set's figures: nominal thresholds and verdicts by corner, arcs by corner, and its synthesis.

    arcs of a corner, and synthesis, hold the error text where the run gave
    no figure. synthesis is otherwise (sites, area in um2).
    """
    sizes: Sizes
    nominal: dict
    verdicts: dict
    arcs: dict
    synthesis: object

    @property
    def label(self):
        return self.sizes.label

    def row_failures(self):
        return [f"{pin.upper()} {ROWS[margin]} at {corner}" for corner in CORNERS for pin in INPUTS
                for margin in BINDING if self.nominal[corner][f"{pin}_{margin}"] <= 0]

    def margin_failures(self):
        return [f"{pin.upper()} margin at {corner}" for corner in CORNERS for pin in INPUTS
                if not self.verdicts[corner][pin].holds]

    @property
    def holds(self):
        return not self.row_failures() and not self.margin_failures()

    @property
    def drawn(self):
        return not isinstance(self.synthesis, str)

    @property
    def sites(self):
        return self.synthesis[0] if self.drawn else None

    @property
    def area(self):
        return self.synthesis[1] if self.drawn else None

    def timed(self, corner):
        return not isinstance(self.arcs[corner], str)

    def worst(self, corner, part):
        """The largest figure over the four arcs at a corner, or None without arcs."""
        if not self.timed(corner):
            return None
        return max(figure[part] for figure in self.arcs[corner].values())

    def delay(self, corner):
        return self.worst(corner, 0)

    def slew(self, corner):
        return self.worst(corner, 1)

    def energy(self, corner):
        """The internal energy of one rise and one fall of Q in pJ, half the sum of the four arcs'."""
        if not self.timed(corner):
            return None
        return sum(figure[2] for figure in self.arcs[corner].values()) / 2

    def verdict(self):
        failed = self.row_failures() + self.margin_failures()
        return "holds" if not failed else "fails " + ", ".join(failed)


def within(outcome, goal):
    """Whether a drawn set keeps within the area goal; the area is rounded to the square nanometre."""
    return outcome.drawn and round(outcome.area, 6) <= goal


def eligible(structure, outcome, goal):
    return (outcome.holds and outcome.drawn and all(outcome.timed(corner) for corner in CORNERS)
            and (within(outcome, goal) or not structure.bounded))


def choose(structure, outcomes, goal, bounded=None):
    """The fastest set that holds, by worst delay at tt and then at ss, the first in the sweep's order on a tie.

    A set of a bounded structure must keep within the area goal; bounded
    overrides the structure's own. None when no set is eligible.
    """
    if bounded is not None:
        structure = dataclasses.replace(structure, bounded=bounded)
    found = [outcome for outcome in outcomes if eligible(structure, outcome, goal)]
    if not found:
        return None
    return min(found, key=lambda outcome: (outcome.delay("tt"), outcome.delay("ss")))


def outcomes_of(sets, results):
    """Each set's Outcome by structure name, from the results of its runs by job key."""
    found = {name: [] for name in STRUCTURES}
    for structure, sizes in sets:
        label = sizes.label
        nominal, verdicts, arcs = {}, {}, {}
        for corner in CORNERS:
            keys = [(label, "sample", corner, seed) for seed in (None, *mismatch.SEEDS)]
            absent = [key for key in keys if key not in results]
            if absent or (label, "arcs", corner, None) not in results:
                raise SizingError(f"no run of {label} at {corner}")
            nominal[corner] = results[keys[0]].figures
            samples = [results[key] for key in keys[1:]]
            good = {one.seed: one.figures for one in samples if not one.failed}
            failed = [one.seed for one in samples if one.failed]
            verdicts[corner] = {pin: mismatch.judge(nominal[corner][f"{pin}_th_over_tl"],
                                                    {seed: figures[f"{pin}_th_over_tl"] for seed, figures in good.items()},
                                                    failed)
                                for pin in INPUTS}
            arcs[corner] = results[(label, "arcs", corner, None)]
        if (label, "synthesis", None, None) not in results:
            raise SizingError(f"no synthesis of {label}")
        found[structure.name].append(Outcome(sizes, nominal, verdicts, arcs, results[(label, "synthesis", None, None)]))
    return found


def claims(outcomes, goal):
    """The chosen sets hold, are the rule's choice and are drawn; the document says so."""
    for name, structure in STRUCTURES.items():
        labels = [outcome.label for outcome in outcomes[name]]
        missing = [sizes.label for sizes in TRIED[name] if sizes.label not in labels]
        if missing:
            raise SizingError(f"no run of {', '.join(missing)}")
        chosen = next(outcome for outcome in outcomes[name] if outcome.label == CHOSEN[name])
        if not chosen.holds:
            raise SizingError(f"the chosen {structure.title} set {chosen.label} {chosen.verdict()}")
        if not chosen.drawn:
            raise SizingError(f"the chosen {structure.title} set {chosen.label} does not synthesise: {chosen.synthesis}")
        picked = choose(structure, outcomes[name], goal)
        if picked is None or picked.label != chosen.label:
            raise SizingError(f"the rule takes {picked.label if picked else 'no set'} for the {structure.title} "
                              f"structure, not {chosen.label}; put that set in CHOSEN and its sizes in "
                              f"{structure.netlist.relative_to(ROOT)}")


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


def counted(items, word):
    return f"{len(items)} {word}{'s' * (len(items) != 1)}"


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def least(figures, margin):
    """The smaller of the two inputs' figures for a margin, with its input."""
    a, b = figures[f"a_{margin}"], figures[f"b_{margin}"]
    return (a, "A") if a <= b else (b, "B")


def size_table(structure, sets):
    header = ["set", *[role for role, _ in structure.roles], "note"]
    rows = [[sizes.label, *[f"{um(sizes.of(role)[0])} / {um(sizes.of(role)[1])}" for role, _ in structure.roles],
             sizes.note] for sizes in sets]
    return table(header, rows)


def threshold_table(rows):
    """Nominal thresholds and least margins in volts, from (label, corner, figures) rows."""
    header = ["set", "corner", "A V_TH", "A V_TL", "B V_TH", "B V_TL",
              "least V_TH - V_TL", "least V_IH - V_TH", "least V_TL - V_IL"]
    body = [[label, corner, *[f"{figures[name]:.3f}" for name in slow_slope.THRESHOLDS],
             *[f"{value:.3f} ({pin})" for value, pin in (least(figures, margin) for margin in (*BINDING, STRETCH))]]
            for label, corner, figures in rows]
    return table(header, body)


def millivolts(value):
    return "-" if value is None else f"{value * 1000:.1f}"


def margin_table(outcomes):
    header = ["set", "corner", "input", "nominal mV", "mean mV", "s mV", "limit mV", "worst sample mV", "verdict"]
    rows = []
    for outcome in outcomes:
        for corner in CORNERS:
            for pin in INPUTS:
                verdict = outcome.verdicts[corner][pin]
                worst = "-" if verdict.worst is None else f"{millivolts(verdict.worst[1])} (seed {verdict.worst[0]})"
                rows.append([outcome.label, corner, pin.upper(), millivolts(verdict.nominal),
                             millivolts(verdict.mean), millivolts(verdict.deviation), millivolts(verdict.limit),
                             worst, "holds" if verdict.holds else "fails: " + "; ".join(verdict.reasons)])
    return table(header, rows)


def picoseconds(value_ns):
    return "-" if value_ns is None else f"{value_ns * 1000:.1f}"


def femtojoules(value_pj):
    return "-" if value_pj is None else f"{value_pj * 1000:.1f}"


def performance_table(outcomes):
    header = ["set", "delay tt ps", "delay ss ps", "slew tt ps", "slew ss ps", "energy tt fJ", "energy ss fJ",
              "sites", "area um2", "verdict"]
    rows = [[outcome.label, *[picoseconds(outcome.delay(corner)) for corner in CORNERS],
             *[picoseconds(outcome.slew(corner)) for corner in CORNERS],
             *[femtojoules(outcome.energy(corner)) for corner in CORNERS],
             str(outcome.sites) if outcome.drawn else "not drawn",
             f"{outcome.area:.2f}" if outcome.drawn else "-", outcome.verdict()]
            for outcome in outcomes]
    return table(header, rows)


def chosen_table(structure, chosen):
    rows = [[", ".join(names), role, um(chosen.of(role)[0]), um(chosen.of(role)[1])]
            for role, names in structure.roles]
    return table(["devices", "role", "W um", "L um"], rows)


def structure_section(number, structure, outcomes, goal):
    title = f"{number}. {capitalised(structure.title)} structure"
    out = [title, "-" * len(title), ""]
    out.append("The size sets tried follow, each device role as W / L in um. The devices of each role are named "
               "in section 6.")
    out.append("")
    out.append(size_table(structure, [outcome.sizes for outcome in outcomes]))
    out.append("The nominal thresholds of each set follow in volts. Each least margin names its input.")
    out.append("")
    out.append(threshold_table([(outcome.label, corner, outcome.nominal[corner])
                                for outcome in outcomes for corner in CORNERS]))
    out.append("The margin V_TH - V_TL of each input under mismatch follows, with the nominal figure, the mean and "
               "standard deviation s of the 30 samples, the limit that the nominal figure must reach, and the "
               "least sample with its seed.")
    out.append("")
    out.append(margin_table(outcomes))
    out.append("The worst delay and slew over the four arcs, the energy of a cycle and the size of each set follow, "
               "with the set's verdict under section 3.")
    out.append("")
    out.append(performance_table(outcomes))
    for outcome in outcomes:
        if not outcome.drawn:
            out.append(f"{outcome.label} is not drawn: {outcome.synthesis}")
            out.append("")
        for corner in CORNERS:
            if not outcome.timed(corner):
                out.append(f"{outcome.label} has no delay figure at {corner}: {outcome.arcs[corner]}")
                out.append("")
    return out


def capitalised(text):
    return text[:1].upper() + text[1:]


def chosen_section(outcomes, goal, site_area):
    out = ["6. Chosen sizes", "---------------", ""]
    goal_sites = math.floor(goal / site_area + 1e-9)
    weak_chosen, conventional_chosen = (next(outcome for outcome in outcomes[name] if outcome.label == CHOSEN[name])
                                        for name in ("weak", "conventional"))
    least_conventional = min((outcome.sites for outcome in outcomes["conventional"] if outcome.drawn), default=None)
    out.append("Each structure takes the fastest set that holds, the set of least worst delay at the middle grid "
               "point at tt, and at ss between sets equal at tt. A weak-feedback set must also keep the cell "
               f"within the area goal of celem2_1 in signoff/shareddiff.toml, {goal:g} um2 or {goal_sites} sites. "
               + ("Every conventional set that was drawn takes "
                  f"{least_conventional} sites or more, over the goal already, so the conventional sets compete "
                  "regardless of area. " if least_conventional and least_conventional > goal_sites else
                  "The conventional sets compete regardless of area, since the conventional cell is a study cell. ")
               + "A set that the synthesiser does not draw, or that has no delay figure, is not taken.")
    out.append("")
    rows = []
    for name, outcome in (("weak", weak_chosen), ("conventional", conventional_chosen)):
        rows.append([STRUCTURES[name].title, outcome.label, *[picoseconds(outcome.delay(corner)) for corner in CORNERS],
                     *[femtojoules(outcome.energy(corner)) for corner in CORNERS], str(outcome.sites)])
    out.append("The chosen sets follow.")
    out.append("")
    out.append(table(["structure", "set", "delay tt ps", "delay ss ps", "energy tt fJ", "energy ss fJ", "sites"],
                     rows))
    free = choose(WEAK, outcomes["weak"], goal, bounded=False)
    if free is not None and free.label != weak_chosen.label:
        gains = [(weak_chosen.delay(corner) - free.delay(corner)) * 1000 for corner in CORNERS]
        out.append(f"Without the area goal the weak-feedback structure would take {free.label} in {free.sites} sites, "
                   f"{gains[0]:.1f} ps faster than {weak_chosen.label} at tt and {gains[1]:.1f} ps at ss, at "
                   f"{femtojoules(free.energy('tt'))} fJ a cycle against {femtojoules(weak_chosen.energy('tt'))} fJ "
                   "at tt. That is what the area goal costs at schematic level.")
    else:
        out.append("No weak-feedback set over the area goal that holds is faster than "
                   f"{weak_chosen.label}, so the area goal costs no delay here.")
    out.append("")
    out.append("The chosen sizes are those of the committed netlists, as the tables below give.")
    out.append("")
    for name, outcome in (("weak", weak_chosen), ("conventional", conventional_chosen)):
        structure = STRUCTURES[name]
        out.append(f"The {structure.title} cell, {structure.netlist.relative_to(ROOT)}, set {outcome.label}:")
        out.append("")
        out.append(chosen_table(structure, outcome.sizes))
    return out


def document(outcomes, faults, steps, corners, goal, site_area, run):
    """The sizing document; refuses when a chosen set does not hold or is not the rule's choice.

    faults maps each fault set's label to (structure, sizes, figures by
    corner), steps each step of the chosen weak set at tt to its figures,
    and run holds the command, commit, workers, CPU and wall seconds and
    counts of the run.
    """
    claims(outcomes, goal)
    step = slow_slope.step_of()
    if not re.fullmatch(r"[0-9.]+n", step):
        raise SizingError(f"the bench's step {step} is not written in nanoseconds")
    weak_chosen = next(outcome for outcome in outcomes["weak"] if outcome.label == CHOSEN["weak"])
    steps = dict(steps) | {step: weak_chosen.nominal["tt"]}
    reference = steps[STEPS[-1]]
    factor = mismatch.confidence_factor(mismatch.SAMPLES)
    seeds = mismatch.SEEDS
    spoken_seeds = (f"seeds {seeds[0]} to {seeds[-1]}" if seeds == tuple(range(seeds[0], seeds[-1] + 1))
                    else mismatch.named(seeds))

    out = []
    out.append(".. " + "=" * 78)
    out.append(".. celem2_sizing.rst   keeper sizing of both C-element structures")
    out.append(".. " + "=" * 78)
    out.append(".. Written by tools/size_celem2.py from cells/celem2_1.sp,")
    out.append(".. cells/study/celem2_conventional.sp, cells/celem2_1.arcs, cells/inv_1.sp,")
    out.append(".. benches/slow_slope.sp and rules/hs333.py.")
    out.append("")
    out.append("Sizing of the two C-element structures")
    out.append("======================================")
    out.append("")
    out += ["1. Run", "------", ""]
    out.append(f"The figures below come from ``{run['command']}`` at commit {run['commit']}. The command made "
               f"{run['slopes']} ngspice runs of benches/slow_slope.sp, {run['samples']} of them under mismatch, "
               f"{run['arcs']} runs of the characteriser's deck and {run['syntheses']} syntheses on "
               f"{run['workers']} workers. They took {run['ngspice']:.0f} s of ngspice CPU time, "
               f"{run['synthesis']:.0f} s of synthesis CPU time and {run['wall']:.0f} s of wall time. Every run "
               "is at schematic level, with the kit's libs.tech/combined models and no wiring, so the figures "
               "after extraction will differ.")
    out.append("")

    out += ["2. Bench", "--------", ""]
    out.append("The C-element drives inv_1, both at schematic level (cells/inv_1.sp). For each input, both "
               "inputs are first set low, the other input is raised and the measured input ramps up over 50 us, "
               "which gives V_TH where Q crosses VDD/2. The other input is then lowered and the measured input "
               "ramps down, which gives V_TL. A ramp on which Q does not cross VDD/2 reads VDD. V_IL and V_IH are "
               "the unity-gain points of a second inv_1 on a DC sweep of the same deck, as the table below gives "
               "for each corner.")
    out.append("")
    rows = []
    for name, corner in corners.items():
        figures = weak_chosen.nominal[name]
        rows.append([name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                     f"{figures['inv_1_vil']:.3f}", f"{figures['inv_1_vih']:.3f}"])
    out.append(table(["corner", "process", "VDD V", "temperature C", "V_IL V", "V_IH V"], rows))
    out.append(f"The largest time step is {spoken(step)}. Section 7 compares it with finer and coarser steps.")
    out.append("")
    out.append(f"Each set also runs the same bench through tools/mismatch.py under the "
               f"{listed([mismatch.section(corner) for corner in corners.values()])} sections of the kit's "
               f"models, with mc_mm_switch set, once for each of {spoken_seeds}. On each seed "
               "every device draws its own deviation, so each seed is one die. A seed whose run fails or whose "
               "Q never switches counts as a failed sample.")
    out.append("")
    slew, load = decks.SLEWS[decks.MIDDLE], decks.LOADS[decks.MIDDLE]
    out.append("The delay, slew and energy come from the characteriser's own deck (shareddiff.char.measure_cell) "
               f"on the set's netlist with the arcs of {ARCS.relative_to(ROOT)}, at the middle point of its grid, "
               f"a slew of {slew:g} ns from 20 % to 80 % and a load of {load:g} pF. Each arc takes its worst side "
               "state. The worst delay and slew are the largest of the four A and B to Q arcs. The energy of a "
               "cycle is the internal energy of one rise and one fall of Q, half the sum of the four arcs' "
               "energies, without the load's C V^2.")
    out.append("")
    out.append(f"The sites come from shareddiff.synth with {RULES.relative_to(ROOT)} on the set's netlist, and the "
               f"area is the sites' width times the row height, {site_area:.4f} um2 a site. Where a conventional set "
               "folds a device into fewer fingers than the committed *.hint order lines name, its netlist holds "
               "the hint's count with a *.hint fingers line, so that every conventional set is drawn in the "
               "committed row.")
    out.append("")

    out += ["3. Aim", "------", ""]
    out.append("The binding rows are V_TL < V_TH and V_TH < V_IH for each input at tt and ss, on the nominal "
               "figures. V_IL < V_TL is a stretch row (design review finding R4). A row counts as held only "
               "above 0, since a cell that switches on neither ramp reads V_TH = V_TL = VDD and so 0.")
    out.append("")
    out.append("The margin rule of section 9.1 of the architecture binds as well, for each input at each corner. "
               f"No sample may fail, all {mismatch.SAMPLES} must hold V_TL < V_TH, and the nominal V_TH - V_TL must be "
               f"at least the limit {mismatch.SIGMAS} x {factor:.2f} x s, where s is the standard deviation of the "
               f"{mismatch.SAMPLES} samples of V_TH - V_TL and {factor:.2f} x s the one-sided "
               f"{mismatch.CONFIDENCE * 100:g} % upper confidence bound of the standard deviation for {mismatch.SAMPLES} "
               "samples (design review finding M1). A set holds when both binding rows and the margin rule hold "
               "for both inputs at both corners.")
    out.append("")
    rules = load_rules(RULES)
    out.append("Sets W1 to W8 and C1 to C8 are those of the earlier sweep at commit 504cd18, which sized to a "
               "margin of 0.10 V, judged here under the rule above. The later sets weaken the keeper of W6 and "
               "of C7 in steps, longer, narrower or loaded by a smaller output inverter, because every "
               "millivolt of margin beyond the limit is bought with delay and energy. C12 to C14 weaken in the "
               "same way the keeper of C5, whose P stack is "
               f"{um(named_set('conventional', 'C5').of('P stack')[0])} um against the "
               f"{um(named_set('conventional', 'C7').of('P stack')[0])} um of C7. A weak-feedback "
               f"keeper at {um(rules.DEVICE_MIN_WIDTH)} um and L {um(rules.KEEPER_MAX_LENGTH)} um is the least the "
               "rules allow, so W13 widens the P stack instead. F1 and F2 fold the P stack and the output P "
               "into two fingers each for speed, beyond the area goal, for information. Each verdict below "
               "names what fails.")
    out.append("")

    for number, name in ((4, "weak"), (5, "conventional")):
        out += structure_section(number, STRUCTURES[name], outcomes[name], goal)

    out += chosen_section(outcomes, goal, site_area)

    out += ["7. Time step", "------------", ""]
    out.append(f"Set {CHOSEN['weak']} was run at tt with other largest steps. The table gives each step's "
               f"thresholds in volts and their largest distance from the {spoken(STEPS[-1])} run in millivolts.")
    out.append("")
    rows = []
    for other in sorted(steps, key=lambda other: -float(other[:-1])):
        figures = steps[other]
        distance = max(abs(figures[name] - reference[name]) for name in slow_slope.THRESHOLDS) * 1000
        rows.append([spoken(other), *[f"{figures[name]:.4f}" for name in slow_slope.THRESHOLDS], f"{distance:.2f}"])
    out.append(table(["step", "A V_TH", "A V_TL", "B V_TH", "B V_TL", "largest distance mV"], rows))

    out += ["8. Keeper fault", "---------------", ""]
    out.append("The keeper fault of issue 5 sets every keeper device of the chosen cell to the W and L of "
               "the stack device of its polarity, nominally. The sizes follow, then the thresholds.")
    out.append("")
    for structure, sizes, _ in faults.values():
        out.append(f"The {structure.title} cell:")
        out.append("")
        out.append(size_table(structure, [sizes]))
    out.append(threshold_table([(label, corner, figures[corner])
                                for label, (_, _, figures) in faults.items() for corner in CORNERS]))
    out.append("The V_TL < V_TH row of each input under the fault follows, with its figure V_TH - V_TL in volts. "
               "A figure of 0 means that Q switched on neither ramp of that input.")
    out.append("")
    rows = []
    for label, (_, _, figures) in faults.items():
        for corner in CORNERS:
            for pin in INPUTS:
                value = figures[corner][f"{pin}_th_over_tl"]
                rows.append([label, corner, pin.upper(), f"{value:.3f}", "fails" if value <= 0 else "holds"])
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
        return provenance.commit(("benches", "cells", "tools", "shareddiff", "rules"))
    except provenance.ProvenanceError as error:
        raise SizingError(str(error)) from None


def summary(outcomes):
    lines = []
    for name in STRUCTURES:
        for outcome in outcomes[name]:
            delays = " / ".join(picoseconds(outcome.delay(corner)) for corner in CORNERS)
            sites = f"{outcome.sites} sites" if outcome.drawn else "not drawn"
            lines.append(f"    {outcome.label:<5}{delays:>15} ps  {sites:<10} {outcome.verdict()}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper sizing sweep of the two C-element structures")
    parser.add_argument("--output", default=str(DOCUMENT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.workers < 1:
            raise SizingError(f"{arguments.workers} workers; at least one is needed")
        corners = slow_slope.corners()
        if set(corners) != set(CORNERS):
            raise SizingError(f"the limits name the corners {', '.join(corners)}, not tt and ss")
        rules = load_rules(RULES)
        goal = area_goal()
        commit = commit_of()
        sets, faults, jobs = jobs_of(corners, rules)
        refusals(jobs)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1
    with multiprocessing.Pool(arguments.workers) as pool:
        done = list(pool.imap_unordered(simulate, jobs, chunksize=1))
    results = {key: result for key, result, _, _ in done}
    errors = [f"{' '.join(str(part) for part in key if part is not None)}: {result}" for key, result, _, _ in done
              if (key[1] == "step" and isinstance(result, str))
              or (key[1] == "sample" and key[3] is None and result.figures is None)]
    if errors:
        print("size_celem2: " + "\n    ".join(["runs failed:", *errors]), file=sys.stderr)
        return 1
    ngspice = sum(spent for _, _, spent, _ in done)
    own = sum(spent for key, _, _, spent in done if key[1] == "synthesis")
    try:
        outcomes = outcomes_of(sets, results)
        print("\n".join(summary(outcomes)))
        fault_figures = {sizes.label: (structure, sizes, {corner: results[(sizes.label, "sample", corner, None)].figures
                                                          for corner in CORNERS})
                         for structure, sizes in faults}
        steps = {step: results[(CHOSEN["weak"], "step", "tt", step)] for step in STEPS}
        run = {"command": command_of(argv), "commit": commit, "workers": arguments.workers, "ngspice": ngspice,
               "synthesis": own, "wall": time.monotonic() - started,
               "slopes": sum(key[1] in ("sample", "step") for key in results),
               "samples": sum(key[1] == "sample" and key[3] is not None for key in results),
               "arcs": sum(key[1] == "arcs" for key in results),
               "syntheses": sum(key[1] == "synthesis" for key in results)}
        text = document(outcomes, fault_figures, steps, corners, goal, rules.SITE_WIDTH * rules.CELL_HEIGHT, run)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"size_celem2: {len(jobs)} runs, {ngspice:.0f} s ngspice CPU, {own:.0f} s synthesis CPU; "
          f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
