# ==============================================================================
# constraints.py   recovery and removal found by bisection
# ==============================================================================

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from . import decks
from .decks import CharError
from .measure import MEASURED, PROBLEMS, number

# ------------------------------------------------------------------------------
# Grid and search
# ------------------------------------------------------------------------------

POINTS        = 3
SLEWS         = decks.geometric(*decks.SLEWS_NS, POINTS)
LOAD_PF       = decks.LOADS[decks.MIDDLE]
RESOLUTION_PS = 1.0
STEPS         = 6
SHIFTS        = 16
TAIL_NS       = 1.0

# An output within 10 % of a rail over the last TAIL_NS has settled there, the
# band in which the static function check reads a level.
SETTLED_PCT   = 10

# When removal is met, a held output may glitch by up to 10 % of VDD. That stays
# under the 20 % threshold from which the library measures a transition
# (decks.SLEW_PCT), so a met removal never shows an edge at the output.
GLITCH_PCT    = 10

# Bracket of the bisection, 2**STEPS steps of RESOLUTION_PS wide
WIDTH_NS      = RESOLUTION_PS * 2 ** STEPS / 1000


class SearchError(CharError):
    pass


def bisect(passes, low, high, steps=STEPS):
    """The least passing value after steps halvings of [low, high], where low fails and high passes."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def search(passes, seed, width=WIDTH_NS, shifts=SHIFTS, steps=STEPS):
    """The least passing value near seed, and the count of outcomes that it took.

    A bracket of the given width is centred on seed and moved by whole widths,
    at most shifts times, until its lower end fails and its upper end passes.
    It is then halved steps times.
    """
    count = [0]

    def outcome(value):
        count[0] += 1
        return passes(value)

    low, high = seed - width / 2, seed + width / 2
    low_passes, high_passes = outcome(low), outcome(high)
    for _ in range(shifts):
        if low_passes and not high_passes:
            break
        if low_passes:
            low, high, high_passes = low - width, low, True
            low_passes = outcome(low)
        elif not high_passes:
            low, high, low_passes = high, high + width, False
            high_passes = outcome(high)
        else:
            break
    if low_passes and not high_passes:
        raise SearchError(f"the outcome passes at {low:.6g} ns and fails at {high:.6g} ns, so it is not monotonic")
    if low_passes or not high_passes:
        reach = width / 2 + shifts * width
        raise SearchError(f"no edge between the outcomes within {reach:.6g} ns of {seed:.6g} ns")
    return bisect(outcome, low, high, steps), count[0]


# ------------------------------------------------------------------------------
# Outcome of one transient
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Race:
    """One transient of a constraint: the constrained pin's 50 % crossing leads the related pin's by lead ns."""
    constraint: object
    lead: float
    related_slew: float
    slew: float

    @property
    def ramps(self):
        return {self.constraint.pin: self.slew / decks.RAMP_SHARE,
                self.constraint.related_pin: self.related_slew / decks.RAMP_SHARE}

    @property
    def starts(self):
        """Each racing pin's ramp start, the earlier at decks.START_NS."""
        pin, related = self.constraint.pin, self.constraint.related_pin
        ramps = self.ramps
        centres = {pin: 0.0, related: self.lead}
        starts = {name: centres[name] - ramps[name] / 2 for name in (pin, related)}
        shift = decks.START_NS - min(starts.values())
        return {name: start + shift for name, start in starts.items()}

    @property
    def stop(self):
        return max(start + self.ramps[name] for name, start in self.starts.items()) + decks.SETTLE_NS


def outcome(constraint, measured, vdd, where):
    """Whether every output ended as the constraint's met order gives it, holding outputs within GLITCH_PCT.

    An output that has not settled within SETTLED_PCT of a rail is refused,
    because a pass or a fail read from it would be a guess.
    """
    band, glitch = vdd * SETTLED_PCT / 100, vdd * GLITCH_PCT / 100
    met = True
    for output in constraint.outputs:
        low, high = measured[f"{output}_tail_bottom"], measured[f"{output}_tail_top"]
        if low > vdd - band:
            settled = 1
        elif high < band:
            settled = 0
        else:
            raise SearchError(f"{where}: {output} moves between {low:.3g} V and {high:.3g} V over the last "
                              f"{TAIL_NS:g} ns, so it never settled")
        value = constraint.value(output)
        if settled != constraint.final[output]:
            met = False
        elif value == "0" and measured[f"{output}_top"] > glitch:
            met = False
        elif value == "1" and vdd - measured[f"{output}_bottom"] > glitch:
            met = False
    return met


def parse(text, corner, outputs, where):
    """The measures of one transient, once each is there and a number, at the corner's temperature."""
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temperatures != {corner.temp}:
        raise CharError(f"{where}: ngspice ran at {sorted(temperatures)} C, not {corner.temp:g} C")
    problem = PROBLEMS.search(text)
    if problem:
        raise CharError(f"{where}: ngspice: {problem[1].strip()}")
    measured = {}
    for line in text.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            measured[match[1]] = number(match[2], line.strip(), where)
    wanted = [f"{output}_{kind}" for output in outputs for kind in ("top", "bottom", "tail_top", "tail_bottom")]
    missing = [name for name in wanted if name not in measured]
    if missing:
        raise CharError(f"{where}: ngspice printed no {', '.join(missing)}")
    return measured


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process read and written through a pipe, so that each step can follow the last outcome.

    Everything that ngspice prints is kept in the folder's constraints.log.
    """

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(decks.SPICEINIT)
        (self.folder / "constraints.sp").write_text(deck)
        self.log = open(self.folder / "constraints.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "constraints.sp"], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            env=os.environ | {"SPICE_USERINIT_DIR": str(self.folder)})
        except OSError as error:
            self.log.close()
            raise CharError(f"ngspice cannot be started ({error.strerror})") from None

    def run(self, commands):
        """What ngspice printed for the commands, up to a mark echoed after them."""
        self.count += 1
        mark = f"commands_{self.count}_done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}", ""]))
            self.process.stdin.flush()
        except OSError:
            raise CharError(f"ngspice stopped reading its commands; see {self.folder / 'constraints.log'}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)
        self.log.flush()
        raise CharError(f"ngspice ended before its commands were done; see {self.folder / 'constraints.log'}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


# ------------------------------------------------------------------------------
# Deck and transients
# ------------------------------------------------------------------------------

def deck(cell, corner, netlist, ports, inputs, outputs):
    """A deck whose every input is a ramp set through parameters, and whose commands come through the pipe."""
    vdd = corner.vdd
    nodes = {port: port.lower() for port in ports}
    names = [pin.lower() for pin in inputs]
    lines = [f"* {cell} at {corner.name}, {vdd:g} V, {corner.temp:g} C, recovery and removal",
             *decks.models(corner.process), f".temp {corner.temp:g}", f'.include "{Path(netlist).resolve()}"',
             f"Vvpwr {nodes.get('VPWR', 'vpwr')} 0 {vdd:g}", f"Vvpb {nodes.get('VPB', 'vpb')} 0 {vdd:g}",
             f"Vvgnd {nodes.get('VGND', 'vgnd')} 0 0", f"Vvnb {nodes.get('VNB', 'vnb')} 0 0",
             ".param " + " ".join(f"{name}_from=0 {name}_to=0 {name}_start=0.1n {name}_ramp=0.1n" for name in names)]
    for pin, name in zip(inputs, names):
        lines.append(f"V{name} {nodes[pin]} 0 pwl(0 {{{name}_from}} {{{name}_start}} {{{name}_from}} "
                     f"{{{name}_start+{name}_ramp}} {{{name}_to}})")
    lines += [f"Cload_{pin.lower()} {nodes[pin]} 0 {LOAD_PF:g}p" for pin in outputs]
    lines += [f"Xdut {' '.join(nodes[port] for port in ports)} {cell}", ".end", ""]
    return "\n".join(lines)


def commands(race, inputs, vdd):
    """alterparam, tran and meas lines of one transient."""
    constraint = race.constraint
    starts, ramps = race.starts, race.ramps
    first = min(starts.values())
    lines = []
    for pin in inputs:
        name, begin = pin.lower(), constraint.start[pin]
        end = 1 - begin if pin in starts else begin
        lines += [f"alterparam {name}_from={vdd * begin:g}", f"alterparam {name}_to={vdd * end:g}",
                  f"alterparam {name}_start={starts.get(pin, first):.6g}n",
                  f"alterparam {name}_ramp={ramps.get(pin, 0.1):.6g}n"]
    step = min(max(min(ramps.values()) * 1000 / decks.STEPS_PER_RAMP, decks.STEP_PS[0]), decks.STEP_PS[1])
    window = f"from={first:.6g}n to={race.stop:.6g}n"
    tail = f"from={race.stop - TAIL_NS:.6g}n to={race.stop:.6g}n"
    # ngspice stopped with a timestep too small where the stop time fell just
    # off its step grid, so the transient runs to the next whole step after it.
    end = (math.floor(race.stop * 1000 / step) + 1) * step
    lines += ["reset", f"tran {step:g}p {end:.6g}p 0 {step:g}p"]
    for output in constraint.outputs:
        node = output.lower()
        lines += [f"meas tran {output}_top max v({node}) {window}", f"meas tran {output}_bottom min v({node}) {window}",
                  f"meas tran {output}_tail_top max v({node}) {tail}",
                  f"meas tran {output}_tail_bottom min v({node}) {tail}"]
    return lines


def met(session, corner, inputs, constraint, related_slew, slew, where):
    """A pass or fail function of the lead (recovery) or the trail (removal) in ns, at one pair of slews."""

    def passes(value):
        lead = value if constraint.kind == "recovery" else -value
        race = Race(constraint, lead, related_slew, slew)
        text = session.run(commands(race, inputs, corner.vdd))
        at = f"{where}, {constraint.kind} {constraint.pin} : {constraint.related_pin} at a lead of {lead:.6g} ns"
        return outcome(constraint, parse(text, corner, constraint.outputs, at), corner.vdd, at)

    return passes


def grid_order(grid=None):
    """The (related, constrained) slew indices in row order, each with the neighbour that seeds it or None."""
    points = [(i, j) for i in range(POINTS) for j in range(POINTS) if grid is None or (i, j) in grid]
    found = []
    for i, j in points:
        neighbour = (i, j - 1) if j else (i - 1, j)
        found.append(((i, j), neighbour if neighbour in points else None))
    return found


def measure(cell, corner, netlist, ports, inputs, outputs, constraints, folder, grid=None):
    """Each constraint's least lead or trail in ns at each grid point, and the count of transients it took.

    A point is seeded from its neighbour before it in row order, and the
    first point of a row from the one above it. A point without a neighbour
    is seeded at 0.
    """
    found, transients = {}, 0
    where = f"{cell} at {corner.name}"
    with Session(deck(cell, corner, netlist, ports, inputs, outputs), folder) as session:
        for constraint in constraints:
            values = {}
            for (i, j), neighbour in grid_order(grid):
                passes = met(session, corner, inputs, constraint, SLEWS[i], SLEWS[j], where)
                try:
                    values[(i, j)], count = search(passes, values[neighbour] if neighbour else 0.0)
                except SearchError as error:
                    if str(error).startswith(where):
                        raise
                    raise SearchError(f"{where}: {constraint.kind} {constraint.pin} : {constraint.related_pin} at "
                                      f"{SLEWS[i]:g} ns and {SLEWS[j]:g} ns: {error}") from None
                transients += count
            found[(constraint.kind, constraint.pin, constraint.related_pin)] = values
    return found, transients
