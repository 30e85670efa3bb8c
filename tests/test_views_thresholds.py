# ==============================================================================
# test_views_thresholds.py   slow-slope section of the datasheets
# ==============================================================================

import json
import math
import re
import tomllib

import pytest

from shareddiff import cli
from shareddiff.views import thresholds
from views_project import RECORD, build, project, refusal  # noqa: F401


# ------------------------------------------------------------------------------
# Project
# ------------------------------------------------------------------------------

def edit(project, change):
    path = project / RECORD
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def configure(project, old, new):
    path = project / "signoff" / "shareddiff.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def section(sheet, title, after):
    return re.sub(r"\s+", " ", sheet.split(title)[1].split(after)[0])


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def test_the_configuration_asks_thresholds_of_celem2_1_alone(root):
    settings = tomllib.loads((root / "signoff" / "shareddiff.toml").read_text())
    assert thresholds.cells(settings) == ["celem2_1"]
    assert thresholds.bench_of(settings) == "benches/slow_slope.sp"


def test_the_datasheet_gives_each_corner_and_input_from_the_record(project):
    assert cli.main(["views"]) == 0
    sheet = (project / "build" / "doc" / "celem2_1.rst").read_text()
    table = section(sheet, "6. Slow-slope thresholds", "7. Specification")
    rows = ["* - tt - A - 0.861 - 0.742 - 0.655 - 0.921 - 0.119 - 0.060",
            "* - tt - B - 0.873 - 0.751 - 0.655 - 0.921 - 0.122 - 0.048",
            "* - ss - A - 0.812 - 0.701 - 0.664 - 0.878 - 0.111 - 0.066",
            "* - ss - B - 0.825 - 0.713 - 0.664 - 0.878 - 0.112 - 0.053"]
    assert [table.find(row) for row in rows] == sorted(table.find(row) for row in rows)
    assert -1 not in [table.find(row) for row in rows]
    assert "V_TH - V_TL - V_IH - V_TH" in table
    for words in ("benches/slow_slope.sp on build/extracted/celem2_1.spice", "50 us ramps",
                  "run by a hand-written test fixture", "`make views`", "inv_1 of build/extracted/inv_1.spice",
                  "architecture section 9"):
        assert words in table
    banner = sheet.split("\n\n")[0]
    assert banner.endswith(".. signoff/shareddiff.toml\n.. build/thresholds/celem2_1.json")
    assert "commit" not in sheet


def test_a_cell_without_slow_slope_rows_gets_no_section(project):
    assert cli.main(["views"]) == 0
    sheet = (project / "build" / "doc" / "inv_1.rst").read_text()
    assert "Slow-slope" not in sheet and "thresholds" not in sheet
    assert "5. Leakage" in sheet and "6. Specification" in sheet


def test_the_specification_lists_the_slow_slope_rows_of_the_cell(project):
    assert cli.main(["views"]) == 0
    specification = section((project / "build" / "doc" / "celem2_1.rst").read_text(), "7. Specification", "\0")
    for name in ("celem2_1_a_tl_below_th", "celem2_1_b_th_below_ih", "celem2_1_delay_ss"):
        assert f"* - {name} - at least 0.001 V - all" in specification or f"* - {name} - at most" in specification
    assert "* - celem2_1_b_il_below_tl - at least 0.001 V, stretch - all" in specification
    inverter = section((project / "build" / "doc" / "inv_1.rst").read_text(), "6. Specification", "\0")
    assert "inv_1_delay_tt" in inverter and "celem2_1" not in inverter


def test_the_folder_option_names_the_record(project):
    (project / "other").mkdir()
    (project / RECORD).rename(project / "other" / "celem2_1.json")
    assert cli.main(["views", "--thresholds", "other"]) == 0
    assert "\n.. other/celem2_1.json\n" in (project / "build" / "doc" / "celem2_1.rst").read_text()


def test_a_margin_within_half_a_millivolt_of_its_thresholds_is_taken(project):
    edit(project, lambda content: content["corners"]["ss"]["figures"].update(b_ih_over_th=0.0534))
    assert cli.main(["views"]) == 0
    sheet = (project / "build" / "doc" / "celem2_1.rst").read_text()
    assert "* - ss - B - 0.825 - 0.713 - 0.664 - 0.878 - 0.112 - 0.053" in re.sub(r"\s+", " ", sheet)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def remove(content, *keys):
    for key in keys[:-1]:
        content = content[key]
    del content[keys[-1]]


def put(content, value, *keys):
    for key in keys[:-1]:
        content = content[key]
    content[keys[-1]] = value


BROKEN = {
    "no ss corner":        (lambda c: remove(c, "corners", "ss"), "holds no run at ss"),
    "no figure":           (lambda c: remove(c, "corners", "tt", "figures", "b_vtl"), "gives no b_vtl at tt"),
    "text figure":         (lambda c: put(c, "0.8", "corners", "ss", "figures", "a_vth"), "gives a_vth at ss as no number"),
    "nan figure":          (lambda c: put(c, math.nan, "corners", "tt", "figures", "inv_1_vih"), "inv_1_vih at tt as no"),
    "true figure":         (lambda c: put(c, True, "corners", "tt", "figures", "a_vtl"), "gives a_vtl at tt as no"),
    "no figures":          (lambda c: remove(c, "corners", "tt", "figures"), "holds no run at tt"),
    "no corners":          (lambda c: remove(c, "corners"), "holds no corners"),
    "no netlist":          (lambda c: remove(c, "netlist"), "names no netlist"),
    "no ramp":             (lambda c: remove(c, "ramp_us"), "gives no ramp time"),
    "other cell":          (lambda c: put(c, "celem2_conventional", "cell"), "figures of celem2_conventional, not"),
    "other bench":         (lambda c: put(c, "benches/targets.sp", "bench"), "was made on benches/targets.sp"),
    "other voltage":       (lambda c: put(c, 1.62, "corners", "ss", "vdd"), "ran ss at vdd 1.62, not 1.6"),
    "other temperature":   (lambda c: put(c, 27, "corners", "tt", "temperature"), "ran tt at temperature 27, not 25"),
    "margin past the gap": (lambda c: put(c, 0.0536, "corners", "ss", "figures", "b_ih_over_th"),
                            "gives b_ih_over_th at ss as 0.0536 V, but its thresholds make 0.0530 V"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_a_broken_record_fails_the_views_with_its_name(project, capsys, case):
    change, words = BROKEN[case]
    edit(project, change)
    line = refusal(capsys)
    assert line.startswith(f"shareddiff: {RECORD}: ") and words in line
    assert not (project / "build" / "doc").exists()


@pytest.mark.parametrize("text,words", [("", "is no JSON"), ('{"corners": {"tt": ', "is no JSON"),
                                        ("[]", "holds no object"), ("\udcff", "is no JSON")])
def test_a_garbled_record_fails_the_views_with_its_name(project, capsys, text, words):
    (project / RECORD).write_bytes(text.encode(errors="surrogateescape"))
    line = refusal(capsys)
    assert line.startswith(f"shareddiff: {RECORD}: {words}")


def test_a_missing_record_fails_the_views_with_its_name(project, capsys):
    (project / RECORD).unlink()
    assert refusal(capsys).startswith(f"shareddiff: {RECORD}: cannot be read")


def test_a_slow_slope_row_without_a_cell_fails_the_views(project, capsys):
    configure(project, 'cell    = "celem2_1"\n', "")
    assert "celem2_1_a_tl_below_th: takes the figure slow_slope.a_th_over_tl and names no cell" in refusal(capsys)


def test_a_configuration_without_the_slow_slope_bench_fails_the_views(project, capsys):
    configure(project, 'name = "slow_slope"\ndeck = "benches/slow_slope.sp"\n', 'name = "other"\ndeck = "x.sp"\n')
    assert "0 [[bench]] entries named slow_slope" in refusal(capsys)


def test_a_library_without_the_cell_of_a_slow_slope_row_fails_the_views(project, capsys):
    build(project, cells=("inv_1",))
    assert "holds 0 cells named celem2_1" in refusal(capsys)
