# ==============================================================================
# test_margins.py   the C-elements' mismatch limits held to their sizes
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from shareddiff.char import decks
from tools import margins, mismatch

INPUTS  = ("a", "b")
CORNERS = ("tt", "ss")
CELLS   = ("celem2_1", "celem2rn_1")


def fake_run(corner, nominal, spread, held=()):
    """A Run whose samples of each input spread evenly about the nominal margin."""
    samples = tuple(mismatch.Sample(seed, {f"{pin}_th_over_tl": nominal + spread * ((seed % 7) - 3) / 3
                                           for pin in INPUTS}, None, 1.0) for seed in mismatch.SEEDS)
    corner = decks.Corner(corner, corner, 1.8, 25.0, "x", "x.lib")
    return mismatch.Run(corner, Path("celem2_1.spice"), {f"{pin}_th_over_tl": nominal for pin in INPUTS}, samples,
                        30.0, held)


def margin_rows(root, cell):
    """The margin rows of a cell in signoff/shareddiff.toml by input and corner."""
    settings = tomllib.loads((root / "signoff" / "shareddiff.toml").read_text())
    found = {}
    for row in settings.get("spec", []):
        match = re.fullmatch(rf"{cell}_([ab])_margin_(tt|ss)", row["name"])
        if match:
            found[(match[1], match[2])] = row
    return found


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_each_cell_has_the_sizes_its_spread_was_measured_on(root, cell):
    record = margins.read_record(margins.record_of(cell))
    assert margins.differences(record, margins.schematic_of(cell)) == []


@pytest.mark.parametrize("cell,device", [("celem2_1", "XN1"), ("celem2rn_1", "XN1"), ("celem2rn_1", "XP5")])
def test_a_copy_with_one_width_changed_no_longer_matches(root, tmp_path, cell, device):
    record = margins.read_record(margins.record_of(cell))
    text = margins.schematic_of(cell).read_text()
    changed = re.sub(rf"(?m)^({device} .*?W=)(\S+)", lambda match: f"{match[1]}{float(match[2]) + 0.05:g}", text)
    assert changed != text
    copy = tmp_path / f"{cell}.sp"
    copy.write_text(changed)
    found = margins.differences(record, copy)
    assert len(found) == 1 and found[0].startswith(f"{device} ")


def test_the_record_of_celem2_1_does_not_match_celem2rn_1(root):
    record = margins.read_record(margins.record_of("celem2_1"))
    found = margins.differences(record, margins.schematic_of("celem2rn_1"))
    assert sorted(line.split()[0] for line in found) == ["XN5", "XP5"]


@pytest.mark.parametrize("cell", CELLS)
def test_each_margin_row_carries_the_limit_of_the_record(root, cell):
    record = margins.read_record(margins.record_of(cell))
    rows = margin_rows(root, cell)
    assert set(rows) == {(pin, corner) for pin in INPUTS for corner in CORNERS}
    for (pin, corner), row in rows.items():
        assert row["min"] == pytest.approx(margins.limit_of(record, pin, corner), abs=5e-5), row["name"]
        assert row["corners"] == [corner]
        assert row["cell"] == cell


def test_celem2rn_1s_record_was_measured_with_rn_high(root):
    record = margins.read_record(margins.record_of("celem2rn_1"))
    assert record["held"] == "RN=1"
    assert "held" not in margins.read_record(margins.record_of("celem2_1"))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_a_record_reads_back_with_its_limits(tmp_path):
    runs = [fake_run("tt", 0.20, 0.02), fake_run("ss", 0.18, 0.01)]
    sizes = [("XP1", "sky130_fd_pr__pfet_01v8", 1.335, 0.15, 1)]
    path = tmp_path / "record.toml"
    path.write_text(margins.record_text(runs, sizes, "python -m tools.margins x", "abc1234"))
    record = margins.read_record(path)
    verdict = runs[0].verdicts()["a"]
    assert margins.limit_of(record, "a", "tt") == pytest.approx(verdict.limit, abs=5e-5)
    assert margins.limit_of(record, "b", "ss") < margins.limit_of(record, "b", "tt")
    assert record["device"] == [{"name": "XP1", "model": "sky130_fd_pr__pfet_01v8", "w": 1.335, "l": 0.15,
                                 "fingers": 1}]


def test_a_record_of_held_runs_names_the_levels(tmp_path):
    runs = [fake_run(corner, 0.20, 0.02, (("RN", 1),)) for corner in CORNERS]
    path = tmp_path / "record.toml"
    path.write_text(margins.record_text(runs, [("XP1", "sky130_fd_pr__pfet_01v8", 1.335, 0.15, 1)], "command",
                                        "abc1234", "celem2rn_1"))
    record = margins.read_record(path)
    assert record["held"] == "RN=1"
    assert path.read_text().splitlines()[1].startswith("# celem2rn_1.margins.toml ")


@pytest.mark.parametrize("first,second", [((("RN", 1),), (("RN", 0),)), ((("RN", 1),), ()), ((), (("RN", 1),))])
def test_runs_held_at_different_levels_are_not_recorded(first, second):
    runs = [fake_run("tt", 0.20, 0.02, first), fake_run("ss", 0.20, 0.02, second)]
    with pytest.raises(margins.MarginsError, match="different levels"):
        margins.record_text(runs, [], "command", "abc1234", "celem2rn_1")


def test_a_run_whose_margin_fails_is_not_recorded():
    runs = [fake_run("tt", 0.05, 0.02)]
    with pytest.raises(margins.MarginsError, match="input A fails"):
        margins.record_text(runs, [], "command", "abc1234")


@pytest.mark.parametrize("content,words", [
    (None, "cannot be read"),
    ("run = ", "is not a TOML record"),
    ('run = "x"\nnetlist = "y"\nmargin = [{input = "a", corner = "tt", limit = 0.1}]\n', "has no device"),
    ('run = "x"\nnetlist = "y"\ndevice = [{name = "XP1"}]\nmargin = [{input = "a", corner = "tt", limit = 0.1}]\n',
     "a device entry lacks"),
])
def test_a_missing_or_garbled_record_is_refused(tmp_path, content, words):
    path = tmp_path / "record.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(margins.MarginsError, match=words):
        margins.read_record(path)


def test_a_margin_named_twice_or_not_at_all_is_refused(tmp_path):
    record = {"margin": [{"input": "a", "corner": "tt", "limit": 0.1}, {"input": "a", "corner": "tt", "limit": 0.2}]}
    with pytest.raises(margins.MarginsError, match="2 margins"):
        margins.limit_of(record, "a", "tt")
    with pytest.raises(margins.MarginsError, match="0 margins"):
        margins.limit_of(record, "b", "tt")


# ------------------------------------------------------------------------------
# Rerun
# ------------------------------------------------------------------------------

def test_a_rerun_with_the_same_figures_keeps_the_record(tmp_path):
    runs = [fake_run("tt", 0.20, 0.02)]
    path = tmp_path / "record.toml"
    path.write_text(margins.record_text(runs, [], "first command", "abc1234") + "\n")
    assert margins.same_figures(path, margins.record_text(runs, [], "second command", "def5678") + "\n")


def test_a_rerun_with_another_figure_rewrites_the_record(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(margins.record_text([fake_run("tt", 0.20, 0.02)], [], "command", "abc1234") + "\n")
    assert not margins.same_figures(path, margins.record_text([fake_run("tt", 0.2001, 0.02)], [], "command",
                                                               "abc1234") + "\n")


def test_a_missing_record_is_written(tmp_path):
    text = margins.record_text([fake_run("tt", 0.20, 0.02)], [], "command", "abc1234")
    assert not margins.same_figures(tmp_path / "record.toml", text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hold,words", [([], "--hold RN=1"), (["--hold", "RN=2"], "needs PIN=0 or PIN=1"),
                                        (["--hold", "RN=1", "--hold", "SET=1"], "no input SET")])
def test_celem2rn_1_without_a_good_level_for_rn_fails_before_any_run(root, tmp_path, capsys, hold, words):
    record = tmp_path / "record.toml"
    assert margins.main([str(margins.schematic_of("celem2rn_1")), "--record", str(record), *hold]) == 1
    assert words in capsys.readouterr().err
    assert not record.exists()


def test_a_missing_netlist_fails_before_any_run(tmp_path, capsys):
    assert margins.main([str(tmp_path / "celem2rn_1.spice"), "--record", str(tmp_path / "record.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err
