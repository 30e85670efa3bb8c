# ==============================================================================
# test_margins.py   celem2_1's mismatch limits held to its sizes
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from shareddiff.char import decks
from tools import margins, mismatch

INPUTS  = ("a", "b")
CORNERS = ("tt", "ss")


def fake_run(corner, nominal, spread):
    """A Run whose samples of each input spread evenly about the nominal margin."""
    samples = tuple(mismatch.Sample(seed, {f"{pin}_th_over_tl": nominal + spread * ((seed % 7) - 3) / 3
                                           for pin in INPUTS}, None, 1.0) for seed in mismatch.SEEDS)
    corner = decks.Corner(corner, corner, 1.8, 25.0, "x", "x.lib")
    return mismatch.Run(corner, Path("celem2_1.spice"), {f"{pin}_th_over_tl": nominal for pin in INPUTS}, samples,
                        30.0)


def margin_rows(root):
    """The margin rows of signoff/shareddiff.toml by input and corner."""
    settings = tomllib.loads((root / "signoff" / "shareddiff.toml").read_text())
    found = {}
    for row in settings.get("spec", []):
        match = re.fullmatch(r"celem2_1_([ab])_margin_(tt|ss)", row["name"])
        if match:
            found[(match[1], match[2])] = row
    return found


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

def test_celem2_1_has_the_sizes_its_spread_was_measured_on(root):
    record = margins.read_record(root / "signoff" / "celem2_1.margins.toml")
    assert margins.differences(record, root / "cells" / "celem2_1.sp") == []


def test_a_copy_with_one_width_changed_no_longer_matches(root, tmp_path):
    record = margins.read_record(root / "signoff" / "celem2_1.margins.toml")
    text = (root / "cells" / "celem2_1.sp").read_text()
    changed = re.sub(r"(?m)^(XN1 .*?W=)(\S+)", lambda match: f"{match[1]}{float(match[2]) - 0.05:g}", text)
    assert changed != text
    copy = tmp_path / "celem2_1.sp"
    copy.write_text(changed)
    found = margins.differences(record, copy)
    assert len(found) == 1 and found[0].startswith("XN1 ")


def test_each_margin_row_carries_the_limit_of_the_record(root):
    record = margins.read_record(root / "signoff" / "celem2_1.margins.toml")
    rows = margin_rows(root)
    assert set(rows) == {(pin, corner) for pin in INPUTS for corner in CORNERS}
    for (pin, corner), row in rows.items():
        assert row["min"] == pytest.approx(margins.limit_of(record, pin, corner), abs=5e-5), row["name"]
        assert row["corners"] == [corner]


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
