# ==============================================================================
# views_project.py   a project folder for the views tests
# ==============================================================================

import shutil

import pytest

from shareddiff import cli
from shareddiff.char import constraints, decks, liberty

FIXTURE = "tests/cases/thresholds/celem2_1.json"
RECORD  = "build/thresholds/celem2_1.json"
SIZES   = {"inv_1": 0.96, "celem2_1": 3.84, "celem2rn_1": 4.32, "tap_1": 0.48}
PARTS   = ("signoff/shareddiff.toml", "signoff/shareddiff.limits.toml", "rules/hs333.py", "cells/inv_1.sp",
           "cells/celem2_1.sp", "cells/celem2rn_1.sp", "cells/tap_1.sp")

# Recovery and removal of celem2rn_1 in ns at the middle point, each table 0.9 ns elsewhere
LIMITS  = {("recovery", "A"): 0.021, ("removal", "A"): 0.047, ("recovery", "B"): 0.034, ("removal", "B"): 0.052}


def limit_table(value):
    rows = [[0.9] * constraints.POINTS for _ in range(constraints.POINTS)]
    rows[constraints.POINTS // 2][constraints.POINTS // 2] = value
    return rows


def limit_groups(limits=LIMITS):
    """celem2rn_1's constraint groups: RN rising against the falls of A and B."""
    return [{"pin": "RN", "related_pin": related, "timing_type": f"{kind}_falling", "table": "rise_constraint",
             "values": limit_table(value)} for (kind, related), value in limits.items()]


def cell_views(cells):
    """Liberty views of inv_1, celem2_1, celem2rn_1 and tap_1 with small made-up tables."""
    grid = [[0.1 + 0.01 * i + 0.001 * j for j in range(decks.POINTS)] for i in range(decks.POINTS)]
    supplies = ["VGND", "VNB", "VPB", "VPWR"]
    views = []
    if "inv_1" in cells:
        inverter = liberty.CellView("inv_1", 3.1968, supplies, leakage=[("!A", 0.01), ("A", 0.5)])
        inverter.pins = {"A": {"direction": "input", "capacitance": 0.003, "rise_capacitance": 0.0031,
                               "fall_capacitance": 0.0029},
                         "Y": {"direction": "output", "function": "(!A)"}}
        inverter.timing = [{"pin": "Y", "related_pin": "A", "sense": "negative_unate", "cell_rise": grid,
                            "rise_transition": grid, "cell_fall": grid, "fall_transition": grid}]
        inverter.power = [{"pin": "Y", "related_pin": "A", "rise_power": grid, "fall_power": grid}]
        views.append(inverter)
    if "celem2_1" in cells:
        element = liberty.CellView("celem2_1", 12.7872, supplies, leakage=[("!A&!B&!Q", 0.3), ("A&B&Q", 0.02)])
        for pin in ("A", "B"):
            element.pins[pin] = {"direction": "input", "capacitance": 0.0023, "rise_capacitance": 0.0024,
                                 "fall_capacitance": 0.0022}
            element.timing.append({"pin": "Q", "related_pin": pin, "sense": "positive_unate", "cell_rise": grid,
                                   "rise_transition": grid, "cell_fall": grid, "fall_transition": grid})
            element.power.append({"pin": "Q", "related_pin": pin, "rise_power": grid, "fall_power": grid})
        element.pins["Q"] = {"direction": "output", "state_function": liberty.node("Q")}
        element.statetables.append(liberty.statetable("Q", "(A&B) | (Q&(A|B))", ["A", "B"]))
        views.append(element)
    if "celem2rn_1" in cells:
        reset = liberty.CellView("celem2rn_1", 14.3856, supplies, leakage=[("!A&!B&!RN&!Q", 0.4), ("A&B&RN&Q", 0.03)])
        for pin in ("A", "B", "RN"):
            reset.pins[pin] = {"direction": "input", "capacitance": 0.0025, "rise_capacitance": 0.0026,
                               "fall_capacitance": 0.0024}
            reset.timing.append({"pin": "Q", "related_pin": pin, "sense": "positive_unate", "cell_rise": grid,
                                 "rise_transition": grid, "cell_fall": grid, "fall_transition": grid})
            reset.power.append({"pin": "Q", "related_pin": pin, "rise_power": grid, "fall_power": grid})
        reset.pins["Q"] = {"direction": "output", "state_function": liberty.node("Q")}
        reset.statetables.append(liberty.statetable("Q", "RN&((A&B) | (Q&(A|B)))", ["A", "B", "RN"]))
        reset.constraints = limit_groups()
        views.append(reset)
    if "tap_1" in cells:
        views.append(liberty.CellView("tap_1", 1.5984, ["VGND", "VPWR"]))
    return views


def build(folder, cells=("inv_1", "celem2_1", "tap_1"), change=None):
    """Liberty files at both corners, LEF sizes and synthesis reports, as `make char` and `make lef` leave them.

    change(views) edits the views of the typical corner before they are written. tap_1, a cell without
    devices, gets no synthesis report.
    """
    for corner in decks.corners(folder / "signoff" / "shareddiff.limits.toml"):
        views = cell_views(cells)
        if change and corner.name == "tt":
            change(views)
        (folder / corner.lib).parent.mkdir(parents=True, exist_ok=True)
        (folder / corner.lib).write_text(liberty.write(corner, views))
    for part in ("lef", "gds"):
        (folder / "build" / part).mkdir(parents=True, exist_ok=True)
    for name, width in SIZES.items():
        (folder / "build" / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width:.3f} BY 3.330 ;\nEND {name}\n")
    for name in ("inv_1", "celem2_1", "celem2rn_1"):
        (folder / "build" / "gds" / f"{name}.synth").write_text(f"cell        {name}\nmet1 straps 1\n")


@pytest.fixture
def project(root, tmp_path, monkeypatch):
    """A copy of the configuration, cells and rules with built views and the fixture record, at the working folder."""
    for part in PARTS:
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / part, tmp_path / part)
    build(tmp_path)
    (tmp_path / RECORD).parent.mkdir(parents=True)
    shutil.copy(root / FIXTURE, tmp_path / RECORD)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def refusal(capsys, arguments=("views",)):
    assert cli.main(list(arguments)) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]
