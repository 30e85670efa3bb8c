# ==============================================================================
# test_char.py   characteriser parts that need no simulation
# ==============================================================================

import dataclasses
import re
import shutil
import subprocess

import pytest

from shareddiff import load_rules, logic, netlist
from shareddiff.char import arcs, capacitance, decks, final_state, liberty, measure, sides_text, static_states, when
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

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("part", [0, 1, 2])
def test_each_figure_takes_its_worst_side_state_in_either_order(part, order):
    """B is worse than A in one figure only, which alone comes from B.

    With the delay as that figure this is the issue's case, in which the
    side state of the larger delay has the smaller slew and energy.
    """
    a, b = [0.012, 0.030, 2.0], [0.010, 0.015, 1.0]
    b[part] = 2 * a[part]
    figures, sides = measure.worst([(tuple(a), "A"), (tuple(b), "B")][::order])
    expected = a.copy()
    expected[part] = b[part]
    assert figures == tuple(expected)
    assert sides == tuple("B" if index == part else "A" for index in range(3))


def test_side_state_log_names_each_figure_at_each_point():
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    text = sides_text("aoi22_1", corner, {("A1", "Y", "F", 0, 4): ("A2&!B1&B2", "!A2&!B1&B2", "A2&!B1&B2")})
    assert [line.split() for line in text.splitlines()[1:]] == [
        ["pin", "related_pin", "edge", "slew_ns", "load_pf", "delay", "transition", "energy"],
        ["Y", "A1", "fall", "0.01", "0.06", "A2&!B1&B2", "!A2&!B1&B2", "A2&!B1&B2"]]


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_takes_the_largest_rise_and_fall_in_either_order(order):
    charges = {("A", "R"): [0.0021, 0.0034][::order], ("A", "F"): [0.0042, 0.0013][::order]}
    pin = capacitance(charges, "A", "x.arcs")
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0034, 0.0042)
    assert pin["capacitance"] == pytest.approx(0.0038)


def test_pin_capacitance_without_a_falling_arc_is_refused():
    with pytest.raises(decks.CharError, match="x.arcs: A needs a rising and a falling arc for its capacitance"):
        capacitance({("A", "R"): [0.0021]}, "A", "x.arcs")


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


@pytest.mark.parametrize("good,bad", [("delay_k   =  1.0e-11", "delay_k   =  1.2.3e-11"),
                                      ("v(y) = 1.8", "v(y) = 1.8.0")])
def test_parse_refuses_a_garbled_figure(good, bad):
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    with pytest.raises(decks.CharError, match="no number: " + re.escape(bad)):
        measure.parse(log(["k"]).replace(good, bad), corner, ["k"], [()], ["Y"], "cell")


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


def test_deck_and_liberty_header_take_one_set_of_thresholds(root, tmp_path, monkeypatch):
    """Thresholds moved to 40 %, and 10 % to 90 %, move the deck's measures and the header's statement alike."""
    monkeypatch.setattr(decks, "DELAY_PCT", 40)
    monkeypatch.setattr(decks, "SLEW_PCT", (10, 90))
    monkeypatch.setattr(decks, "models", lambda section: [])
    corner = decks.Corner("tt", "tt", 2.0, 25.0, "x__tt", "x.lib")
    found = arcs.read(root / "cells" / "inv_1.arcs", ["A"], ["Y"])
    deck = decks.deck("inv_1", corner, tmp_path / "inv_1.sp", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                      decks.points(found, ["A"], None, [(0, 0)]), [])
    assert set(re.findall(r"val=(\S+)", deck)) == {"0.8", "0.2", "1.8"}
    library = liberty.parse(liberty.write(corner, []))
    assert {name: int(value) for name, value in library.attributes.items() if "threshold_pct" in name} == {
        **{f"{kind}_threshold_pct_{edge}": 40 for kind in ("input", "output") for edge in ("rise", "fall")},
        **{f"slew_lower_threshold_pct_{edge}": 10 for edge in ("rise", "fall")},
        **{f"slew_upper_threshold_pct_{edge}": 90 for edge in ("rise", "fall")}}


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


SPEC = {"spec": [
    {"name": "inv_delay",     "figure": "targets.inv_1_delay_ps",          "max": 101,   "unit": "ps"},
    {"name": "celem_delay",   "figure": "celem2_targets.celem2_1_delay_ps", "max": 175,   "unit": "ps", "stretch": True},
    {"name": "celem_margin",  "figure": "slow_slope.a_th_over_tl",          "min": 0.001, "unit": "V", "cell": "celem2_1"},
    {"name": "tagged_other",  "figure": "targets.inv_1_delay_ps",          "max": 90,    "cell": "celem2_1"},
    {"name": "inv_area",      "figure": "inv_1.area_um2",                  "max": 3.2},
    {"name": "inv_1x_delay",  "figure": "targets.inv_1x_delay_ps",         "max": 80},
]}


def test_spec_rows_follow_the_cell_key_before_the_figure_name():
    assert [row["name"] for row in datasheet.spec_rows(SPEC, "inv_1")] == ["inv_delay", "inv_area"]
    assert [row["name"] for row in datasheet.spec_rows(SPEC, "celem2_1")] == ["celem_delay", "celem_margin",
                                                                             "tagged_other"]
    assert datasheet.spec_rows(SPEC, "tap_1") == []


def test_datasheet_marks_stretch_rows_and_says_they_gate_nothing():
    corner, text = sample_library()
    cell = liberty.parse(text).one("cell", "inv_1")
    binding = datasheet.sheet("inv_1", [(corner, cell)], (0.96, 3.33), 0.48, "* inv_1.sp   inverter, drive 1\n",
                              "", {"spec": SPEC["spec"][:1]}, [])
    assert "The binding rows" in binding and "stretch" not in binding
    stretch = {"spec": [SPEC["spec"][0] | {"stretch": True}]}
    mixed = datasheet.sheet("inv_1", [(corner, cell)], (0.96, 3.33), 0.48, "* inv_1.sp   inverter, drive 1\n",
                            "", stretch, [])
    assert "A stretch row is printed and gates nothing." in mixed and "at most 101 ps, stretch" in mixed
    assert "The binding rows" not in mixed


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


# ------------------------------------------------------------------------------
# State-holding cells
# ------------------------------------------------------------------------------

CELEM = arcs.Behaviour(("A", "B"), {}, {"Q": "(A&B) | (Q&(A|B))"})
NAND = arcs.Behaviour(("A", "B"), {"Y": "!(A&B)"}, {})

GARBLED_VECTORS = [
    ("A : Q [A=R, B=0, Q=R]", CELEM, "cannot switch Q: from A=0, B=0 and Q=0, A rising leaves Q at 0"),
    ("A : Q [A=R, B=1, Q=F]", CELEM, "cannot switch Q: from A=0, B=1 and Q=1, A rising leaves Q at 1"),
    ("A : Q [A=R, B=0, Q=F]", CELEM, "cannot switch Q: with A=0, B=0 Q settles at 0, not at its initial 1"),
    ("A : Q [A=F, B=*, Q=R]", CELEM, "cannot switch Q: from A=1, B=0 and Q=0, A falling leaves Q at 0"),
    ("A : Y [A=R, B=1, Y=R]", NAND, "cannot switch Y: with A=0, B=1 Y settles at 1, not at its initial 0"),
    ("A : Y [A=R, B=0, Y=F]", NAND, "cannot switch Y: from A=0, B=0 and Y=1, A rising leaves Y at 1"),
]


def test_c_element_arcs_give_the_initial_state(root):
    found = arcs.read(root / "cells" / "celem2_1.arcs", ["A", "B"], ["Q"], CELEM)
    assert [(arc.active_input, arc.input_edge, arc.initial) for arc in found] == [
        ("A", "R", {"Q": 0}), ("A", "F", {"Q": 1}), ("B", "R", {"Q": 0}), ("B", "F", {"Q": 1})]


@pytest.mark.parametrize("vector,behaviour,words", GARBLED_VECTORS)
def test_vector_that_cannot_switch_is_refused_with_file_and_line(tmp_path, vector, behaviour, words):
    path = tmp_path / "cell.arcs"
    path.write_text(f"// a vector that cannot switch\n\n{vector}\n")
    output = "Q" if behaviour is CELEM else "Y"
    with pytest.raises(arcs.ArcError) as error:
        arcs.read(path, ["A", "B"], [output], behaviour)
    assert f"{path}:3: the vector {words}" in str(error.value)


def test_initial_state_of_a_state_holding_output_must_be_given(tmp_path):
    path = tmp_path / "cell.arcs"
    path.write_text("A : Q [A=R, B=1, Q=R, Y=*]\nB : Y [A=1, B=R, Q=*, Y=F]\n")
    behaviour = arcs.Behaviour(("A", "B"), {"Y": "!(A&B)"}, {"Q": "(A&B) | (Q&(A|B))"})
    with pytest.raises(arcs.ArcError, match=rf"{path}:2: the initial state of Q must be 0 or 1, not \*"):
        arcs.read(path, ["A", "B"], ["Q", "Y"], behaviour)


def test_an_initial_state_that_no_sequence_reaches_is_refused(tmp_path):
    """Q = 1 holds at A = B = C = 0, but every way there from A = B = C = 1 clears it first."""
    behaviour = arcs.Behaviour(("A", "B", "C"), {}, {"Q": "(A&B&C) | (Q&!A&!B&!C)"})
    path = tmp_path / "cell.arcs"
    path.write_text("C : Q [A=0, B=0, C=R, Q=F]\n")
    with pytest.raises(arcs.ArcError, match=f"{path}:1: the vector cannot switch Q: no input sequence reaches "
                                            "A=0, B=0, C=0 while holding Q=1"):
        arcs.read(path, ["A", "B", "C"], ["Q"], behaviour)


def test_arcs_without_behaviour_are_read_as_before(tmp_path):
    path = tmp_path / "cell.arcs"
    path.write_text("A : Q [A=R, B=0, Q=R]\n")
    assert len(arcs.read(path, ["A", "B"], ["Q"])) == 1


@pytest.mark.parametrize("state,start,expected", [
    (0, {"A": 0, "B": 1}, [{"A": 0, "B": 0}, {"A": 0, "B": 1}]),
    (1, {"A": 0, "B": 1}, [{"A": 1, "B": 1}, {"A": 0, "B": 1}]),
    (1, {"A": 1, "B": 0}, [{"A": 1, "B": 1}, {"A": 1, "B": 0}]),
    (1, {"A": 0, "B": 0}, None),
])
def test_the_initial_state_is_set_by_the_shortest_holding_sequence(state, start, expected):
    assert CELEM.establish({"Q": state}, start) == expected


@pytest.mark.parametrize("inputs", [("A", "B"), ("B", "A")])
def test_the_shortest_sequence_wins_whichever_forcing_assignment_comes_first(inputs):
    """A = 1 forces Q = 1 with B at 0 or 1; only A = B = 1 is one step from the goal A = 0, B = 1."""
    behaviour = arcs.Behaviour(inputs, {}, {"Q": "A | (Q&B)"})
    assert len(behaviour.forcing({"Q": 1})) == 2
    assert behaviour.establish({"Q": 1}, {"A": 0, "B": 1}) == [{"A": 1, "B": 1}, {"A": 0, "B": 1}]
    assert behaviour.establish({"Q": 0}, {"A": 0, "B": 0}) == [{"A": 0, "B": 0}]


def test_only_side_states_that_switch_are_run(tmp_path):
    path = tmp_path / "nand2.arcs"
    path.write_text("A : Y [A=R, B=*, Y=F]\n")
    arc, = arcs.read(path, ["A", "B"], ["Y"], NAND)
    assert arcs.switching(arc, ["A", "B"], NAND) == [(("B", "1"),)]


def test_c_element_points_establish_their_state_first(root):
    found = arcs.read(root / "cells" / "celem2_1.arcs", ["A", "B"], ["Q"], CELEM)
    cases = decks.points(found, ["A", "B"], CELEM, [(decks.MIDDLE, decks.MIDDLE)])
    assert [case.key for case in cases] == ["a0s0_2_2", "a1s0_2_2", "a2s0_2_2", "a3s0_2_2"]
    assert cases[0].stages == ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)))
    assert cases[3].stages == ((("A", 1), ("B", 1)), (("A", 0), ("B", 1))) and cases[3].state == (("Q", 1),)
    assert cases[0].start == pytest.approx(decks.START_NS + decks.ESTABLISH_NS)
    assert cases[0].stop == pytest.approx(cases[0].start + cases[0].ramp + decks.SETTLE_NS)


@pytest.mark.parametrize("order", [0, 1])
def test_shorter_sequences_are_padded_at_their_start(tmp_path, order):
    """B = 0 forces Q = 0, so the B arc starts at once, and its one stage is repeated to the A arc's two."""
    behaviour = arcs.Behaviour(("A", "B"), {}, {"Q": "(A&B) | (Q&B)"})
    vectors = ["B : Q [A=1, B=R, Q=R]", "A : Q [A=R, B=1, Q=R]"][::1 - 2 * order]
    path = tmp_path / "gate.arcs"
    path.write_text("\n".join(vectors) + "\n")
    cases = decks.points(arcs.read(path, ["A", "B"], ["Q"], behaviour), ["A", "B"], behaviour, [(0, 0)])
    stages = {case.arc.active_input: case.stages for case in cases}
    assert stages == {"B": ((("A", 1), ("B", 0)), (("A", 1), ("B", 0))), "A": ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)))}
    assert cases[0].start == cases[1].start


def test_static_states_of_a_c_element_hold_both_values_where_the_inputs_differ():
    found = static_states(["A", "B"], CELEM)
    assert [when(state) for state in found] == ["!A&!B&!Q", "!A&B&!Q", "!A&B&Q", "A&!B&!Q", "A&!B&Q", "A&B&Q"]
    assert static_states(["A"], arcs.Behaviour(("A",), {"Y": "!A"}, {})) == [(("A", 0),), (("A", 1),)]


@pytest.mark.parametrize("order", [1, -1])
def test_every_transient_ends_in_a_static_state_whichever_held_output_comes_first(root, order):
    """The final state's key lists the held outputs in name order, as the static states do, whatever order it is given."""
    inputs = ["A", "B", "C"]
    lines = [("Q", "(A&B) | (Q&(A|B))"), ("P", "(B&C) | (P&(B|C))")][::order]
    behaviour = arcs.Behaviour(tuple(inputs), {}, dict(lines))
    found = arcs.read(root / "tests" / "cases" / "char" / "two_held.arcs", inputs, ["P", "Q"], behaviour)
    cases = decks.points(found, inputs, behaviour, [(0, 0)])
    ends = [final_state(case, inputs) for case in cases]
    assert ends == [(("A", 1), ("B", 1), ("C", 0), ("P", 0), ("Q", 1)), (("A", 0), ("B", 1), ("C", 1), ("P", 1), ("Q", 0))]
    assert all(end in static_states(inputs, behaviour) for end in ends)
    assert final_state(dataclasses.replace(cases[0], state=cases[0].state[::-1]), inputs) == ends[0]


def test_sequential_deck_sets_stages_and_nodesets(root, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "models", lambda section: [f"* models of {section}"])
    found = arcs.read(root / "cells" / "celem2_1.arcs", ["A", "B"], ["Q"], CELEM)
    cases = decks.points(found, ["A", "B"], CELEM, [(0, 0)])
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    text = decks.deck("celem2_1", corner, tmp_path / "celem2_1.sp", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                      ["A", "B"], ["Q"], cases, static_states(["A", "B"], CELEM), ["Q"])
    assert "Va a 0 pwl(0 {a_s0} 0.1n {a_s0} 0.15n {a_low} {start} {a_low} {start+ramp} {a_high})" in text
    assert ".nodeset v(q)={q_state}" in text and "start=1.1n" in text
    assert "td=1.1n" in text and "alterparam b_s0=1.8" in text
    operating = text.split("alterparam load=0\n")[1]
    assert operating.count("op\n") == 6 and "alterparam q_state=1.8" in operating


def test_deck_refuses_transients_of_two_time_lines(root, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "models", lambda section: [])
    found = arcs.read(root / "cells" / "celem2_1.arcs", ["A", "B"], ["Q"], CELEM)
    cases = decks.points(found, ["A", "B"], CELEM, [(0, 0)])
    cases[1] = dataclasses.replace(cases[1], stages=cases[1].stages[1:])
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt", "x.lib")
    with pytest.raises(decks.CharError, match="share their stages' time line"):
        decks.deck("celem2_1", corner, tmp_path / "x.sp", ["A", "B", "Q"], ["A", "B"], ["Q"], cases, [], ["Q"])


# ------------------------------------------------------------------------------
# Liberty of state-holding cells
# ------------------------------------------------------------------------------

def committed_view(group, root):
    """A CellView holding the figures of a cell group read from a committed library.

    A state-holding output takes its statetable from the next-state line of the cell's netlist.
    """
    pins = {pin.arguments[0]: pin for pin in group.all("pin")
            if pin.attributes.get("direction") != "internal"}
    view = liberty.CellView(group.arguments[0], float(group.attributes["area"]),
                            [pin.arguments[0] for pin in group.all("pg_pin")],
                            leakage=[(power.attributes["when"], float(power.attributes["value"]))
                                     for power in group.all("leakage_power")])
    for name, pin in pins.items():
        if pin.attributes["direction"] == "input":
            view.pins[name] = {"direction": "input", **{key: float(pin.attributes[key]) for key in
                                                        ("capacitance", "rise_capacitance", "fall_capacitance")}}
            for timing in pin.all("timing"):
                kind = next(kind for kind in liberty.LIMITS if timing.all(kind))
                view.constraints.append({"pin": name, "related_pin": timing.attributes["related_pin"],
                                         "timing_type": timing.attributes["timing_type"], "table": kind,
                                         "values": liberty.values(timing.one(kind))})
            continue
        if "state_function" in pin.attributes:
            source = netlist.read(root / "cells" / f"{view.name}.sp", load_rules(root / "rules" / "hs333.py"))
            view.pins[name] = {"direction": "output", "state_function": pin.attributes["state_function"]}
            inputs = sorted(other for other, found in pins.items() if found.attributes["direction"] == "input")
            view.statetables.append(liberty.statetable(name, source.next_states[name], inputs))
        else:
            view.pins[name] = {"direction": "output", "function": pin.attributes["function"]}
        for timing in pin.all("timing"):
            view.timing.append({"pin": name, "related_pin": timing.attributes["related_pin"],
                                "sense": timing.attributes["timing_sense"],
                                **{kind: liberty.values(timing.one(kind)) for kind in liberty.TABLES}})
        for power in pin.all("internal_power"):
            view.power.append({"pin": name, "related_pin": power.attributes["related_pin"],
                               **{kind: liberty.values(power.one(kind)) for kind in ("rise_power", "fall_power")}})
    return view


@pytest.mark.parametrize("name", ["shareddiff__tt_025C_1v80", "shareddiff__ss_100C_1v60"])
def test_writer_gives_the_committed_library_again(root, name):
    """Every cell group read back from the committed library, its statetable and constraints too, writes the same text.

    A cell's leakage is the mean of its states, which the written text holds
    only to six digits, so that line may differ in its last digit.
    """
    text = (root / "lib" / f"{name}.lib").read_text()
    library = liberty.read(root / "lib" / f"{name}.lib")
    corner = next(corner for corner in decks.corners(root / "signoff" / "shareddiff.limits.toml")
                  if corner.library == name)
    views = [committed_view(group, root) for group in library.all("cell")]
    written, committed = liberty.write(corner, views).splitlines(), text.splitlines()
    assert len(written) == len(committed)
    for new, old in zip(written, committed):
        if old.strip().startswith("cell_leakage_power :"):
            assert float(new.split(":")[1].rstrip(" ;")) == pytest.approx(float(old.split(":")[1].rstrip(" ;")),
                                                                           rel=1e-5), old
        else:
            assert new == old


def celem_library(function="(A&B) | (Q&(A|B))", inputs=("A", "B")):
    corner = decks.Corner("tt", "tt", 1.8, 25.0, "shareddiff__tt_025C_1v80", "build/lib/x.lib")
    grid = [[0.1 + 0.01 * i + 0.001 * j for j in range(decks.POINTS)] for i in range(decks.POINTS)]
    view = liberty.CellView("celem2_1", 9.5904, ["VGND", "VNB", "VPB", "VPWR"],
                            leakage=[("!A&!B&!Q", 0.3), ("!A&B&Q", 0.57), ("A&B&Q", 0.02)])
    for pin in inputs:
        view.pins[pin] = {"direction": "input", "capacitance": 0.0023, "rise_capacitance": 0.0024,
                          "fall_capacitance": 0.0022}
        view.timing.append({"pin": "Q", "related_pin": pin, "sense": "positive_unate", "cell_rise": grid,
                            "rise_transition": grid, "cell_fall": [[value * 2 for value in row] for row in grid],
                            "fall_transition": grid})
        view.power.append({"pin": "Q", "related_pin": pin, "rise_power": grid, "fall_power": grid})
    view.pins["Q"] = {"direction": "output", "state_function": liberty.node("Q")}
    view.statetables.append(liberty.statetable("Q", function, list(inputs)))
    return corner, liberty.write(corner, [view])


def test_statetable_rows_follow_the_next_state():
    assert liberty.statetable("Q", "(A&B) | (Q&(A|B))", ["A", "B", "C"]) == {
        "inputs": ["A", "B"], "node": "IQ", "rows": [("L L", "L"), ("L H", "N"), ("H L", "N"), ("H H", "H")]}


def test_statetable_of_an_output_that_inverts_itself_is_refused():
    with pytest.raises(logic.FunctionError, match="inverts itself"):
        liberty.statetable("Q", "(A&!Q) | (A&B)", ["A", "B"])


def test_c_element_liberty_reads_back_with_its_statetable():
    cell = liberty.parse(celem_library()[1]).one("cell", "celem2_1")
    assert cell.one("statetable").arguments == ["A B", "IQ"]
    assert cell.one("statetable").attributes["table"] == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"
    assert cell.one("pin", "Q").attributes["state_function"] == "IQ"
    assert "function" not in cell.one("pin", "Q").attributes
    assert cell.one("pin", "IQ").attributes == {"direction": "internal", "internal_node": "IQ",
                                                "related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    assert [group.attributes["when"] for group in cell.all("leakage_power")] == ["!A&!B&!Q", "!A&B&Q", "A&B&Q"]


def test_c_element_liberty_reads_in_opensta_without_a_warning(tmp_path):
    path = tmp_path / "celem.lib"
    path.write_text(celem_library()[1])
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n'
                      "report_lib_cell shareddiff__tt_025C_1v80/celem2_1\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "CELLS 1" in said and "A -> Q" in said and "B -> Q" in said
    assert not re.findall(r"(?im)^\[?(warning|error)", said), said


def test_c_element_liberty_reads_in_yosys(tmp_path):
    path = tmp_path / "celem.lib"
    path.write_text(celem_library()[1])
    done = subprocess.run(["yosys", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "Imported 1 cell types" in done.stdout
    assert not re.findall(r"(?im)^(warning|error)", done.stdout + done.stderr)


def test_garbled_c_element_liberty_fails_in_opensta(tmp_path):
    """The same reading, on a table row cut short, must complain, or the test above proves nothing."""
    path = tmp_path / "celem.lib"
    path.write_text(celem_library()[1].replace("H H : - : H", "H H : -"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    assert re.findall(r"(?im)^\[?(warning|error)", done.stdout + done.stderr)


# ------------------------------------------------------------------------------
# Verilog of state-holding cells
# ------------------------------------------------------------------------------

def test_sequential_udp_holds_its_state_and_resolves_x_where_it_can():
    cell = liberty.parse(celem_library()[1]).one("cell", "celem2_1")
    model = verilog.model(cell, "build/lib/x.lib")
    rows = [line.strip() for line in model.splitlines() if re.fullmatch(r"\s+[01x ]+:.*;", line)]
    assert rows == ["0 0 : ? : 0;", "0 1 : ? : -;", "0 x : 0 : 0;", "1 0 : ? : -;", "1 1 : ? : 1;",
                    "1 x : 1 : 1;", "x 0 : 0 : 0;", "x 1 : 1 : 1;"]
    assert "    reg Q;" in model and "celem2_1_Q q_function (Q, A, B);" in model
    assert "(A => Q) = (0.122000, 0.244000);" in model and "(B => Q) = (0.122000, 0.244000);" in model


def test_statetable_rows_with_a_free_input_stand_for_both_levels():
    """The kit's clock gate writes its table as L L, L H and H -."""
    text = celem_library()[1].replace("L L : - : L, L H : - : N, H L : - : N, H H : - : H",
                                      "L L : - : L, L H : - : N, H - : - : N")
    inputs, rows = verilog.state_rows(liberty.parse(text).one("cell", "celem2_1").one("statetable"))
    assert inputs == ["A", "B"] and rows == {(0, 0): 0, (0, 1): "N", (1, 0): "N", (1, 1): "N"}


def test_discipline_checks_only_inputs_that_set_and_clear():
    """In an asymmetric C-element B only sets Q, so Q never follows its fall, and B gets no check."""
    cell = liberty.parse(celem_library("(A&B) | (Q&A)")[1]).one("cell", "celem2_1")
    model = verilog.model(cell, "build/lib/x.lib")
    assert "always @(A) begin" in model and "always @(B) begin" not in model
    both = verilog.model(liberty.parse(celem_library()[1]).one("cell", "celem2_1"), "build/lib/x.lib")
    assert "always @(A) begin" in both and "always @(B) begin" in both


@pytest.mark.parametrize("change,words", [
    (("H H : - : H", "H H : - : X"), "cannot read the row 'H H : - : X'"),
    (("H H : - : H", "H H : H : H"), "cannot read the row 'H H : H : H'"),
    (("L L : - : L, ", ""), "no row for 0 0"),
    (("L L : - : L", "L L : - : L, L - : - : H"), "two rows give 0 0 different next states"),
    (('state_function : "IQ"', 'state_function : "IQN"'), "the state_function of Q is IQN, which is no statetable node"),
])
def test_garbled_statetable_is_refused(change, words):
    cell = liberty.parse(celem_library()[1].replace(*change)).one("cell", "celem2_1")
    with pytest.raises(decks.CharError, match=re.escape(words)):
        verilog.model(cell, "build/lib/x.lib")


BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg A = 0, B = 0;
    wire Q;
    celem2_1 element (Q, A, B);
    task check(input value, input flips);
        if (Q !== value || element.notifier !== flips)
            $display("MISMATCH at %t: Q=%b notifier=%b", $time, Q, element.notifier);
    endtask
    initial begin
        #1 A = 1; #1 B = 1; #1 check(1, 0);
        A = 0; #1 B = 0; #1 check(0, 0);
        A = 1; #1 A = 0; #1 check(0, 1);
        B = 1; #1 A = 1; #0.01 A = 0; #1 check(1, {flips});
        $display("DONE");
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("timing,flips", [([], 1), (["-gspecify"], 0)])
def test_c_element_model_follows_its_table_and_raises_the_notifier(tmp_path, timing, flips):
    """A legal handshake leaves the notifier, and an input withdrawn before Q follows toggles it.

    A pulse of 10 ps on A while B is high excites Q, which follows after the
    specify delay (0.122 ns here), so with delays the pulse is a withdrawal
    and toggles the notifier once more. Without delays Q has followed at once.
    """
    cell = liberty.parse(celem_library()[1]).one("cell", "celem2_1")
    model = tmp_path / "celem2_1.v"
    model.write_text(verilog.model(cell, "build/lib/x.lib"))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(flips=flips))
    done = subprocess.run(["iverilog", "-g2012", *timing, "-o", str(tmp_path / "bench.vvp"), str(model), str(bench)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert "DONE" in ran.stdout and "MISMATCH" not in ran.stdout, ran.stdout


def test_c_element_model_compiles_with_power_pins(tmp_path):
    cell = liberty.parse(celem_library()[1]).one("cell", "celem2_1")
    model = tmp_path / "celem2_1.v"
    model.write_text(verilog.model(cell, "build/lib/x.lib"))
    done = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(tmp_path / "out"), str(model)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


# ------------------------------------------------------------------------------
# Datasheet of state-holding cells
# ------------------------------------------------------------------------------

def test_c_element_datasheet_gives_symbol_state_table_and_arcs(root):
    corner, text = celem_library()
    cell = liberty.parse(text).one("cell", "celem2_1")
    schematic = (root / "tests" / "cases" / "char" / "celem2_1.sp").read_text()
    sheet = datasheet.sheet("celem2_1", [(corner, cell)], (2.88, 3.33), 0.48, schematic, "met1 straps 1\n", {},
                            ["build/lib/x.lib"])
    assert "   A ---|       |\n        |   C   |--- Q\n   B ---|       |" in sheet
    assert "next state is Q+ = (A&B) | (Q&(A|B))" in sheet
    table = sheet.split("The state table follows")[1].split("2. Pins")[0]
    assert re.sub(r"\s+", " ", table).count("* - 0 - 1 - Q") == 1
    assert re.sub(r"\s+", " ", table).count("* - 1 - 1 - 1") == 1
    pins = sheet.split("2. Pins")[1].split("3. Size")[0]
    assert "IQ" not in pins and "2.30 fF at tt" in pins
    assert "A to Q" in sheet and "B to Q" in sheet and "122.0 / 244.0" in sheet
    assert "6 sites of hs333, 9.5904 um2" in sheet and "1 met1 strap." in sheet
    assert "!A&B&Q" in sheet


def test_symbol_centres_the_shorter_side():
    lines = datasheet.symbol(["A", "B", "CIN"], ["Y"], "cell")
    assert lines[:3] == ["::", "", "          +--------+"]
    assert lines[3:8] == ["     A ---|        |", "          |        |", "     B ---|  cell  |--- Y",
                          "          |        |", "   CIN ---|        |"]
    assert datasheet.symbol(["A"], ["Q", "QN"], "C")[3:6] == ["        |       |--- Q", "   A ---|   C   |",
                                                               "        |       |--- QN"]
