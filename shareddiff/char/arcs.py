# ==============================================================================
# arcs.py   reader of arc vectors in the self-timed notation
# ==============================================================================

import dataclasses
import re
from pathlib import Path

from ..errors import SynthesisError

VALUES = {"0", "1", "R", "F", "*"}
VECTOR = re.compile(r"^(\w+)\s*:\s*(\w+)\s*\[(.*)\]$")


class ArcError(SynthesisError):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    """One switching: the active input and output, and every pin's value or direction."""
    active_input: str
    active_output: str
    pins: tuple
    line: int

    def value(self, pin):
        return dict(self.pins)[pin]

    @property
    def input_edge(self):
        return self.value(self.active_input)

    @property
    def output_edge(self):
        return self.value(self.active_output)


def read(path, inputs, outputs):
    """The arcs of a cell, each naming every one of its signal pins once."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ArcError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    arcs, pins = [], set(inputs) | set(outputs)
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        match = VECTOR.match(line)
        if not match:
            raise ArcError(f"{path}:{number}: not a vector of the form 'INPUT : OUTPUT [PIN=V, ...]'")
        active_input, active_output, body = match.groups()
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
        arc = Arc(active_input, active_output, tuple(values), number)
        if active_input not in inputs or active_output not in outputs:
            raise ArcError(f"{path}:{number}: {active_input} : {active_output} is not an input and an output of the cell")
        if arc.input_edge not in "RF" or arc.output_edge not in "RF":
            raise ArcError(f"{path}:{number}: the active input and output switch, so each is R or F")
        moving = [name for name, value in values if value in "RF" and name not in (active_input, active_output)]
        if moving:
            raise ArcError(f"{path}:{number}: only the active input and output switch, not {', '.join(moving)}")
        arcs.append(arc)
    if not arcs:
        raise ArcError(f"{path}: holds no arc")
    return arcs
