# ==============================================================================
# datasheet.py   one-page datasheet of a cell
# ==============================================================================

import re

from .. import logic
from ..char import constraints, decks, liberty
from . import verilog

# Grid points shown: the fastest corner of the table, the middle and the slowest.
SHOWN = ((0, 0), (decks.MIDDLE, decks.MIDDLE), (decks.POINTS - 1, decks.POINTS - 1))


def rule(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def description(schematic_text, name):
    banner = re.search(rf"^\*\s*{name}\.sp\s+(.+)$", schematic_text, re.M)
    return banner[1].strip() if banner else name


def next_state_text(schematic_text, output):
    found = re.search(rf"^\*\.next_state\s+{output}\s+(.+?)\s*$", schematic_text, re.M)
    return found[1] if found else None


def symbol(inputs, outputs, label):
    """A box with the inputs on its left, the outputs on its right and the label inside, as a literal block."""
    height = 2 * max(len(inputs), len(outputs), 1) - 1
    inner = max(len(label) + 4, 7)
    left = max((len(pin) for pin in inputs), default=0)
    edge = " " * (left + 7) + "+" + "-" * inner + "+"
    lines = ["::", "", edge]
    for row in range(height):
        side = []
        for pins in (inputs, outputs):
            at = row - (height - (2 * len(pins) - 1)) // 2
            side.append(pins[at // 2] if at >= 0 and at % 2 == 0 and at // 2 < len(pins) else None)
        start = f"   {side[0]:>{left}} ---|" if side[0] else " " * (left + 7) + "|"
        middle = label.center(inner) if row == height // 2 else " " * inner
        end = f"|--- {side[1]}" if side[1] else "|"
        lines.append(f"{start}{middle}{end}")
    return lines + [edge, ""]


def straps(report_text):
    found = re.search(r"^met1 straps[ \t]+(\d+)[ \t]*$", report_text, re.M)
    return int(found[1]) if found else None


def spec_rows(settings, name):
    """The [[spec]] rows whose cell key names the cell, and those without one whose figure names it."""
    rows = []
    for row in settings.get("spec", []):
        figure = str(row.get("figure", ""))
        if "cell" in row:
            if row["cell"] == name:
                rows.append(row)
        elif figure.startswith(f"{name}.") or figure.partition(".")[2].startswith(f"{name}_"):
            rows.append(row)
    return rows


def limit(row):
    text = f"{'at most' if 'max' in row else 'at least'} {row.get('max', row.get('min'))} {row.get('unit', '')}"
    return text.strip() + (", stretch" if row.get("stretch") else "")


def threshold_lines(number, record, corners, outputs):
    """The slow-slope section from a record of views.thresholds.read."""
    inputs = record["inputs"]
    held = "".join(f"{pin} is held at {level} throughout. " for pin, level in record["held"].items())
    lines = rule(f"{number}. Slow-slope thresholds", "-")
    lines += [f"The thresholds come from {record['bench']} on {record['netlist']}, with {record['ramp_us']:g} us "
              f"ramps, run by {record['generator']} at each corner under `make views`. {held}"
              f"{' and '.join(outputs)} drives inv_1 of {record['inverter']}, whose unity-gain points give V_IL "
              "and V_IH. V_TH is the level of a rising input at which the output crosses VDD/2, and V_TL that of "
              "a falling input. The last two columns are the margins that architecture section 9 binds, "
              "V_TL < V_TH and V_TH < V_IH. All figures are in volts.", ""]
    rows = []
    for corner, _ in corners:
        found = record["figures"][corner.name]
        for pin in inputs:
            key = pin.lower()
            rows.append([corner.name, pin, *(f"{found[name]:.3f}" for name in (
                f"{key}_vth", f"{key}_vtl", "inv_1_vil", "inv_1_vih", f"{key}_th_over_tl", f"{key}_ih_over_th"))])
    return lines + list_table(["corner", "input", "V_TH", "V_TL", "V_IL", "V_IH", "V_TH - V_TL", "V_IH - V_TH"],
                              rows)


def reset_lines(number, corners, resets, outputs):
    """The reset section: each reset's delay to the outputs and its recovery and removal at the middle point."""
    slew = constraints.SLEWS[constraints.POINTS // 2]
    lines = rule(f"{number}. Reset timing", "-")
    lines += [f"The table gives the timing of {' and '.join(resets)} at the middle point of each corner. The delay "
              f"to {' and '.join(outputs)} is taken at {decks.SLEWS[decks.MIDDLE] * 1000:g} ps input slew and "
              f"{decks.LOADS[decks.MIDDLE] * 1000:g} fF load. Recovery is the least time by which the reset's edge "
              "must lead the related pin's edge, and removal the least time by which it must trail it, for the "
              f"output to end as that order gives it, both at {slew * 1000:g} ps slew on each pin. A negative "
              "figure allows the other order by that much. Times are in ps.", ""]
    rows = []
    for corner, corner_cell in corners:
        for pin in resets:
            for output in outputs:
                for timing in corner_cell.one("pin", output).all("timing"):
                    if timing.attributes["related_pin"] == pin:
                        rise, fall = (verilog.middle(timing, kind) * 1000 for kind in ("cell_rise", "cell_fall"))
                        rows.append([corner.name, "delay rise / fall", f"{pin} to {output}", f"{rise:.1f} / {fall:.1f}"])
            for key, limit in sorted(verilog.limits(corner_cell).items()):
                if key[0] != pin:
                    continue
                _, edge, related, related_edge = key
                for kind in ("recovery", "removal"):
                    if kind in limit:
                        order = "before" if kind == "recovery" else "after"
                        pins = f"{pin} {verilog.EDGES[edge]} {order} {related} {verilog.EDGES[related_edge]}"
                        rows.append([corner.name, kind, pins, f"{limit[kind] * 1000:.1f}"])
    return lines + list_table(["corner", "figure", "pins", "time, ps"], rows)


def sheet(name, corners, size, site, schematic_text, report_text, settings, sources, thresholds=None):
    """The text of one cell's datasheet. corners: [(Corner, cell group)] with the typical corner first."""
    width, height = size
    cell = corners[0][1]
    pins = {group.arguments[0]: group for group in cell.all("pin")}
    inputs = sorted(pin for pin, group in pins.items() if group.attributes.get("direction") == "input")
    outputs = sorted(pin for pin, group in pins.items() if group.attributes.get("direction") == "output")
    supplies = sorted(group.arguments[0] for group in cell.all("pg_pin"))
    lines = [f".. {'=' * 78}", f".. {name}.rst   datasheet of {name}", f".. {'=' * 78}",
             ".. Written by `make views` (shareddiff/views/datasheet.py) from",
             *(f".. {source}" for source in sources), ""]
    lines += rule(name, "=")
    lines.append(f"This sheet describes {name}, {description(schematic_text, name)}, a cell of the shareddiff "
                 "library on the hs333 row.")
    lines.append("")

    # Symbol and function
    lines += rule("1. Function", "-")
    tables = {group.arguments[1]: verilog.state_rows(group) for group in cell.all("statetable")}
    held = {output: pins[output].attributes["state_function"] for output in outputs
            if "state_function" in pins[output].attributes}
    functions = {output: pins[output].attributes["function"] for output in outputs if output not in held}
    if outputs:
        element = held and all(verilog.moves(tables[node][1], tables[node][0], pin)
                               for node in held.values() for pin in tables[node][0])
        lines += ["The symbol of the cell follows.", "", *symbol(inputs, outputs, "C" if element else name)]
    if functions:
        lines += [f"The Liberty function is {', '.join(f'{output} = {text}' for output, text in functions.items())}. "
                  "The truth table follows.", ""]
        rows = []
        for assignment, _ in logic.truth_table(next(iter(functions.values())), inputs):
            rows.append([*(str(assignment[pin]) for pin in inputs),
                         *(str(logic.evaluate(functions[output], assignment)) for output in functions)])
        lines += list_table([*inputs, *functions], rows)
    for output, node in held.items():
        table_inputs, rows = tables[node]
        given = next_state_text(schematic_text, output)
        lines += [f"{output} holds its state in the node {node} of the Liberty statetable"
                  + (f", and its next state is {output}+ = {given}" if given else "")
                  + f". The state table follows, in which {output} stands for the state held.", ""]
        lines += list_table([*table_inputs, f"{output}+"],
                            [[*(str(bit) for bit in bits), output if value == logic.HOLD else str(value)]
                             for bits, value in rows.items()])
    if not outputs:
        lines += [f"{name} has no logic. It holds only {', '.join(supplies)}.", ""]

    # Pins
    lines += rule("2. Pins", "-")
    lines += ["The pins of the cell follow, with each input's capacitance at both corners.", ""]
    rows = []
    for pin in sorted(pin for pin in pins if pins[pin].attributes.get("direction") != "internal"):
        group = pins[pin]
        capacitance = ""
        if group.attributes.get("direction") == "input":
            capacitance = ", ".join(
                f"{liberty.figure(corner_cell.one('pin', pin), 'capacitance') * 1000:.2f} fF at {corner.name}"
                for corner, corner_cell in corners)
        rows.append([pin, group.attributes.get("direction", ""), capacitance])
    rows += [[supply, "supply", ""] for supply in supplies]
    lines += list_table(["pin", "direction", "capacitance"], rows, [15, 15, 70])

    # Size
    lines += rule("3. Size", "-")
    sites = round(width / site)
    strap_count = straps(report_text)
    lines += [f"The cell is {width:.2f} um wide and {height:.2f} um tall, {sites} site{'s' * (sites != 1)} of hs333, "
              f"{width * height:.4f} um2. Its layout has {strap_count} met1 strap{'s' * (strap_count != 1)}."
              if strap_count is not None else
              f"The cell is {width:.2f} um wide and {height:.2f} um tall, {sites} site{'s' * (sites != 1)} of hs333, "
              f"{width * height:.4f} um2.", ""]

    # Delay, transition and energy
    number = 3
    if outputs:
        number += 1
        lines += rule(f"{number}. Delay and energy", "-")
        lines += ["The table gives each arc at three points of the Liberty grid at both corners: the fastest "
                  "input slew with the least load, the middle point and the slowest slew with the largest load. "
                  f"Slews are {decks.SLEW_PCT[0]} % to {decks.SLEW_PCT[1]} %, delays are taken at {decks.DELAY_PCT} %, "
                  "and energy is the internal energy of the output transition.", ""]
        rows = []
        for corner, corner_cell in corners:
            for output in outputs:
                for timing in corner_cell.one("pin", output).all("timing"):
                    related = timing.attributes["related_pin"]
                    power = next(group for group in corner_cell.one("pin", output).all("internal_power")
                                 if group.attributes["related_pin"] == related)
                    tables = {kind: liberty.values(timing.one(kind)) for kind in liberty.TABLES}
                    tables |= {kind: liberty.values(power.one(kind)) for kind in liberty.POWERS}
                    for i, j in SHOWN:
                        rows.append([corner.name, f"{related} to {output}",
                                     f"{decks.SLEWS[i] * 1000:g} ps, {decks.LOADS[j] * 1000:g} fF",
                                     f"{tables['cell_rise'][i][j] * 1000:.1f} / {tables['cell_fall'][i][j] * 1000:.1f}",
                                     f"{tables['rise_transition'][i][j] * 1000:.1f} / "
                                     f"{tables['fall_transition'][i][j] * 1000:.1f}",
                                     f"{tables['rise_power'][i][j] * 1000:.2f} / {tables['fall_power'][i][j] * 1000:.2f}"])
        lines += list_table(["corner", "arc", "slew, load", "delay rise / fall, ps", "transition rise / fall, ps",
                             "energy rise / fall, fJ"], rows)

    # Reset timing
    limits = verilog.limits(cell)
    resets = sorted({key[0] for key in limits})
    if resets:
        number += 1
        lines += reset_lines(number, corners, resets, outputs)

    # Leakage
    number += 1
    lines += rule(f"{number}. Leakage", "-")
    leakage = [(corner, group) for corner, corner_cell in corners for group in corner_cell.all("leakage_power")]
    if leakage:
        lines += ["Leakage is the power drawn from VPWR and VPB in each static state.", ""]
        lines += list_table(["corner", "state", "leakage, nW"],
                            [[corner.name, group.attributes["when"], f"{liberty.figure(group, 'value'):.4g}"]
                             for corner, group in leakage])
    else:
        lines += ["The cell holds no device and draws no leakage of its own.", ""]

    # Slow-slope thresholds
    if thresholds is not None:
        number += 1
        lines += threshold_lines(number, thresholds, corners, outputs)

    # Specification
    rows = spec_rows(settings, name)
    number += 1
    lines += rule(f"{number}. Specification", "-")
    if rows and any(row.get("stretch") for row in rows):
        lines += ["The rows of signoff/shareddiff.toml that name the cell follow. The signoff run measures them on "
                  "the extracted layout. A stretch row is printed and gates nothing.", ""]
    elif rows:
        lines += ["The binding rows of signoff/shareddiff.toml that name the cell follow. The signoff run "
                  "measures them on the extracted layout.", ""]
    if rows:
        lines += list_table(["row", "limit", "corners", "about"],
                            [[row["name"], limit(row), ", ".join(row.get("corners", ["all"])), row.get("about", "")]
                             for row in rows])
    else:
        lines += ["No specification row of signoff/shareddiff.toml names the cell.", ""]
    return "\n".join(lines).rstrip() + "\n"
