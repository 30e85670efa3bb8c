# ==============================================================================
# margins.py   mismatch margins of a C-element beside its device sizes
# ==============================================================================
#
# Writes signoff/CELL.margins.toml, whose limits the margin rows of
# signoff/shareddiff.toml repeat. The record keeps the W, L and finger count of
# every device that the spread was measured on, and tests/test_margins.py
# fails when cells/CELL.sp no longer has those sizes (finding M1).

import argparse
import sys
import tomllib
from pathlib import Path

import shareddiff
from shareddiff import fold, netlist
from shareddiff.char import decks
from tools import mismatch, provenance, slow_slope

ROOT       = slow_slope.ROOT
RULES      = ROOT / "rules" / "hs333.py"
RECORDS    = ROOT / "signoff"
SCHEMATICS = ROOT / "cells"


class MarginsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def sizes_of(path, rules_path=RULES):
    """Each device of a cell netlist as (name, model, W um, L um, fingers), in the netlist's order."""
    rules = shareddiff.load_rules(rules_path)
    try:
        source = netlist.read(path, rules)
        fingers = fold.fold(source, rules)
    except shareddiff.SynthesisError as error:
        raise MarginsError(str(error)) from None
    counts = {}
    for finger in fingers:
        counts[finger.device] = counts.get(finger.device, 0) + 1
    return [(device.name, device.model, device.width / 1000, device.length / 1000, counts[device.name])
            for device in source.devices]


def differences(record, path, rules_path=RULES):
    """How the netlist's devices differ from those the record was measured on, one line each; empty when equal."""
    stored = {device["name"]: device for device in record["device"]}
    found = {name: (model, width, length, count) for name, model, width, length, count in sizes_of(path, rules_path)}
    lines = [f"{name} is in the record and not in {path}" for name in stored if name not in found]
    lines += [f"{name} is in {path} and not in the record" for name in found if name not in stored]
    for name, (model, width, length, count) in found.items():
        if name not in stored:
            continue
        entry = stored[name]
        now = (model, round(width, 3), round(length, 3), count)
        then = (entry["model"], round(entry["w"], 3), round(entry["l"], 3), entry["fingers"])
        if now != then:
            lines.append(f"{name} is {model} W={now[1]:g} L={now[2]:g} in {now[3]} fingers in {path}, "
                         f"and {then[0]} W={then[1]:g} L={then[2]:g} in {then[3]} fingers in the record")
    return lines


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_of(cell):
    return RECORDS / f"{cell}.margins.toml"


def schematic_of(cell):
    return SCHEMATICS / f"{cell}.sp"


def read_record(path):
    """The record as a dictionary, each part it needs present."""
    try:
        record = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise MarginsError(f"{path}: cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MarginsError(f"{path}: is not a TOML record ({error})") from None
    for key, kind in (("run", str), ("netlist", str), ("device", list), ("margin", list)):
        if not isinstance(record.get(key), kind) or not record[key]:
            raise MarginsError(f"{path}: has no {key}")
    for device in record["device"]:
        if not isinstance(device, dict) or set(device) != {"name", "model", "w", "l", "fingers"}:
            raise MarginsError(f"{path}: a device entry lacks name, model, w, l or fingers")
    for margin in record["margin"]:
        if not isinstance(margin, dict) or not {"input", "corner", "limit"} <= set(margin):
            raise MarginsError(f"{path}: a margin entry lacks input, corner or limit")
    return record


def limit_of(record, pin, corner):
    found = [margin["limit"] for margin in record["margin"] if (margin["input"], margin["corner"]) == (pin, corner)]
    if len(found) != 1:
        raise MarginsError(f"the record holds {len(found)} margins of input {pin.upper()} at {corner}, not one")
    return found[0]


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def record_text(runs, sizes, command, commit, cell="celem2_1"):
    """The record of the runs: their command, the sizes measured and each input's margin at each corner.

    A record of runs with held inputs names them in a held line, which a
    record without them leaves out.
    """
    seconds = sum(run.seconds for run in runs)
    held = sorted({pair for run in runs for pair in run.held})
    if any(tuple(sorted(run.held)) != tuple(held) for run in runs):
        raise MarginsError("the runs hold their inputs at different levels, so one record cannot keep them")
    lines = ["# ==============================================================================",
             f"# {cell}.margins.toml   mismatch margins of {cell} and its sizes",
             "# ==============================================================================",
             "#",
             "# Written by tools/margins.py; the limits of the margin rows of",
             "# signoff/shareddiff.toml repeat those below. Do not edit.",
             "",
             f"run     = {quoted(f'{command} at {commit}, {seconds:.0f} s of ngspice CPU time')}",
             f"netlist = {quoted(str(runs[0].netlist))}"]
    if held:
        lines.append(f"held    = {quoted(' '.join(f'{pin}={level}' for pin, level in held))}")
    lines += [f"seeds   = {quoted(mismatch.named(mismatch.SEEDS))}",
              f"factor  = {mismatch.confidence_factor(mismatch.SAMPLES):.4f}",
              ""]
    for name, model, width, length, count in sizes:
        lines += ["[[device]]", f"name    = {quoted(name)}", f"model   = {quoted(model)}", f"w       = {width:g}",
                  f"l       = {length:g}", f"fingers = {count}", ""]
    for run in runs:
        for pin, verdict in run.verdicts().items():
            if not verdict.holds:
                raise MarginsError(f"{run.netlist} at {run.corner.name}: input {pin.upper()} fails: "
                                   + "; ".join(verdict.reasons))
            lines += ["[[margin]]", f"input      = {quoted(pin)}", f"corner     = {quoted(run.corner.name)}",
                      f"nominal    = {verdict.nominal:.4f}", f"mean       = {verdict.mean:.4f}",
                      f"deviation  = {verdict.deviation:.4f}", f"limit      = {verdict.limit:.4f}",
                      f"worst      = {verdict.worst[1]:.4f}", f"worst_seed = {verdict.worst[0]}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def same_figures(path, text):
    """Whether the record at path holds text apart from its run line; False when it cannot be read."""
    try:
        held = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError):
        return False

    def figures(lines):
        return [line for line in lines.splitlines() if not line.startswith("run ")]
    return figures(held) == figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch margins of a C-element, recorded beside its sizes")
    parser.add_argument("netlist", help="the netlist to sample, as a rule build/extracted/CELL.spice")
    parser.add_argument("--sizes", help="the cell netlist whose sizes the record keeps; cells/CELL.sp when not given")
    parser.add_argument("--inverter", default=str(mismatch.INVERTER))
    parser.add_argument("--workers", type=int, default=mismatch.WORKERS)
    parser.add_argument("--hold", action="append", metavar="PIN=LEVEL",
                        help="level 0 or 1 of an input beyond A and B, such as RN=1")
    parser.add_argument("--record", help="the record to write; signoff/CELL.margins.toml when not given")
    arguments = parser.parse_args(argv)
    try:
        held = slow_slope.levels(arguments.hold)
        cell = slow_slope.subckt(arguments.netlist)[0]
        slow_slope.wrapper(arguments.netlist, held)
        arguments.sizes = arguments.sizes or str(schematic_of(cell))
        arguments.record = arguments.record or str(record_of(cell))
        sizes = sizes_of(arguments.sizes)
        corners = slow_slope.corners()
        runs = [mismatch.measure(corner, arguments.netlist, arguments.workers, inverter=arguments.inverter,
                                 held=held)
                for corner in corners.values()]
        for run in runs:
            print("\n".join(mismatch.table(run)))
            print()
        command = provenance.command_line("tools.margins", argv)
        commit = provenance.commit(["cells", "tools", "benches", "shareddiff"])
        text = record_text(runs, sizes, command, commit, cell) + "\n"
        # A rerun that repeats the record's figures leaves its run line, so
        # that the documents that name the record's run stay true.
        if same_figures(arguments.record, text):
            print(f"{arguments.record} holds these figures already; kept")
            return 0
        Path(arguments.record).write_text(text)
    except (MarginsError, slow_slope.SlowSlopeError, decks.CharError, provenance.ProvenanceError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
