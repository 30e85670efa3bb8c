# ==============================================================================
# decks.py   corners, model cards and ngspice decks of one cell
# ==============================================================================

import dataclasses
import os
import re
import tomllib
from pathlib import Path

from ..errors import SynthesisError
from .arcs import side_states, switching

MODELS     = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
SPICEINIT  = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

POINTS         = 5
SLEWS_NS       = (0.01, 1.5)
LOADS_PF       = (0.0005, 0.06)
START_NS       = 0.1
SETTLE_NS      = 5.0
ESTABLISH_NS   = 1.0
EDGE_NS        = 0.05
STEPS_PER_RAMP = 25
STEP_PS        = (0.5, 10.0)


class CharError(SynthesisError):
    pass


def geometric(low, high, count=POINTS):
    """count values from low to high, evenly spaced on a log scale, to four significant digits."""
    ratio = (high / low) ** (1 / (count - 1))
    return tuple(float(f"{low * ratio ** index:.4g}") for index in range(count))


SLEWS = geometric(*SLEWS_NS)
LOADS = geometric(*LOADS_PF)
MIDDLE = POINTS // 2


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

# The decks measure at these percentages of VDD, and the Liberty header states them.
DELAY_PCT      = 50
SLEW_PCT       = (20, 80)

# Share of a straight rail-to-rail ramp between the slew thresholds
RAMP_SHARE     = (SLEW_PCT[1] - SLEW_PCT[0]) / 100


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    lib: str


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit's models and Liberty headers cannot be read")
    return Path(root)


def kit_conditions(path):
    """Voltage and temperature of the operating conditions in a kit Liberty header."""
    try:
        with open(path) as stream:
            head = stream.read(20000)
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    block = re.search(r'operating_conditions\s*\(\s*"?([^")]+)"?\s*\)\s*\{(.*?)\}', head, re.S)
    if not block:
        raise CharError(f"{path}: no operating_conditions in its header")
    values = dict(re.findall(r"(\w+)\s*:\s*([-0-9.eE+]+)\s*;", block[2]))
    if "voltage" not in values or "temperature" not in values:
        raise CharError(f"{path}: its operating_conditions give no voltage or temperature")
    return float(values["voltage"]), float(values["temperature"])


def corners(limits):
    """The corners of the locked limits, with voltage and temperature read from the kit's hd Liberty headers."""
    try:
        settings = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{limits}: cannot be read ({error})") from None
    found = []
    for entry in settings.get("corner", []):
        libs = entry.get("lib", [])
        match = re.fullmatch(r".*/(\w+?)__(\w+)\.lib", libs[0]) if len(libs) == 1 else None
        if not match:
            raise CharError(f"{limits}: corner {entry.get('name')} needs one lib named LIBRARY__CORNER.lib")
        kit = pdk_root() / KIT_LIBERTY.format(corner=match[2])
        vdd, temp = kit_conditions(kit)
        if (entry.get("vdd"), entry.get("temp")) != (vdd, temp):
            raise CharError(f"{limits}: corner {entry['name']} gives {entry.get('vdd')} V and {entry.get('temp')} C, "
                            f"and {kit.name} gives {vdd:g} V and {temp:g} C")
        found.append(Corner(entry["name"], entry["process"], vdd, temp, f"{match[1]}__{match[2]}", libs[0]))
    if not found:
        raise CharError(f"{limits}: names no corner")
    return found


def models(section):
    """The cards of one section of the kit's combined model library, with whole paths.

    The section is written out in place of a .lib card. For a .lib card ngspice
    reads the files of every section, which took twenty times the CPU time.
    """
    path = pdk_root() / MODELS
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    body = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", text)
    if not body:
        raise CharError(f"{path} has no section {section}")
    cards = []
    for line in body[1].splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            cards.append(f'.include "{path.parent / words[1].strip(chr(34) + chr(39))}"')
        elif words[:1] == [".param"]:
            cards.append(line)
        elif line.startswith("."):
            raise CharError(f"section {section} of {path} holds '{line}', which is not read here")
    return cards


# ------------------------------------------------------------------------------
# Deck of a combinational cell
# ------------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"{netlist}: cannot be read ({error.strerror})") from None
    header = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*)$", text)
    if not header:
        raise CharError(f"{netlist}: defines no subckt {cell}")
    return header[1].split()


@dataclasses.dataclass(frozen=True)
class Point:
    """One transient: an arc at a slew and load, with its side inputs.

    A state-holding output is first set by stages, input assignments of which
    the first is the operating point and each later one holds ESTABLISH_NS.
    The last is the arc's start, and state gives the outputs' values there.
    """
    key: str
    arc: object
    sides: tuple
    slew: float
    load: float
    stages: tuple = ()
    state: tuple = ()

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def window(self):
        return self.ramp + SETTLE_NS

    @property
    def start(self):
        return START_NS + ESTABLISH_NS * max(len(self.stages) - 1, 0)

    @property
    def stop(self):
        return self.start + self.window


def points(arcs, inputs, behaviour=None, grid=None):
    """Transients of a cell: one for each arc, side state, slew and load, in a fixed order.

    Given the cell's behaviour, only side states that switch the output are
    kept, and a state-holding output gets the input sequence that sets it.
    Every sequence is padded at its start to the longest, so that all
    transients of a deck share one time line. grid, where given, holds the
    (slew, load) indices to run.
    """
    runs = []
    for index, arc in enumerate(arcs):
        choices = side_states(arc, inputs) if behaviour is None else switching(arc, inputs, behaviour)
        held = {pin: arc.initial[pin] for pin in sorted(behaviour.next_states)} if behaviour else {}
        for state, sides in enumerate(choices):
            start = {pin: int(value) for pin, value in sides} | {arc.active_input: 0 if arc.input_edge == "R" else 1}
            stages = [tuple((pin, stage[pin]) for pin in inputs) for stage in behaviour.establish(held, start)] if held else []
            runs.append((f"a{index}s{state}", arc, sides, stages, tuple(held.items())))
    longest = max((len(stages) for *_, stages, _ in runs), default=0)
    found = []
    for name, arc, sides, stages, held in runs:
        stages = tuple([stages[0]] * (longest - len(stages)) + stages) if stages else ()
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                if grid is None or (i, j) in grid:
                    found.append(Point(f"{name}_{i}_{j}", arc, sides, slew, load, stages, held))
    return found


def deck(cell, corner, netlist, ports, inputs, outputs, cases, states, held=()):
    """One deck for a cell at a corner: every transient, then an operating point in each static state.

    Each input is a straight ramp from its low to its high level and back,
    set through parameters, so that alterparam and reset move from one
    transient to the next in the same ngspice process. Before the ramp, each
    input passes through the levels of the point's stages. A state-holding
    output in held gets a nodeset, so that the operating point of a state in
    which it holds either value lands on the one that the state names.
    """
    vdd = corner.vdd
    half, low, high = (share / 100 * vdd for share in (DELAY_PCT, *SLEW_PCT))
    nodes = {port: port.lower() for port in ports}
    names = {pin: pin.lower() for pin in inputs}
    count = max((len(point.stages) for point in cases), default=0)
    start = cases[0].start if cases else START_NS
    if any(len(point.stages) != count or point.start != start for point in cases):
        raise CharError(f"{cell}: the transients of one deck must share their stages' time line")
    parameters = [f"{name}_s{index}" for name in names.values() for index in range(count - 1)]
    lines = [f"* {cell} at {corner.name}, {vdd:g} V, {corner.temp:g} C", *models(corner.process),
             f".temp {corner.temp:g}", f'.include "{Path(netlist).resolve()}"',
             f"Vvpwr {nodes.get('VPWR', 'vpwr')} 0 {vdd:g}", f"Vvpb {nodes.get('VPB', 'vpb')} 0 {vdd:g}",
             f"Vvgnd {nodes.get('VGND', 'vgnd')} 0 0", f"Vvnb {nodes.get('VNB', 'vnb')} 0 0",
             f".param load=1f ramp=0.1n start={start:.6g}n "
             + " ".join([*(f"{name}_low=0 {name}_high=0" for name in names.values()), *(f"{parameter}=0" for parameter in parameters),
                         *(f"{pin.lower()}_state=0" for pin in held)])]
    for pin, name in names.items():
        levels = [f"{{{name}_s{index}}}" for index in range(count - 1)] + [f"{{{name}_low}}"]
        times = ["0"]
        for index in range(1, len(levels)):
            moved = START_NS + ESTABLISH_NS * (index - 1)
            times += [f"{moved:.6g}n {levels[index - 1]}", f"{moved + EDGE_NS:.6g}n {levels[index]}"]
        lines.append(f"V{name} {nodes[pin]} 0 pwl({times[0]} {levels[0]} {' '.join(times[1:])}"
                     + (" " if len(times) > 1 else "") + f"{{start}} {{{name}_low}} {{start+ramp}} {{{name}_high}})")
    for pin in outputs:
        lines.append(f"Cload_{pin.lower()} {nodes[pin]} 0 {{load}}")
    lines += [f".nodeset v({nodes[pin]})={{{pin.lower()}_state}}" for pin in held]
    lines += [f"Xdut {' '.join(nodes[port] for port in ports)} {cell}", ".control"]
    for point in cases:
        active, output = point.arc.active_input, nodes[point.arc.active_output]
        step = min(max(point.ramp * 1000 / STEPS_PER_RAMP, STEP_PS[0]), STEP_PS[1])
        levels = {active: (0, vdd) if point.arc.input_edge == "R" else (vdd, 0)}
        levels.update({pin: (vdd * (value == "1"),) * 2 for pin, value in point.sides})
        lines += [f"alterparam load={point.load:g}p", f"alterparam ramp={point.ramp:.6g}n"]
        for pin, (begin, end) in levels.items():
            lines += [f"alterparam {names[pin]}_low={begin:g}", f"alterparam {names[pin]}_high={end:g}"]
        for index, stage in enumerate(point.stages[:-1]):
            lines += [f"alterparam {names[pin]}_s{index}={vdd * value:g}" for pin, value in stage]
        lines += [f"alterparam {pin.lower()}_state={vdd * value:g}" for pin, value in point.state]
        trig = "rise" if point.arc.input_edge == "R" else "fall"
        targ = "rise" if point.arc.output_edge == "R" else "fall"
        begin, end = (low, high) if point.arc.output_edge == "R" else (high, low)
        window = f"from={point.start:.6g}n to={point.stop:.6g}n"
        after = f"td={point.start:.6g}n"
        lines += ["reset", f"tran {step:g}p {point.stop:.6g}n 0 {step:g}p",
                  f"meas tran delay_{point.key} trig v({nodes[active]}) val={half:g} {after} {trig}=1 "
                  f"targ v({output}) val={half:g} {after} {targ}=1",
                  f"meas tran slew_{point.key} trig v({output}) val={begin:g} {after} {targ}=1 "
                  f"targ v({output}) val={end:g} {after} {targ}=1",
                  f"meas tran supply_{point.key} integ i(vvpwr) {window}",
                  f"meas tran body_{point.key} integ i(vvpb) {window}",
                  f"meas tran input_{point.key} integ i(v{names[active]}) {window}"]
    lines.append("alterparam load=0")
    for index, state in enumerate(states):
        for pin, value in state:
            if pin in names:
                lines += [f"alterparam {names[pin]}_low={vdd * value:g}", f"alterparam {names[pin]}_high={vdd * value:g}",
                          *(f"alterparam {names[pin]}_s{stage}={vdd * value:g}" for stage in range(count - 1))]
            else:
                lines.append(f"alterparam {pin.lower()}_state={vdd * value:g}")
        lines += ["reset", "op", "print -i(vvpwr)", "print -i(vvpb)",
                  *(f"print v({nodes[pin]})" for pin in outputs), f"echo state_{index} done"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
