# ==============================================================================
# netlist.py   reader of hand-written cell netlists
# ==============================================================================

import dataclasses
import re
from pathlib import Path

from . import logic
from .errors import SynthesisError

RAILS = {"VPWR": "VPB", "VGND": "VNB"}
TEMPLATE_CELLS = {"tap": {"VGND", "VPWR"}, "fill": {"VGND", "VNB", "VPB", "VPWR"}}
BODIES = {"p": "VPB", "n": "VNB"}


class NetlistError(SynthesisError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    multiplier: int
    line: int


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    hints: list
    storage: set
    path: str
    template: str = None
    opened: int = 1
    functions: dict = dataclasses.field(default_factory=dict)
    next_states: dict = dataclasses.field(default_factory=dict)

    @property
    def outputs(self):
        return sorted({*self.functions, *self.next_states})

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source}
        return found


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

SCALES = {"": 1.0, "u": 1.0, "n": 1e-3}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z0-9_]+")


def micrometres(text):
    """A width or length in micrometres: a plain number (the kit's scale of 1u) or one with u or n."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match or match[2] not in SCALES:
        raise ValueError(text)
    return float(match[1]) * SCALES[match[2]]


def nanometres_on_grid(value_um, grid_nm):
    exact = value_um * 1000
    rounded = int(round(exact / grid_nm)) * grid_nm
    if abs(exact - rounded) > 1e-6:
        raise ValueError(f"{value_um:g} um is off the {grid_nm} nm grid")
    return rounded


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def logical_lines(text):
    """(line number, text) with continuation lines joined and inline comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and joined and not joined[-1][1].startswith("*"):
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line:
            joined.append((number, line))
    return [(number, re.sub(r"\s*[;$].*$", "", line) if not line.startswith("*") else line) for number, line in joined]


def read(path, rules):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None
    if b"\0" in data:
        line = data[:data.index(b"\0")].count(b"\n") + 1
        raise NetlistError(f"{path}:{line}: is not a text netlist (a NUL byte)")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise NetlistError(f"{path}:{line}: is not a text netlist (a byte outside UTF-8)") from None
    return parse(text, str(path), rules)


def parse(text, path, rules):
    def fail(number, message):
        raise NetlistError(f"{path}:{number}: {message}")

    # Some editors start a UTF-8 file with a byte order mark.
    text = text.removeprefix("\ufeff")
    name, ports, devices, hints, storage, ended, opened, template = None, [], [], [], set(), False, 0, None
    functions, next_states = {}, {}
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head.startswith("*."):
            if name is None or ended:
                fail(number, f"{words[0]} stands outside the .subckt")
            if head == "*.storage":
                if len(words) < 2:
                    fail(number, "*.storage names no net")
                storage |= set(words[1:])
            elif head == "*.template":
                if len(words) != 2 or words[1].lower() not in TEMPLATE_CELLS:
                    fail(number, f"*.template takes one of {', '.join(TEMPLATE_CELLS)}")
                template = words[1].lower()
            elif head in ("*.function", "*.next_state"):
                if len(words) < 3:
                    fail(number, "*.function needs an output and its Liberty function" if head == "*.function"
                         else "*.next_state needs an output and its next value as a Liberty function")
                if words[1] in functions or words[1] in next_states:
                    fail(number, f"{words[1]} has a second *.function or *.next_state line")
                found = functions if head == "*.function" else next_states
                found[words[1]] = (" ".join(words[2:]), number)
            elif head == "*.hint":
                if len(words) < 3:
                    fail(number, "*.hint needs a kind and its values")
                hints.append((words[1].lower(), words[2:], number))
            else:
                fail(number, f"unknown directive {words[0]}")
        elif head.startswith("*"):
            continue
        elif head == ".subckt":
            if name is not None:
                fail(number, "a second .subckt; a cell netlist holds one")
            if len(words) < 2:
                fail(number, ".subckt has no name")
            name, ports, opened = words[1], words[2:], number
            if not IDENTIFIER.fullmatch(name):
                fail(number, f"the cell name {name!r} is no plain identifier (letters, digits and underscores)")
            for port in ports:
                if not IDENTIFIER.fullmatch(port):
                    fail(number, f"the port {port!r} is no plain identifier (letters, digits and underscores)")
            if len(set(ports)) != len(ports):
                fail(number, "a port is listed twice")
        elif head == ".ends":
            if name is None or ended:
                fail(number, ".ends without an open .subckt")
            ended = True
        elif head.startswith("."):
            fail(number, f"unsupported statement {words[0]}")
        elif head.startswith("x"):
            if name is None or ended:
                fail(number, f"device {words[0]} stands outside the .subckt")
            devices.append(device(words, number, fail, rules))
        else:
            fail(number, f"unsupported element {words[0]}; devices are X lines with the kit's models")
    if name is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        fail(opened, f".subckt {name} has no .ends")
    if template and devices:
        raise NetlistError(f"{path}: {name} is a {template} template cell and may hold no device")
    if template:
        for kind, _, number in hints:
            if kind in ("fingers", "order"):
                fail(number, f"a {template} template cell has no device for a *.hint {kind} line")
    if not template and not devices:
        raise NetlistError(f"{path}: {name} has no devices and no *.template line")
    if template and set(ports) != TEMPLATE_CELLS[template]:
        raise NetlistError(f"{path}: a {template} cell has the ports {' '.join(sorted(TEMPLATE_CELLS[template]))}")
    for output, (function, number) in functions.items():
        if output not in ports:
            fail(number, f"*.function names {output}, which is no port")
        try:
            unknown = [pin for pin in logic.names(function) if pin not in ports or pin in RAILS or pin in RAILS.values()]
        except logic.FunctionError as error:
            fail(number, str(error))
        if unknown:
            fail(number, f"*.function of {output} reads {', '.join(unknown)}, which are no signal ports")
    for output, (function, number) in next_states.items():
        check_next_state(output, function, ports, fail, number)
        others = [pin for pin in logic.names(function) if pin != output and (pin in functions or pin in next_states)]
        if others:
            fail(number, f"*.next_state of {output} reads the output {', '.join(others)}; it reads inputs and {output} only")
    netlist = Netlist(name, ports, devices, hints, storage, path, template, opened,
                      {output: function for output, (function, _) in functions.items()},
                      {output: function for output, (function, _) in next_states.items()})
    check_nets(netlist, fail)
    return netlist


def check_next_state(output, function, ports, fail, number):
    """A next-state function reads the inputs and its own output, and can both set and clear it."""
    if output not in ports or output in RAILS or output in RAILS.values():
        fail(number, f"*.next_state names {output}, which is no signal port")
    try:
        read = logic.names(function)
    except logic.FunctionError as error:
        fail(number, str(error))
    unknown = [pin for pin in read if pin not in ports or pin in RAILS or pin in RAILS.values()]
    if unknown:
        fail(number, f"*.next_state of {output} reads {', '.join(unknown)}, which are no signal ports")
    if output not in read:
        fail(number, f"*.next_state of {output} does not read {output}; a cell that holds no state takes *.function")
    inputs = [pin for pin in read if pin != output]
    try:
        rows = logic.next_states(function, inputs, output)
    except logic.FunctionError as error:
        fail(number, str(error))
    for value in (0, 1):
        if all(row != value for _, row in rows):
            fail(number, f"*.next_state of {output} never makes {output} {value}, so {output} cannot switch")


def device(words, number, fail, rules):
    label = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) != 5:
        fail(number, f"{label} needs drain, gate, source, body and model, and has {len(positional)} fields")
    drain, gate, source, body, model = positional
    if not NET.fullmatch(label):
        fail(number, f"the device name {label!r} is no plain identifier (letters, digits and underscores)")
    for net in (drain, gate, source, body):
        if not NET.fullmatch(net):
            fail(number, f"{label} connects {net!r}, which is no plain net name (letters, digits and underscores)")
    models = {known.lower(): known for known in rules.DEVICES}
    if model.lower() not in models:
        fail(number, f"{label} uses the unknown model {model}; allowed are {', '.join(sorted(rules.DEVICES))}")
    model = models[model.lower()]
    kind = rules.DEVICES[model]
    for key in ("w", "l"):
        if key not in params:
            fail(number, f"{label} has no {key.upper()}")
    unknown = set(params) - {"w", "l", "m", "mult", "nf"}
    if unknown:
        fail(number, f"{label} has unsupported parameters {', '.join(sorted(unknown))}")
    sizes = {}
    for key in ("w", "l"):
        try:
            value = micrometres(params[key])
        except ValueError as error:
            fail(number, f"{label} has an unreadable size: {error}")
        if 0 < value < rules.GRID_UM:
            fail(number, f"{label} has {key.upper()}={params[key]}, which reads as {value:g} um; sizes are in "
                         f"micrometres, as in {key.upper()}={value * 1e6:g}")
        try:
            sizes[key] = nanometres_on_grid(value, rules.nm(rules.GRID_UM))
        except ValueError as error:
            fail(number, f"{label} has an unreadable size: {error}")
    width, length = sizes["w"], sizes["l"]
    multiplier = params.get("m", params.get("mult", "1"))
    if not re.fullmatch(r"[0-9]+", multiplier) or int(multiplier) < 1:
        fail(number, f"{label} has an unreadable m={multiplier}")
    if params.get("nf", "1") != "1":
        fail(number, f"{label} sets nf; fingers are the synthesiser's, or a *.hint fingers line")
    shortest, longest = rules.nm(rules.GATE_LENGTH), rules.nm(rules.KEEPER_MAX_LENGTH)
    if not shortest <= length <= longest:
        fail(number, f"{label} has L={length / 1000:g} um, outside the {shortest / 1000:g} to {longest / 1000:g} um "
                     "that the template draws")
    try:
        bin_fault = rules.model_bin_fault(model, width / 1000, length / 1000)
    except (RuntimeError, OSError) as error:
        fail(number, f"{label}: {error}")
    if bin_fault:
        fail(number, f"{label} ({model} W={width / 1000:g} L={length / 1000:g}): {bin_fault}")
    if body != BODIES[kind]:
        fail(number, f"{label} has its body on {body}; a tapless cell ties {kind}-device bodies to {BODIES[kind]}")
    return Device(label, model, kind, drain, gate, source, body, width, length, int(multiplier), number)


def check_nets(netlist, fail):
    names = [device.name for device in netlist.devices]
    for device in netlist.devices:
        if names.count(device.name) > 1:
            fail(device.line, f"device {device.name} is named twice")
        for net in (device.drain, device.gate, device.source):
            if net in RAILS.values():
                fail(device.line, f"{device.name} connects {net}, a body net, as a terminal")
        if device.gate in RAILS:
            fail(device.line, f"{device.name} ties its gate to {device.gate}; use a tie cell's output")
    for rail, body in [*RAILS.items(), *((body, body) for body in RAILS.values())]:
        if rail not in netlist.ports and any(rail in (device.drain, device.source, device.body) for device in netlist.devices):
            fail(1, f"{rail} is used but is no port of {netlist.name}")
    for net in netlist.storage:
        if net not in netlist.nets:
            fail(1, f"*.storage names {net}, which no device uses")
    if not netlist.devices:
        return
    used = {net for device in netlist.devices for net in (device.drain, device.gate, device.source, device.body)}
    for port in netlist.ports:
        if port not in used:
            fail(netlist.opened, f"the port {port} is used by no device")
    ends = [net for device in netlist.devices for net in (device.drain, device.source)]
    gates = [device.gate for device in netlist.devices]
    for device in netlist.devices:
        for role, net in (("drain", device.drain), ("source", device.source)):
            if net not in netlist.ports and ends.count(net) + gates.count(net) == 1:
                fail(device.line, f"the {role} of {device.name}, {net}, goes to no other device and no port")
        if device.gate not in netlist.ports and device.gate not in ends:
            fail(device.line, f"the gate of {device.name}, {device.gate}, is driven by no device and is no port")
