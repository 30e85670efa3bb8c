# ==============================================================================
# celem2_study.py   C-element structures beside the hs and hd maj3 C-elements
# ==============================================================================
#
# Writes doc/study/celem2.rst. The arcs run on the characteriser's own deck
# (shareddiff.char.measure_cell) at the Liberty's middle grid point, and the
# thresholds on benches/slow_slope.sp through tools/slow_slope.py, so that
# the four cells share one bench with celem2_1's Liberty. The spread of the
# two structures' thresholds comes from tools/mismatch.py.

import argparse
import dataclasses
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from shareddiff import SynthesisError, abstract, load_rules
from shareddiff.char import decks, liberty, measure_cell
from tools import mismatch, provenance, slow_slope
from tools.size_celem2 import table, wrapped

ROOT      = slow_slope.ROOT
DOCUMENT  = ROOT / "doc" / "study" / "celem2.rst"
OUTPUT    = ROOT / "build" / "study"
CONFIG    = ROOT / "signoff" / "shareddiff.toml"
RULES     = ROOT / "rules" / "hs333.py"
SCHEMATIC = ROOT / "cells" / "celem2_1.sp"
ARCS      = ROOT / "cells" / "celem2_1.arcs"
EXTRACTED = ROOT / "build" / "extracted"
WORKERS   = 2

CELL       = "celem2_1"
KIT_CELL   = "sky130_fd_sc_hd__maj3_1"
KIT_PORTS  = {"A": "A", "B": "B", "C": "Q", "X": "Q", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
KIT_GDS    = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_SPICE  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CONFIG = "celem2_maj3.toml"

# The kit on this machine carries no hs SPICE, so Magic's device netlist of the
# ORFS GDS stands in as the schematic that `signoff extract` matches.
HS_CELL    = "sky130_fd_sc_hs__maj3_1"
HS_GDS     = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
HS_LIBERTY = "platforms/sky130hs/lib/sky130_fd_sc_hs__{corner}.lib"
HS_CONFIG  = "celem2_maj3_hs.toml"
MAGICRC    = "sky130A/libs.tech/magic/sky130A.magicrc"

MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""

STUDY_CELL   = "celem2_conventional"
STUDY_CONFIG = ROOT / "signoff" / "celem2_study.toml"
STUDY_GDS    = OUTPUT / "gds" / f"{STUDY_CELL}.gds"

MISMATCH = OUTPUT / "mismatch"

# signoff's documented default where a configuration names no parasitics
DEFAULT_PARASITICS = "c"

INPUTS    = ("A", "B")
EDGES     = ("R", "F")
BINDING   = {"th_over_tl": "V_TL < V_TH", "ih_over_th": "V_TH < V_IH"}
ARC_NAMES = {(pin, edge): f"{pin} to Q {'rising' if edge == 'R' else 'falling'}" for pin in INPUTS for edge in EDGES}


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells of the study
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Candidate:
    key: str
    subckt: str
    title: str
    structure: str
    netlist: Path
    level: str
    mention: str


def candidates(parasitics):
    """The four C-elements, each with the netlist that its decks include."""
    level = f"extracted by ``signoff extract``, parasitics {parasitics}"
    return [
        Candidate("weak", CELL, "celem2_1", "weak-feedback", EXTRACTED / f"{CELL}.spice", level, "the cell celem2_1"),
        Candidate("conventional", STUDY_CELL, STUDY_CELL, "conventional", EXTRACTED / f"{STUDY_CELL}.spice", level,
                  "the conventional structure"),
        Candidate("hs", "celem2_maj3_hs", f"{HS_CELL}, X fed back to C", "majority gate",
                  OUTPUT / "celem2_maj3_hs.sp", level, "the hs maj3_1 C-element"),
        Candidate("hd", "celem2_maj3", f"{KIT_CELL}, X fed back to C", "majority gate",
                  OUTPUT / "celem2_maj3.sp", level, "the hd maj3_1 C-element"),
    ]


def structures(chosen):
    """The two drawn structures, whose thresholds run under mismatch."""
    return [candidate for candidate in chosen if candidate.key in ("weak", "conventional")]


def parasitics_of(config=CONFIG, cell=CELL):
    """The parasitics that the sign-off configuration sets for a cell."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config}: cannot be read ({error})") from None
    chosen = settings.get("library", {}).get("parasitics", DEFAULT_PARASITICS)
    for entry in settings.get("cell", []):
        if entry.get("name") == cell and "parasitics" in entry:
            chosen = entry["parasitics"]
    if chosen not in ("c", "rc"):
        raise StudyError(f"{config}: parasitics of {cell} is '{chosen}', neither c nor rc")
    return chosen


def require(path, how):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: missing; {how}")
    return path


# ------------------------------------------------------------------------------
# Middle grid point of the built Liberty
# ------------------------------------------------------------------------------

def indices(group):
    """index_1 and index_2 of a table group as floats."""
    found = []
    for name in ("index_1", "index_2"):
        rows = group.attributes.get(name)
        if not rows or len(rows[0]) != 1:
            raise StudyError(f"{group.kind} {' '.join(group.arguments)}: no {name}")
        try:
            found.append(tuple(float(value) for value in rows[0][0].split(",")))
        except ValueError:
            raise StudyError(f"{group.kind} {' '.join(group.arguments)}: {name} holds no numbers") from None
    return tuple(found)


def cell_of(path, cell=CELL):
    """The cell group of a Liberty file."""
    path = require(path, "run make char")
    try:
        return liberty.read(path).one("cell", cell)
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None


def table_groups(cell):
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            found += [timing.one(kind) for kind in liberty.TABLES]
        for power in pin.all("internal_power"):
            found += [power.one(kind) for kind in ("rise_power", "fall_power")]
    return found


def middle_point(path, cell=CELL):
    """The slew in ns and load in pF of the middle grid point, with their indices in the characteriser's grid."""
    groups = table_groups(cell_of(path, cell))
    if not groups:
        raise StudyError(f"{path}: {cell} has no timing or power table")
    found = {indices(group) for group in groups}
    if len(found) != 1:
        raise StudyError(f"{path}: the tables of {cell} have {len(found)} different index sets, not one")
    slews, loads = found.pop()
    point = []
    for name, values, grid in (("slew", slews, decks.SLEWS), ("load", loads, decks.LOADS)):
        if len(values) % 2 == 0:
            raise StudyError(f"{path}: {cell} has {len(values)} {name} indices, so no middle one")
        middle = values[len(values) // 2]
        on_grid = [index for index, value in enumerate(grid) if math.isclose(value, middle, rel_tol=1e-6)]
        if not on_grid:
            raise StudyError(f"{path}: the middle {name} {middle:g} of {cell} is not on the characteriser's grid; "
                             "run make char again")
        point.append((middle, on_grid[0]))
    return tuple(point)


def liberty_figures(path, point, cell=CELL):
    """Delay, slew and energy of each arc of a Liberty cell at a grid point, in ns and pJ."""
    (_, row), (_, column) = point
    found = {}
    for pin in cell_of(path, cell).all("pin"):
        timings = {group.attributes.get("related_pin"): group for group in pin.all("timing")}
        powers = {group.attributes.get("related_pin"): group for group in pin.all("internal_power")}
        for related in sorted(set(timings) & set(powers)):
            for edge, (delay, transition, energy) in (("R", ("cell_rise", "rise_transition", "rise_power")),
                                                      ("F", ("cell_fall", "fall_transition", "fall_power"))):
                found[(related, edge)] = tuple(liberty.values(group.one(kind))[row][column] for group, kind in
                                               ((timings[related], delay), (timings[related], transition),
                                                (powers[related], energy)))
    return found


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def flow_home():
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise StudyError("FLOW_HOME is not set, so the ORFS sky130hs platform cannot be found")
    return Path(root)


def pdk_root():
    try:
        return decks.pdk_root()
    except decks.CharError as error:
        raise StudyError(str(error)) from None


def kit_config(parasitics, cell=KIT_CELL, layout=f"$PDK_ROOT/{KIT_GDS}", schematic=f"$PDK_ROOT/{KIT_SPICE}"):
    """A sign-off configuration that names only one kit cell, where its layout lies."""
    return "\n".join([
        "# Written by tools/celem2_study.py; extracts a kit cell for doc/study/celem2.rst.",
        'kind = "cells"',
        'kit  = "sky130"',
        "",
        "[library]",
        f'cells      = ["{cell}"]',
        f'layout     = "{layout}"',
        f'schematic  = "{schematic}"',
        f'parasitics = "{parasitics}"',
        "",
    ])


def timed(command, folder, log_path, run=subprocess.run):
    """A tool's completed process, run in a folder with its output in a log, and the CPU seconds that it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            done = run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise StudyError(f"{command[0]} cannot be started ({error.strerror})") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def extract(config, cell, run=subprocess.run):
    """A cell's netlist from `signoff extract` through a configuration, and the CPU seconds that it took."""
    OUTPUT.mkdir(parents=True, exist_ok=True)
    netlist = EXTRACTED / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    log_path = OUTPUT / f"extract_{cell}.log"
    done, seconds = timed(["signoff", "extract", os.path.relpath(config, ROOT), cell], ROOT, log_path, run)
    if done.returncode != 0:
        raise StudyError(f"signoff extract of {cell} exited with {done.returncode}; see {log_path}")
    require(netlist, f"signoff extract wrote no netlist; see {log_path}")
    return netlist, seconds


def extract_kit_cell(parasitics, run=subprocess.run):
    """The kit cell's netlist from `signoff extract`, through a configuration that names it where it lies."""
    OUTPUT.mkdir(parents=True, exist_ok=True)
    config = OUTPUT / KIT_CONFIG
    config.write_text(kit_config(parasitics))
    return extract(config, KIT_CELL, run)


def extract_study_cell(run=subprocess.run):
    """The conventional cell's netlist from `signoff extract`, after `make study-cells` has drawn and checked it."""
    require(STUDY_GDS, "run make study-cells")
    parasitics = parasitics_of(STUDY_CONFIG, STUDY_CELL)
    if parasitics != parasitics_of():
        raise StudyError(f"{STUDY_CONFIG.relative_to(ROOT)} sets parasitics {parasitics} for {STUDY_CELL}, "
                         f"not {parasitics_of()} as for {CELL}")
    return extract(STUDY_CONFIG, STUDY_CELL, run)


def hs_schematic(run=subprocess.run):
    """Magic's device netlist of the hs cell from the ORFS GDS, and the CPU seconds that it took."""
    gds = require(flow_home() / HS_GDS, "the hs C-element is drawn from the ORFS sky130hs platform")
    rcfile = require(pdk_root() / MAGICRC, "Magic reads the kit's sky130A.magicrc")
    folder = OUTPUT / "magic"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{HS_CELL}.spice"
    netlist.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds, cell=HS_CELL))
    log_path = folder / "magic.log"
    done, seconds = timed(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], folder, log_path,
                          run)
    if done.returncode != 0:
        raise StudyError(f"Magic exited with {done.returncode} on {HS_CELL}; see {log_path}")
    require(netlist, f"Magic wrote no device netlist of {HS_CELL}; see {log_path}")
    # Magic loads a cell that the GDS lacks as an empty one, without a word.
    kit_ports(netlist, HS_CELL)
    device_models(netlist)
    return netlist, seconds


def extract_hs_cell(parasitics, run=subprocess.run):
    """The hs cell's netlist from `signoff extract`, matched against Magic's device netlist of the same layout."""
    schematic, magic_seconds = hs_schematic(run)
    config = OUTPUT / HS_CONFIG
    config.write_text(kit_config(parasitics, HS_CELL, f"$FLOW_HOME/{HS_GDS}", os.path.relpath(schematic, ROOT)))
    netlist, extract_seconds = extract(config, HS_CELL, run)
    return netlist, magic_seconds + extract_seconds


def kit_ports(netlist, cell):
    """The ports of a kit cell's subckt, which must be those of a maj3 cell in some order."""
    text = Path(netlist).read_text()
    header = re.search(rf"(?mi)^\.subckt\s+{cell}\b(.*)$", text)
    if not header:
        raise StudyError(f"{netlist}: defines no subckt {cell}")
    ports = header[1].split()
    if sorted(ports) != sorted(KIT_PORTS):
        raise StudyError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not {' '.join(sorted(KIT_PORTS))}")
    return ports


def kit_wrapper(netlist, cell=KIT_CELL, name="celem2_maj3"):
    """A maj3 cell of the kit with X fed back to C, its ports joined by name."""
    ports = kit_ports(netlist, cell)
    return "\n".join([
        f"* {name}: {cell} with X fed back to C, written by tools/celem2_study.py",
        f'.include "{Path(netlist).resolve()}"',
        f".subckt {name} A B Q VGND VNB VPB VPWR",
        f"Xmajority {' '.join(KIT_PORTS[port] for port in ports)} {cell}",
        ".ends",
        "",
    ])


def kit_liberty(corner):
    return pdk_root() / decks.KIT_LIBERTY.format(corner=corner.library.split("__", 1)[1])


def hs_liberty(corner):
    return flow_home() / HS_LIBERTY.format(corner=corner.library.split("__", 1)[1])


def kit_area(corner, cell=KIT_CELL, path=None):
    """The cell's area in um2 from a kit Liberty, the hd one of the corner unless another is given."""
    path = path or kit_liberty(corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    return liberty_area(text, cell, path)


def liberty_area(text, cell, where):
    """The area of one cell group of a Liberty text, read without parsing the whole library."""
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not start:
        raise StudyError(f"{where}: has no cell {cell}")
    depth, position = 0, start.start()
    while True:
        match = liberty.LEXEME.match(text, position)
        if not match or match.end() == position:
            raise StudyError(f"{where}: the cell {cell} does not close")
        position = match.end()
        if match[3] == "{":
            depth += 1
        elif match[3] == "}":
            depth -= 1
            if depth == 0:
                break
    try:
        group = liberty.parse(text[start.start():position])
        return float(group.attributes["area"])
    except liberty.LibertyError as error:
        raise StudyError(f"{where}: {cell}: {error}") from None
    except (KeyError, ValueError):
        raise StudyError(f"{where}: the cell {cell} gives no area") from None


def device_models(netlist):
    """The kit device models that a netlist's transistor lines name, in order of first use."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"{netlist}: cannot be read ({error.strerror})") from None
    found = []
    for model in re.findall(r"(?mi)^X\S*\s.*?\b(sky130_fd_pr__\w+)", text):
        if model not in found:
            found.append(model)
    if not found:
        raise StudyError(f"{netlist}: names no kit transistor")
    return found


def layout_area(gds):
    """Area in um2 of the prBoundary of a cell's layout."""
    gds = require(gds, "run make gds")
    try:
        (left, bottom), (right, top) = abstract.Drawing(gds, load_rules(RULES)).boundary()
    except SynthesisError as error:
        raise StudyError(str(error)) from None
    return (right - left) * (top - bottom)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def folder_of(candidate, corner, bench):
    return OUTPUT / candidate.key / corner.name / bench


def arcs_run(candidate, corner, point, folder=None):
    """Delay, slew and energy of each arc in ns and pJ, and the mean leakage in W, on the characteriser's deck."""
    (_, row), (_, column) = point
    folder = folder or folder_of(candidate, corner, "arcs")
    paths = {"rules": str(RULES), "schematic": str(SCHEMATIC), "arcs": str(ARCS),
             "extracted": str(candidate.netlist), "folder": str(folder)}
    figures = measure_cell(candidate.subckt, corner, paths, grid={(row, column)})
    arcs = {}
    for (pin, output, edge, i, j), figure in figures.chosen.items():
        if (i, j) != (row, column) or output != "Q":
            raise StudyError(f"{candidate.title} at {corner.name}: the deck ran {pin} to {output} at point {i}, {j}")
        arcs[(pin, edge)] = figure
    missing = [ARC_NAMES[key] for key in ARC_NAMES if key not in arcs]
    if missing:
        raise StudyError(f"{candidate.title} at {corner.name}: no figure for {', '.join(missing)}")
    return {"arcs": arcs, "leakage": sum(figures.leaks.values()) / len(figures.leaks), "states": len(figures.leaks)}


def thresholds_run(candidate, corner):
    """The slow-slope figures, with the extracted inv_1 as the load and as the V_IL and V_IH inverter."""
    inverter = require(EXTRACTED / "inv_1.spice", "run make extract")
    return slow_slope.measure(corner, candidate.netlist, folder_of(candidate, corner, "slow_slope"), inverter)


def simulate(job):
    """One ngspice run; returns the job's key, its figures or its error, and ngspice's CPU seconds."""
    bench, candidate, corner, point = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = arcs_run(candidate, corner, point) if bench == "arcs" else thresholds_run(candidate, corner)
    except (StudyError, SynthesisError, slow_slope.SlowSlopeError) as error:
        result = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return (bench, candidate.key, corner.name), result, seconds


def jobs_of(chosen, corners, point):
    """Two runs of each cell at each corner, the slow-slope ones first, since they run longest."""
    return [(bench, candidate, corner, point) for bench in ("slow_slope", "arcs")
            for candidate in chosen for corner in corners]


def collected(done):
    """The figures of every run by key, or a StudyError that lists every failed run."""
    errors = [f"{' '.join(key)}: {result}" for key, result, _ in done if isinstance(result, str)]
    if errors:
        raise StudyError("\n    ".join(["runs failed:", *errors]))
    return {key: result for key, result, _ in done}


def spreads_of(chosen, corners, workers, inverter, measure=mismatch.measure):
    """The mismatch run of each drawn structure at each corner, by cell key and corner name."""
    found = {}
    for candidate in structures(chosen):
        for corner in corners:
            try:
                found[(candidate.key, corner.name)] = measure(corner, candidate.netlist, workers, MISMATCH, inverter)
            except (slow_slope.SlowSlopeError, decks.CharError) as error:
                raise StudyError(f"{candidate.title} at {corner.name} under mismatch: {error}") from None
    return found


def agreed(spreads, results):
    """The spreads, after each run's nominal V_TH - V_TL is found equal to the study's own nominal run of the deck."""
    for (key, corner), run in spreads.items():
        own = results[("slow_slope", key, corner)]
        for pin in INPUTS:
            name = f"{pin.lower()}_th_over_tl"
            if abs(run.nominal[name] - own[name]) > 1e-6:
                raise StudyError(f"{key} at {corner}: the mismatch run's nominal {pin} V_TH - V_TL is "
                                 f"{run.nominal[name]:.4f} V, the study's {own[name]:.4f} V, on one deck")
    return spreads


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(arcs, part=0):
    """The largest figure over the arcs, with its arc; the first in the arcs' order on a tie."""
    found = None
    for key in ARC_NAMES:
        if found is None or arcs[key][part] > found[0]:
            found = (arcs[key][part], key)
    return found


def cycle_energy(arcs):
    """The energy of one cycle of Q through one input, its rising and falling arcs, for the costlier input.

    The first input in INPUTS is taken on a tie.
    """
    found = None
    for pin in INPUTS:
        energy = arcs[(pin, "R")][2] + arcs[(pin, "F")][2]
        if found is None or energy > found[0]:
            found = (energy, pin)
    return found


def failures(figures):
    """The binding slow-slope rows that one run fails; a row holds above 0, as in the sizing study."""
    return [f"{pin.upper()} {row}" for pin in ("a", "b") for margin, row in BINDING.items()
            if figures[f"{pin}_{margin}"] <= 0]


def faster(first, second):
    """Which of two named worst delays is smaller, or None when they are equal."""
    (first_name, first_delay), (second_name, second_delay) = first, second
    if first_delay == second_delay:
        return None
    return first_name if first_delay < second_delay else second_name


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def capitalised(text):
    return text[:1].upper() + text[1:]


def listed(items):
    """Items as running text lists them: 'a', 'a and b', 'a, b and c'."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def counted(number):
    """A count in words up to twelve, as running text writes it."""
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
    return words[number] if 0 <= number < len(words) else str(number)


def picoseconds(value_ns):
    return f"{value_ns * 1000:.1f}"


def femtojoules(value_pj):
    return f"{value_pj * 1000:.2f}"


def verdict(results, corners):
    """The sentence that names the faster structure on the worst delay at each corner."""
    parts, winners = [], set()
    for corner in corners:
        weak = worst(results[("arcs", "weak", corner)]["arcs"])[0]
        conventional = worst(results[("arcs", "conventional", corner)]["arcs"])[0]
        winner = faster(("weak-feedback", weak), ("conventional", conventional))
        winners.add(winner)
        parts.append(f"{picoseconds(weak)} ps against {picoseconds(conventional)} ps at {corner}")
    if winners == {"weak-feedback"}:
        head = "The weak-feedback celem2_1 is faster than the conventional structure"
    elif winners == {"conventional"}:
        head = "The conventional structure is faster than the weak-feedback celem2_1"
    elif winners == {None}:
        head = "The weak-feedback celem2_1 and the conventional structure are equally fast"
    else:
        head = "Neither structure is faster at both corners"
    return (f"{head} on the worst A or B to Q delay at the middle grid point, "
            f"{' and '.join(parts)}, the weak-feedback figure first.")


def rows_sentence(chosen, names, results):
    """Which cells hold the binding slow-slope rows of architecture section 9, and which rows the others fail."""
    holding, failing = [], []
    for candidate in chosen:
        failed = [f"{row} at {corner}" for corner in names
                  for row in failures(results[("slow_slope", candidate.key, corner)])]
        if failed:
            failing.append(f"{capitalised(candidate.mention)} fails {', '.join(failed)}.")
        else:
            holding.append(candidate.mention)
    parts = ["A binding row (architecture section 9) holds here above 0 V."]
    if holding:
        parts.append(f"{capitalised(listed(holding))} {'holds' if len(holding) == 1 else 'hold'} both "
                     "binding rows of each input at both corners.")
    return " ".join(parts + failing)


def seed_list(seeds):
    """'1 to 30' for a run of seeds without a gap, else each seed."""
    seeds = list(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return " ".join(str(seed) for seed in seeds)


def shown_volts(value):
    return "-" if value is None else mismatch.volts(value)


def spread_rows(title, run):
    """One row for each input of a mismatch run, with its figures in volts and its verdict."""
    rows = []
    for pin, verdict in run.verdicts().items():
        least = "-" if verdict.worst is None else f"{mismatch.volts(verdict.worst[1])} (seed {verdict.worst[0]})"
        rows.append([title, run.corner.name, pin.upper(), *[shown_volts(value) for value in
                     (verdict.nominal, verdict.mean, verdict.deviation, verdict.limit)], least,
                     "holds" if verdict.holds else f"fails ({'; '.join(verdict.reasons)})"])
    return rows


def spread_sentence(chosen, names, spreads):
    """Which structures hold the margin rule of architecture section 9.1 at both corners, and which inputs fail it."""
    holding, failing = [], []
    for candidate in structures(chosen):
        failed = [f"{pin.upper()} at {corner}" for corner in names
                  for pin, verdict in spreads[(candidate.key, corner)].verdicts().items() if not verdict.holds]
        if failed:
            failing.append(f"{capitalised(candidate.mention)} fails it on {', '.join(failed)}.")
        else:
            holding.append(candidate.mention)
    parts = []
    if holding:
        parts.append(f"{capitalised(listed(holding))} {'holds' if len(holding) == 1 else 'hold'} the rule on "
                     "each input at both corners.")
    return " ".join(parts + failing)


def document(chosen, corners, point, areas, models, results, spreads, run):
    names = [corner.name for corner in corners]
    (slew, _), (load, _) = point
    states = {found["states"] for key, found in results.items() if key[0] == "arcs"}
    if len(states) != 1:
        raise StudyError(f"the cells have {', '.join(map(str, sorted(states)))} static states, not one count")
    states = states.pop()
    drawn = structures(chosen)
    missing = [f"{candidate.title} at {corner}" for candidate in drawn for corner in names
               if (candidate.key, corner) not in spreads]
    if missing:
        raise StudyError(f"no mismatch run of {', '.join(missing)}")
    factor = mismatch.confidence_factor(mismatch.SAMPLES)

    out = []
    out.append(".. " + "=" * 78)
    out.append(".. celem2.rst   C-element structures beside the hs and hd maj3 C-elements")
    out.append(".. " + "=" * 78)
    out.append(".. Written by tools/celem2_study.py from cells/celem2_1.sp, cells/celem2_1.arcs,")
    out.append(".. cells/study/celem2_conventional.sp, benches/slow_slope.sp, build/extracted/,")
    out.append(".. build/gds/celem2_1.gds, build/study/gds/celem2_conventional.gds, build/lib/")
    out.append(f".. and $FLOW_HOME/{HS_GDS}.")
    out.append("")
    out.append("C-element study")
    out.append("===============")
    out.append("")

    out += ["1. Run", "------", ""]
    out.append(f"The figures below come from ``{run['command']}`` at commit {run['commit']}, on the library "
               f"that ``make views`` builds and the study cell that ``make study-cells`` draws. The command "
               f"extracted {STUDY_CELL}, {HS_CELL} and {KIT_CELL} with ``signoff extract``, the hs cell after "
               f"Magic had written its device netlist (section 2). The extraction took {run['extract']:.1f} s of "
               "CPU time in all. It "
               f"made {run['runs']} ngspice runs on the corners' own models, one for each bench, cell and corner, "
               f"and {run['mismatch_runs']} runs of the slow-slope bench under the kit's mismatch models "
               f"(section 8), on {run['workers']} workers. They took {run['seconds']:.0f} s of ngspice CPU time, "
               f"and the whole command {run['wall']:.0f} s of wall time.")
    out.append("")

    out += ["2. Cells", "--------", ""]
    out.append(f"The {counted(len(chosen))} C-elements of the study follow, each with the netlist that its decks "
               "read.")
    out.append("")
    rows = []
    for candidate in chosen:
        netlist = candidate.netlist.relative_to(ROOT)
        rows.append([candidate.title, candidate.structure, f"``{netlist}``", candidate.level,
                     ", ".join(models[candidate.key])])
    out.append(table(["cell", "structure", "netlist", "level", "devices"], rows))
    out.append(f"The synthesiser draws {STUDY_CELL} from cells/study/{STUDY_CELL}.sp into "
               f"build/study/gds/ in the row that the netlist's ``*.hint order`` lines give, since the row that "
               f"the order search picks does not route at the least width or with one or two spare sites. "
               f"``make study-cells`` runs drc, abutment, lvs, lef and pex "
               f"on it through signoff/celem2_study.toml, and the generator extracts it through the same "
               f"configuration.")
    out.append("")
    out.append(f"Each kit cell is extracted where its layout lies, through a configuration that the generator "
               f"writes to build/study/ ({KIT_CONFIG} and {HS_CONFIG}) with the parasitics that "
               "signoff/shareddiff.toml sets for celem2_1. Each wrapper joins X and C as Q and the other ports by "
               "name.")
    out.append("")
    out.append(f"{HS_CELL} comes from the ORFS platform's {Path(HS_GDS).name}. The kit on this machine holds no "
               "SPICE netlist of the hs cells, so ``signoff extract`` matches the layout against Magic's device "
               f"netlist of the same layout, written to build/study/magic/{HS_CELL}.spice. That match is therefore "
               "no check of the layout, and serves only to give the hs cell the same extraction as the others.")
    out.append("")

    out += ["3. Bench", "--------", ""]
    out.append("Every cell runs on the characteriser's own deck (shareddiff/char, doc/characterisation.rst) with "
               "the arcs of cells/celem2_1.arcs and the input sequences that set each arc's initial state. The "
               f"point is the middle one of the tables of {CELL} in {run['liberty']}, a slew of {slew:g} ns from "
               f"20 % to 80 % and a load of {load:g} pF. Delays are taken at 50 %, and slews from 20 % to 80 %. "
               "The energy of an arc is its internal energy as the Liberty gives it, the energy that VPWR and VPB "
               "deliver over the transient less the final state's leakage, and less the load's C V^2 where the "
               f"output rises. Leakage is the mean over the {counted(states)} static states, each input assignment "
               "with each value that Q holds under it.")
    out.append("")
    out.append("The energy a cycle is that of one rise and one fall of Q, the sum of the rising and falling arcs of "
               "one input, taken for the input whose sum is larger and named beside it. It leaves out the edges "
               "of the other input, on which Q does not switch, because the characteriser measures no such arc.")
    out.append("")
    out.append("The thresholds come from benches/slow_slope.sp through tools/slow_slope.py, with 50 us ramps. "
               "The extracted inv_1 is the load of Q and the inverter whose unity-gain points give V_IL and "
               "V_IH, as the table below gives for each corner.")
    out.append("")
    rows = []
    for corner in corners:
        figures = results[("slow_slope", "weak", corner.name)]
        rows.append([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                     f"{figures['inv_1_vil']:.3f}", f"{figures['inv_1_vih']:.3f}"])
    out.append(table(["corner", "process", "VDD V", "temperature C", "V_IL V", "V_IH V"], rows))

    out += ["4. Summary", "----------", ""]
    out.append(f"The table below sets the {counted(len(chosen))} cells side by side. The worst delay is the largest "
               "of the four arcs of section 5, and the energy a cycle is that of section 6.")
    out.append("")
    rows = []
    for candidate in chosen:
        if candidate.key not in areas:
            raise StudyError(f"{candidate.title} has no area")
        row = [candidate.title, f"{areas[candidate.key]:.2f}"]
        for corner in names:
            delay, key = worst(results[("arcs", candidate.key, corner)]["arcs"])
            row.append(f"{picoseconds(delay)} ({ARC_NAMES[key]})")
        for corner in names:
            energy, pin = cycle_energy(results[("arcs", candidate.key, corner)]["arcs"])
            row.append(f"{femtojoules(energy)} ({pin})")
        rows.append(row)
    out.append(table(["cell", "area um2", *[f"worst delay {corner}, ps" for corner in names],
                      *[f"energy a cycle {corner}, fJ" for corner in names]], rows))
    out.append(verdict(results, names))
    out.append("")
    out.append(f"The areas of celem2_1 and {STUDY_CELL} are those of the prBoundary of build/gds/celem2_1.gds and "
               f"build/study/gds/{STUDY_CELL}.gds. That of {HS_CELL} is its area in the ORFS platform's "
               f"{run['hs_liberty']}, and that of {KIT_CELL} its area in the kit's {run['kit_liberty']}. The plan's "
               "delay targets (architecture section 7.3) are set at 0.1 ns and 10 fF, another point, so this study "
               "does not weigh the cells against them.")
    out.append("")

    out += ["5. Delay and slew", "-----------------", ""]
    out.append("The delay of each arc from its input's 50 % crossing to Q's follows in ps.")
    out.append("")
    header = ["cell", "corner", *[ARC_NAMES[key] for key in ARC_NAMES], "worst"]
    for part in (0, 1):
        if part == 1:
            out.append("The slew of Q on each arc, from its 20 % crossing to its 80 % crossing, follows in ps.")
            out.append("")
        rows = []
        for candidate in chosen:
            for corner in names:
                arcs = results[("arcs", candidate.key, corner)]["arcs"]
                rows.append([candidate.title, corner, *[picoseconds(arcs[key][part]) for key in ARC_NAMES],
                             picoseconds(worst(arcs, part)[0])])
        out.append(table(header, rows))

    out += ["6. Energy and leakage", "---------------------", ""]
    out.append("The internal energy of each arc follows in fJ, with the energy a cycle of section 3 and the mean "
               "leakage in nW.")
    out.append("")
    rows = []
    for candidate in chosen:
        for corner in names:
            found = results[("arcs", candidate.key, corner)]
            energy, pin = cycle_energy(found["arcs"])
            rows.append([candidate.title, corner, *[femtojoules(found["arcs"][key][2]) for key in ARC_NAMES],
                         f"{femtojoules(energy)} ({pin})", f"{found['leakage'] * 1e9:.3f}"])
    out.append(table(["cell", "corner", *[ARC_NAMES[key] for key in ARC_NAMES], "a cycle", "leakage nW"], rows))

    out += ["7. Thresholds", "-------------", ""]
    out.append("The slow-slope thresholds of each input follow in volts, on the corners' own models. Each least "
               "margin names its input.")
    out.append("")
    rows = []
    for candidate in chosen:
        for corner in names:
            figures = results[("slow_slope", candidate.key, corner)]
            margins = []
            for margin in ("th_over_tl", "ih_over_th"):
                a, b = figures[f"a_{margin}"], figures[f"b_{margin}"]
                margins.append(f"{a:.3f} (A)" if a <= b else f"{b:.3f} (B)")
            rows.append([candidate.title, corner, *[f"{figures[name]:.3f}" for name in slow_slope.THRESHOLDS],
                         *margins])
    out.append(table(["cell", "corner", "A V_TH", "A V_TL", "B V_TH", "B V_TL", "least V_TH - V_TL",
                      "least V_IH - V_TH"], rows))
    out.append(rows_sentence(chosen, names, results))
    out.append("")

    out += ["8. Thresholds under mismatch", "----------------------------", ""]
    out.append(f"The spread of V_TH - V_TL follows for {listed(candidate.mention for candidate in drawn)}, "
               "on the extracted netlists of section 2. The generator ran benches/slow_slope.sp through "
               "tools/mismatch.py under the "
               f"{listed(mismatch.section(corner) for corner in corners)} sections of the kit's "
               f"libs.tech/combined models with mc_mm_switch set, once for each of the seeds "
               f"{seed_list(mismatch.SEEDS)} at each corner, each run in its own ngspice process of one thread.")
    out.append("")
    out.append(f"The margin rule is that of architecture section 9.1. The limit is {mismatch.SIGMAS} x "
               f"{factor:.2f} x s, with s the standard deviation of the {counted(mismatch.SAMPLES)} samples and "
               f"{factor:.2f} the factor that gives its one-sided {mismatch.CONFIDENCE * 100:.0f} % upper confidence "
               "bound. "
               "An input holds when its nominal V_TH - V_TL is at least the limit, every sample holds V_TL < V_TH "
               "and no seed failed. The table gives each figure in volts, with the least sample and its seed.")
    out.append("")
    rows = []
    for candidate in drawn:
        for corner in names:
            rows += spread_rows(candidate.title, spreads[(candidate.key, corner)])
    out.append(table(["cell", "corner", "input", "nominal V_TH - V_TL", "mean", "s", "limit", "least sample",
                      "verdict"], rows))
    out.append(spread_sentence(chosen, names, spreads))
    out.append("")
    out.append("For each seed, ngspice hands out the draws in the order of the device instances in the deck, so "
               "the same seed on another netlist is another die. The samples of the two structures are therefore "
               "not paired, and only their spreads compare.")
    out.append("")
    kit_cells = [candidate.mention for candidate in chosen if candidate not in drawn]
    out.append(f"{capitalised(listed(kit_cells))} are made of kit cells, which this project does not size, "
               "so their thresholds are given nominally only, in section 7.")
    return "\n".join(wrapped(part) for part in out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_of(argv):
    return provenance.command_line("tools.celem2_study", argv)


def commit_of():
    """The commit of HEAD, and the inputs that differ from it."""
    try:
        return provenance.commit(("benches", "cells", "tools", "shareddiff", "rules", "signoff"))
    except provenance.ProvenanceError as error:
        raise StudyError(str(error)) from None


def prepare():
    """Corners, middle point, cells and areas, after every input is found and the kit cells extracted."""
    corners = list(slow_slope.corners().values())
    if [corner.name for corner in corners] != ["tt", "ss"]:
        raise StudyError(f"the limits name the corners {', '.join(corner.name for corner in corners)}, not tt and ss")
    typical = ROOT / corners[0].lib
    point = middle_point(typical)
    parasitics = parasitics_of()
    chosen = candidates(parasitics)
    require(chosen[0].netlist, "run make extract")
    require(EXTRACTED / "inv_1.spice", "run make extract")
    require(flow_home() / HS_GDS, "the hs C-element is drawn from the ORFS sky130hs platform")
    areas = {"weak": layout_area(ROOT / "build" / "gds" / f"{CELL}.gds"), "conventional": layout_area(STUDY_GDS),
             "hs": kit_area(corners[0], HS_CELL, hs_liberty(corners[0])), "hd": kit_area(corners[0])}
    _, study_seconds = extract_study_cell()
    hd_netlist, hd_seconds = extract_kit_cell(parasitics)
    hs_netlist, hs_seconds = extract_hs_cell(parasitics)
    by_key = {candidate.key: candidate for candidate in chosen}
    by_key["hd"].netlist.write_text(kit_wrapper(hd_netlist, KIT_CELL, by_key["hd"].subckt))
    by_key["hs"].netlist.write_text(kit_wrapper(hs_netlist, HS_CELL, by_key["hs"].subckt))
    models = {candidate.key: device_models(candidate.netlist) for candidate in structures(chosen)}
    models |= {"hd": device_models(hd_netlist), "hs": device_models(hs_netlist)}
    return corners, typical, point, chosen, areas, models, study_seconds + hd_seconds + hs_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="C-element structures beside the hs and hd maj3 C-elements")
    parser.add_argument("--output", default=str(DOCUMENT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        commit = commit_of()
        corners, typical, point, chosen, areas, models, extract_seconds = prepare()
    except (StudyError, slow_slope.SlowSlopeError, SynthesisError) as error:
        print(f"celem2_study: {error}", file=sys.stderr)
        return 1
    jobs = jobs_of(chosen, corners, point)
    with multiprocessing.Pool(arguments.workers) as pool:
        done = pool.map(simulate, jobs)
    try:
        results = collected(done)
        spreads = agreed(spreads_of(chosen, corners, arguments.workers, EXTRACTED / "inv_1.spice"), results)
        nominal_seconds = sum(spent for _, _, spent in done)
        mismatch_seconds = sum(spread.seconds for spread in spreads.values())
        mismatch_runs = sum(len(spread.samples) + 1 for spread in spreads.values())
        run = {"command": command_of(argv), "commit": commit, "extract": extract_seconds, "runs": len(jobs),
               "mismatch_runs": mismatch_runs, "workers": arguments.workers,
               "seconds": nominal_seconds + mismatch_seconds, "wall": time.monotonic() - started,
               "liberty": typical.relative_to(ROOT), "kit_liberty": kit_liberty(corners[0]).name,
               "hs_liberty": hs_liberty(corners[0]).name}
        text = document(chosen, corners, point, areas, models, results, spreads, run)
    except StudyError as error:
        print(f"celem2_study: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"celem2_study: {len(jobs)} nominal runs, {nominal_seconds:.0f} s ngspice CPU; {mismatch_runs} mismatch "
          f"runs, {mismatch_seconds:.0f} s ngspice CPU; {extract_seconds:.1f} s extraction CPU; "
          f"wrote {arguments.output}")
    for candidate in chosen:
        for corner in corners:
            found = results[("arcs", candidate.key, corner.name)]["arcs"]
            delay, key = worst(found)
            energy, pin = cycle_energy(found)
            print(f"    {candidate.subckt:<20}{corner.name}  worst {picoseconds(delay)} ps ({ARC_NAMES[key]}), "
                  f"{femtojoules(energy)} fJ a cycle ({pin})")
    for (key, corner), spread in spreads.items():
        for pin, verdict in spread.verdicts().items():
            print(f"    {key:<20}{corner}  {pin.upper()} nominal {mismatch.volts(verdict.nominal)} V, "
                  f"s {shown_volts(verdict.deviation)} V, limit {shown_volts(verdict.limit)} V, "
                  + ("holds" if verdict.holds else "fails: " + "; ".join(verdict.reasons)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
