# ==============================================================================
# measure.py   ngspice runs and the figures taken from them
# ==============================================================================

import os
import re
import subprocess

from . import decks
from .decks import CharError

MEASURED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
PRINTED  = re.compile(r"^([-\w()]+)\s*=\s*([-+0-9.eE]+)\s*$")
PROBLEMS = re.compile(r"(?im)^\s*(error.*|.*failed!.*|.*timestep too small.*|.*singular matrix.*)$")


def run(deck, folder):
    """Run one deck with ngspice in its own folder; returns the text of its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = (folder / "run.log").read_text()
    if done.returncode != 0:
        raise CharError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    problem = PROBLEMS.search(text)
    if problem:
        raise CharError(f"ngspice: {problem[1].strip()}; see {folder / 'run.log'}")
    return text


def number(text, line, where):
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: ngspice printed a figure that is no number: {line}") from None


def parse(text, corner, keys, states, outputs, where):
    """Measures by name, and for each static state the supply currents and output voltages."""
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temperatures != {corner.temp}:
        raise CharError(f"{where}: ngspice ran at {sorted(temperatures)} C, not {corner.temp:g} C")
    measured, printed, state = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        done = re.fullmatch(r"state_(\d+) done", line)
        if done:
            printed[int(done[1])] = dict(state)
            state = []
            continue
        match = PRINTED.fullmatch(line)
        if match and ("(" in match[1]):
            state.append((match[1], number(match[2], line, where)))
            continue
        match = MEASURED.match(line)
        if match:
            measured[match[1]] = number(match[2], line, where)
    for key in keys:
        for kind in ("delay", "slew", "supply", "body", "input"):
            if f"{kind}_{key}" not in measured:
                raise CharError(f"{where}: the measure {kind}_{key} is missing, so the output did not switch")
    wanted = ["-i(vvpwr)", "-i(vvpb)", *(f"v({pin.lower()})" for pin in outputs)]
    for index in range(len(states)):
        if index not in printed or any(name not in printed[index] for name in wanted):
            raise CharError(f"{where}: the operating point of static state {index} printed no {', '.join(wanted)}")
    return measured, printed


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(candidates):
    """Delay, slew and energy each at its largest over (figures, side state) pairs, and the side state of each.

    The side states of one grid point are taken apart, so that a fast side
    state with a slow transition or a large energy still gives its figure.
    On a tie the first side state is named.
    """
    picked = [max(candidates, key=lambda candidate: candidate[0][part]) for part in range(3)]
    return tuple(figures[part] for part, (figures, _) in enumerate(picked)), tuple(side for _, side in picked)


def leakage(printed, vdd):
    """Power drawn from VPWR and VPB in a static state, in watts."""
    return vdd * (printed["-i(vvpwr)"] + printed["-i(vvpb)"])


def energy(measured, key, vdd, load_pf, output_rises, leak_watts, window_s):
    """Internal energy of one transition in joules.

    The supplies' energy less leakage, less the load's C V^2 only where the
    supply charges the load (the output rising), design review finding R10.
    """
    delivered = -vdd * (measured[f"supply_{key}"] + measured[f"body_{key}"])
    load = load_pf * 1e-12 * vdd * vdd if output_rises else 0.0
    return delivered - leak_watts * window_s - load


def input_charge(measured, key):
    """Charge that the driver delivers into the input over one transition, in coulombs."""
    return -measured[f"input_{key}"]
