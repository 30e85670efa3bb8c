# ==============================================================================
# test_celem2rn_benches.py   celem2rn_1's benches and rows against celem2_1's
# ==============================================================================

import re
import tomllib

import pytest

from tools import slow_slope

# Each copy, the bench of celem2_1 that it repeats
COPIES = {"celem2rn_slow_slope.sp": "slow_slope.sp",
          "celem2rn_targets.sp":    "celem2_targets.sp"}

# The bench's node of each celem2rn_1 port
NODES = {"A": "a", "B": "b", "Q": "q", "RN": "vpwr", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}


class BenchDrift(Exception):
    pass


def lines_of(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise BenchDrift(f"{path}: cannot be read ({error.strerror})") from None


def drift(copy, source):
    """Lines of the copy that differ from its source beyond the banner, the cell line and the cell's name."""
    mine, theirs = lines_of(copy), lines_of(source)
    if len(mine) != len(theirs):
        raise BenchDrift(f"{copy.name} has {len(mine)} lines and {source.name} {len(theirs)}")
    found = []
    for number, (line, original) in enumerate(zip(mine, theirs), 1):
        if number == 2 or line.startswith("Xdut "):
            continue
        if line != original.replace("celem2_1", "celem2rn_1"):
            found.append(f"{copy.name}:{number}: {line!r} against {original!r}")
    return found


def cell_line(path):
    found = [line.split() for line in lines_of(path) if line.startswith("Xdut ")]
    if len(found) != 1:
        raise BenchDrift(f"{path.name} has {len(found)} Xdut lines, not one")
    return found[0]


def rows(root):
    settings = tomllib.loads((root / "signoff" / "shareddiff.toml").read_text())
    return {row["name"]: row for row in settings["spec"]}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("copy", sorted(COPIES))
def test_each_copy_repeats_its_source(root, copy):
    assert drift(root / "benches" / copy, root / "benches" / COPIES[copy]) == []


@pytest.mark.parametrize("copy", sorted(COPIES))
def test_each_copy_ties_rn_high_and_joins_the_other_ports_as_its_source(root, copy):
    name, ports = slow_slope.subckt(root / "cells" / "celem2rn_1.sp")
    line = cell_line(root / "benches" / copy)
    assert line[-1] == name == "celem2rn_1"
    assert dict(zip(ports, line[1:-1], strict=True)) == NODES
    source = cell_line(root / "benches" / COPIES[copy])
    _, source_ports = slow_slope.subckt(root / "cells" / "celem2_1.sp")
    assert dict(zip(source_ports, source[1:-1], strict=True)) == {port: NODES[port] for port in source_ports}


def test_a_copy_whose_ramp_differs_is_found(root, tmp_path):
    text = (root / "benches" / "celem2rn_slow_slope.sp").read_text()
    changed = text.replace(".param ramp    = 50u", ".param ramp    = 40u")
    assert changed != text
    (tmp_path / "copy.sp").write_text(changed)
    found = drift(tmp_path / "copy.sp", root / "benches" / "slow_slope.sp")
    assert len(found) == 1 and "40u" in found[0]


def test_a_missing_copy_is_refused(root, tmp_path):
    with pytest.raises(BenchDrift, match="cannot be read"):
        drift(tmp_path / "celem2rn_slow_slope.sp", root / "benches" / "slow_slope.sp")


def test_a_copy_with_a_line_more_is_refused(root, tmp_path):
    text = (root / "benches" / "celem2rn_targets.sp").read_text()
    (tmp_path / "copy.sp").write_text(text + "* one more\n")
    with pytest.raises(BenchDrift, match="lines"):
        drift(tmp_path / "copy.sp", root / "benches" / "celem2_targets.sp")


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

def test_each_threshold_and_delay_row_of_celem2_1_has_its_celem2rn_1_row(root):
    found = rows(root)
    pattern = re.compile(r"celem2_1_(?:[ab]_(?:tl_below_th|th_below_ih|il_below_tl)|delay_(?:tt|ss))")
    names = [name for name in found if pattern.fullmatch(name)]
    assert len(names) == 8
    for name in names:
        row, copy = found[name], found[name.replace("celem2_1", "celem2rn_1")]
        bench, figure = row["figure"].split(".")
        assert copy["figure"] == {"slow_slope": "celem2rn_slow_slope",
                                  "celem2_targets": "celem2rn_targets"}[bench] + "." + figure.replace("celem2_1",
                                                                                                     "celem2rn_1")
        for key in ("min", "max", "unit", "stretch", "corners"):
            assert copy.get(key) == row.get(key), (name, key)
        assert copy.get("cell", "celem2rn_1") == "celem2rn_1"


def test_the_samples_rows_of_celem2rn_1_repeat_celem2_1s(root):
    found = rows(root)
    for pin in ("a", "b"):
        row, copy = found[f"celem2_1_{pin}_samples_tl_below_th"], found[f"celem2rn_1_{pin}_samples_tl_below_th"]
        assert copy["figure"] == f"celem2rn_slow_slope.{pin}_th_over_tl"
        assert (copy["min"], copy["samples"], copy["cell"]) == (row["min"], row["samples"], "celem2rn_1")
