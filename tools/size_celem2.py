# ==============================================================================
# size_celem2.py   keeper sizing sweep of both C-element structures
# ==============================================================================
#
# Writes doc/study/celem2_sizing.rst. Each size set is the study netlist with
# the W and L of its device roles replaced, and the chosen set must equal the
# committed netlist, so that the document and the netlists cannot drift apart.
# Each set that draws is extracted, and the choice ranks the sets by their
# delay after extraction on the bench of the binding delay rows.

import argparse
import concurrent.futures
import dataclasses
import math
import re
import resource
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

from shareddiff import SynthesisError, abstract, fold, load_rules, synth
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
SITE_LEF  = ROOT / "lef" / "site.lef"
WORKERS   = 3
STEPS     = ["20n", "1n", "0.3n"]
CORNERS   = ("tt", "ss")
CELL      = "celem2_1"
AREA      = "celem2_1.area_um2"
DELAY     = "celem2_targets.celem2_1_delay_ps"

# signoff's documented default where a configuration names no parasitics
DEFAULT_PARASITICS = "c"

INPUTS  = mismatch.INPUTS
EDGES   = ("R", "F")
BINDING = ("th_over_tl", "ih_over_th")
STRETCH = "tl_over_il"
ROWS    = {"th_over_tl": "V_TL < V_TH", "ih_over_th": "V_TH < V_IH", "tl_over_il": "V_IL < V_TL"}

BENCH_DELAY = DELAY.split(".", 1)[1]
BENCH_EDGES = {f"{CELL}_{pin}_{edge}_ps": f"{pin.upper()} {edge}" for pin in INPUTS for edge in ("rise", "fall")}
PARAMETER   = r"(?m)^\.param {}\s*=\s*(\d+(?:\.\d+)?)([pf])\s*$"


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
    """A size set; unlaid holds the reason why the sweep does not lay it out, empty for a set it lays out."""
    label: str
    note: str
    sizes: tuple
    unlaid: str = ""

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
                 output=(1.0, 0.85), unlaid=""):
    """A conventional set, every device at L 0.15 um; the P keeper width serves XP4, XP5 and XP6."""
    return Sizes(label, note, (("P stack", (p_stack, 0.15)), ("N stack", (n_stack, 0.15)),
                               ("P keeper, Q", (p_keeper, 0.15)), ("P keeper, A and B", (p_keeper, 0.15)),
                               ("N keeper, Q", (n_keeper_q, 0.15)), ("N keeper, A and B", (n_keeper_inputs, 0.15)),
                               ("output P", (output[0], 0.15)), ("output N", (output[1], 0.15))), unlaid)


# C10's synthesis ran past 50 minutes of CPU time in the sweep at f7cbc9e. In a
# scratch run, each routing attempt with the port nets first at the least
# width spent about 8 s filling the notches of B, still growing at 4096
# fillers, and the search allows 600 attempts.
UNLAID_C10 = ("its synthesis ran past 50 minutes of CPU time at f7cbc9e, where each routing attempt with the port "
              "nets first filled the notches of B with thousands of fillers")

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
        conventional("C10", "C7 with the P keepers at 1.0 um", p_keeper=1.0, unlaid=UNLAID_C10),
        conventional("C11", "C9 with the P keepers at 1.0 um", p_keeper=1.0, n_keeper_inputs=1.2),
        conventional("C12", "C5 with the input-gated N keeper at 1.2 um", p_stack=1.0, n_stack=0.65,
                     n_keeper_inputs=1.2),
        conventional("C13", "C5 with the P keepers at 1.0 um", p_stack=1.0, n_stack=0.65, p_keeper=1.0),
        conventional("C14", "C13 with the P keepers at 0.7 um", p_stack=1.0, n_stack=0.65, p_keeper=0.7),
    ],
}
CHOSEN = {"weak": "W10", "conventional": "C13"}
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


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

def parsed(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: is no TOML file ({error})") from None


def configuration(config=CONFIG):
    """The sign-off configuration, with the rows of the files that it includes added to its own."""
    settings = parsed(config)
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in parsed(ROOT / name).items():
            if isinstance(value, list) and isinstance(settings.get(key, []), list):
                settings[key] = settings.get(key, []) + value
    return settings


def area_goal(config=CONFIG):
    """The upper bound in um2 of celem2_1's area goal in the sign-off configuration."""
    bounds = [goal.get("max") for goal in configuration(config).get("goal", []) if goal.get("figure") == AREA]
    if len(bounds) != 1 or not positive(bounds[0]):
        raise SizingError(f"{config}: needs one [[goal]] on {AREA} with a positive max")
    return float(bounds[0])


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def delay_limits(config=CONFIG):
    """The max in ps of the one binding [[spec]] row on DELAY at each corner; a row without corners holds at all."""
    found = {corner: [] for corner in CORNERS}
    for row in configuration(config).get("spec", []):
        if row.get("figure") != DELAY or row.get("stretch"):
            continue
        for corner in row.get("corners", CORNERS):
            found.setdefault(corner, []).append(row.get("max"))
    limits = {}
    for corner in CORNERS:
        bounds = found[corner]
        if len(bounds) != 1 or not positive(bounds[0]):
            raise SizingError(f"{config}: needs one binding [[spec]] on {DELAY} at {corner} with a positive max, "
                              f"not {len(bounds)}")
        limits[corner] = float(bounds[0])
    return limits


def targets_deck(config=CONFIG):
    """The deck of the [[bench]] whose figure the delay rows judge."""
    name = DELAY.split(".", 1)[0]
    found = [bench.get("deck") for bench in configuration(config).get("bench", []) if bench.get("name") == name]
    if len(found) != 1 or not isinstance(found[0], str):
        raise SizingError(f"{config}: needs one [[bench]] named {name} with its deck")
    deck = ROOT / found[0]
    if not deck.is_file():
        raise SizingError(f"{config}: the deck {found[0]} of the bench {name} does not exist")
    return deck


def parasitics_of(config=CONFIG, cell=CELL):
    """The parasitics that the sign-off configuration sets for a cell."""
    settings = configuration(config)
    chosen = settings.get("library", {}).get("parasitics", DEFAULT_PARASITICS)
    for entry in settings.get("cell", []):
        if entry.get("name") == cell and "parasitics" in entry:
            chosen = entry["parasitics"]
    if chosen not in ("c", "rc"):
        raise SizingError(f"{config}: parasitics of {cell} is '{chosen}', neither c nor rc")
    return chosen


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
    """One run: kind is sample (a seed, or None for the nominal run), step, schematic, layout, bench or arcs.

    schematic runs the characteriser's arcs on the set's netlist, layout
    draws and extracts the set, and bench and arcs run on the extracted
    netlist that a layout gave. setting is the parasitics of a layout and
    the deck of a bench.
    """
    kind: str
    label: str
    netlist: Path
    subckt: str
    corner: decks.Corner | None = None
    seed: int | None = None
    step: str | None = None
    setting: object = None

    @property
    def key(self):
        return (self.label, self.kind, self.corner.name if self.corner else None,
                self.seed if self.seed is not None else self.step)


@dataclasses.dataclass(frozen=True)
class Layout:
    """A set's synthesis and extraction.

    synthesis is (sites, area in um2) or the synthesiser's refusal, and
    extracted the extracted netlist's path, the extraction's failure, or
    None when nothing was drawn to extract. Seconds are CPU seconds.
    """
    synthesis: object
    synthesis_seconds: float
    extracted: object = None
    extraction_seconds: float = 0.0


def arcs_of(job, part):
    """Delay, slew and energy of each A and B to Q arc at the middle grid point, in ns, ns and pJ."""
    folder = OUTPUT / job.label / part / job.corner.name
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


def bench_deck(corner, netlist, deck):
    """The targets deck at one corner with the kit's models and the netlist's cell as celem2_1."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SizingError(f"{deck}: cannot be read ({error.strerror})") from None
    return "\n".join([
        f"* {Path(deck).name} on {Path(netlist).name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        *decks.models(corner.process),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        slow_slope.wrapper(netlist),
        text,
        ".end",
        "",
    ])


def bench_of(job):
    """The targets deck's four delays and their worst, in ps, on the extracted netlist."""
    folder = OUTPUT / job.label / "bench" / job.corner.name
    log = slow_slope.run(bench_deck(job.corner, job.netlist, job.setting), folder)
    return slow_slope.figures(log, job.corner, f"{job.label} at {job.corner.name}, see {folder / 'run.log'}",
                              [*BENCH_EDGES, BENCH_DELAY])


def extraction_config(cell, netlist, parasitics):
    """A sign-off configuration that names one set's cell, with paths from the set's folder."""
    return "\n".join([
        "# Written by tools/size_celem2.py; extracts one size set.",
        'kind = "cells"',
        'kit  = "sky130"',
        "",
        "[library]",
        f'cells      = ["{cell}"]',
        'layout     = "gds/{cell}.gds"',
        f'schematic  = "{Path(netlist).name}"',
        f'lef        = ["lef/{{cell}}.lef", "{SITE_LEF}"]',
        f'parasitics = "{parasitics}"',
        "",
    ])


def extracted(folder, cell, netlist, parasitics, run=subprocess.run):
    """The path of the cell's netlist from `signoff extract`, or the text of its failure, and its CPU seconds.

    signoff writes build/extracted/CELL.spice under the folder where it
    runs, so each set runs it in its own folder.
    """
    folder = Path(folder)
    (folder / "extract.toml").write_text(extraction_config(cell, netlist, parasitics))
    result = folder / "build" / "extracted" / f"{cell}.spice"
    result.unlink(missing_ok=True)
    log_path = folder / "extract.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            done = run(["signoff", "extract", "extract.toml", cell], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        return f"signoff cannot be started ({error.strerror})", 0.0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if done.returncode != 0:
        return f"signoff extract exited with {done.returncode}; see {shown(log_path)}", seconds
    if not result.is_file():
        return f"signoff extract wrote no {result.name}; see {shown(log_path)}", seconds
    return result, seconds


def laid_out(job):
    """The set drawn to GDS and a LEF abstract in its own folder, and extracted there."""
    folder = Path(job.netlist).parent
    started = time.process_time()
    try:
        cell = synth(job.netlist, RULES)
    except SynthesisError as error:
        return Layout(shown(error), time.process_time() - started)
    seconds = time.process_time() - started
    synthesis = (cell.sites, cell.width / 1000 * cell.rules.CELL_HEIGHT)
    gds = folder / "gds" / f"{cell.name}.gds"
    lef = folder / "lef" / f"{cell.name}.lef"
    try:
        cell.write_gds(gds)
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.write_text(abstract.lef(gds, RULES, job.netlist))
    except SynthesisError as error:
        return Layout(synthesis, seconds, f"no abstract: {shown(error)}")
    netlist, extraction = extracted(folder, cell.name, job.netlist, job.setting)
    return Layout(synthesis, seconds, netlist, extraction)


def shown(error):
    return " ".join(str(error).replace(f"{ROOT}/", "").split())


def simulate(job):
    """One job; returns its key, its result or the error that stopped it, and its child processes' CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if job.kind == "sample":
            result = mismatch.sample(job.corner, job.netlist, job.seed, OUTPUT / job.label)
        elif job.kind == "step":
            result = slow_slope.measure(job.corner, job.netlist, OUTPUT / job.label / f"step_{job.step}",
                                        step=job.step)
        elif job.kind in ("schematic", "arcs"):
            result = arcs_of(job, job.kind)
        elif job.kind == "bench":
            result = bench_of(job)
        else:
            result = laid_out(job)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        result = Layout(shown(error), 0.0) if job.kind == "layout" else shown(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return job.key, result, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def jobs_of(corners, rules, parasitics, folder=None):
    """Every set of both structures with the run of each; refuses a committed netlist that is not its chosen set.

    The bench and arcs runs of a set come from followers once its layout
    is extracted.
    """
    folder = folder or OUTPUT
    sets, faults, jobs = [], [], []
    for name, structure in STRUCTURES.items():
        chosen = named_set(name, CHOSEN[name])
        check_chosen(structure, chosen)
        for sizes in TRIED[name]:
            path = written(structure, sizes, rules, folder)
            sets.append((structure, sizes))
            subckt = slow_slope.subckt(path)[0]
            if not sizes.unlaid:
                jobs.append(Job("layout", sizes.label, path, subckt, setting=parasitics))
            for corner in corners.values():
                jobs.append(Job("schematic", sizes.label, path, subckt, corner))
                jobs += [Job("sample", sizes.label, path, subckt, corner, seed) for seed in (None, *mismatch.SEEDS)]
        broken = fault(structure, chosen)
        path = written(structure, broken, rules, folder)
        faults.append((structure, broken))
        jobs += [Job("sample", broken.label, path, slow_slope.subckt(path)[0], corner) for corner in corners.values()]
    chosen = named_set("weak", CHOSEN["weak"])
    path = Path(folder) / chosen.label / f"{chosen.label}.sp"
    jobs += [Job("step", chosen.label, path, CELL, corners["tt"], step=step) for step in STEPS]
    # The longest runs start first: syntheses, then the finest step.
    first = {"layout": 0, "step": 1}
    jobs.sort(key=lambda job: (first.get(job.kind, 2), job.step != STEPS[-1]))
    return sets, faults, jobs


def followers(job, result, corners, deck):
    """The bench and arcs runs at each corner on the netlist that a layout extracted; none for any other job."""
    if job.kind != "layout" or not isinstance(result, Layout) or not isinstance(result.extracted, Path):
        return []
    subckt = slow_slope.subckt(result.extracted)[0]
    return [Job(kind, job.label, result.extracted, subckt, corner, setting=deck if kind == "bench" else None)
            for kind in ("bench", "arcs") for corner in corners.values()]


def run_all(jobs, workers, follow, task=simulate, pool_type=concurrent.futures.ProcessPoolExecutor):
    """The entry of every job and of its followers, run by task on a pool, followers before the rest of the queue.

    follow takes a job and its entry and returns the job's followers. At
    most one job a worker is handed to the pool, so that the order holds.
    """
    queue, running, done = list(jobs), {}, []
    with pool_type(workers) as pool:
        while queue or running:
            while queue and len(running) < workers:
                job = queue.pop(0)
                running[pool.submit(task, job)] = job
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                entry = future.result()
                done.append(entry)
                queue[:0] = follow(job, entry)
    return done


def refusals(jobs, deck):
    """Decks that cannot be written fail before any run."""
    for job in jobs:
        if job.kind == "sample" and job.seed is None:
            slow_slope.deck(job.corner, job.netlist)
            mismatch.deck(job.corner, job.netlist, mismatch.SEEDS[0])
            bench_deck(job.corner, job.netlist, deck)


# ------------------------------------------------------------------------------
# Outcomes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Outcome:
    """One set's figures: nominal thresholds and verdicts, schematic arcs, layout, bench and extracted arcs.

    Every figure but the layout is by corner. A corner's schematic arcs,
    bench or arcs hold the error text where the run gave no figure, or the
    layout's failure where no netlist was extracted.
    """
    sizes: Sizes
    nominal: dict
    verdicts: dict
    schematic: dict
    layout: Layout
    bench: dict
    arcs: dict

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
        return not isinstance(self.layout.synthesis, str)

    @property
    def extracted(self):
        return isinstance(self.layout.extracted, Path)

    @property
    def sites(self):
        return self.layout.synthesis[0] if self.drawn else None

    @property
    def area(self):
        return self.layout.synthesis[1] if self.drawn else None

    def timed(self, corner):
        return not isinstance(self.arcs[corner], str)

    def benched(self, corner):
        return not isinstance(self.bench[corner], str)

    def delay(self, corner):
        """The worst delay in ns over the four extracted arcs at a corner, or None without them."""
        return worst(self.arcs[corner], 0)

    def schematic_delay(self, corner):
        return worst(self.schematic[corner], 0)

    def energy(self, corner):
        """The internal energy of one rise and one fall of Q in pJ, half the sum of the four extracted arcs'."""
        if not self.timed(corner):
            return None
        return sum(figure[2] for figure in self.arcs[corner].values()) / 2

    def bench_delay(self, corner):
        """The targets bench's worst delay in ps at a corner, or None without the bench."""
        return self.bench[corner][BENCH_DELAY] if self.benched(corner) else None

    def worst_edge(self, corner):
        """The bench's edge whose delay is the worst, the first in the deck's order on a tie."""
        figures = self.bench[corner]
        return BENCH_EDGES[max(BENCH_EDGES, key=lambda name: figures[name])]

    def ratio(self, limits):
        """The larger over both corners of the bench delay over its row's limit, or None without the bench."""
        if not all(self.benched(corner) for corner in CORNERS):
            return None
        return max(self.bench_delay(corner) / limits[corner] for corner in CORNERS)

    def verdict(self):
        failed = self.row_failures() + self.margin_failures()
        return "holds" if not failed else "fails " + ", ".join(failed)


def worst(arcs, part):
    """The largest figure over the four arcs, or None where the arcs are an error text."""
    if isinstance(arcs, str):
        return None
    return max(figure[part] for figure in arcs.values())


def within(outcome, goal):
    """Whether a drawn set keeps within the area goal; the area is rounded to the square nanometre."""
    return outcome.drawn and round(outcome.area, 6) <= goal


def eligible(structure, outcome, goal):
    return (outcome.holds and outcome.drawn and outcome.extracted
            and all(outcome.benched(corner) and outcome.timed(corner) for corner in CORNERS)
            and (within(outcome, goal) or not structure.bounded))


def choose(structure, outcomes, goal, limits, bounded=None):
    """The set that holds with the least ratio of bench delay to limit, the first in the sweep's order on a tie.

    A set of a bounded structure must keep within the area goal; bounded
    overrides the structure's own. None when no set is eligible.
    """
    if bounded is not None:
        structure = dataclasses.replace(structure, bounded=bounded)
    found = [outcome for outcome in outcomes if eligible(structure, outcome, goal)]
    if not found:
        return None
    return min(found, key=lambda outcome: outcome.ratio(limits))


def schematic_choice(structure, outcomes, goal):
    """The set that the earlier rule takes, least schematic delay at tt and then at ss, among the eligible ones."""
    found = [outcome for outcome in outcomes if eligible(structure, outcome, goal)
             and all(not isinstance(outcome.schematic[corner], str) for corner in CORNERS)]
    if not found:
        return None
    return min(found, key=lambda outcome: (outcome.schematic_delay("tt"), outcome.schematic_delay("ss")))


def outcomes_of(sets, results):
    """Each set's Outcome by structure name, from the results of its runs by job key."""
    found = {name: [] for name in STRUCTURES}
    for structure, sizes in sets:
        label = sizes.label
        layout = results.get((label, "layout", None, None))
        if sizes.unlaid:
            layout = Layout(f"not laid out by the sweep, since {sizes.unlaid}", 0.0)
        if not isinstance(layout, Layout):
            raise SizingError(f"no layout of {label}")
        unextracted = None
        if not isinstance(layout.synthesis, str) and not isinstance(layout.extracted, Path):
            unextracted = f"not extracted: {layout.extracted}"
        elif isinstance(layout.synthesis, str):
            unextracted = "not drawn"
        nominal, verdicts, schematic, bench, arcs = {}, {}, {}, {}, {}
        for corner in CORNERS:
            keys = [(label, "sample", corner, seed) for seed in (None, *mismatch.SEEDS)]
            keys.append((label, "schematic", corner, None))
            if unextracted is None:
                keys += [(label, "bench", corner, None), (label, "arcs", corner, None)]
            if any(key not in results for key in keys):
                raise SizingError(f"no run of {label} at {corner}")
            nominal[corner] = results[keys[0]].figures
            samples = [results[key] for key in keys[1:1 + mismatch.SAMPLES]]
            good = {one.seed: one.figures for one in samples if not one.failed}
            failed = [one.seed for one in samples if one.failed]
            verdicts[corner] = {pin: mismatch.judge(nominal[corner][f"{pin}_th_over_tl"],
                                                    {seed: figures[f"{pin}_th_over_tl"] for seed, figures in good.items()},
                                                    failed)
                                for pin in INPUTS}
            schematic[corner] = results[(label, "schematic", corner, None)]
            bench[corner] = unextracted or results[(label, "bench", corner, None)]
            arcs[corner] = unextracted or results[(label, "arcs", corner, None)]
        found[structure.name].append(Outcome(sizes, nominal, verdicts, schematic, layout, bench, arcs))
    return found


def claims(outcomes, goal, limits):
    """The chosen sets hold, are the rule's choice and are drawn and extracted; the document says so."""
    for name, structure in STRUCTURES.items():
        labels = [outcome.label for outcome in outcomes[name]]
        missing = [sizes.label for sizes in TRIED[name] if sizes.label not in labels]
        if missing:
            raise SizingError(f"no run of {', '.join(missing)}")
        chosen = next(outcome for outcome in outcomes[name] if outcome.label == CHOSEN[name])
        if not chosen.holds:
            raise SizingError(f"the chosen {structure.title} set {chosen.label} {chosen.verdict()}")
        if not chosen.drawn:
            raise SizingError(f"the chosen {structure.title} set {chosen.label} does not synthesise: "
                              f"{chosen.layout.synthesis}")
        if not chosen.extracted:
            raise SizingError(f"the chosen {structure.title} set {chosen.label} is not extracted: "
                              f"{chosen.layout.extracted}")
        picked = choose(structure, outcomes[name], goal, limits)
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


def bench_cell(outcome, corner):
    if not outcome.benched(corner):
        return "-"
    return f"{outcome.bench_delay(corner):.1f} ({outcome.worst_edge(corner)})"


def ratio_cell(outcome, limits):
    found = outcome.ratio(limits)
    return "-" if found is None else f"{found:.4f}"


def performance_table(outcomes, limits):
    header = ["set", "bench tt ps", "bench ss ps", "ratio", "delay tt ps", "delay ss ps", "schematic delay tt ps",
              "schematic delay ss ps", "energy tt fJ", "energy ss fJ", "sites", "area um2", "verdict"]
    rows = [[outcome.label, *[bench_cell(outcome, corner) for corner in CORNERS], ratio_cell(outcome, limits),
             *[picoseconds(outcome.delay(corner)) for corner in CORNERS],
             *[picoseconds(outcome.schematic_delay(corner)) for corner in CORNERS],
             *[femtojoules(outcome.energy(corner)) for corner in CORNERS],
             str(outcome.sites) if outcome.drawn else "not drawn",
             f"{outcome.area:.2f}" if outcome.drawn else "-", outcome.verdict()]
            for outcome in outcomes]
    return table(header, rows)


def chosen_table(structure, chosen):
    rows = [[", ".join(names), role, um(chosen.of(role)[0]), um(chosen.of(role)[1])]
            for role, names in structure.roles]
    return table(["devices", "role", "W um", "L um"], rows)


def missing_figures(outcome):
    """A sentence for each figure that a set lacks, with the reason."""
    out = []
    if not outcome.drawn:
        out.append(f"{outcome.label} is not drawn: {outcome.layout.synthesis}")
    elif not outcome.extracted:
        out.append(f"{outcome.label} is not extracted: {outcome.layout.extracted}")
    for corner in CORNERS:
        for name, figures in (("schematic delay", outcome.schematic), ("bench delay", outcome.bench),
                              ("extracted arcs", outcome.arcs)):
            if isinstance(figures[corner], str) and (outcome.extracted or name == "schematic delay"):
                out.append(f"{outcome.label} has no {name} at {corner}: {figures[corner]}")
    return out


def structure_section(number, structure, outcomes, goal, limits):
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
    out.append("The figures of section 2 and the size of each set follow, with the set's verdict under section 3. "
               "Each bench delay names its worst edge, and the ratio is that of section 6.")
    out.append("")
    out.append(performance_table(outcomes, limits))
    for outcome in outcomes:
        for sentence in missing_figures(outcome):
            out.append(sentence)
            out.append("")
    return out


def capitalised(text):
    return text[:1].upper() + text[1:]


def against_rows(outcome, limits):
    """How the set's bench delay stands against the row of each corner, in a sentence."""
    parts = []
    for corner in CORNERS:
        delay, limit = outcome.bench_delay(corner), limits[corner]
        parts.append(f"meets the {corner} row of {limit:g} ps with {limit - delay:.1f} ps to spare" if delay <= limit
                     else f"misses the {corner} row of {limit:g} ps by {delay - limit:.1f} ps")
    return f"{outcome.label} {listed(parts)}."


def chosen_section(outcomes, goal, limits, site_area, deck):
    out = ["6. Chosen sizes", "---------------", ""]
    goal_sites = math.floor(goal / site_area + 1e-9)
    chosen = {name: next(outcome for outcome in outcomes[name] if outcome.label == CHOSEN[name])
              for name in STRUCTURES}
    least_conventional = min((outcome.sites for outcome in outcomes["conventional"] if outcome.drawn), default=None)
    bound = " / ".join(f"{limits[corner]:g} ps" for corner in CORNERS)
    out.append("Each structure takes the set that holds whose delay after extraction on "
               f"{deck.relative_to(ROOT)} stands least against the binding delay rows. At each corner the set's "
               "bench delay is divided by the limit of the row of that corner, and the larger of the two quotients "
               f"ranks the set, max(delay tt / {limits['tt']:g} ps, delay ss / {limits['ss']:g} ps). The limits "
               f"are those of the binding rows on {DELAY} in {CONFIG.relative_to(ROOT)}. Where two sets have the "
               "same ratio, the one that comes first in the tables above is taken.")
    out.append("")
    out.append("The rule ranks the sets by the rows that bind the cell, on the netlist that the sign-off "
               "simulates, because the project's aim is the highest speed after extraction and section 7.1 of the "
               "architecture compares the structures after extraction. The larger quotient decides, because the "
               "cell must meet both rows, and time to spare at one corner does not make up for an excess at the "
               f"other. The limits differ by corner ({bound}), so the quotient weighs each corner against its "
               "own row.")
    out.append("")
    out.append(f"A weak-feedback set must also keep the cell within the area goal of celem2_1 in "
               f"{CONFIG.relative_to(ROOT)}, {goal:g} um2 or {goal_sites} sites. "
               + ("Every conventional set that was drawn takes "
                  f"{least_conventional} sites or more, over the goal already, so the conventional sets compete "
                  "regardless of area. " if least_conventional and least_conventional > goal_sites else
                  "The conventional sets compete regardless of area, since the conventional cell is a study cell. ")
               + "A set that the synthesiser does not draw, that is not extracted, or whose bench or extracted "
                 "arcs give no figure, is not taken.")
    out.append("")
    rows = []
    for name, outcome in chosen.items():
        rows.append([STRUCTURES[name].title, outcome.label, *[bench_cell(outcome, corner) for corner in CORNERS],
                     ratio_cell(outcome, limits), *[femtojoules(outcome.energy(corner)) for corner in CORNERS],
                     str(outcome.sites)])
    out.append("The chosen sets follow.")
    out.append("")
    out.append(table(["structure", "set", "bench tt ps", "bench ss ps", "ratio", "energy tt fJ", "energy ss fJ",
                      "sites"], rows))
    out.append(" ".join(against_rows(outcome, limits) for outcome in chosen.values()))
    out.append("")
    for name, outcome in chosen.items():
        structure = STRUCTURES[name]
        earlier = schematic_choice(structure, outcomes[name], goal)
        if earlier is None or earlier.label == outcome.label:
            out.append(f"The earlier rule, the least schematic delay at the middle grid point, takes the same "
                       f"{structure.title} set {outcome.label}.")
        else:
            out.append(f"The earlier rule, the least schematic delay at the middle grid point, would take the "
                       f"{structure.title} set {earlier.label}, at {picoseconds(earlier.schematic_delay('tt'))} ps "
                       f"against {picoseconds(outcome.schematic_delay('tt'))} ps for {outcome.label} at tt. After "
                       f"extraction {earlier.label} takes {earlier.bench_delay('tt'):.1f} ps at tt and "
                       f"{earlier.bench_delay('ss'):.1f} ps at ss on the bench, against "
                       f"{outcome.bench_delay('tt'):.1f} ps and {outcome.bench_delay('ss'):.1f} ps for "
                       f"{outcome.label}. {against_rows(earlier, limits)}")
        out.append("")
    free = choose(WEAK, outcomes["weak"], goal, limits, bounded=False)
    weak_chosen = chosen["weak"]
    if free is not None and free.label != weak_chosen.label:
        out.append(f"Without the area goal the weak-feedback structure would take {free.label} in {free.sites} sites, "
                   f"at {free.bench_delay('tt'):.1f} ps at tt and {free.bench_delay('ss'):.1f} ps at ss on the "
                   f"bench, ratio {ratio_cell(free, limits)}, and {femtojoules(free.energy('tt'))} fJ a cycle "
                   f"against {femtojoules(weak_chosen.energy('tt'))} fJ at tt. {against_rows(free, limits)} That is "
                   "what the area goal costs after extraction.")
    else:
        out.append("No weak-feedback set over the area goal that holds stands better against the rows than "
                   f"{weak_chosen.label}, so the area goal costs no delay here.")
    out.append("")
    out.append("The chosen sizes are those of the committed netlists, as the tables below give.")
    out.append("")
    for name, outcome in chosen.items():
        structure = STRUCTURES[name]
        out.append(f"The {structure.title} cell, {structure.netlist.relative_to(ROOT)}, set {outcome.label}:")
        out.append("")
        out.append(chosen_table(structure, outcome.sizes))
    return out


def stimulus(deck, name, unit):
    """A .param of the targets deck, written as it is with its unit, such as 100 ps."""
    found = re.findall(PARAMETER.format(name), Path(deck).read_text())
    if len(found) != 1:
        raise SizingError(f"{deck}: has {len(found)} '.param {name}' lines with a value in p or f, not one")
    value, prefix = found[0]
    return f"{value} {prefix}{unit}"


def document(outcomes, faults, steps, corners, goal, limits, site_area, run, deck):
    """The sizing document; refuses when a chosen set does not hold or is not the rule's choice.

    faults maps each fault set's label to (structure, sizes, figures by
    corner), steps each step of the chosen weak set at tt to its figures,
    limits each corner to its delay row's limit in ps, and run holds the
    command, commit, workers, CPU and wall seconds and counts of the run.
    """
    claims(outcomes, goal, limits)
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
    deck_name = deck.relative_to(ROOT)

    out = []
    out.append(".. " + "=" * 78)
    out.append(".. celem2_sizing.rst   keeper sizing of both C-element structures")
    out.append(".. " + "=" * 78)
    out.append(".. Written by tools/size_celem2.py from cells/celem2_1.sp,")
    out.append(".. cells/study/celem2_conventional.sp, cells/celem2_1.arcs, cells/inv_1.sp,")
    out.append(f".. benches/slow_slope.sp, {deck_name}, {CONFIG.relative_to(ROOT)}")
    out.append(".. and rules/hs333.py.")
    out.append("")
    out.append("Sizing of the two C-element structures")
    out.append("======================================")
    out.append("")
    out += ["1. Run", "------", ""]
    out.append(f"The figures below come from ``{run['command']}`` at commit {run['commit']}. The command made "
               f"{run['slopes']} ngspice runs of benches/slow_slope.sp, {run['samples']} of them under mismatch, "
               f"{run['schematic'] + run['arcs']} runs of the characteriser's deck ({run['schematic']} on schematic "
               f"netlists and {run['arcs']} on extracted ones) and {run['benches']} runs of {deck_name}, with "
               f"{run['syntheses']} syntheses and {run['extractions']} extractions, on {run['workers']} workers. "
               f"They took {run['ngspice']:.0f} s of ngspice CPU time, {run['synthesis']:.0f} s of synthesis CPU "
               f"time, {run['extraction']:.0f} s of extraction CPU time and {run['wall']:.0f} s of wall time. "
               "Synthesis has no time limit, only the synthesiser's own limits by count.")
    out.append("")
    out.append("The thresholds and their spread under mismatch are at schematic level, with the kit's "
               "libs.tech/combined models and no wiring. The delays and energies that the choice of section 6 "
               "weighs come from each set's extracted netlist.")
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
    out.append(f"The sites come from shareddiff.synth with {RULES.relative_to(ROOT)} on the set's netlist, and the "
               f"area is the sites' width times the row height, {site_area:.4f} um2 a site. Where a conventional set "
               "folds a device into fewer fingers than the committed *.hint order lines name, its netlist holds "
               "the hint's count with a *.hint fingers line, so that every conventional set is drawn in the "
               "committed row.")
    out.append("")
    out.append("Each set that draws is written to GDS with a LEF abstract under build/size_celem2/, in a folder "
               "of its own, and extracted there by ``signoff extract`` through a configuration that names only "
               f"that cell, with parasitics {run['parasitics']} as {CONFIG.relative_to(ROOT)} sets them for "
               "celem2_1. A set whose extraction fails keeps that failure as its figure.")
    out.append("")
    out.append(f"The bench delay is the figure of the binding delay rows, from {deck_name} run by ngspice on the "
               "extracted netlist with the kit's models of each corner and one thread. Each input ramps with a "
               f"slew of {stimulus(deck, 'slew', 's')} from 20 % to 80 %, Q drives {stimulus(deck, 'load', 'F')}, "
               "and the figure is the worst of the deck's four delays, A and B to Q rising and falling, at 50 %. "
               "The conventional cell enters the deck through a wrapper subcircuit named celem2_1.")
    out.append("")
    slew, load = decks.SLEWS[decks.MIDDLE], decks.LOADS[decks.MIDDLE]
    out.append("The delay and the energy come from the characteriser's own deck (shareddiff.char.measure_cell) "
               f"on the extracted netlist with the arcs of {ARCS.relative_to(ROOT)}, at the middle point of its "
               f"grid, a slew of {slew:g} ns from 20 % to 80 % and a load of {load:g} pF. Each arc takes its worst "
               "side state. The worst delay is the largest of the four A and B to Q arcs. The energy of a cycle "
               "is the internal energy of one rise and one fall of Q, half the sum of the four arcs' energies, "
               "without the load's C V^2.")
    out.append("")
    out.append("The same deck on each set's schematic netlist gives the schematic delay, which ranked the sets "
               "before this sweep and is kept beside the others to show how far extraction moves each set. The "
               "slew and the schematic energy of the earlier sweep are left out, since no rule weighs the slew "
               "and the extracted energy replaces the schematic one.")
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
        out += structure_section(number, STRUCTURES[name], outcomes[name], goal, limits)

    out += chosen_section(outcomes, goal, limits, site_area, deck)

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
        return provenance.commit(("benches", "cells", "tools", "shareddiff", "rules", "signoff", "lef"))
    except provenance.ProvenanceError as error:
        raise SizingError(str(error)) from None


def layout_line(label, layout):
    """A line of the tool's output for one set's synthesis and extraction, with their CPU seconds."""
    if isinstance(layout.synthesis, str):
        return f"    {label:<5}synthesis {layout.synthesis_seconds:.1f} s CPU, not drawn: {layout.synthesis}"
    drawn_part = f"    {label:<5}synthesis {layout.synthesis_seconds:.1f} s CPU, {layout.synthesis[0]} sites"
    if isinstance(layout.extracted, Path):
        return f"{drawn_part}; extraction {layout.extraction_seconds:.1f} s CPU"
    return f"{drawn_part}; not extracted: {layout.extracted}"


def summary(outcomes, limits):
    lines = []
    for name in STRUCTURES:
        for outcome in outcomes[name]:
            delays = " / ".join("-" if outcome.bench_delay(corner) is None else f"{outcome.bench_delay(corner):.1f}"
                                for corner in CORNERS)
            sites = f"{outcome.sites} sites" if outcome.drawn else "not drawn"
            lines.append(f"    {outcome.label:<5}{delays:>15} ps  ratio {ratio_cell(outcome, limits):<7} "
                         f"{sites:<10} {outcome.verdict()}")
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
        limits = delay_limits()
        deck = targets_deck()
        parasitics = parasitics_of()
        commit = commit_of()
        sets, faults, jobs = jobs_of(corners, rules, parasitics)
        refusals(jobs, deck)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1

    def follow(job, entry):
        _, result, _ = entry
        if job.kind == "layout":
            print(layout_line(job.label, result), flush=True)
        return followers(job, result, corners, deck)

    done = run_all(jobs, arguments.workers, follow)
    results = {key: result for key, result, _ in done}
    errors = [f"{' '.join(str(part) for part in key if part is not None)}: {result}" for key, result, _ in done
              if (key[1] == "step" and isinstance(result, str))
              or (key[1] == "sample" and key[3] is None and result.figures is None)]
    if errors:
        print("size_celem2: " + "\n    ".join(["runs failed:", *errors]), file=sys.stderr)
        return 1
    layouts = [result for key, result, _ in done if key[1] == "layout"]
    ngspice = sum(spent for key, _, spent in done if key[1] != "layout")
    synthesis = sum(layout.synthesis_seconds for layout in layouts)
    extraction = sum(layout.extraction_seconds for layout in layouts)
    try:
        outcomes = outcomes_of(sets, results)
        print("\n".join(summary(outcomes, limits)))
        fault_figures = {sizes.label: (structure, sizes, {corner: results[(sizes.label, "sample", corner, None)].figures
                                                          for corner in CORNERS})
                         for structure, sizes in faults}
        steps = {step: results[(CHOSEN["weak"], "step", "tt", step)] for step in STEPS}
        run = {"command": command_of(argv), "commit": commit, "workers": arguments.workers, "ngspice": ngspice,
               "synthesis": synthesis, "extraction": extraction, "wall": time.monotonic() - started,
               "parasitics": parasitics,
               "slopes": sum(key[1] in ("sample", "step") for key in results),
               "samples": sum(key[1] == "sample" and key[3] is not None for key in results),
               "schematic": sum(key[1] == "schematic" for key in results),
               "arcs": sum(key[1] == "arcs" for key in results),
               "benches": sum(key[1] == "bench" for key in results),
               "syntheses": len(layouts),
               "extractions": sum(not isinstance(layout.synthesis, str) and layout.extracted is not None
                                  for layout in layouts)}
        text = document(outcomes, fault_figures, steps, corners, goal, limits, rules.SITE_WIDTH * rules.CELL_HEIGHT,
                        run, deck)
    except (SizingError, SynthesisError, slow_slope.SlowSlopeError) as error:
        print(f"size_celem2: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"size_celem2: {len(done)} runs, {ngspice:.0f} s ngspice CPU, {synthesis:.0f} s synthesis CPU, "
          f"{extraction:.0f} s extraction CPU, {time.monotonic() - started:.0f} s wall; wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
