# ==============================================================================
# test_views.py   Liberty read-back and synthesis reports of the views
# ==============================================================================

import math

import pytest

from shareddiff import cli
from shareddiff.char import decks, liberty
from views_project import build, cell_views, project, refusal  # noqa: F401

CORNER  = decks.Corner("tt", "tt", 1.8, 25.0, "shareddiff__tt_025C_1v80", "build/lib/x.lib")
TYPICAL = "build/lib/shareddiff__tt_025C_1v80.lib"
FALL    = "cell inv_1, pin Y, timing from A, cell_fall"


def cell_fall(change):
    """A change of inv_1's cell_fall table alone, which shares its rows with the other tables."""
    def apply(views):
        timing = views[0].timing[0]
        timing["cell_fall"] = change([list(row) for row in timing["cell_fall"]])
    return apply


def middle(value):
    def change(rows):
        rows[decks.MIDDLE][decks.MIDDLE] = value
        return rows
    return change


def capacitance(value):
    def apply(views):
        views[0].pins["A"]["capacitance"] = value
    return apply


def written(folder, change):
    views = cell_views(("inv_1", "tap_1"))
    change(views)
    path = folder / "x.lib"
    path.write_text(liberty.write(CORNER, views))
    return path


def nothing_written(project):
    return not (project / "build" / "verilog").exists() and not (project / "build" / "doc").exists()


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

GARBLED = {
    "nan":             (cell_fall(middle(math.nan)), f"{FALL}: values holds nan, which is no finite number"),
    "inf":             (cell_fall(middle(math.inf)), f"{FALL}: values holds inf, which is no finite number"),
    "empty table":     (cell_fall(lambda rows: []), f"{FALL}: has 0 rows of values for the 5 points of its index_1"),
    "one row short":   (cell_fall(lambda rows: rows[:-1]),
                        f"{FALL}: has 4 rows of values for the 5 points of its index_1"),
    "one value short": (cell_fall(lambda rows: rows[:2] + [rows[2][:-1]] + rows[3:]),
                        f"{FALL}: row 3 has 4 values for the 5 points of its index_2"),
    "nan capacitance": (capacitance(math.nan),
                        "cell inv_1, pin A: capacitance holds nan, which is no finite number"),
}


def test_the_reader_takes_the_written_library(tmp_path):
    library = liberty.read(written(tmp_path, lambda views: None))
    timing = library.one("cell", "inv_1").one("pin", "Y").one("timing")
    assert liberty.values(timing.one("cell_fall"))[decks.MIDDLE][decks.MIDDLE] == pytest.approx(0.122)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_the_reader_refuses_a_table_or_figure_that_is_not_finite_or_off_its_grid(tmp_path, case):
    change, words = GARBLED[case]
    path = written(tmp_path, change)
    with pytest.raises(liberty.LibertyError) as refused:
        liberty.read(path)
    assert str(refused.value) == f"{path}: {words}"


def test_a_table_without_a_grid_is_refused_with_its_groups():
    library = liberty.parse('library ("x") { cell ("a") { pin ("Y") { timing () { cell_rise ("t") { values ("1"); } '
                            '} } } }')
    table = library.one("cell", "a").one("pin", "Y").one("timing").one("cell_rise")
    with pytest.raises(liberty.LibertyError, match=r"^library x, cell a, pin Y, timing, cell_rise: gives no index_1, "
                                                   "and the library holds no template t$"):
        liberty.values(table)


def test_text_after_the_library_is_refused_with_the_file(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text('library ("x") { }\n}\n')
    with pytest.raises(liberty.LibertyError, match=rf"^{path}: '}}' follows the library group$"):
        liberty.read(path)


# ------------------------------------------------------------------------------
# Views on a garbled library
# ------------------------------------------------------------------------------

def test_a_nan_fails_the_views_in_one_line_and_nothing_is_written(project, capsys):
    build(project, change=cell_fall(middle(math.nan)))
    assert refusal(capsys) == f"shareddiff: {TYPICAL}: {FALL}: values holds nan, which is no finite number"
    assert nothing_written(project)


def test_a_library_off_the_characteriser_grid_fails_the_views(project, capsys):
    """Four slews throughout make a library that reads back whole, but the views label five."""
    views = cell_views(("inv_1", "celem2_1", "tap_1"))
    for view in views:
        for arc in view.timing + view.power:
            for kind in (*liberty.TABLES, *liberty.POWERS):
                if kind in arc:
                    arc[kind] = arc[kind][:-1]
    corner = next(corner for corner in decks.corners(project / "signoff" / "shareddiff.limits.toml")
                  if corner.name == "tt")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(decks, "SLEWS", decks.SLEWS[:-1])
        (project / corner.lib).write_text(liberty.write(corner, views))
    liberty.read(project / corner.lib)
    assert refusal(capsys) == (f"shareddiff: {TYPICAL}: cell celem2_1, pin Q, timing from A, cell_rise: lies off the "
                               "characteriser's grid of 5 slews by 5 loads; make char writes it")
    assert nothing_written(project)


# ------------------------------------------------------------------------------
# Synthesis reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text,words", [(None, "cannot be read (No such file or directory); make gds writes it"),
                                        ("cell        inv_1\n", "gives no met1 straps line"),
                                        ("cell        inv_1\nmet1 straps\n", "gives no met1 straps line"),
                                        ("cell        inv_1\nmet1 straps 1 2\n", "gives no met1 straps line")])
def test_a_missing_report_or_one_without_its_strap_line_fails_the_views(project, capsys, text, words):
    report = project / "build" / "gds" / "inv_1.synth"
    if text is None:
        report.unlink()
    else:
        report.write_text(text)
    assert refusal(capsys) == f"shareddiff: build/gds/inv_1.synth: {words}"
    assert nothing_written(project)


def test_a_cell_without_devices_needs_no_report(project):
    assert not (project / "build" / "gds" / "tap_1.synth").exists()
    assert cli.main(["views"]) == 0
    tap = (project / "build" / "doc" / "tap_1.rst").read_text()
    assert "1 site of hs333, 1.5984 um2." in tap and "strap" not in tap
    assert "Its layout has 1 met1 strap." in (project / "build" / "doc" / "inv_1.rst").read_text()


def test_a_report_of_a_cell_without_devices_still_needs_its_strap_line(project, capsys):
    (project / "build" / "gds" / "tap_1.synth").write_text("cell        tap_1\ntemplate    tap\n")
    assert refusal(capsys) == "shareddiff: build/gds/tap_1.synth: gives no met1 straps line"
