# ==============================================================================
# arcs.py   reader of arc vectors in the self-timed notation
# ==============================================================================

import collections
import dataclasses
import itertools
import re
from pathlib import Path

from .. import logic
from ..errors import SynthesisError

VALUES     = {"0", "1", "R", "F", "*"}
VECTOR     = re.compile(r"^(\w+)\s*:\s*(\w+)\s*\[(.*)\]$")
CONSTRAINT = re.compile(r"^(recovery|removal)\s+(\w+)\s*:\s*(\w+)\s*\[(.*)\]$")
START      = {"0": 0, "1": 1, "R": 0, "F": 1}
END        = {"0": 0, "1": 1, "R": 1, "F": 0}
EDGES      = {"R": "rising", "F": "falling"}


class ArcError(SynthesisError):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    """One switching: the active input and output, and every pin's value or direction."""
    active_input: str
    active_output: str
    pins: tuple
    line: int
    outputs: tuple = ()

    def value(self, pin):
        return dict(self.pins)[pin]

    @property
    def input_edge(self):
        return self.value(self.active_input)

    @property
    def output_edge(self):
        return self.value(self.active_output)

    @property
    def initial(self):
        """Each output's value before the active input moves: its static value, or where its edge starts."""
        return {pin: START[value] for pin, value in self.pins if value in START and pin in self.outputs}


@dataclasses.dataclass(frozen=True)
class Constraint:
    """A race of two input edges, in which pin's edge must lead related_pin's (recovery) or trail it (removal).

    pins gives every pin once: the two edges, the other inputs' levels, and
    each output as it ends when the constraint is met.
    """
    kind: str
    pin: str
    related_pin: str
    pins: tuple
    line: int
    outputs: tuple = ()

    def value(self, pin):
        return dict(self.pins)[pin]

    @property
    def edge(self):
        return self.value(self.pin)

    @property
    def related_edge(self):
        return self.value(self.related_pin)

    @property
    def order(self):
        """The two pins in the order in which they move when the constraint is met."""
        return (self.pin, self.related_pin) if self.kind == "recovery" else (self.related_pin, self.pin)

    @property
    def start(self):
        return {pin: START[value] for pin, value in self.pins if pin not in self.outputs}

    @property
    def initial(self):
        return {pin: START[value] for pin, value in self.pins if pin in self.outputs}

    @property
    def final(self):
        return {pin: END[value] for pin, value in self.pins if pin in self.outputs}


@dataclasses.dataclass(frozen=True)
class Behaviour:
    """The combinational functions and next-state functions of a cell's outputs."""
    inputs: tuple
    functions: dict
    next_states: dict

    def knows(self, output):
        return output in self.functions or output in self.next_states

    def settles(self, output, assignment, state):
        """The value that output takes under the assignment, from its present state where it holds one."""
        if output in self.next_states:
            return logic.next_state(self.next_states[output], assignment, output, state)
        return logic.evaluate(self.functions[output], dict(assignment))

    def holds(self, assignment, states):
        return all(logic.next_state(self.next_states[output], assignment, output, value) == value
                   for output, value in states.items())

    def forcing(self, states):
        """Input assignments that set each state-holding output to its value whatever it held before."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            assignment = dict(zip(self.inputs, bits))
            if all(logic.next_state(self.next_states[output], assignment, output, before) == value
                   for output, value in states.items() for before in (0, 1)):
                found.append(assignment)
        return found

    def establish(self, states, goal):
        """The shortest input sequence that sets the states and then reaches goal, one input at a time, holding them.

        None where no sequence does. The search visits each assignment once, so
        it ends within 2^n steps for n inputs.
        """
        key = tuple(goal[pin] for pin in self.inputs)
        queue = collections.deque()
        came = {}
        for assignment in self.forcing(states):
            bits = tuple(assignment[pin] for pin in self.inputs)
            came[bits] = None
            queue.append(bits)
        while queue:
            bits = queue.popleft()
            if bits == key:
                path = []
                while bits is not None:
                    path.append(dict(zip(self.inputs, bits)))
                    bits = came[bits]
                return path[::-1]
            for index in range(len(self.inputs)):
                moved = bits[:index] + (1 - bits[index],) + bits[index + 1:]
                if moved not in came and self.holds(dict(zip(self.inputs, moved)), states):
                    came[moved] = bits
                    queue.append(moved)
        return None


def side_states(arc, inputs):
    """Every assignment of the side inputs that the vector allows: 0 or 1 as given, both for *."""
    sides = [pin for pin in inputs if pin != arc.active_input]
    choices = [("0", "1") if arc.value(pin) == "*" else (arc.value(pin),) for pin in sides]
    return [tuple(zip(sides, values)) for values in itertools.product(*choices)]


def shown(assignment):
    return ", ".join(f"{pin}={value}" for pin, value in assignment.items())


def why_not(arc, sides, behaviour):
    """Why the arc does not switch its output from these side inputs, or None where it does."""
    start = {pin: int(value) for pin, value in sides} | {arc.active_input: START[arc.input_edge]}
    start = {pin: start[pin] for pin in behaviour.inputs}
    end = start | {arc.active_input: 1 - start[arc.active_input]}
    initial = {pin: value for pin, value in arc.initial.items() if behaviour.knows(pin)}
    states = {pin: initial[pin] for pin in behaviour.next_states}
    for output, value in initial.items():
        held = behaviour.settles(output, start, value)
        if held != value:
            return f"with {shown(start)} {output} settles at {held}, not at its initial {value}"
    if states and behaviour.establish(states, start) is None:
        return f"no input sequence reaches {shown(start)} while holding {shown(states)}"
    for output, value in initial.items():
        final = behaviour.settles(output, end, value)
        wanted = 1 - value if output == arc.active_output else value
        if final != wanted:
            moved = "rising" if arc.input_edge == "R" else "falling"
            return f"from {shown(start)} and {output}={value}, {arc.active_input} {moved} leaves {output} at {final}"
    return None


def moved(behaviour, start, states, order):
    """Each output's value after each input of order has switched in turn from start, outputs settling between."""
    values, steps = dict(start), []
    for pin in order:
        values[pin] = 1 - values[pin]
        states = {output: behaviour.settles(output, values, states[output]) for output in states}
        steps.append(states)
    return steps


def why_no_race(constraint, behaviour):
    """Why the two edges of a constraint do not race from its start, or None where they do."""
    start = {pin: constraint.start[pin] for pin in behaviour.inputs}
    initial = {pin: value for pin, value in constraint.initial.items() if behaviour.knows(pin)}
    held = {pin: initial[pin] for pin in behaviour.next_states}
    if held and start not in behaviour.forcing(held):
        return f"{shown(start)} does not force {shown(held)}, so the race has no known start"
    for output, value in initial.items():
        if output in behaviour.functions and behaviour.settles(output, start, value) != value:
            return f"with {shown(start)} {output} settles at {1 - value}, not at its initial {value}"
    first, second = constraint.order
    words = f"{first} {EDGES[constraint.value(first)]} then {second} {EDGES[constraint.value(second)]}"
    met = moved(behaviour, start, initial, constraint.order)
    for output, value in initial.items():
        wanted = constraint.final[output]
        if met[-1][output] != wanted:
            return f"{words} leaves {output} at {met[-1][output]}, not {wanted}"
        if constraint.value(output) in "01" and met[0][output] != value:
            return f"{words} moves {output}, which the vector holds at {value}"
    other = moved(behaviour, start, initial, constraint.order[::-1])
    if other[-1] == met[-1]:
        return (f"both orders of {constraint.pin} {EDGES[constraint.edge]} and {constraint.related_pin} "
                f"{EDGES[constraint.related_edge]} end with {shown(met[-1])}, so the edges do not race")
    return None


def switching(arc, inputs, behaviour):
    """The side states from which the arc switches its output."""
    return [sides for sides in side_states(arc, inputs) if why_not(arc, sides, behaviour) is None]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def pin_values(path, number, body, pins):
    """The PIN=V items of a vector, once each names a pin of the cell once."""
    values = []
    for item in (part.strip() for part in body.split(",")):
        name, equals, value = item.partition("=")
        if not equals or not name.strip() or value.strip() not in VALUES:
            raise ArcError(f"{path}:{number}: '{item}' is not PIN=V with V one of 0 1 R F *")
        values.append((name.strip(), value.strip()))
    names = [name for name, _ in values]
    if len(set(names)) != len(names):
        raise ArcError(f"{path}:{number}: a pin is given twice")
    if set(names) != pins:
        missing, extra = sorted(pins - set(names)), sorted(set(names) - pins)
        raise ArcError(f"{path}:{number}: the vector must give every pin once"
                       + (f"; missing {', '.join(missing)}" if missing else "")
                       + (f"; unknown {', '.join(extra)}" if extra else ""))
    return tuple(values)


def switching_arc(path, number, match, inputs, outputs, behaviour):
    active_input, active_output, body = match.groups()
    values = pin_values(path, number, body, set(inputs) | set(outputs))
    arc = Arc(active_input, active_output, values, number, tuple(outputs))
    if active_input not in inputs or active_output not in outputs:
        raise ArcError(f"{path}:{number}: {active_input} : {active_output} is not an input and an output of the cell")
    if arc.input_edge not in "RF" or arc.output_edge not in "RF":
        raise ArcError(f"{path}:{number}: the active input and output switch, so each is R or F")
    moving = [name for name, value in values if value in "RF" and name not in (active_input, active_output)]
    if moving:
        raise ArcError(f"{path}:{number}: only the active input and output switch, not {', '.join(moving)}")
    if behaviour:
        unset = [pin for pin in behaviour.next_states if pin not in arc.initial]
        if unset:
            raise ArcError(f"{path}:{number}: the initial state of {', '.join(unset)} must be 0 or 1, not *")
        reasons = [why_not(arc, sides, behaviour) for sides in side_states(arc, inputs)]
        if None not in reasons:
            raise ArcError(f"{path}:{number}: the vector cannot switch {active_output}: {reasons[0]}")
    return arc


def constraint_of(path, number, match, inputs, outputs, behaviour):
    kind, pin, related_pin, body = match.groups()
    values = pin_values(path, number, body, set(inputs) | set(outputs))
    constraint = Constraint(kind, pin, related_pin, values, number, tuple(outputs))
    if pin not in inputs or related_pin not in inputs or pin == related_pin:
        raise ArcError(f"{path}:{number}: {pin} : {related_pin} is not two inputs of the cell")
    if constraint.edge not in "RF" or constraint.related_edge not in "RF":
        raise ArcError(f"{path}:{number}: {pin} and {related_pin} race, so each is R or F")
    moving = [name for name, value in values if value in "RF" and name in inputs and name not in (pin, related_pin)]
    unset = [name for name, value in values if value == "*"]
    if moving or unset:
        raise ArcError(f"{path}:{number}: every other pin of a {kind} vector is 0 or 1, not "
                       + ", ".join(f"{name}={constraint.value(name)}" for name in moving + unset))
    if behaviour:
        reason = why_no_race(constraint, behaviour)
        if reason:
            raise ArcError(f"{path}:{number}: the {kind} vector has no race: {reason}")
    return constraint


def parse(path, inputs, outputs, behaviour=None):
    """The switching arcs and the constraints of an arc file, each vector naming every signal pin once."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ArcError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    arcs, constraints = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        match = CONSTRAINT.match(line)
        if match:
            constraint = constraint_of(path, number, match, inputs, outputs, behaviour)
            twice = [other for other in constraints if (other.kind, other.pin, other.related_pin)
                     == (constraint.kind, constraint.pin, constraint.related_pin)]
            if twice:
                raise ArcError(f"{path}:{number}: a second {constraint.kind} vector of {constraint.pin} : "
                               f"{constraint.related_pin}, after line {twice[0].line}")
            constraints.append(constraint)
            continue
        match = VECTOR.match(line)
        if not match:
            raise ArcError(f"{path}:{number}: not a vector of the form 'INPUT : OUTPUT [PIN=V, ...]' "
                           "or 'recovery PIN : RELATED [PIN=V, ...]'")
        arcs.append(switching_arc(path, number, match, inputs, outputs, behaviour))
    if not arcs:
        raise ArcError(f"{path}: holds no arc")
    return arcs, constraints


def read(path, inputs, outputs, behaviour=None):
    """The switching arcs of a cell, each naming every one of its signal pins once.

    Given the cell's behaviour, each arc must switch its output from at least
    one of its side states, and the initial value of each state-holding output
    must be given and reachable. Constraint vectors are checked and left out.
    """
    return parse(path, inputs, outputs, behaviour)[0]


def read_constraints(path, inputs, outputs, behaviour=None):
    """The recovery and removal vectors of a cell, each a race of two edges from a state that they release."""
    return parse(path, inputs, outputs, behaviour)[1]
