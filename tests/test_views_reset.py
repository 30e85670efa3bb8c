# ==============================================================================
# test_views_reset.py   reset timing in the views of celem2rn_1
# ==============================================================================

import json
import math
import re
import shutil
import subprocess

import pytest

from shareddiff import cli, load_rules, netlist
from shareddiff.char import arcs, decks, liberty
from shareddiff.views import verilog
from views_project import LIMITS, RECORD, build, cell_views, limit_groups, limit_table, project, refusal  # noqa: F401

CELLS   = ("inv_1", "celem2_1", "celem2rn_1", "tap_1")
CORNER  = decks.Corner("tt", "tt", 1.8, 25.0, "shareddiff__tt_025C_1v80", "build/lib/x.lib")
TYPICAL = "build/lib/shareddiff__tt_025C_1v80.lib"
BENCH   = "tests/cases/verilog/celem2rn_1_bench.v"


def reset_cell(limits=LIMITS):
    view = next(view for view in cell_views(("celem2rn_1",)) if view.name == "celem2rn_1")
    view.constraints = limit_groups(limits)
    return liberty.parse(liberty.write(CORNER, [view])).one("cell", "celem2rn_1")


def recrem(model):
    return [line.strip() for line in model.splitlines() if "$recrem" in line]


def limits_at(change):
    """A change of the typical corner's celem2rn_1 limits alone."""
    def apply(views):
        view = next(view for view in views if view.name == "celem2rn_1")
        view.constraints = limit_groups(change(dict(LIMITS)))
    return apply


def generated(project, change=None):
    build(project, CELLS, change)
    assert cli.main(["views"]) == 0
    return ((project / "build" / "verilog" / "celem2rn_1.v").read_text(),
            (project / "build" / "doc" / "celem2rn_1.rst").read_text())


# ------------------------------------------------------------------------------
# Verilog model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("recovery_a,recovery_b", [(0.021, 0.034), (0.034, 0.021)])
def test_recrem_takes_the_typical_middle_point_for_a_and_for_b(project, recovery_a, recovery_b):
    """The ss tables keep the shared limits, so a model that read ss or another point would differ."""
    def typical(limits):
        return limits | {("recovery", "A"): recovery_a, ("recovery", "B"): recovery_b}
    model, _ = generated(project, limits_at(typical))
    assert recrem(model) == [f"$recrem(posedge RN, negedge A &&& race_RN_A, {recovery_a:.6f}, 0.047000, notifier);",
                             f"$recrem(posedge RN, negedge B &&& race_RN_B, {recovery_b:.6f}, 0.052000, notifier);"]
    assert "    wire race_RN_A = (B === 1'b1);" in model and "    wire race_RN_B = (A === 1'b1);" in model


def test_a_liberty_without_constraint_groups_gives_a_model_without_recrem():
    model = verilog.model(reset_cell({}), "build/lib/x.lib")
    assert "$recrem" not in model and "__ICARUS__" not in model and "race_" not in model
    assert "celem2rn_1_Q q_function (Q, A, B, RN);" in model


def test_a_recovery_without_its_removal_gives_a_recovery_check():
    model = verilog.model(reset_cell({("recovery", "A"): 0.021}), "build/lib/x.lib")
    assert "        $recovery(posedge RN, negedge A &&& race_RN_A, 0.021000, notifier);" in model
    assert "$recrem" not in model and "$removal" not in model


def test_reset_clears_the_discipline_of_a_and_b_and_gets_none_of_its_own():
    model = verilog.model(reset_cell(), "build/lib/x.lib")
    assert "always @(A) begin" in model and "always @(B) begin" in model and "reg followed_RN;" not in model
    assert "        followed_A = Q === A || Q === 1'bx || RN === 1'b0;" in model


@pytest.mark.parametrize("value,words", [(math.nan, "nan"), (math.inf, "inf")])
def test_a_constraint_group_with_a_non_finite_value_is_refused(project, capsys, value, words):
    build(project, CELLS, limits_at(lambda limits: limits | {("removal", "B"): value}))
    assert refusal(capsys) == (f"shareddiff: {TYPICAL}: cell celem2rn_1, pin RN, timing from B, rise_constraint: "
                               f"values holds {words}, which is no finite number")
    assert not (project / "build" / "verilog").exists() and not (project / "build" / "doc").exists()


def test_a_constraint_group_off_its_grid_is_refused(project, capsys):
    build(project, CELLS)
    path = project / TYPICAL
    text = path.read_text()
    assert 'index_1("0.01, 0.1225, 1.5");' in text
    path.write_text(text.replace('index_1("0.01, 0.1225, 1.5");', 'index_1("0.01, 0.2, 1.5");'))
    assert refusal(capsys) == (f"shareddiff: {TYPICAL}: cell celem2rn_1, pin RN, timing from A, rise_constraint: lies "
                               "off the characteriser's grid of 3 related slews by 3 constrained slews; make char "
                               "writes it")


@pytest.mark.parametrize("timing_type,words", [
    ("setup_falling", "gives the timing type setup_falling, which the model does not check"),
    ("recovery_later", "gives the timing type recovery_later, which the model does not check")])
def test_a_constraint_of_another_kind_is_refused(timing_type, words):
    view = next(view for view in cell_views(("celem2rn_1",)) if view.name == "celem2rn_1")
    view.constraints[0]["timing_type"] = timing_type
    cell = liberty.parse(liberty.write(CORNER, [view])).one("cell", "celem2rn_1")
    with pytest.raises(decks.CharError, match=re.escape(f"cell celem2rn_1, pin RN, timing from A: {words}")):
        verilog.model(cell, "build/lib/x.lib")


def test_a_constraint_whose_edges_never_race_is_refused():
    """RN and A both rising end alike in either order (design review finding R11)."""
    view = next(view for view in cell_views(("celem2rn_1",)) if view.name == "celem2rn_1")
    view.constraints = [dict(group, timing_type=group["timing_type"].replace("falling", "rising"))
                        for group in view.constraints if group["related_pin"] == "A"]
    cell = liberty.parse(liberty.write(CORNER, [view])).one("cell", "celem2rn_1")
    with pytest.raises(decks.CharError, match="RN and A race from no state of its statetable"):
        verilog.model(cell, "build/lib/x.lib")


def test_a_constraint_against_a_pin_that_is_no_input_is_refused():
    view = next(view for view in cell_views(("celem2rn_1",)) if view.name == "celem2rn_1")
    view.constraints[0]["related_pin"] = "Q"
    cell = liberty.parse(liberty.write(CORNER, [view])).one("cell", "celem2rn_1")
    with pytest.raises(decks.CharError, match="timing from Q: names Q, which is no other input of the cell"):
        verilog.model(cell, "build/lib/x.lib")


def test_a_second_recovery_of_one_pair_is_refused():
    view = next(view for view in cell_views(("celem2rn_1",)) if view.name == "celem2rn_1")
    view.constraints.append(dict(view.constraints[0], values=limit_table(0.03)))
    cell = liberty.parse(liberty.write(CORNER, [view])).one("cell", "celem2rn_1")
    with pytest.raises(decks.CharError, match="is the second recovery of RN against A"):
        verilog.model(cell, "build/lib/x.lib")


# ------------------------------------------------------------------------------
# Model in Icarus Verilog
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("timing", [[], ["-gspecify"]])
def test_the_model_raises_the_notifier_inside_recovery_and_removal_alone(root, tmp_path, timing):
    """The bench runs each race 1 ps inside and 1 ps outside its limit, and a side input low that races nothing."""
    model = tmp_path / "celem2rn_1.v"
    model.write_text(verilog.model(reset_cell(), "build/lib/x.lib"))
    limits = [f"-D{kind.upper()}_{pin}={value}" for (kind, pin), value in LIMITS.items()]
    done = subprocess.run(["iverilog", "-g2012", *timing, *limits, "-o", str(tmp_path / "bench.vvp"), str(model),
                           str(root / BENCH)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert "DONE misses=0" in ran.stdout, ran.stdout
    assert ran.stdout.count("inside its recovery") == 4 and "moved again" not in ran.stdout


# The middle point at tt of a characterisation of the extracted celem2rn_1 in
# build/, with a rising arc of RN and the four constraint vectors added to a
# copy of its arc file.
NEGATIVE = {("recovery", "A"): 0.118, ("removal", "A"): -0.109, ("recovery", "B"): 0.132, ("removal", "B"): -0.120}


@pytest.mark.xfail(strict=True, reason="listed miss: the UDP takes RN's rise at once, so where RN leads A by less than "
                   "minus its removal (109 ps at tt) the model sets Q, while the circuit keeps it low; no notifier is "
                   "raised there, because the lead lies outside the window of $recrem")
def test_the_model_keeps_q_low_where_a_negative_removal_is_met(root, tmp_path):
    model = tmp_path / "celem2rn_1.v"
    model.write_text(verilog.model(reset_cell(NEGATIVE), "build/lib/x.lib"))
    limits = [f"-D{kind.upper()}_{pin}={value}" for (kind, pin), value in NEGATIVE.items()]
    done = subprocess.run(["iverilog", "-g2012", *limits, "-o", str(tmp_path / "bench.vvp"), str(model),
                           str(root / BENCH)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert ran.stdout.count("inside its recovery") == 4
    assert "DONE misses=0" in ran.stdout, ran.stdout


def test_the_bench_misses_a_model_whose_limit_is_past_the_bench(root, tmp_path):
    """A model 2 ps wider in recovery of A flags the met race of the bench."""
    model = tmp_path / "celem2rn_1.v"
    model.write_text(verilog.model(reset_cell(LIMITS | {("recovery", "A"): 0.023}), "build/lib/x.lib"))
    limits = [f"-D{kind.upper()}_{pin}={value}" for (kind, pin), value in LIMITS.items()]
    done = subprocess.run(["iverilog", "-g2012", *limits, "-o", str(tmp_path / "bench.vvp"), str(model),
                           str(root / BENCH)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert "MISMATCH recovery of A met" in ran.stdout and "DONE misses=1" in ran.stdout, ran.stdout


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_the_datasheet_reset_section_lists_each_figure_at_both_corners(project):
    _, sheet = generated(project, limits_at(lambda limits: limits | {("removal", "A"): 0.061}))
    section = re.sub(r"\s+", " ", sheet.split("5. Reset timing")[1].split("6. Leakage")[0])
    rows = ["* - tt - delay rise / fall - RN to Q - 122.0 / 122.0",
            "* - tt - recovery - RN rising before A falling - 21.0", "* - tt - removal - RN rising after A falling - 61.0",
            "* - tt - recovery - RN rising before B falling - 34.0", "* - tt - removal - RN rising after B falling - 52.0",
            "* - ss - delay rise / fall - RN to Q - 122.0 / 122.0",
            "* - ss - recovery - RN rising before A falling - 21.0", "* - ss - removal - RN rising after A falling - 47.0",
            "* - ss - recovery - RN rising before B falling - 34.0", "* - ss - removal - RN rising after B falling - 52.0"]
    assert [section.find(row) for row in rows] == sorted(section.find(row) for row in rows)
    assert -1 not in [section.find(row) for row in rows]
    assert "122.5 ps slew on each pin" in section and "5.477 fF load" in section


def test_a_cell_without_constraints_has_no_reset_section(project):
    build(project, CELLS)
    assert cli.main(["views"]) == 0
    assert "Reset timing" not in (project / "build" / "doc" / "celem2_1.rst").read_text()
    assert "5. Leakage" in (project / "build" / "doc" / "celem2_1.rst").read_text()


# ------------------------------------------------------------------------------
# Thresholds with RN held
# ------------------------------------------------------------------------------

def held_record(project, held):
    """celem2_1's fixture record as celem2rn_1's, with RN held, and a slow-slope row that names celem2rn_1."""
    content = json.loads((project / RECORD).read_text())
    content.update(cell="celem2rn_1", netlist="build/extracted/celem2rn_1.spice", held=held)
    (project / "build" / "thresholds" / "celem2rn_1.json").write_text(json.dumps(content))
    config = project / "signoff" / "shareddiff.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname   = "celem2rn_1_a_tl_below_th"\n'
                      'figure = "slow_slope.a_th_over_tl"\nmin    = 0.001\nunit   = "V"\ncell   = "celem2rn_1"\n')


def test_the_thresholds_of_celem2rn_1_are_those_of_a_and_b_with_rn_held(project):
    held_record(project, {"RN": 1})
    _, sheet = generated(project)
    table = re.sub(r"\s+", " ", sheet.split("Slow-slope thresholds")[1].split("Specification")[0])
    assert "RN is held at 1 throughout." in table
    assert "* - tt - A - 0.861 - 0.742" in table and "* - ss - B - 0.825 - 0.713" in table
    assert "- RN -" not in table


@pytest.mark.parametrize("held,words", [({}, "gives no rn_vth, rn_vtl, rn_th_over_tl, rn_ih_over_th at tt"),
                                        ({"RN": 2}, 'holds {"RN": 2} as its held inputs'),
                                        ({"RN": True}, 'holds {"RN": true} as its held inputs'),
                                        ({"C": 1}, 'holds {"C": 1} as its held inputs'),
                                        ("RN=1", 'holds "RN=1" as its held inputs')])
def test_a_record_that_does_not_hold_rn_or_garbles_it_is_refused(project, capsys, held, words):
    held_record(project, held)
    build(project, CELLS)
    assert refusal(capsys).startswith(f"shareddiff: build/thresholds/celem2rn_1.json: {words}")
    assert not (project / "build" / "doc").exists()


# ------------------------------------------------------------------------------
# Arc file behind the views
# ------------------------------------------------------------------------------

def test_the_arc_file_of_celem2rn_1_gives_rn_both_edges_for_its_capacitance(root):
    source = netlist.read(root / "cells" / "celem2rn_1.sp", load_rules(root / "rules" / "hs333.py"))
    inputs = ("A", "B", "RN")
    found = arcs.read(root / "cells" / "celem2rn_1.arcs", inputs, source.outputs,
                      arcs.Behaviour(inputs, source.functions, source.next_states))
    assert {arc.input_edge for arc in found if arc.active_input == "RN"} == {"R", "F"}


# ------------------------------------------------------------------------------
# Cells without a reset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["inv_1", "celem2_1", "tap_1", "fill_1"])
def test_a_committed_model_without_a_reset_is_what_the_committed_liberty_gives(root, name):
    library = liberty.read(root / "lib" / "shareddiff__tt_025C_1v80.lib")
    model = verilog.model(library.one("cell", name), TYPICAL)
    assert model == (root / "verilog" / f"{name}.v").read_text()
