# ==============================================================================
# test_char_schematics.py   characteriser runs on schematic netlists
# ==============================================================================
#
# These tests run ngspice on schematic netlists of cells/ and tests/cases/char,
# so they need no build. Each is one ngspice process.

import re

import pytest

from shareddiff.char import arcs, decks, measure, measure_cell

pytestmark = pytest.mark.simulation

# An output within this share of the supply from its final rail has settled.
SETTLED = 0.01

# The output's level at the window's end is its mean over the last 10 ps,
# because a find at the transient's last time point lands out of its interval.
END_NS  = 0.01


def corner_named(root, name):
    return next(corner for corner in decks.corners(root / "signoff" / "shareddiff.limits.toml") if corner.name == name)


def test_slowest_point_settles_inside_its_window(root, tmp_path):
    """At the last slew and load of the slow corner, inv_1's output has settled before its transient ends.

    The characteriser's own deck runs both arcs, with two measures added to
    each: the last time the output enters the band of SETTLED around its final
    rail, and the output's level at the window's end. An output that never
    enters the band fails the first measure, and ngspice's run with it.
    """
    corner = corner_named(root, "ss")
    schematic = root / "cells" / "inv_1.sp"
    last = decks.POINTS - 1
    cases = decks.points(arcs.read(root / "cells" / "inv_1.arcs", ["A"], ["Y"]), ["A"], None, [(last, last)])
    deck = decks.deck("inv_1", corner, schematic, decks.subckt_ports(schematic, "inv_1"), ["A"], ["Y"], cases, [])
    band = SETTLED * corner.vdd
    for case in cases:
        rising = case.arc.output_edge == "R"
        edge, level = ("rise", corner.vdd - band) if rising else ("fall", band)
        added = (f"meas tran settled_{case.key} when v(y)={level:g} {edge}=last\n"
                 f"meas tran end_{case.key} avg v(y) from={case.stop - END_NS:.6g}n to={case.stop:.6g}n")
        deck = re.sub(rf"(?m)^(meas tran input_{case.key} .*)$", lambda match: f"{match[1]}\n{added}", deck)
    assert deck.count("meas tran settled_") == len(cases) == 2
    text = measure.run(deck, tmp_path)
    for case in cases:
        settled = float(re.search(rf"(?m)^settled_{case.key}\s*=\s*(\S+)", text)[1])
        end = float(re.search(rf"(?m)^end_{case.key}\s*=\s*(\S+)", text)[1])
        rail = corner.vdd if case.arc.output_edge == "R" else 0.0
        print(f"{case.key}: settled at {settled * 1e9:.3f} ns, window ends at {case.stop:.3f} ns, {end:.4f} V")
        assert case.start * 1e-9 < settled < case.stop * 1e-9
        assert abs(end - rail) < band


def test_two_held_outputs_declared_out_of_name_order_are_characterised(root, tmp_path):
    """Q's next-state line comes before P's, and each transient's energy takes the leakage of its final state."""
    corner = corner_named(root, "tt")
    schematic = root / "tests" / "cases" / "char" / "two_held.sp"
    paths = {"rules": str(root / "rules" / "hs333.py"), "schematic": str(schematic),
             "arcs": str(root / "tests" / "cases" / "char" / "two_held.arcs"), "extracted": str(schematic),
             "folder": str(tmp_path)}
    figures = measure_cell("two_held", corner, paths, [(0, 0)])
    assert list(figures.source.next_states) == ["Q", "P"]
    assert {tuple(pin for pin, _ in state) for state in figures.states} == {("A", "B", "C", "P", "Q")}
    assert len(figures.states) == 18
    assert sorted(figures.chosen) == [("A", "Q", "R", 0, 0), ("C", "P", "R", 0, 0)]
    assert all(figure[0] > 0 and figure[1] > 0 for figure in figures.chosen.values())
