# ==============================================================================
# test_reset.py   celem2rn_1 reset bench and its runner
# ==============================================================================
#
# The ngspice tests run one 95 ns transient each, about 2 s.

import pytest

from tools import reset, slow_slope

CELL  = "cells/celem2rn_1.sp"
STUCK = "tests/cases/reset/celem2rn_stuck.sp"


@pytest.fixture(scope="module")
def corners():
    return slow_slope.corners()


def figures_of(**changes):
    """Figures of a cell that resets from every state in 300, 250 and 280 ps and stays low."""
    found = {"set_walk": 1.8, "q_walk_peak": 0.002}
    for state, time in zip(reset.STATES, (300e-12, 250e-12, 280e-12)):
        found |= {f"set_{state}": 1.8, f"q_{state}": 1e-6, f"reset_{state}": time}
    return found | changes


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_a_cell_that_resets_from_every_state_holds():
    verdict = reset.judge(figures_of(), 1.8)
    assert verdict.holds
    assert verdict.times == {"11": 300e-12, "10": 250e-12, "01": 280e-12}


@pytest.mark.parametrize("state", ["11", "01"])
def test_the_worst_reset_is_the_slowest_state_in_either_order(state):
    verdict = reset.judge(figures_of(**{f"reset_{state}": 400e-12}), 1.8)
    assert verdict.worst == (state, 400e-12)


@pytest.mark.parametrize("offset,holds", [(-1e-3, True), (1e-3, False)])
def test_q_just_over_a_tenth_of_vdd_after_reset_fails(offset, holds):
    verdict = reset.judge(figures_of(q_10=0.18 + offset), 1.8)
    assert verdict.holds is holds
    assert (verdict.times["10"] is None) is not holds


@pytest.mark.parametrize("offset,holds", [(-1e-3, True), (1e-3, False)])
def test_q_rising_just_over_a_tenth_of_vdd_while_rn_is_low_fails(offset, holds):
    assert reset.judge(figures_of(q_walk_peak=0.18 + offset), 1.8).holds is holds


@pytest.mark.parametrize("name", ["set_11", "set_walk"])
def test_a_phase_that_never_set_q_fails(name):
    verdict = reset.judge(figures_of(**{name: 1.6}), 1.8)
    assert not verdict.holds
    assert "not set" in verdict.reasons[0]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_a_missing_netlist_is_refused(tmp_path, corners):
    with pytest.raises(slow_slope.SlowSlopeError, match="cannot be read"):
        reset.deck(corners["tt"], tmp_path / "absent.sp")


def test_a_netlist_without_rn_is_refused(root, corners):
    with pytest.raises(reset.ResetError, match="has the ports A B Q VGND"):
        reset.deck(corners["tt"], root / "cells" / "celem2_1.sp")


def test_a_celem2rn_1_with_its_ports_in_another_order_is_refused(tmp_path):
    netlist = tmp_path / "celem2rn_1.sp"
    netlist.write_text(".subckt celem2rn_1 RN A B Q VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(reset.ResetError, match="would join by position"):
        reset.wrapper(netlist)


def test_a_missing_figure_is_refused(corners):
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nreset_11 = 3e-10\n"
    with pytest.raises(slow_slope.SlowSlopeError, match="printed no set_11"):
        slow_slope.figures(log, corners["tt"], names=reset.FIGURES)


def test_an_unknown_corner_fails_the_command_line(root, capsys):
    assert reset.main([str(root / CELL), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_a_cell_whose_reset_never_acts_fails(root, tmp_path, corners, capsys):
    assert reset.main([str(root / STUCK), "--corner", "tt", "--folder", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    for state in reset.STATES:
        assert f"A={state[0]} B={state[1]}: Q stays at" in error
    assert "walk: Q reaches" in error


def test_a_reset_time_against_a_hand_reading_of_the_waveform(root, tmp_path, corners):
    corner = corners["tt"]
    text = reset.deck(corner, root / CELL)
    head, _, tail = text.rpartition(".endc")
    text = head + "wrdata wave.txt v(rn) v(q)\n.endc" + tail
    found = slow_slope.figures(slow_slope.run(text, tmp_path), corner, names=reset.FIGURES)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "wave.txt").read_text().splitlines()]
    # RN falls from 15 ns over 0.2 ns, so it is at VDD/2 at 15.1 ns; columns t rn t q.
    half = corner.vdd / 2
    crossing = None
    for before, after in zip(rows, rows[1:]):
        if before[0] >= 15e-9 and before[3] >= half > after[3]:
            crossing = before[0] + (before[3] - half) * (after[0] - before[0]) / (before[3] - after[3])
            break
    assert crossing is not None
    assert crossing - 15.1e-9 == pytest.approx(found["reset_11"], abs=1e-12)
    assert reset.judge(found, corner.vdd).holds
