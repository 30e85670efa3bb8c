# ==============================================================================
# liberty.py   Liberty writer and reader of the library views
# ==============================================================================

import dataclasses
import math
import re
from pathlib import Path

from .. import logic
from ..errors import SynthesisError
from . import constraints, decks

PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BIAS     = {"VGND": "VNB", "VPWR": "VPB"}
TABLES   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS   = ("rise_power", "fall_power")
LIMITS   = ("rise_constraint", "fall_constraint")
NUMBERS  = ("area", "cell_leakage_power", "value", "capacitance", "rise_capacitance", "fall_capacitance",
            "max_transition", "max_capacitance")


class LibertyError(SynthesisError):
    pass


@dataclasses.dataclass
class CellView:
    """One cell of a Liberty library: its pins, tables, energies and leakage."""
    name: str
    area: float
    supplies: list
    pins: dict = dataclasses.field(default_factory=dict)
    timing: list = dataclasses.field(default_factory=list)
    power: list = dataclasses.field(default_factory=list)
    leakage: list = dataclasses.field(default_factory=list)
    statetables: list = dataclasses.field(default_factory=list)
    constraints: list = dataclasses.field(default_factory=list)


# ------------------------------------------------------------------------------
# State tables
# ------------------------------------------------------------------------------

LEVELS = {0: "L", 1: "H", logic.HOLD: "N"}


def node(output):
    """The internal node that holds a state-holding output, after the kit's IQ."""
    return f"I{output}"


def statetable(output, function, inputs):
    """The statetable of an output from its next-state function: one row for each assignment of the inputs it reads."""
    read = [pin for pin in inputs if pin in logic.names(function)]
    rows = []
    for assignment, value in logic.next_states(function, read, output):
        rows.append((" ".join(LEVELS[assignment[pin]] for pin in read), LEVELS[value]))
    return {"inputs": read, "node": node(output), "rows": rows}


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, indent, first=None, second=None):
    """A table group, on the delay grid unless first and second give its indices."""
    lines = [f'{indent}{name} ("{template}") {{',
             f"{indent}    index_1({index(decks.SLEWS if first is None else first)});",
             f"{indent}    index_2({index(decks.LOADS if second is None else second)});",
             f"{indent}    values({', '.join(index(row) for row in rows)});",
             f"{indent}}}"]
    return lines


def header(corner, constrained=False):
    vdd, temp = corner.vdd, corner.temp
    conditions = corner.library.split("__", 1)[1]
    lines = ["/* Written by `make char` (shareddiff/char/) from build/extracted/ and cells/. */",
             f'library ("{corner.library}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             '    leakage_power_unit : "1nW";',
             '    capacitive_load_unit (1, "pf");',
             f"    nom_process : 1;",
             f"    nom_temperature : {number(temp)};",
             f"    nom_voltage : {number(vdd)};",
             f'    default_operating_conditions : "{conditions}";',
             f'    operating_conditions ("{conditions}") {{',
             f"        process : 1;",
             f"        temperature : {number(temp)};",
             f"        voltage : {number(vdd)};",
             "    }",
             *(f'    voltage_map ("{supply}", {number(vdd if supply in ("VPWR", "VPB") else 0)});'
               for supply in ("VGND", "VNB", "VPB", "VPWR")),
             *(f"    {kind}_threshold_pct_{edge} : {decks.DELAY_PCT};" for kind in ("input", "output")
               for edge in ("rise", "fall")),
             *(f"    slew_{bound}_threshold_pct_{edge} : {value};"
               for bound, value in zip(("lower", "upper"), decks.SLEW_PCT) for edge in ("rise", "fall")),
             "    slew_derate_from_library : 1;",
             f"    default_max_transition : {number(decks.SLEWS[-1])};",
             '    lu_table_template ("delay_5x5") {',
             '        variable_1 : input_net_transition;',
             '        variable_2 : total_output_net_capacitance;',
             f"        index_1({index(decks.SLEWS)});",
             f"        index_2({index(decks.LOADS)});",
             "    }",
             '    power_lut_template ("energy_5x5") {',
             '        variable_1 : input_transition_time;',
             '        variable_2 : total_output_net_capacitance;',
             f"        index_1({index(decks.SLEWS)});",
             f"        index_2({index(decks.LOADS)});",
             "    }"]
    if constrained:
        lines += ['    lu_table_template ("constraint_3x3") {',
                  '        variable_1 : related_pin_transition;',
                  '        variable_2 : constrained_pin_transition;',
                  f"        index_1({index(constraints.SLEWS)});",
                  f"        index_2({index(constraints.SLEWS)});",
                  "    }"]
    return lines


def cell_lines(cell):
    lines = [f'    cell ("{cell.name}") {{', f"        area : {number(cell.area)};"]
    if cell.leakage:
        lines.append(f"        cell_leakage_power : {number(sum(value for _, value in cell.leakage) / len(cell.leakage))};")
        for when, value in cell.leakage:
            lines += ["        leakage_power () {", f'            when : "{when}";', f"            value : {number(value)};",
                      "        }"]
    for supply in cell.supplies:
        lines += [f'        pg_pin ("{supply}") {{', f'            voltage_name : "{supply}";',
                  f'            pg_type : "{PG_TYPES[supply]}";']
        if supply in BIAS and BIAS[supply] in cell.supplies:
            lines.append(f'            related_bias_pin : "{BIAS[supply]}";')
        if supply in ("VPB", "VNB"):
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    for name, pin in sorted(cell.pins.items()):
        lines += [f'        pin ("{name}") {{', f'            direction : "{pin["direction"]}";',
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin["direction"] == "input":
            lines += [f"            capacitance : {number(pin['capacitance'])};",
                      f"            rise_capacitance : {number(pin['rise_capacitance'])};",
                      f"            fall_capacitance : {number(pin['fall_capacitance'])};",
                      f"            max_transition : {number(decks.SLEWS[-1])};"]
            for limit in (limit for limit in cell.constraints if limit["pin"] == name):
                lines += ["            timing () {", f'                related_pin : "{limit["related_pin"]}";',
                          f'                timing_type : "{limit["timing_type"]}";',
                          *table(limit["table"], "constraint_3x3", limit["values"], "                ",
                                 constraints.SLEWS, constraints.SLEWS),
                          "            }"]
        else:
            if "state_function" in pin:
                lines.append(f'            state_function : "{pin["state_function"]}";')
            else:
                lines.append(f'            function : "{pin["function"]}";')
            lines.append(f"            max_capacitance : {number(decks.LOADS[-1])};")
            for arc in (arc for arc in cell.timing if arc["pin"] == name):
                lines += ["            timing () {", f'                related_pin : "{arc["related_pin"]}";',
                          f'                timing_sense : "{arc["sense"]}";']
                for kind in TABLES:
                    lines += table(kind, "delay_5x5", arc[kind], "                ")
                lines.append("            }")
            for arc in (arc for arc in cell.power if arc["pin"] == name):
                lines += ["            internal_power () {", f'                related_pin : "{arc["related_pin"]}";']
                for kind in ("rise_power", "fall_power"):
                    lines += table(kind, "energy_5x5", arc[kind], "                ")
                lines.append("            }")
        lines.append("        }")
    for stored in cell.statetables:
        lines += [f'        pin ("{stored["node"]}") {{', '            direction : "internal";',
                  f'            internal_node : "{stored["node"]}";', '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";', "        }"]
    for stored in cell.statetables:
        rows = ", ".join(f"{levels} : - : {value}" for levels, value in stored["rows"])
        lines += [f'        statetable ("{" ".join(stored["inputs"])}", "{stored["node"]}") {{',
                  f'            table : "{rows}";', "        }"]
    lines.append("    }")
    return lines


def write(corner, cells):
    """The text of one corner's library, cells in name order."""
    lines = header(corner, any(cell.constraints for cell in cells))
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict
    groups: list
    parent: "Group" = dataclasses.field(default=None, repr=False, compare=False)
    source: str = dataclasses.field(default=None, compare=False)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.arguments[:1] == [name]]
        if len(found) != 1:
            raise LibertyError(f"{where(self)}: {len(found)} {kind} groups" + (f" named {name}" if name else "")
                               + ", not one")
        return found[0]


def where(group):
    """The file and the groups that lead to a group, as 'FILE: cell inv_1, pin Y, timing from A, cell_fall'."""
    names = []
    while group.parent is not None:
        if is_table(group):
            names.append(group.kind)
        elif "related_pin" in group.attributes:
            names.append(f"{group.kind} from {group.attributes['related_pin']}")
        elif "when" in group.attributes:
            names.append(f"{group.kind} when {group.attributes['when']}")
        else:
            names.append(" ".join([group.kind, *group.arguments]))
        group = group.parent
    chain = ", ".join(reversed(names))
    if group.source is None:
        return ", ".join(filter(None, [" ".join([group.kind, *group.arguments]), chain]))
    return ": ".join(filter(None, [group.source, chain]))


def lexemes(text):
    found, position = [], 0
    text = text.replace("\\\n", " ")
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty near '{text[position:position + 30]}'")
            break
        position = match.end()
        comment, quoted, mark, word = match.groups()
        if quoted:
            found.append(("text", quoted[1:-1]))
        elif mark:
            found.append(("mark", mark))
        elif word:
            found.append(("text", word))
    return found


def parse(text, source=None):
    """The library group of a Liberty text. Refusals name the source, a file, where one is given."""
    try:
        return syntax(text, source)
    except LibertyError as error:
        if source is None:
            raise
        raise LibertyError(f"{source}: {error}") from None


def syntax(text, source):
    items = lexemes(text)
    position = [0]

    def take(expected=None):
        if position[0] >= len(items):
            raise LibertyError("the Liberty text ends inside a group")
        item = items[position[0]]
        position[0] += 1
        if expected and item != ("mark", expected):
            raise LibertyError(f"'{expected}' expected, found '{item[1]}'")
        return item

    def group(kind, arguments, parent):
        found = Group(kind, arguments, {}, [], parent)
        while True:
            item = take()
            if item == ("mark", "}"):
                return found
            name = item[1]
            mark = take()
            if mark == ("mark", ":"):
                value = take()[1]
                take(";")
                found.attributes[name] = value
            elif mark == ("mark", "("):
                values = []
                while (item := take()) != ("mark", ")"):
                    if item != ("mark", ","):
                        values.append(item[1])
                after = take()
                if after == ("mark", "{"):
                    found.groups.append(group(name, values, found))
                elif after == ("mark", ";"):
                    found.attributes.setdefault(name, []).append(values)
                else:
                    raise LibertyError(f"'{name}(...)' is followed by '{after[1]}'")
            else:
                raise LibertyError(f"'{name}' is followed by '{mark[1]}'")

    kind = take()[1]
    take("(")
    arguments = []
    while (item := take()) != ("mark", ")"):
        if item != ("mark", ","):
            arguments.append(item[1])
    take("{")
    library = group(kind, arguments, None)
    if position[0] < len(items):
        raise LibertyError(f"'{items[position[0]][1]}' follows the {kind} group")
    library.source = source
    return library


# ------------------------------------------------------------------------------
# Tables and figures
# ------------------------------------------------------------------------------

def is_table(group):
    return group.kind in TABLES + POWERS + LIMITS or "values" in group.attributes


def walk(group):
    yield group
    for inner in group.groups:
        yield from walk(inner)


def tables(library):
    return [group for group in walk(library) if is_table(group)]


def finite(group, text, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where(group)}: {what} holds '{text.strip()}', which is no number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where(group)}: {what} holds {text.strip()}, which is no finite number")
    return value


def numbers(group, text, what):
    return [finite(group, part, what) for part in text.split(",")]


def axis(group, name):
    """The figures of an index_1 or index_2 attribute, or None where the group gives none."""
    given = group.attributes.get(name)
    if given is None:
        return None
    if len(given) != 1 or len(given[0]) != 1:
        raise LibertyError(f"{where(group)}: {name} is not one quoted list")
    return numbers(group, given[0][0], name)


def template_of(table):
    library = table
    while library.parent is not None:
        library = library.parent
    name = table.arguments[:1]
    found = [group for group in library.groups if group.kind.endswith("_template") and group.arguments[:1] == name]
    return found[0] if len(found) == 1 else None


def grid(table):
    """The index_1 and index_2 of a table: its own where it gives them, else those of its template."""
    template = template_of(table)
    axes = []
    for name in ("index_1", "index_2"):
        found = axis(table, name)
        if found is None and template is not None:
            found = axis(template, name)
        if found is None and template is None:
            raise LibertyError(f"{where(table)}: gives no {name}, and the library holds no template "
                               f"{' '.join(table.arguments) or 'for it'}")
        if found is None:
            raise LibertyError(f"{where(table)}: gives no {name}, nor does its template {table.arguments[0]}")
        axes.append(found)
    return tuple(axes)


def values(group):
    """The rows of a table group as floats, once each is finite and the rows fill the table's grid."""
    given = group.attributes.get("values")
    if not given:
        raise LibertyError(f"{where(group)}: gives no values")
    if len(given) != 1:
        raise LibertyError(f"{where(group)}: gives its values {len(given)} times")
    first, second = grid(group)
    rows = [numbers(group, row, "values") for row in given[0]]
    if len(rows) != len(first):
        raise LibertyError(f"{where(group)}: has {len(rows)} rows of values for the {len(first)} points of its index_1")
    for number, row in enumerate(rows, 1):
        if len(row) != len(second):
            raise LibertyError(f"{where(group)}: row {number} has {len(row)} values for the {len(second)} points of "
                               "its index_2")
    return rows


def figure(group, name):
    """A number attribute of a group, once it is given and finite."""
    text = group.attributes.get(name)
    if not isinstance(text, str):
        raise LibertyError(f"{where(group)}: gives no {name}")
    return finite(group, text, name)


def read(path):
    """The library group of a Liberty file, once every table and figure in it is readable and finite."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: is no text file") from None
    library = parse(text, str(path))
    for group in walk(library):
        if is_table(group):
            values(group)
        for name in NUMBERS:
            if name in group.attributes:
                figure(group, name)
    return library
