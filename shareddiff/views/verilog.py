# ==============================================================================
# verilog.py   Verilog models from the typical Liberty
# ==============================================================================

from .. import logic
from ..char import decks, liberty

RAILS = ("VGND", "VNB", "VPB", "VPWR")


def middle(group, kind):
    rows = liberty.values(group.one(kind))
    return rows[decks.MIDDLE][decks.MIDDLE]


def udp(name, output, inputs, function):
    rows = [f"primitive {name} ({output}, {', '.join(inputs)});", f"    output {output};",
            *(f"    input {pin};" for pin in inputs), "    table", f"    // {' '.join(inputs)} : {output}"]
    for assignment, value in logic.truth_table(function, inputs):
        rows.append(f"       {' '.join(str(assignment[pin]) for pin in inputs)} : {value};")
    return rows + ["    endtable", "endprimitive", ""]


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
    for output in outputs:
        lines += udp(f"{name}_{output}", output, inputs, pins[output].attributes["function"])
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
        lines.append(f"    {name}_{output} {output.lower()}_function ({output}, {', '.join(inputs)});")
    arcs = [(output, timing) for output in outputs for timing in pins[output].all("timing")]
    if arcs:
        lines.append("    specify")
        for output, timing in arcs:
            rise, fall = middle(timing, "cell_rise"), middle(timing, "cell_fall")
            lines.append(f"        ({timing.attributes['related_pin']} => {output}) = ({rise:.6f}, {fall:.6f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
