# ==============================================================================
# __init__.py   views generated from the Liberty files
# ==============================================================================

import tomllib
from pathlib import Path

from .. import load_rules
from ..char import decks, lef_size, liberty
from ..char.decks import CharError
from . import datasheet, thresholds, verilog

TYPICAL = "tt"


def read(path):
    try:
        return liberty.parse(Path(path).read_text())
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    except liberty.LibertyError as error:
        raise CharError(f"{path}: {error}") from None


def generate(config, root=Path("."), threshold_folder=thresholds.FOLDER):
    """Verilog models into build/verilog/ and datasheets into build/doc/, from build/lib/ and the threshold folder."""
    root = Path(root)
    settings = tomllib.loads((root / config).read_text())
    corners = decks.corners(root / settings["include"])
    corners.sort(key=lambda corner: corner.name != TYPICAL)
    if corners[0].name != TYPICAL:
        raise CharError(f"{settings['include']}: no corner named {TYPICAL}")
    libraries = [(corner, read(root / corner.lib)) for corner in corners]
    site = load_rules(root / "rules" / "hs333.py").SITE_WIDTH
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
    written = []
    for folder in ("build/verilog", "build/doc"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for cell in libraries[0][1].all("cell"):
        name = cell.arguments[0]
        model = root / "build" / "verilog" / f"{name}.v"
        model.write_text(verilog.model(cell, corners[0].lib))
        per_corner = [(corner, library.one("cell", name)) for corner, library in libraries]
        lef = root / "build" / "lef" / f"{name}.lef"
        report = root / "build" / "gds" / f"{name}.synth"
        schematic = root / "cells" / f"{name}.sp"
        sources = [*(corner.lib for corner in corners), f"build/lef/{name}.lef", f"build/gds/{name}.synth",
                   f"cells/{name}.sp", config]
        if name in records:
            sources.append(records[name]["source"])
        text = datasheet.sheet(name, per_corner, lef_size(lef, name), site, schematic.read_text(),
                               report.read_text() if report.exists() else "", settings, sources, records.get(name))
        sheet = root / "build" / "doc" / f"{name}.rst"
        sheet.write_text(text)
        written += [model, sheet]
    return written
