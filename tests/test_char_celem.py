# ==============================================================================
# test_char_celem.py   C-element figures against decks written here
# ==============================================================================
#
# These tests run ngspice on the schematic celem2_1 of tests/cases/char, so they
# need no build; `pytest -m simulation` runs them apart.

import os
import re
import subprocess

import pytest

from shareddiff.char import decks, measure_cell

pytestmark = pytest.mark.simulation

LOAD_PF = decks.LOADS[decks.MIDDLE]
SLEW_NS = decks.SLEWS[decks.MIDDLE]

# The first input moves at 0.5 ns and the ramp starts at 2 ns, a time line of
# its own, unlike the characteriser's 0.1 ns and 1.1 ns.
MOVE_NS  = 0.5
RAMP_NS  = 2.0
AFTER_NS = 5.0


@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    corner = decks.corners(root / "signoff" / "shareddiff.limits.toml")[0]
    schematic = root / "tests" / "cases" / "char" / "celem2_1.sp"
    paths = {"rules": str(root / "rules" / "hs333.py"), "schematic": str(schematic),
             "arcs": str(root / "cells" / "celem2_1.arcs"), "extracted": str(schematic),
             "folder": str(tmp_path_factory.mktemp("celem2_1"))}
    return corner, measure_cell("celem2_1", corner, paths, [(decks.MIDDLE, decks.MIDDLE)])


def second_run(root, folder, corner, active, edge):
    """The active input ramps after the other input has left the level that forces Q, in a deck written here."""
    vdd = corner.vdd
    other = "B" if active == "A" else "A"
    first, last = (0, vdd) if edge == "R" else (vdd, 0)
    ramp = SLEW_NS / decks.RAMP_SHARE
    sources = {active: f"pwl(0 {first:g} {RAMP_NS:g}n {first:g} {RAMP_NS + ramp:g}n {last:g})",
               other: f"pwl(0 {first:g} {MOVE_NS:g}n {first:g} {MOVE_NS + 0.05:g}n {last:g})"}
    deck = "\n".join([
        f"* second deck at {corner.name}", *decks.models(corner.process), f".temp {corner.temp:g}",
        f'.include "{root / "tests" / "cases" / "char" / "celem2_1.sp"}"',
        f"Vvpwr vpwr 0 {vdd:g}", f"Vvpb vpb 0 {vdd:g}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0",
        *(f"V{pin.lower()} {pin.lower()} 0 {text}" for pin, text in sources.items()),
        f"Cload q 0 {LOAD_PF:g}p", "Xdut a b vgnd vnb vpb vpwr q celem2_1",
        ".control", f"tran 1p {RAMP_NS + ramp + AFTER_NS:g}n 0 1p",
        f"meas tran delay trig v({active.lower()}) val={vdd / 2:g} {'rise' if edge == 'R' else 'fall'}=1 "
        f"targ v(q) val={vdd / 2:g} {'rise' if edge == 'R' else 'fall'}=1",
        "wrdata supply.txt i(vvpwr) i(vvpb)", ".endc", ".end", ""])
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    delay = re.search(r"(?m)^delay\s*=\s*(\S+)", done.stdout)
    assert delay, done.stdout[-2000:]
    rows = [[float(value) for value in line.split()] for line in (folder / "supply.txt").read_text().splitlines()]
    window = [(row[0], -(row[1] + row[3])) for row in rows if row[0] >= RAMP_NS * 1e-9]
    charge = sum((t1 - t0) * (a0 + a1) / 2 for (t0, a0), (t1, a1) in zip(window, window[1:]))
    return float(delay[1]), vdd * charge


@pytest.mark.parametrize("active,edge", [("A", "R"), ("B", "F")])
def test_delay_and_energy_against_a_deck_written_here(root, tmp_path, typical, active, edge):
    """Both edges differ by over a third in delay and by a factor of three in energy at this point.

    The leakage over the window, under 0.01 fJ, is left in the energy here.
    """
    corner, figures = typical
    delay, delivered = second_run(root, tmp_path, corner, active, edge)
    energy = delivered - (LOAD_PF * 1e-12 * corner.vdd ** 2 if edge == "R" else 0.0)
    figure = figures.chosen[(active, "Q", edge, decks.MIDDLE, decks.MIDDLE)]
    print(f"{active} {edge}: delay {figure[0] * 1e3:.2f} ps against {delay * 1e12:.2f} ps, "
          f"energy {figure[2] * 1e3:.3f} fJ against {energy * 1e15:.3f} fJ")
    assert figure[0] * 1e-9 == pytest.approx(delay, rel=0.02)
    assert figure[2] * 1e-12 == pytest.approx(energy, rel=0.03)


def test_the_two_edges_are_told_apart(typical):
    """The tolerance above would not let a swapped edge pass."""
    _, figures = typical
    rise = figures.chosen[("A", "Q", "R", decks.MIDDLE, decks.MIDDLE)]
    fall = figures.chosen[("A", "Q", "F", decks.MIDDLE, decks.MIDDLE)]
    assert abs(rise[0] / fall[0] - 1) > 0.1 and abs(rise[2] / fall[2] - 1) > 0.1


def test_held_states_settle_where_their_nodeset_puts_them(typical):
    """With A low and B high the cell holds either value, and the two leak differently."""
    _, figures = typical
    assert [len(state) for state in figures.states] == [3] * 6
    held = {dict(state)["Q"]: figures.leaks[state] for state in figures.states if dict(state)["A"] < dict(state)["B"]}
    assert sorted(held) == [0, 1] and held[1] > 1.2 * held[0] > 0
