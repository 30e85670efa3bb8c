# ==============================================================================
# slow_slope.py   slow-slope bench outside the sign-off
# ==============================================================================
#
# signoff runs benches/slow_slope.sp on extracted netlists. This runner gives
# the same deck the kit's models at one corner and a netlist for celem2_1,
# schematic so that C-elements can be sized before they are drawn, or
# extracted so that `make views` can write the thresholds into the datasheets
# before the sign-off runs. A cell with inputs beyond A and B, such as
# celem2rn_1's RN, runs with each of them tied to the rail of its stated level.

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from shareddiff.char import decks

ROOT     = Path(__file__).resolve().parent.parent
BENCH    = ROOT / "benches" / "slow_slope.sp"
INVERTER = ROOT / "cells" / "inv_1.sp"
LIMITS   = ROOT / "signoff" / "shareddiff.limits.toml"
OUTPUT   = ROOT / "build" / "slow_slope"

CELL           = "celem2_1"
CELL_PORTS     = ["A", "B", "Q", "VGND", "VNB", "VPB", "VPWR"]
INVERTER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
INPUTS         = ("a", "b")
RAILS          = {1: "VPWR", 0: "VGND"}

THRESHOLDS = [f"{pin}_{name}" for pin in INPUTS for name in ("vth", "vtl")]
MARGINS    = [f"{pin}_{name}" for pin in INPUTS for name in ("th_over_tl", "ih_over_th", "tl_over_il")]
FIGURES    = ["inv_1_vil", "inv_1_vih", *THRESHOLDS, *MARGINS]

PROBLEMS = re.compile(r"(?im)^\s*(error.*|.*failed!.*|.*timestep too small.*|.*singular matrix.*)$")
FIGURE   = re.compile(r"^\s*(\w+)\s*=\s*(\S*)")
STEP     = re.compile(r"(?m)^\.param step\s*=\s*(\S+)\s*$")
RAMP     = re.compile(r"(?m)^\.param ramp\s*=\s*(\S+)\s*$")
MICRO    = re.compile(r"^(\d+(?:\.\d+)?)u$")
LEVEL    = re.compile(r"^([A-Za-z_]\w*)=([01])$")


class SlowSlopeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners and netlists
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """The corners of the locked limits by name, voltage and temperature from the kit's hd Liberty headers."""
    try:
        return {corner.name: corner for corner in decks.corners(limits)}
    except decks.CharError as error:
        raise SlowSlopeError(str(error)) from None


def subckt(netlist):
    """Name and ports of the one .subckt of a netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SlowSlopeError(f"{netlist}: cannot be read ({error.strerror})") from None
    headers = re.findall(r"(?mi)^\.subckt\s+(\S+)(.*)$", text)
    if len(headers) != 1:
        raise SlowSlopeError(f"{netlist}: holds {len(headers)} .subckt lines, not one")
    return headers[0][0], headers[0][1].split()


def levels(texts):
    """The held inputs of --hold PIN=0 or PIN=1, by name."""
    held = {}
    for text in texts or ():
        match = LEVEL.match(text)
        if not match:
            raise SlowSlopeError(f"--hold {text}: needs PIN=0 or PIN=1")
        if match[1] in held:
            raise SlowSlopeError(f"--hold {text}: {match[1]} is held twice")
        held[match[1]] = int(match[2])
    return held


def shown_levels(held):
    """'RN held at 1' for the titles, or nothing."""
    return ", ".join(f"{pin} held at {level}" for pin, level in sorted((held or {}).items()))


def wrapper(netlist, held=None):
    """celem2_1 around the netlist's cell, its ports joined by name, or nothing when the cell is celem2_1.

    held gives the level of each input beyond A and B, which the wrapper ties
    to VPWR for 1 and VGND for 0.
    """
    held = dict(held or {})
    name, ports = subckt(netlist)
    extra = [port for port in ports if port not in CELL_PORTS]
    if any(port not in ports for port in CELL_PORTS) or len(set(ports)) != len(ports):
        raise SlowSlopeError(f"{netlist}: {name} has the ports {' '.join(ports)}, not {' '.join(CELL_PORTS)}"
                             + (" and held inputs" if extra else ""))
    unstated = [port for port in extra if port not in held]
    if unstated:
        raise SlowSlopeError(f"{netlist}: {name} has the input {', '.join(unstated)} beyond A and B with no level "
                             f"stated for it; give it with --hold {unstated[0]}=1 or --hold {unstated[0]}=0")
    unknown = [pin for pin in held if pin not in extra]
    if unknown:
        raise SlowSlopeError(f"{netlist}: {name} has no input {', '.join(unknown)} beyond A and B to hold")
    bad = [pin for pin, level in held.items() if level not in RAILS]
    if bad:
        raise SlowSlopeError(f"{netlist}: {', '.join(bad)} is held at {held[bad[0]]!r}, not at 0 or 1")
    # The bench joins celem2_1 by position, and a wrapper cannot take the name that the netlist already defines.
    if name == CELL and ports != CELL_PORTS:
        raise SlowSlopeError(f"{netlist}: {name} has its ports in the order {' '.join(ports)}, which the bench "
                             f"would join by position; it needs {' '.join(CELL_PORTS)}")
    if name == CELL:
        return ""
    joined = [RAILS[held[port]] if port in held else port for port in ports]
    return f".subckt {CELL} {' '.join(CELL_PORTS)}\nXcell {' '.join(joined)} {name}\n.ends\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bench_text(bench=BENCH):
    try:
        return Path(bench).read_text()
    except OSError as error:
        raise SlowSlopeError(f"{bench}: cannot be read ({error.strerror})") from None


def step_of(bench=BENCH):
    """The bench's largest time step, as its '.param step' line gives it."""
    found = STEP.findall(bench_text(bench))
    if len(found) != 1:
        raise SlowSlopeError(f"{bench}: has {len(found)} '.param step' lines, not one")
    return found[0]


def ramp_of(bench=BENCH):
    """The bench's ramp time in microseconds, as its '.param ramp' line gives it."""
    found = RAMP.findall(bench_text(bench))
    if len(found) != 1:
        raise SlowSlopeError(f"{bench}: has {len(found)} '.param ramp' lines, not one")
    micro = MICRO.match(found[0])
    if not micro:
        raise SlowSlopeError(f"{bench}: gives the ramp as '{found[0]}', not in microseconds such as 50u")
    return float(micro[1])


def deck(corner, netlist, inverter=INVERTER, bench=BENCH, step=None, held=None):
    """The bench at one corner with the kit's models, the netlist as celem2_1 and inv_1 from its own netlist."""
    name, ports = subckt(inverter)
    if name != "inv_1" or ports != INVERTER_PORTS:
        raise SlowSlopeError(f"{inverter}: defines {name} {' '.join(ports)}, not inv_1 {' '.join(INVERTER_PORTS)}")
    text = bench_text(bench)
    if step is not None:
        step_of(bench)
        text = STEP.sub(f".param step = {step}", text)
    cell = wrapper(netlist, held)
    return "\n".join([
        f"* slow_slope of {Path(netlist).name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"
        + (f", {shown_levels(held)}" if held else ""),
        *decks.models(corner.process),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(inverter).resolve()}"',
        cell,
        text,
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def run(text, folder):
    """Run a deck with ngspice in its own folder; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except OSError as error:
        raise SlowSlopeError(f"ngspice cannot be started ({error.strerror})") from None
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SlowSlopeError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return log


def figures(log, corner, where="ngspice", names=FIGURES):
    """Each of the named figures, printed once as a number, from a run at the corner's temperature."""
    problem = PROBLEMS.search(log)
    if problem:
        raise SlowSlopeError(f"{where}: {problem[1].strip()}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperatures != {corner.temp}:
        raise SlowSlopeError(f"{where}: ran at {sorted(temperatures)} C, not {corner.temp:g} C")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SlowSlopeError(f"{where}: {match[1]} is printed as '{match[2]}', which is no number") from None
        if not math.isfinite(value):
            raise SlowSlopeError(f"{where}: {match[1]} is printed as {match[2]}")
        if match[1] in found:
            raise SlowSlopeError(f"{where}: {match[1]} is printed twice")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SlowSlopeError(f"{where}: printed no {', '.join(missing)}")
    return found


def measure(corner, netlist, folder, inverter=INVERTER, step=None, held=None):
    """The bench's figures for a netlist at a corner, run in its own folder."""
    log = run(deck(corner, netlist, inverter, step=step, held=held), folder)
    return figures(log, corner, f"{Path(netlist).name} at {corner.name}, see {Path(folder) / 'run.log'}")


# ------------------------------------------------------------------------------
# Record for the datasheets
# ------------------------------------------------------------------------------

def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record(results, netlist, inverter, bench=BENCH, held=None):
    """The figures of each corner run, with the netlists, bench and generator that made them."""
    return {
        "generator": shown(__file__),
        "bench":     shown(bench),
        "ramp_us":   ramp_of(bench),
        "cell":      subckt(netlist)[0],
        "netlist":   shown(netlist),
        "inverter":  shown(inverter),
        "held":      dict(sorted((held or {}).items())),
        "corners":   {corner.name: {"process": corner.process, "vdd": corner.vdd, "temperature": corner.temp,
                                    "figures": {name: found[name] for name in FIGURES}}
                      for corner, found in results},
    }


def remove(path):
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise SlowSlopeError(f"{path}: cannot be removed ({error.strerror})") from None


def write(path, content):
    """Write the record through a temporary file, so that a reader never finds half of it."""
    path = Path(path)
    part = path.with_name(f".{path.name}.part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        part.write_text(json.dumps(content, indent=2) + "\n")
        os.replace(part, path)
    except OSError as error:
        part.unlink(missing_ok=True)
        raise SlowSlopeError(f"{path}: cannot be written ({error.strerror})") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slow-slope thresholds of a C-element netlist")
    parser.add_argument("netlist")
    parser.add_argument("--corner", action="append", help="tt or ss; both when not given")
    parser.add_argument("--inverter", default=str(INVERTER))
    parser.add_argument("--folder", default=str(OUTPUT))
    parser.add_argument("--hold", action="append", metavar="PIN=LEVEL",
                        help="level 0 or 1 of an input beyond A and B, such as RN=1")
    parser.add_argument("--write", metavar="JSON", help="also write the figures of every corner run to this file")
    arguments = parser.parse_args(argv)
    try:
        # A failed run removes the last record, so that the views cannot take its figures for this run's.
        if arguments.write:
            ramp_of()
            remove(arguments.write)
        held = levels(arguments.hold)
        wrapper(arguments.netlist, held)
        known = corners()
        chosen = arguments.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise SlowSlopeError(f"no corner {', '.join(unknown)}; the limits name {', '.join(known)}")
        results = []
        for name in chosen:
            folder = Path(arguments.folder) / Path(arguments.netlist).stem / name
            results.append((known[name], measure(known[name], arguments.netlist, folder, arguments.inverter,
                                                 held=held)))
        if arguments.write:
            write(arguments.write, record(results, arguments.netlist, arguments.inverter, held=held))
    except (SlowSlopeError, decks.CharError) as error:
        print(f"slow_slope: {error}", file=sys.stderr)
        return 1
    for corner, found in results:
        print(f"{Path(arguments.netlist).name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"
              + (f", {shown_levels(held)}" if held else ""))
        for name in FIGURES:
            print(f"    {name:<14}{found[name]:9.4f} V")
    if arguments.write:
        print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
