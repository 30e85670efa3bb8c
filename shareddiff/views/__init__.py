# ==============================================================================
# __init__.py   views generated from the Liberty files
# ==============================================================================

import tomllib
from pathlib import Path

from .. import load_rules, netlist, write_together
from ..char import constraints, decks, lef_size, liberty
from ..char.decks import CharError
from . import datasheet, thresholds, verilog

TYPICAL = "tt"


def read(path):
    """A Liberty file whose tables all lie on the characteriser's grids, which the views label and take the middle of."""
    library = liberty.read(path)
    written = tuple([float(liberty.number(value)) for value in axis] for axis in (decks.SLEWS, decks.LOADS))
    raced = tuple([float(liberty.number(value)) for value in constraints.SLEWS] for _ in range(2))
    for table in liberty.tables(library):
        if table.kind in liberty.LIMITS:
            if liberty.grid(table) != raced:
                raise CharError(f"{liberty.where(table)}: lies off the characteriser's grid of {constraints.POINTS} "
                                f"related slews by {constraints.POINTS} constrained slews; make char writes it")
        elif liberty.grid(table) != written:
            raise CharError(f"{liberty.where(table)}: lies off the characteriser's grid of {decks.POINTS} slews by "
                            f"{decks.POINTS} loads; make char writes it")
    return library


def synthesis_report(path, shown, source):
    """The text of a cell's synthesis report with its met1 straps line, which only a cell without devices may lack."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        if not source.devices:
            return ""
        raise CharError(f"{shown}: cannot be read ({error.strerror}); make gds writes it") from None
    except OSError as error:
        raise CharError(f"{shown}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CharError(f"{shown}: is no text file") from None
    if datasheet.straps(text) is None:
        raise CharError(f"{shown}: gives no met1 straps line")
    return text


def generate(config, root=Path("."), threshold_folder=thresholds.FOLDER):
    """Verilog models into build/verilog/ and datasheets into build/doc/, from build/lib/ and the threshold folder.

    Every text is made before the first is written, so a refusal leaves both folders as they were.
    """
    root = Path(root)
    settings = tomllib.loads((root / config).read_text())
    corners = decks.corners(root / settings["include"])
    corners.sort(key=lambda corner: corner.name != TYPICAL)
    if corners[0].name != TYPICAL:
        raise CharError(f"{settings['include']}: no corner named {TYPICAL}")
    libraries = [(corner, read(root / corner.lib)) for corner in corners]
    rules = load_rules(root / "rules" / "hs333.py")
    records = {}
    for name in thresholds.cells(settings):
        found = [cell for cell in libraries[0][1].all("cell") if cell.arguments[:1] == [name]]
        if len(found) != 1:
            raise CharError(f"{corners[0].lib}: holds {len(found)} cells named {name}, which a slow-slope spec row "
                            "names, not one")
        cell = found[0]
        shown = thresholds.path_of(threshold_folder, name)
        inputs = sorted(pin.arguments[0] for pin in cell.all("pin") if pin.attributes.get("direction") == "input")
        records[name] = thresholds.read(root / shown, name, corners, inputs, thresholds.bench_of(settings), shown)
    texts = []
    for cell in libraries[0][1].all("cell"):
        name = cell.arguments[0]
        texts.append((root / "build" / "verilog" / f"{name}.v", verilog.model(cell, corners[0].lib)))
        per_corner = [(corner, library.one("cell", name)) for corner, library in libraries]
        lef = root / "build" / "lef" / f"{name}.lef"
        schematic = root / "cells" / f"{name}.sp"
        report = synthesis_report(root / "build" / "gds" / f"{name}.synth", f"build/gds/{name}.synth",
                                  netlist.read(schematic, rules))
        sources = [*(corner.lib for corner in corners), f"build/lef/{name}.lef", f"build/gds/{name}.synth",
                   f"cells/{name}.sp", config]
        if name in records:
            sources.append(records[name]["source"])
        texts.append((root / "build" / "doc" / f"{name}.rst",
                      datasheet.sheet(name, per_corner, lef_size(lef, name), rules.SITE_WIDTH, schematic.read_text(),
                                      report, settings, sources, records.get(name))))
    for folder in ("build/verilog", "build/doc"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    write_together([(path, text.encode()) for path, text in texts])
    return [path for path, _ in texts]
