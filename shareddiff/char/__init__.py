# ==============================================================================
# __init__.py   characterisation of the library cells with ngspice
# ==============================================================================

import dataclasses
import itertools
import multiprocessing
import os
import re
import resource
import tomllib
from pathlib import Path

from .. import load_rules, logic, netlist, pending
from . import arcs, constraints, decks, liberty, measure
from .decks import CharError

RAILS = ("VGND", "VNB", "VPB", "VPWR")


def lef_size(path, cell):
    """Width and height of a macro from its LEF SIZE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    size = re.search(rf"(?ms)^MACRO {cell}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if not size:
        raise CharError(f"{path}: no SIZE for {cell}")
    return float(size[1]), float(size[2])


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def sense(cell_arcs, pin, output):
    edges = {(arc.input_edge, arc.output_edge) for arc in cell_arcs
             if arc.active_input == pin and arc.active_output == output}
    if edges <= {("R", "R"), ("F", "F")}:
        return "positive_unate"
    if edges <= {("R", "F"), ("F", "R")}:
        return "negative_unate"
    return "non_unate"


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def state_key(inputs, values, held):
    """A static state as its inputs in their order, then its state-holding outputs in name order."""
    return tuple((pin, values[pin]) for pin in inputs) + tuple((pin, values[pin]) for pin in sorted(held))


def static_states(inputs, behaviour):
    """Every static state: each input assignment, with each value that a state-holding output holds under it."""
    held = sorted(behaviour.next_states)
    found = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, bits))
        choices = [[value for value in (0, 1)
                    if logic.next_state(behaviour.next_states[output], assignment, output, value) == value]
                   for output in held]
        found += [state_key(inputs, assignment | dict(zip(held, values)), held)
                  for values in itertools.product(*choices)]
    return found


def final_state(case, inputs):
    """The static state that a transient ends in, with its active input moved and its active output switched."""
    arc = case.arc
    values = {pin: int(value) for pin, value in case.sides} | {arc.active_input: 1 if arc.input_edge == "R" else 0}
    values |= {pin: 1 - value if pin == arc.active_output else value for pin, value in case.state}
    return state_key(inputs, values, [pin for pin, _ in case.state])


def side_state(case):
    """The side inputs of a transient as a when, or - where the arc has none."""
    return when(tuple((pin, int(value)) for pin, value in case.sides)) or "-"


def sides_text(name, corner, picks):
    """The side state that gave each figure, one line for each arc edge and grid point."""
    rows = [("pin", "related_pin", "edge", "slew_ns", "load_pf", "delay", "transition", "energy")]
    for (pin, output, edge, i, j), sides in sorted(picks.items()):
        rows.append((output, pin, "rise" if edge == "R" else "fall", liberty.number(decks.SLEWS[i]),
                     liberty.number(decks.LOADS[j]), *sides))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"# {name} at {corner.name}, the worst side state of each figure"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines) + "\n"


def capacitance(charges, pin, where):
    """An input pin's capacitances from its charges over swing: the largest rising and falling, and their mean."""
    rises, falls = (charges.get((pin, edge)) for edge in "RF")
    if not rises or not falls:
        raise CharError(f"{where}: {pin} needs a rising and a falling arc for its capacitance")
    rise, fall = max(rises), max(falls)
    return {"direction": "input", "capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


@dataclasses.dataclass
class Figures:
    """What one ngspice run of a cell gave: leakage by static state, and (delay, slew, energy) by arc and point.

    sides names the side state that gave each of the three figures, and
    choices the arc edges that had more than one side state to pick from.
    """
    source: object
    inputs: list
    arcs: list
    states: list
    leaks: dict
    chosen: dict
    sides: dict
    choices: list
    charges: dict
    count: int


def measure_cell(name, corner, paths, grid=None):
    """Run one cell at one corner over every grid point, or the (slew, load) indices of grid, and its static states."""
    source = netlist.read(paths["schematic"], load_rules(paths["rules"]))
    outputs = source.outputs
    if not outputs:
        raise CharError(f"{paths['schematic']}: {name} has no *.function or *.next_state line, so it has no output "
                        "to characterise")
    inputs = sorted(port for port in source.ports if port not in RAILS and port not in outputs)
    behaviour = arcs.Behaviour(tuple(inputs), source.functions, source.next_states)
    # Vectors of combinational outputs are held against the function only once
    # the static states below have borne the function out, so that a wrong
    # function is named as such rather than as a wrong vector.
    cell_arcs = arcs.read(paths["arcs"], inputs, outputs, arcs.Behaviour(tuple(inputs), {}, source.next_states))
    ports = decks.subckt_ports(paths["extracted"], name)
    cases = decks.points(cell_arcs, inputs, behaviour, grid)
    states = static_states(inputs, behaviour)
    held = sorted(source.next_states)
    deck = decks.deck(name, corner, paths["extracted"], ports, inputs, outputs, cases, states, held)
    text = measure.run(deck, Path(paths["folder"]))
    measured, printed = measure.parse(text, corner, [case.key for case in cases], states, outputs, f"{name} at {corner.name}")
    vdd = corner.vdd

    # Function and leakage in each static state
    leaks = {}
    for index, state in enumerate(states):
        values = dict(state)
        for output in outputs:
            level = printed[index][f"v({output.lower()})"] / vdd
            expected = behaviour.settles(output, values, values.get(output))
            if not (level > 0.9 if expected else level < 0.1):
                rule = (f"its function {source.functions[output]}" if output in source.functions
                        else f"its next state {source.next_states[output]}")
                raise CharError(f"{name} at {corner.name}: with {when(state)} {output} settles at {level * vdd:.3g} V, "
                                f"but {rule} gives {expected}")
        leaks[state] = measure.leakage(printed[index], vdd)
    arcs.read(paths["arcs"], inputs, outputs, behaviour)

    # Delay, slew and energy, each the worst side state at each point
    candidates = {}
    for case in cases:
        arc = case.arc
        leak = leaks[final_state(case, inputs)]
        joules = measure.energy(measured, case.key, vdd, case.load, arc.output_edge == "R", leak, case.window * 1e-9)
        figure = (measured[f"delay_{case.key}"] * 1e9, measured[f"slew_{case.key}"] * 1e9, joules * 1e12)
        key = (arc.active_input, arc.active_output, arc.output_edge, decks.SLEWS.index(case.slew), decks.LOADS.index(case.load))
        candidates.setdefault(key, []).append((figure, side_state(case)))
    chosen, sides = {}, {}
    for key, found in candidates.items():
        chosen[key], sides[key] = measure.worst(found)
    choices = sorted({key[:3] for key, found in candidates.items() if len(found) > 1})
    (Path(paths["folder"]) / "sides.txt").write_text(sides_text(name, corner, sides))

    # Input charge over swing at the middle point
    charges = {}
    for case in cases:
        if case.slew == decks.SLEWS[decks.MIDDLE] and case.load == decks.LOADS[decks.MIDDLE]:
            charges.setdefault((case.arc.active_input, case.arc.input_edge), []).append(
                abs(measure.input_charge(measured, case.key)) / vdd * 1e12)
    return Figures(source, inputs, cell_arcs, states, leaks, chosen, sides, choices, charges, len(cases))


def measure_constraints(name, corner, paths, grid=None):
    """Recovery and removal of a cell at one corner: its constraint vectors, their values by grid point, a count.

    The values are in ns at the (related, constrained) slew indices of grid,
    or of the whole 3 by 3 grid. A cell without constraint vectors runs no
    ngspice here.
    """
    source = netlist.read(paths["schematic"], load_rules(paths["rules"]))
    outputs = source.outputs
    inputs = sorted(port for port in source.ports if port not in RAILS and port not in outputs)
    behaviour = arcs.Behaviour(tuple(inputs), source.functions, source.next_states)
    vectors = arcs.read_constraints(paths["arcs"], inputs, outputs, behaviour)
    if not vectors:
        return [], {}, 0
    ports = decks.subckt_ports(paths["extracted"], name)
    found, count = constraints.measure(name, corner, paths["extracted"], ports, inputs, outputs, vectors,
                                       Path(paths["folder"]) / "constraints", grid)
    return vectors, found, count


def constraint_groups(vectors, found):
    """The Liberty timing groups of recovery and removal, named by the related pin's edge and tabled by the pin's."""
    size = range(constraints.POINTS)
    groups = []
    for vector in vectors:
        values = found[(vector.kind, vector.pin, vector.related_pin)]
        groups.append({"pin": vector.pin, "related_pin": vector.related_pin,
                       "timing_type": f"{vector.kind}_{'rising' if vector.related_edge == 'R' else 'falling'}",
                       "table": "rise_constraint" if vector.edge == "R" else "fall_constraint",
                       "values": [[values[(i, j)] for j in size] for i in size]})
    return groups


def characterise_cell(task):
    """A CellView of one cell at one corner, its transient count, ngspice's CPU seconds and the arc edges with a choice."""
    name, corner, paths = task
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    source = netlist.read(paths["schematic"], load_rules(paths["rules"]))
    width, height = lef_size(paths["lef"], name)
    area = round(width * height, 6)
    if source.template:
        return liberty.CellView(name, area, [port for port in RAILS if port in source.ports]), 0, 0.0, []
    figures = measure_cell(name, corner, paths)
    view = liberty.CellView(name, area, [port for port in RAILS if port in source.ports],
                            leakage=[(when(state), figures.leaks[state] * 1e9) for state in figures.states])
    chosen, cell_arcs = figures.chosen, figures.arcs

    size = range(decks.POINTS)
    for pin, output in sorted({(arc.active_input, arc.active_output) for arc in cell_arcs}):
        def grid(edge, part):
            if (pin, output, edge, 0, 0) not in chosen:
                raise CharError(f"{paths['arcs']}: no arc of {pin} makes {output} {'rise' if edge == 'R' else 'fall'}")
            return [[chosen[(pin, output, edge, i, j)][part] for j in size] for i in size]
        view.timing.append({"pin": output, "related_pin": pin, "sense": sense(cell_arcs, pin, output),
                            "cell_rise": grid("R", 0), "rise_transition": grid("R", 1),
                            "cell_fall": grid("F", 0), "fall_transition": grid("F", 1)})
        view.power.append({"pin": output, "related_pin": pin, "rise_power": grid("R", 2), "fall_power": grid("F", 2)})
        if output in source.next_states:
            view.pins.setdefault(output, {"direction": "output", "state_function": liberty.node(output)})
        else:
            view.pins.setdefault(output, {"direction": "output", "function": source.functions[output]})
    for output, text in sorted(source.next_states.items()):
        view.statetables.append(liberty.statetable(output, text, figures.inputs))

    # Recovery and removal
    vectors, found, count = measure_constraints(name, corner, paths)
    view.constraints = constraint_groups(vectors, found)

    # Pin capacitance, charge over swing at the middle point
    for pin in figures.inputs:
        view.pins[pin] = capacitance(figures.charges, pin, paths["arcs"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return view, figures.count + count, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, figures.choices


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def tasks_of(config, root, corners):
    name, cells = pending.cells_of(root / config)
    rows = pending.read_pending(root / "signoff" / "pending")
    found = []
    for cell in cells:
        held = pending.layout_pending(cell, name, rows)
        if held:
            print(f"char: skipping {cell}, its layout is pending ({held[0]}: {held[1]})")
            continue
        paths = {"rules": str(root / "rules" / "hs333.py"), "schematic": str(root / "cells" / f"{cell}.sp"),
                 "arcs": str(root / "cells" / f"{cell}.arcs"), "lef": str(root / "build" / "lef" / f"{cell}.lef"),
                 "extracted": str(root / "build" / "extracted" / f"{cell}.spice")}
        for corner in corners:
            found.append((cell, corner, paths | {"folder": str(root / "build" / "char" / cell / corner.name)}))
    return found


def characterise(config, root=Path("."), jobs=None):
    """Every cell at every corner of the locked limits, one ngspice process each; writes build/lib/."""
    root = Path(root)
    settings = tomllib.loads((root / config).read_text())
    corners = decks.corners(root / settings["include"])
    tasks = tasks_of(config, root, corners)
    with multiprocessing.Pool(jobs or os.cpu_count()) as pool:
        results = pool.map(characterise_cell, tasks)
    for (cell, corner, paths), (_, transients, seconds, choices) in zip(tasks, results):
        if transients:
            print(f"char: {cell} at {corner.name}, {transients} transients, {seconds:.1f} s CPU in ngspice")
        if choices:
            print(f"char: {cell} at {corner.name}, {len(choices)} arc edges with several side states, "
                  f"whose worst side state of each figure is named in {Path(paths['folder']) / 'sides.txt'}")
    written = []
    for corner in corners:
        views = [view for (_, task_corner, _), (view, *_) in zip(tasks, results) if task_corner == corner]
        path = root / corner.lib
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(corner, views))
        written.append(path)
    return written
