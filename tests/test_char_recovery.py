# ==============================================================================
# test_char_recovery.py   recovery and removal against decks written here
# ==============================================================================
#
# These tests run ngspice on the schematic celem2rn_1 of tests/cases/char, so
# they need no build; `pytest -m simulation` runs them apart.

import os
import subprocess

import pytest

from shareddiff.char import constraints, decks, measure_constraints

pytestmark = pytest.mark.simulation

MIDDLE    = constraints.POINTS // 2
SLEW_NS   = constraints.SLEWS[MIDDLE]
MARGIN_PS = 5

# The related pin crosses 50 % at 2 ns here, a time line of its own, unlike
# the search's, whose earlier ramp starts at 0.1 ns.
CROSSING_NS = 2.0
AFTER_NS    = 6.0


def paths_of(root, folder, extracted="celem2rn_1.sp"):
    cases = root / "tests" / "cases" / "char"
    return {"rules": str(root / "rules" / "hs333.py"), "schematic": str(cases / "celem2rn_1.sp"),
            "arcs": str(cases / "celem2rn_1.arcs"), "extracted": str(cases / extracted), "folder": str(folder)}


@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    corner = decks.corners(root / "signoff" / "shareddiff.limits.toml")[0]
    folder = tmp_path_factory.mktemp("celem2rn_1")
    _, found, count = measure_constraints("celem2rn_1", corner, paths_of(root, folder), [(MIDDLE, MIDDLE)])
    return corner, found, count


def second_run(root, folder, corner, related, lead_ns):
    """Q over time, with RN rising lead_ns before the related pin falls, in a deck written here."""
    vdd = corner.vdd
    ramp = SLEW_NS / decks.RAMP_SHARE
    rn_at, related_at = CROSSING_NS - lead_ns - ramp / 2, CROSSING_NS - ramp / 2
    sources = {"rn": f"pwl(0 0 {rn_at:.6g}n 0 {rn_at + ramp:.6g}n {vdd:g})",
               related.lower(): f"pwl(0 {vdd:g} {related_at:.6g}n {vdd:g} {related_at + ramp:.6g}n 0)",
               "b" if related == "A" else "a": f"{vdd:g}"}
    deck = "\n".join([
        f"* second deck at {corner.name}", *decks.models(corner.process), f".temp {corner.temp:g}",
        f'.include "{root / "tests" / "cases" / "char" / "celem2rn_1.sp"}"',
        f"Vvpwr vpwr 0 {vdd:g}", f"Vvpb vpb 0 {vdd:g}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0",
        *(f"V{pin} {pin} 0 {text}" for pin, text in sources.items()),
        f"Cload q 0 {decks.LOADS[decks.MIDDLE]:g}p", "Xdut a b q rn vgnd vnb vpb vpwr celem2rn_1",
        ".control", f"tran 1p {CROSSING_NS + AFTER_NS:g}n 0 1p", "wrdata q.txt v(q)", ".endc", ".end", ""])
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:]
    rows = [line.split() for line in (folder / "q.txt").read_text().splitlines()]
    assert len(rows) > 1000, done.stdout[-2000:]
    return [(float(time), float(value)) for time, value in rows]


def rises_and_stays_high(wave, vdd):
    high = vdd * (1 - constraints.SETTLED_PCT / 100)
    reached = [index for index, (_, value) in enumerate(wave) if value > high]
    return bool(reached) and all(value > high for _, value in wave[reached[0]:])


def stays_low(wave, vdd):
    return max(value for _, value in wave) < vdd * constraints.GLITCH_PCT / 100


@pytest.mark.parametrize("related", ["A", "B"])
def test_recovery_against_a_deck_written_here(root, tmp_path, typical, related):
    """Q rises and stays high with RN leading by the recovery and a margin, and ends low a margin short of it.

    The two waveforms against A (leads of 96 ps and 86 ps) were read by hand
    from q.txt at sampled times. With 96 ps Q passes 0.79 V at 2.1 ns and
    holds 1.80 V from 3 ns on. With 86 ps Q peaks at 0.31 V near 2.1 ns and
    is under 0.01 V from 2.3 ns on.
    """
    corner, found, _ = typical
    recovery = found[("recovery", "RN", related)][(MIDDLE, MIDDLE)]
    (tmp_path / "met").mkdir()
    (tmp_path / "short").mkdir()
    met = second_run(root, tmp_path / "met", corner, related, recovery + MARGIN_PS / 1000)
    short = second_run(root, tmp_path / "short", corner, related, recovery - MARGIN_PS / 1000)
    print(f"recovery RN : {related} {recovery * 1e3:.1f} ps, Q at the end {met[-1][1]:.3f} V with "
          f"{MARGIN_PS} ps more and {short[-1][1]:.3f} V with {MARGIN_PS} ps less")
    assert rises_and_stays_high(met, corner.vdd)
    assert short[-1][1] < corner.vdd * constraints.SETTLED_PCT / 100


@pytest.mark.parametrize("related", ["A", "B"])
def test_removal_against_a_deck_written_here(root, tmp_path, typical, related):
    """Q stays under the glitch limit with RN trailing by the removal and a margin, and passes it a margin short."""
    corner, found, _ = typical
    removal = found[("removal", "RN", related)][(MIDDLE, MIDDLE)]
    (tmp_path / "met").mkdir()
    (tmp_path / "short").mkdir()
    met = second_run(root, tmp_path / "met", corner, related, -(removal + MARGIN_PS / 1000))
    short = second_run(root, tmp_path / "short", corner, related, -(removal - MARGIN_PS / 1000))
    print(f"removal RN : {related} {removal * 1e3:.1f} ps, Q peaks at {max(value for _, value in met):.3f} V with "
          f"{MARGIN_PS} ps more and {max(value for _, value in short):.3f} V with {MARGIN_PS} ps less")
    assert stays_low(met, corner.vdd) and met[-1][1] < corner.vdd * constraints.SETTLED_PCT / 100
    assert not stays_low(short, corner.vdd)


def test_the_search_takes_a_counted_number_of_transients(typical):
    """Four searches from a seed at 0, each two bracket ends, at most SHIFTS moves and STEPS halvings."""
    _, found, count = typical
    assert len(found) == 4
    assert 4 * (2 + constraints.STEPS) <= count <= 4 * (2 + constraints.SHIFTS + constraints.STEPS)


def test_an_output_that_never_settles_is_refused(root, tmp_path):
    corner = decks.corners(root / "signoff" / "shareddiff.limits.toml")[0]
    with pytest.raises(constraints.SearchError, match="celem2rn_1 at tt, recovery RN : A at a lead of .* ns: Q moves "
                                                      "between .* so it never settled"):
        measure_constraints("celem2rn_1", corner, paths_of(root, tmp_path, "celem2rn_1_fight.sp"),
                            [(MIDDLE, MIDDLE)])


def test_ngspice_that_ends_before_its_commands_are_done_fails(tmp_path):
    with constraints.Session("* quits early\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path) as session:
        with pytest.raises(decks.CharError, match="ngspice ended before its commands were done"):
            session.run(["quit"])


def test_ngspice_that_cannot_be_started_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(decks.CharError, match="ngspice cannot be started"):
        constraints.Session("* no ngspice\n.end\n", tmp_path)
