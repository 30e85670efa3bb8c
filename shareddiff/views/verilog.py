# ==============================================================================
# verilog.py   Verilog models from the typical Liberty
# ==============================================================================

import itertools
import re

from .. import logic
from ..char import constraints, decks, liberty
from ..char.decks import CharError

RAILS  = ("VGND", "VNB", "VPB", "VPWR")
LEVELS = {"L": 0, "H": 1, "N": logic.HOLD}
KINDS  = re.compile(r"(recovery|removal)_(rising|falling)")
TABLES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
EDGES  = {"posedge": "rising", "negedge": "falling"}
WORDS  = {"posedge": "rose", "negedge": "fell"}

# An edge not seen yet stands 1 s before time zero, outside every window.
NEVER  = "-1.0e9"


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


def forcing(rows, inputs, pin):
    """The level of a pin that sets the output whatever the other inputs, such as 0 of an active-low reset, or None."""
    at = inputs.index(pin)
    for level in (0, 1):
        found = {value for bits, value in rows.items() if bits[at] == level}
        if len(found) == 1 and found <= {0, 1}:
            return level
    return None


def discipline(output, pins, resets, declared=False):
    """The self-timed discipline of the characterization paper, section 2.3.

    An input may move again only once the output has followed its last edge.
    Icarus Verilog does not run $nochange, so the check is plain behavioural
    code, and it only toggles the notifier: a withdrawn input that never
    excited the output leaves the transistors in a defined state, so the
    output is not made x. A reset clears the discipline, because it sets the
    output whatever the inputs, and its release is judged by recovery and
    removal instead.
    """
    asserted = "".join(f" || {pin} === 1'b{level}" for pin, level in resets.items())
    notifier = [] if declared else ["    reg notifier;"]
    lines = ["    // Self-timed discipline", *notifier, *(f"    reg followed_{pin};" for pin in pins), "    initial begin",
             *([] if declared else ["        notifier = 1'b0;"]), *(f"        followed_{pin} = 1'b1;" for pin in pins),
             "    end"]
    for pin in pins:
        lines += [f"    always @({pin}) begin", f"        if (!followed_{pin}) begin", "            notifier = !notifier;",
                  f'            $display("%m: at %t {pin} moved again before {output} followed it", $time);',
                  "        end", f"        followed_{pin} = {output} === {pin} || {output} === 1'bx{asserted};", "    end"]
    lines += [f"    always @({output}) begin", *(f"        if ({output} === {pin}) followed_{pin} = 1'b1;" for pin in pins),
              "    end"]
    for reset in resets:
        lines += [f"    always @({reset}) begin", *(f"        followed_{pin} = 1'b1;" for pin in pins), "    end"]
    return lines


# ------------------------------------------------------------------------------
# Recovery and removal
# ------------------------------------------------------------------------------

def limits(cell):
    """Recovery and removal of the input pins at the middle grid point, in ns.

    Keyed by (pin, its edge, related pin, its edge), each a dict of recovery,
    removal or both.
    """
    inputs = {pin.arguments[0] for pin in cell.all("pin") if pin.attributes.get("direction") == "input"}
    found = {}
    for pin in cell.all("pin"):
        if pin.arguments[0] not in inputs:
            continue
        for timing in pin.all("timing"):
            where = liberty.where(timing)
            kind = KINDS.fullmatch(timing.attributes.get("timing_type", ""))
            if not kind:
                raise CharError(f"{where}: gives the timing type {timing.attributes.get('timing_type', 'none')}, "
                                "which the model does not check")
            related = timing.attributes.get("related_pin")
            if related not in inputs or related == pin.arguments[0]:
                raise CharError(f"{where}: names {related or 'no related pin'}, which is no other input of the cell")
            tables = [group for group in timing.groups if group.kind in TABLES]
            if len(tables) != 1 or len(timing.groups) != 1:
                raise CharError(f"{where}: holds {len(timing.groups)} tables, not one rise_constraint or "
                                "fall_constraint")
            rows = liberty.values(tables[0])
            middle = constraints.POINTS // 2
            key = (pin.arguments[0], TABLES[tables[0].kind], related, "posedge" if kind[2] == "rising" else "negedge")
            limit = found.setdefault(key, {})
            if kind[1] in limit:
                raise CharError(f"{where}: is the second {kind[1]} of {key[0]} against {key[2]}")
            limit[kind[1]] = rows[middle][middle]
    return found


def ends(rows, inputs, levels, state):
    value = rows[tuple(levels[pin] for pin in inputs)]
    return state if value == logic.HOLD else value


def races(rows, inputs, key):
    """The other inputs of a statetable and their levels from which the two orders of a limit's edges end apart."""
    pin, edge, related, related_edge = key
    others = [name for name in inputs if name not in (pin, related)]
    start = {pin: int(edge == "negedge"), related: int(related_edge == "negedge")}
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits)) | start
        outcomes = set()
        for state in (0, 1):
            if ends(rows, inputs, levels, state) != state:
                continue
            orders = []
            for first in (pin, related):
                moved = levels | {first: 1 - levels[first]}
                after = ends(rows, inputs, moved, state)
                orders.append(ends(rows, inputs, moved | {name: 1 - start[name] for name in start}, after))
            outcomes.add(orders[0] != orders[1])
        if True in outcomes:
            found.append(bits)
    return others, found


def condition(cell_name, tables, key):
    """The expression under which a limit's edges race, from the statetables that read both pins, or None."""
    terms = set()
    others = None
    for inputs, rows in tables.values():
        if key[0] in inputs and key[2] in inputs:
            others, found = races(rows, inputs, key)
            terms |= {tuple(zip(others, bits)) for bits in found}
    if others is None:
        return None
    if not terms:
        raise CharError(f"{cell_name}: {key[0]} and {key[2]} race from no state of its statetable, so their "
                        "recovery and removal check nothing")
    if len(terms) == 2 ** len(others):
        return None
    return " || ".join("(" + " && ".join(f"{pin} === 1'b{level}" for pin, level in term) + ")"
                       for term in sorted(terms))


def edge_time(pin, edge, against=None):
    return f"{pin}_{WORDS[edge]}" + (f"_against_{against}" if against else "")


def recrem_specify(key, limit, race):
    pin, edge, related, related_edge = key
    data = f"{related_edge} {related}" + (f" &&& race_{pin}_{related}" if race else "")
    if len(limit) == 2:
        return f"        $recrem({edge} {pin}, {data}, {limit['recovery']:.6f}, {limit['removal']:.6f}, notifier);"
    kind = next(iter(limit))
    return f"        ${kind}({edge} {pin}, {data}, {limit[kind]:.6f}, notifier);"


def recrem_code(found, races_of):
    """Behavioural recovery and removal for Icarus Verilog, which does not run timing checks.

    The window is that of $recrem: the related edge may not fall between
    removal before and recovery after the constrained edge.
    """
    variables = sorted({edge_time(pin, edge) for pin, edge, _, _ in found}
                       | {edge_time(related, related_edge, pin) for pin, _, related, related_edge in found})
    lines = ["`ifdef __ICARUS__", "    // Recovery and removal", f"    real {', '.join(variables)};",
             "    initial begin", *(f"        {name} = {NEVER};" for name in variables), "    end"]
    events = {}
    for key, limit in sorted(found.items()):
        pin, edge, related, related_edge = key
        recovery, removal = limit.get("recovery", 0.0), limit.get("removal", 0.0)
        lead = f"{edge_time(related, related_edge, pin)} - {edge_time(pin, edge)}"
        shown = (f"{pin} {WORDS[edge]} at a lead of %.3f ns on {related} {EDGES[related_edge]}, inside its recovery "
                 f"of {recovery:.3f} ns and removal of {removal:.3f} ns")
        check = [f"        if ({lead} > {-removal:.6f} && {lead} < {recovery:.6f}) begin",
                 "            notifier = !notifier;", f'            $display("%m: at %t {shown}", $time, {lead});',
                 "        end"]
        events.setdefault((pin, edge), [f"        {edge_time(pin, edge)} = $realtime;"]).extend(check)
        taken = f"        {edge_time(related, related_edge, pin)} = $realtime;"
        if races_of[key]:
            body = [f"        {edge_time(related, related_edge, pin)} = {NEVER};",
                    f"        if (race_{pin}_{related}) begin", f"    {taken}", *(f"    {line}" for line in check),
                    "        end"]
        else:
            body = [taken, *check]
        events.setdefault((related, related_edge), []).extend(body)
    for (pin, edge), body in events.items():
        lines += [f"    always @({edge} {pin}) begin", *body, "    end"]
    return lines + ["`endif"]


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
    # A pin that carries recovery or removal is a reset, whose level that sets
    # the output clears the discipline.
    found = limits(cell)
    constrained = {key[0] for key in found}
    checked, resets = {}, {}
    for output in outputs:
        held = pins[output].attributes.get("state_function")
        if held:
            table_inputs, rows = tables[held]
            for pin in constrained & set(table_inputs):
                resets[pin] = forcing(rows, table_inputs, pin)
                if resets[pin] is None:
                    raise CharError(f"{name}: {pin} carries recovery or removal, but no level of it sets {output}")
            checked[output] = [pin for pin in table_inputs if moves(rows, table_inputs, pin) and pin not in resets]
    races_of = {key: condition(name, tables, key) for key in found}
    declared = False
    for output, pins_checked in checked.items():
        if pins_checked:
            lines += discipline(output, pins_checked, resets, declared)
            declared = True
    if found and not declared:
        lines += ["    reg notifier;", "    initial notifier = 1'b0;"]
    for key, race in sorted(races_of.items()):
        if race:
            lines.append(f"    wire race_{key[0]}_{key[2]} = {race};")
    if found:
        lines += recrem_code(found, races_of)
    arcs = [(output, timing) for output in outputs for timing in pins[output].all("timing")]
    if arcs or found:
        lines.append("    specify")
        for output, timing in arcs:
            rise, fall = middle(timing, "cell_rise"), middle(timing, "cell_fall")
            lines.append(f"        ({timing.attributes['related_pin']} => {output}) = ({rise:.6f}, {fall:.6f});")
        lines += [recrem_specify(key, limit, races_of[key]) for key, limit in sorted(found.items())]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
