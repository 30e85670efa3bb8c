# ==============================================================================
# test_char.py   characteriser parts that need no simulation
# ==============================================================================

import shutil
import subprocess

import pytest

from shareddiff import logic
from shareddiff.char import arcs, decks, liberty, measure
from shareddiff.views import datasheet, verilog

GARBLED_ARCS = {
    "no_brackets.arcs":   (6, "not a vector of the form"),
    "bad_value.arcs":     (6, "'A=X' is not PIN=V"),
    "missing_pin.arcs":   (5, "missing Y"),
    "unknown_pin.arcs":   (5, "unknown B"),
    "static_active.arcs": (5, "the active input and output switch"),
    "empty.arcs":         (None, "holds no arc"),
}


# ------------------------------------------------------------------------------
# Arc vectors
# ------------------------------------------------------------------------------

def test_inverter_arcs_are_read(root):
    found = arcs.read(root / "cells" / "inv_1.arcs", ["A"], ["Y"])
    assert [(arc.input_edge, arc.output_edge) for arc in found] == [("R", "F"), ("F", "R")]


@pytest.mark.parametrize("name", sorted(GARBLED_ARCS))
def test_garbled_arcs_are_refused_with_file_and_line(root, name):
    path = root / "tests" / "cases" / "garbled" / name
    line, words = GARBLED_ARCS[name]
    with pytest.raises(arcs.ArcError) as error:
        arcs.read(path, ["A"], ["Y"])
    assert (f"{path}:{line}:" if line else f"{path}:") in str(error.value)
    assert words in str(error.value)


def test_missing_arc_file_is_refused(root):
    with pytest.raises(arcs.ArcError, match="cannot be read"):
        arcs.read(root / "cells" / "nokit.arcs", ["A"], ["Y"])


def test_side_inputs_given_as_star_take_both_values(tmp_path):
    path = tmp_path / "nand2.arcs"
    path.write_text("A : Y [A=R, B=*, Y=F]\nA : Y [A=F, B=1, Y=R]\n")
    first, second = arcs.read(path, ["A", "B"], ["Y"])
    assert decks.side_states(first, ["A", "B"]) == [(("B", "0"),), (("B", "1"),)]
    assert decks.side_states(second, ["A", "B"]) == [(("B", "1"),)]


# ------------------------------------------------------------------------------
# Grid and corners
# ------------------------------------------------------------------------------

def test_grid_ends_on_its_limits_and_rises():
    assert decks.SLEWS[0] == decks.SLEWS_NS[0] and decks.SLEWS[-1] == decks.SLEWS_NS[1]
    assert decks.LOADS[0] == decks.LOADS_PF[0] and decks.LOADS[-1] == decks.LOADS_PF[1]
    for grid in (decks.SLEWS, decks.LOADS):
        assert len(grid) == decks.POINTS and all(a < b for a, b in zip(grid, grid[1:]))


def test_slowest_point_settles_inside_its_window():
    """The transient of the last slew lasts its ramp and SETTLE_NS more, well past inv_1's slowest output."""
    point = decks.Point("p", None, (), decks.SLEWS[-1], decks.LOADS[-1])
    assert point.stop - point.start == pytest.approx(decks.SLEWS[-1] / decks.RAMP_SHARE + decks.SETTLE_NS)


def test_corners_come_from_the_kit_headers(root):
    found = decks.corners(root / "signoff" / "shareddiff.limits.toml")
    assert [(corner.name, corner.vdd, corner.temp, corner.library) for corner in found] == [
        ("tt", 1.8, 25.0, "shareddiff__tt_025C_1v80"), ("ss", 1.6, 100.0, "shareddiff__ss_100C_1v60")]


@pytest.mark.parametrize("text,words", [
    ('vdd = 1.62', "gives 1.62 V and 100 C, and sky130_fd_sc_hd__ss_100C_1v60.lib gives 1.6 V and 100 C"),
    ('vdd = 1.6\nlib = ["build/lib/shareddiff__ss_nokit_1v60.lib"]', "cannot be read"),
])
def test_corner_that_disagrees_with_the_kit_fails(tmp_path, text, words):
    limits = tmp_path / "limits.toml"
    lib = 'lib = ["build/lib/shareddiff__ss_100C_1v60.lib"]\n' if "lib" not in text else ""
    limits.write_text(f'[[corner]]\nname = "ss"\nprocess = "ss"\ntemp = 100\n{text}\n{lib}')
    with pytest.raises(decks.CharError, match=words.replace("(", r"\(")):
        decks.corners(limits)


def test_model_section_is_written_out_and_a_missing_one_fails(tmp_path, monkeypatch):
    library = tmp_path / decks.MODELS
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include \"tt.spice\"\n.endl\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert decks.models("tt") == [f'.include "{library.parent / "tt.spice"}"']
    with pytest.raises(decks.CharError, match="no section ss"):
        decks.models("ss")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_wins_in_either_order(order):
    fast, slow = (0.010, 0.020, 1.0), (0.012, 0.015, 2.0)
    pair = [fast, slow] if order == 0 else [slow, fast]
    assert measure.slowest(pair) == slow


def test_load_energy_is_taken_off_only_the_rising_output():
    """Finding R10: C V^2 of the load comes off the edge whose supply charges it, and only that one."""
    measured = {"supply_k": -2e-14, "body_k": 0.0}
    rising = measure.energy(measured, "k", 1.8, 0.005, True, 0.0, 1e-9)
    falling = measure.energy(measured, "k", 1.8, 0.005, False, 0.0, 1e-9)
    assert falling == pytest.approx(1.8 * 2e-14)
    assert falling - rising == pytest.approx(0.005e-12 * 1.8 ** 2)


def test_leakage_comes_off_for_the_whole_window():
    measured = {"supply_k": -1e-15, "body_k": 0.0}
    assert measure.energy(measured, "k", 1.8, 0.0, False, 1e-9, 2e-9) == pytest.approx(1.8e-15 - 2e-18)


def log(keys, temp=25.0, states=1, drop=None):
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"]
    for key in keys:
        lines += [f"{kind}_{key}   =  1.0e-11 targ= 1 trig= 0" for kind in ("delay", "slew", "supply", "body", "input")
                  if f"{kind}_{key}" != drop]
    for index in range(states):
        lines += ["-i(vvpwr) = 1.0e-10", "-i(vvpb) = 0.0", "v(y) = 1.8", f"state_{index} done"]
    return "\n".join(lines)


def test_parse_reads_measures_and_states():
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    measured, printed = measure.parse(log(["k"]), corner, ["k"], [()], ["Y"], "cell")
    assert measured["delay_k"] == 1e-11 and printed[0]["v(y)"] == 1.8


@pytest.mark.parametrize("change,words", [({"drop": "slew_k"}, "slew_k is missing"),
                                          ({"temp": 27.0}, "ran at \\[27.0\\] C"),
                                          ({"states": 0}, "static state 0 printed no")])
def test_parse_refuses_a_missing_measure_state_or_temperature(change, words):
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    with pytest.raises(decks.CharError, match=words):
        measure.parse(log(["k"], **change), corner, ["k"], [()], ["Y"], "cell")


# ------------------------------------------------------------------------------
# Liberty, Verilog and datasheet
# ------------------------------------------------------------------------------

def sample_library():
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "shareddiff__tt_025C_1v80", "build/lib/x.lib")
    grid = [[0.01 * (i + 1) + 0.001 * j for j in range(decks.POINTS)] for i in range(decks.POINTS)]
    view = liberty.CellView("inv_1", 3.1968, ["VGND", "VNB", "VPB", "VPWR"], leakage=[("!A", 0.01), ("A", 0.5)])
    view.pins = {"A": {"direction": "input", "capacitance": 0.003, "rise_capacitance": 0.0031, "fall_capacitance": 0.0029},
                 "Y": {"direction": "output", "function": "(!A)"}}
    view.timing = [{"pin": "Y", "related_pin": "A", "sense": "negative_unate", "cell_rise": grid,
                    "rise_transition": grid, "cell_fall": [[value / 2 for value in row] for row in grid],
                    "fall_transition": grid}]
    view.power = [{"pin": "Y", "related_pin": "A", "rise_power": grid, "fall_power": grid}]
    tap = liberty.CellView("tap_1", 1.5984, ["VGND", "VPWR"])
    return corner, liberty.write(corner, [view, tap])


def test_liberty_reads_back_what_it_wrote():
    corner, text = sample_library()
    library = liberty.parse(text)
    cell = library.one("cell", "inv_1")
    timing = cell.one("pin", "Y").one("timing")
    assert liberty.values(timing.one("cell_fall"))[decks.MIDDLE][decks.MIDDLE] == pytest.approx(0.016)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.255)
    assert library.one("cell", "tap_1").all("pin") == []


def test_liberty_is_the_same_text_twice():
    assert sample_library()[1] == sample_library()[1]


@pytest.mark.parametrize("text", ['library ("x") { cell ("a") { area : 1; }', 'library ("x") { area 1 ; }'])
def test_garbled_liberty_is_refused(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_verilog_model_takes_its_delays_from_the_middle_point():
    corner, text = sample_library()
    cell = liberty.parse(text).one("cell", "inv_1")
    model = verilog.model(cell, "build/lib/x.lib")
    assert "(A => Y) = (0.032000, 0.016000);" in model
    assert "       0 : 1;" in model and "       1 : 0;" in model


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_models_compile_with_and_without_power_pins(tmp_path, defines):
    corner, text = sample_library()
    library = liberty.parse(text)
    paths = []
    for cell in library.all("cell"):
        path = tmp_path / f"{cell.arguments[0]}.v"
        path.write_text(verilog.model(cell, "build/lib/x.lib"))
        paths.append(str(path))
    done = subprocess.run([shutil.which("iverilog") or "iverilog", *defines, "-o", str(tmp_path / "out"), *paths],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_datasheet_holds_no_date_or_hash_and_gives_the_middle_point():
    corner, text = sample_library()
    cell = liberty.parse(text).one("cell", "inv_1")
    settings = {"spec": [{"name": "inv_1_delay_tt", "figure": "targets.inv_1_delay_ps", "max": 101, "unit": "ps",
                          "corners": ["tt"], "about": "worst edge"}]}
    sheet = datasheet.sheet("inv_1", [(corner, cell)], (0.96, 3.33), 0.48, "* inv_1.sp   inverter, drive 1\n",
                            "met1 straps 0\n", settings, ["build/lib/x.lib"])
    assert "2 sites of hs333, 3.1968 um2" in sheet and "0 met1 straps" in sheet
    assert "32.0 / 16.0" in sheet
    assert "at most 101 ps" in sheet
    assert "2026" not in sheet and "commit" not in sheet


# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text,values,expected", [("(!A)", {"A": 0}, 1), ("!(A&B | C)", {"A": 1, "B": 1, "C": 0}, 0),
                                                  ("A B + !C", {"A": 0, "B": 1, "C": 0}, 1),
                                                  ("A ^ B", {"A": 1, "B": 1}, 0)])
def test_functions_evaluate(text, values, expected):
    assert logic.evaluate(text, values) == expected


@pytest.mark.parametrize("text", ["(!A", "A $ B", "A &", "Q"])
def test_garbled_function_is_refused(text):
    with pytest.raises(logic.FunctionError):
        logic.evaluate(text, {"A": 0, "B": 1})
