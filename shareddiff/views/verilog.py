# ==============================================================================
# verilog.py   Verilog models from the typical Liberty
# ==============================================================================

import itertools

from .. import logic
from ..char import decks, liberty
from ..char.decks import CharError

RAILS  = ("VGND", "VNB", "VPB", "VPWR")
LEVELS = {"L": 0, "H": 1, "N": logic.HOLD}


def middle(group, kind):
    rows = liberty.values(group.one(kind))
    return rows[decks.MIDDLE][decks.MIDDLE]


def udp(name, output, inputs, function):
    rows = [f"primitive {name} ({output}, {', '.join(inputs)});", f"    output {output};",
            *(f"    input {pin};" for pin in inputs), "    table", f"    // {' '.join(inputs)} : {output}"]
    for assignment, value in logic.truth_table(function, inputs):
        rows.append(f"       {' '.join(str(assignment[pin]) for pin in inputs)} : {value};")
    return rows + ["    endtable", "endprimitive", ""]


# ------------------------------------------------------------------------------
# State-holding outputs
# ------------------------------------------------------------------------------

def state_rows(group):
    """The inputs of a statetable group and its next value for each of their assignments, 0, 1 or HOLD.

    An input given as - in a row stands for both of its levels.
    """
    inputs = group.arguments[0].split()
    where = f"statetable {' '.join(group.arguments)}"
    rows = {}
    for row in group.attributes.get("table", "").split(","):
        parts = [part.split() for part in row.split(":")]
        if (len(parts) != 3 or len(parts[0]) != len(inputs) or parts[1] != ["-"] or len(parts[2]) != 1
                or any(level not in ("L", "H", "-") for level in parts[0]) or parts[2][0] not in LEVELS):
            raise CharError(f"{where}: cannot read the row '{row.strip()}'")
        choices = [(0, 1) if level == "-" else (LEVELS[level],) for level in parts[0]]
        for bits in itertools.product(*choices):
            if rows.setdefault(bits, LEVELS[parts[2][0]]) != LEVELS[parts[2][0]]:
                raise CharError(f"{where}: two rows give {' '.join(map(str, bits))} different next states")
    missing = [bits for bits in itertools.product((0, 1), repeat=len(inputs)) if bits not in rows]
    if missing:
        raise CharError(f"{where}: no row for {' '.join(map(str, missing[0]))}")
    return inputs, rows


def settled(rows, levels, state):
    """The values that the output may take, over every resolution of the x levels of inputs and state."""
    found = set()
    for bits in itertools.product(*((0, 1) if level == "x" else (level,) for level in levels)):
        for before in ((0, 1) if state == "x" else (state,)):
            after = rows[bits]
            found.add(before if after == logic.HOLD else after)
    return found


def sequential_udp(name, output, inputs, rows):
    """A UDP with the current state. Rows with x inputs are kept where every resolution gives one value."""
    lines = [f"primitive {name} ({output}, {', '.join(inputs)});", f"    output {output};", f"    reg {output};",
             *(f"    input {pin};" for pin in inputs), "    table", f"    // {' '.join(inputs)} : {output} : {output}+"]
    for levels in itertools.product((0, 1, "x"), repeat=len(inputs)):
        given = {state: settled(rows, levels, state) for state in (0, 1, "x")}
        fixed = {state: found.pop() for state, found in given.items() if len(found) == 1}
        text = " ".join(str(level) for level in levels)
        if len(fixed) == 3 and len(set(fixed.values())) == 1:
            lines.append(f"       {text} : ? : {fixed[0]};")
        elif fixed.get(0) == 0 and fixed.get(1) == 1:
            lines.append(f"       {text} : ? : -;")
        else:
            lines += [f"       {text} : {state} : {value};" for state, value in fixed.items()]
    return lines + ["    endtable", "endprimitive", ""]


def moves(rows, inputs, pin):
    """Whether the pin's rise can set the output and its fall can clear it."""
    at = inputs.index(pin)
    sets = clears = False
    for bits, value in rows.items():
        if bits[at] == 1:
            low = rows[bits[:at] + (0,) + bits[at + 1:]]
            sets |= value == 1 and low != 1
            clears |= low == 0 and value != 0
    return sets and clears


def discipline(output, pins):
    """The self-timed discipline of the characterization paper, section 2.3.

    An input may move again only once the output has followed its last edge.
    Icarus Verilog does not run $nochange, so the check is plain behavioural
    code, and it only toggles the notifier: a withdrawn input that never
    excited the output leaves the transistors in a defined state, so the
    output is not made x.
    """
    lines = ["    // Self-timed discipline", "    reg notifier;", *(f"    reg followed_{pin};" for pin in pins),
             "    initial begin", "        notifier = 1'b0;", *(f"        followed_{pin} = 1'b1;" for pin in pins), "    end"]
    for pin in pins:
        lines += [f"    always @({pin}) begin", f"        if (!followed_{pin}) begin", "            notifier = !notifier;",
                  f'            $display("%m: at %t {pin} moved again before {output} followed it", $time);',
                  "        end", f"        followed_{pin} = {output} === {pin} || {output} === 1'bx;", "    end"]
    lines += [f"    always @({output}) begin", *(f"        if ({output} === {pin}) followed_{pin} = 1'b1;" for pin in pins),
              "    end"]
    return lines


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model(cell, source):
    """The text of one cell's model: a UDP for each output and a specify block at the middle grid point."""
    name = cell.arguments[0]
    pins = {group.arguments[0]: group for group in cell.all("pin")}
    supplies = sorted(group.arguments[0] for group in cell.all("pg_pin"))
    inputs = sorted(pin for pin, group in pins.items() if group.attributes.get("direction") == "input")
    outputs = sorted(pin for pin, group in pins.items() if group.attributes.get("direction") == "output")
    ports = outputs + inputs
    lines = [f"// {'=' * 78}", f"// {name}.v   model of {name}", f"// {'=' * 78}",
             "// Written by `make views` (shareddiff/views/verilog.py) from", f"// {source}; the specify delays are",
             "// its tables at the middle grid point.", "",
             "`timescale 1ns / 1ps", "`celldefine", ""]
    tables = {group.arguments[1]: state_rows(group) for group in cell.all("statetable")}
    used = {}
    for output in outputs:
        held = pins[output].attributes.get("state_function")
        if held is None:
            lines += udp(f"{name}_{output}", output, inputs, pins[output].attributes["function"])
            used[output] = inputs
        elif held in tables:
            lines += sequential_udp(f"{name}_{output}", output, *tables[held])
            used[output] = tables[held][0]
        else:
            raise CharError(f"{name}: the state_function of {output} is {held}, which is no statetable node")
    lines += [f"module {name} ("]
    if ports:
        lines.append("    " + ", ".join(ports))
    if supplies:
        lines += ["`ifdef USE_POWER_PINS", "    " + (", " if ports else "") + ", ".join(supplies), "`endif"]
    lines.append(");")
    lines += [f"    output {pin};" for pin in outputs] + [f"    input {pin};" for pin in inputs]
    if supplies:
        lines += ["`ifdef USE_POWER_PINS", *(f"    inout {pin};" for pin in supplies), "`endif"]
    for output in outputs:
        lines.append(f"    {name}_{output} {output.lower()}_function ({output}, {', '.join(used[output])});")
    for output in outputs:
        held = pins[output].attributes.get("state_function")
        if held:
            checked = [pin for pin in tables[held][0] if moves(tables[held][1], tables[held][0], pin)]
            if checked:
                lines += discipline(output, checked)
    arcs = [(output, timing) for output in outputs for timing in pins[output].all("timing")]
    if arcs:
        lines.append("    specify")
        for output, timing in arcs:
            rise, fall = middle(timing, "cell_rise"), middle(timing, "cell_fall")
            lines.append(f"        ({timing.attributes['related_pin']} => {output}) = ({rise:.6f}, {fall:.6f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
