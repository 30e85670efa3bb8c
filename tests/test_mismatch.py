# ==============================================================================
# test_mismatch.py   slow-slope thresholds under mismatch and the margin rule
# ==============================================================================
#
# The ngspice tests run one seed of the bench each, about 2 s.

from pathlib import Path

import pytest

from tools import mismatch, slow_slope

CELL = "cells/celem2_1.sp"


@pytest.fixture(scope="module")
def corners():
    return slow_slope.corners()


def spread_of(count, centre=0.20):
    """Margins of seeds 1 to count, unequal and all above zero."""
    return {seed: centre + 0.004 * ((seed * 7) % 11 - 5) for seed in range(1, count + 1)}


# ------------------------------------------------------------------------------
# Statistics against hand calculations
# ------------------------------------------------------------------------------

def test_the_standard_deviation_of_five_values_matches_a_hand_calculation():
    values = [0.062, 0.071, 0.055, 0.080, 0.067]
    # Mean 0.335 / 5 = 0.067 V. Deviations -5, 4, -12, 13, 0 mV, squares
    # 25 + 16 + 144 + 169 + 0 = 354 mV2, over n - 1 = 4 gives 88.5 mV2,
    # and sqrt(88.5) = 9.4074 mV. Over n it would be 8.4143 mV.
    assert mismatch.mean(values) == pytest.approx(0.067, abs=1e-12)
    assert mismatch.deviation(values) == pytest.approx(0.0094074, abs=1e-7)


def test_the_confidence_factor_for_30_samples_matches_the_chi_square_table():
    # chi2_{0.05, 29} = 17.708 from the table, and sqrt(29 / 17.708) = 1.2797.
    assert mismatch.chi2_quantile(0.05, 29) == pytest.approx(17.708, abs=1e-3)
    assert mismatch.confidence_factor(30) == pytest.approx(1.2797, abs=1e-4)


@pytest.mark.parametrize("probability,freedom,table", [(0.05, 9, 3.325), (0.95, 9, 16.919), (0.05, 1, 0.00393)])
def test_other_chi_square_quantiles_match_the_table(probability, freedom, table):
    assert mismatch.chi2_quantile(probability, freedom) == pytest.approx(table, rel=1e-3)


@pytest.mark.parametrize("probability,freedom", [(0, 29), (1, 29), (0.05, 0)])
def test_a_chi_square_quantile_out_of_range_is_refused(probability, freedom):
    with pytest.raises(mismatch.MismatchError):
        mismatch.chi2_quantile(probability, freedom)


def test_a_deviation_of_one_value_is_refused():
    with pytest.raises(mismatch.MismatchError, match="at least two values"):
        mismatch.deviation([0.1])


# ------------------------------------------------------------------------------
# Margin rule
# ------------------------------------------------------------------------------

def test_the_limit_is_three_times_1_28_times_the_deviation():
    margins = spread_of(30)
    verdict = mismatch.judge(1.0, margins)
    assert verdict.holds
    assert verdict.limit == pytest.approx(3 * 1.2797 * mismatch.deviation(margins.values()), rel=1e-4)


@pytest.mark.parametrize("offset,holds", [(-1e-6, False), (1e-6, True)])
def test_a_nominal_margin_just_under_the_limit_fails_and_just_over_passes(offset, holds):
    margins = spread_of(30)
    limit = mismatch.judge(1.0, margins).limit
    assert mismatch.judge(limit + offset, margins).holds is holds


@pytest.mark.parametrize("seed", [1, 30])
@pytest.mark.parametrize("margin", [-0.001, 0.0])
def test_a_sample_set_with_one_inverted_sample_fails(seed, margin):
    margins = spread_of(30) | {seed: margin}
    verdict = mismatch.judge(1.0, margins)
    assert not verdict.holds
    assert verdict.reasons == (f"seed {seed}: V_TL >= V_TH",)


def test_a_sample_set_with_one_failed_seed_fails():
    margins = spread_of(30)
    del margins[7]
    verdict = mismatch.judge(1.0, margins, failed=[7])
    assert not verdict.holds
    assert verdict.reasons[0] == "seed 7 failed"


def test_29_samples_fail():
    verdict = mismatch.judge(1.0, spread_of(29))
    assert verdict.reasons == ("29 good samples, fewer than 30",)


def test_samples_that_all_agree_fail():
    verdict = mismatch.judge(1.0, dict.fromkeys(range(1, 31), 0.2))
    assert not verdict.holds
    assert "drew nothing" in verdict.reasons[0]


@pytest.mark.parametrize("seed", [1, 30])
def test_the_worst_sample_is_the_least_margin_in_either_order(seed):
    margins = spread_of(30) | {seed: 0.01}
    assert mismatch.judge(1.0, margins).worst == (seed, 0.01)


def test_a_threshold_reading_vdd_is_the_sentinel(corners):
    corner = corners["tt"]
    figures = dict.fromkeys(slow_slope.FIGURES, 0.7)
    assert mismatch.stuck(figures, corner) == []
    assert mismatch.stuck(figures | {"b_vtl": corner.vdd}, corner) == ["b_vtl"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_of(corner, margins, nominal=1.0, errors=None):
    """A Run whose samples carry the given V_TH - V_TL on both inputs."""
    errors = errors or {}

    def figures(margin):
        found = dict.fromkeys(slow_slope.FIGURES, 0.5)
        return found | {"a_vth": 0.5 + margin, "b_vth": 0.5 + margin, "a_th_over_tl": margin, "b_th_over_tl": margin}

    samples = tuple(mismatch.Sample(seed, None if seed in errors else figures(margin), errors.get(seed), 2.0)
                    for seed, margin in margins.items())
    return mismatch.Run(corner, Path(CELL), figures(nominal), samples, 62.0)


def test_the_command_line_prints_the_table_and_cpu_time(root, monkeypatch, capsys, corners):
    monkeypatch.setattr(mismatch, "measure", lambda corner, *rest: run_of(corner, spread_of(30)))
    assert mismatch.main([str(root / CELL), "--corner", "tt"]) == 0
    output = capsys.readouterr().out
    assert "seeds " + " ".join(str(seed) for seed in range(1, 31)) in output
    assert output.count("holds") == 2
    assert "ngspice CPU time: 62 s in 31 runs" in output


def test_a_failed_seed_fails_the_command_line_with_one_line(root, monkeypatch, capsys, corners):
    margins = spread_of(30)
    monkeypatch.setattr(mismatch, "measure", lambda corner, *rest: run_of(corner, margins, errors={4: "ngspice exited"}))
    assert mismatch.main([str(root / CELL), "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert error == "mismatch: celem2_1.sp at tt: seed 4 failed, 29 of 30 samples are good\n"


def test_a_failing_verdict_fails_the_command_line(root, monkeypatch, capsys, corners):
    monkeypatch.setattr(mismatch, "measure", lambda corner, *rest: run_of(corner, spread_of(30), nominal=0.01))
    assert mismatch.main([str(root / CELL), "--corner", "tt"]) == 1
    assert capsys.readouterr().err.count("fails: nominal 0.0100 V is under") == 2


def test_a_missing_netlist_fails_the_command_line(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "absent.sp"), "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "absent.sp: cannot be read" in error


def test_an_unknown_corner_fails_the_command_line(root, capsys):
    assert mismatch.main([str(root / CELL), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Decks and refusals
# ------------------------------------------------------------------------------

def test_a_deck_sets_its_seed_before_the_mismatch_models(root, corners):
    lines = mismatch.deck(corners["ss"], root / CELL, 7).splitlines()
    assert lines[1] == ".option seed=7"
    assert any(mismatch.SWITCH.match(line) for line in lines)
    assert any("parameters_fet_ss.spice" in line for line in lines)


def test_a_section_that_does_not_switch_mismatch_on_is_refused(root, monkeypatch, corners):
    monkeypatch.setattr(mismatch.decks, "models", lambda section: [".param MC_MM_SWITCH=0"])
    with pytest.raises(mismatch.MismatchError, match="does not set mc_mm_switch=1"):
        mismatch.deck(corners["tt"], root / CELL, 1)


def test_a_seed_deck_of_a_cell_with_rn_held_high_ties_rn_to_vpwr(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt resettable A B Q RN VGND VNB VPB VPWR\n.ends\n")
    text = mismatch.deck(corners["tt"], netlist, 4, held={"RN": 1})
    assert "Xcell A B Q VPWR VGND VNB VPB VPWR resettable" in text
    with pytest.raises(slow_slope.SlowSlopeError, match="no level stated"):
        mismatch.measure(corners["tt"], netlist, folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_the_command_line_hands_the_held_levels_to_each_run(root, monkeypatch, capsys, corners):
    handed = []

    def measure(corner, netlist, workers, folder, inverter, held):
        handed.append(held)
        return run_of(corner, spread_of(30))

    monkeypatch.setattr(mismatch, "measure", measure)
    assert mismatch.main([str(root / CELL), "--hold", "RN=1"]) == 0
    assert handed == [{"RN": 1}, {"RN": 1}]


def test_a_missing_netlist_is_refused_before_any_run(tmp_path, corners):
    with pytest.raises(slow_slope.SlowSlopeError, match="cannot be read"):
        mismatch.measure(corners["tt"], tmp_path / "absent.sp", folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_no_workers_are_refused(root, tmp_path, corners):
    with pytest.raises(mismatch.MismatchError, match="0 workers"):
        mismatch.measure(corners["tt"], root / CELL, workers=0, folder=tmp_path)


@pytest.mark.simulation
def test_an_ngspice_run_that_fails_is_a_failed_sample(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell A B VGND VNB VPB VPWR Q\nXbad A Q nosuchmodel\n.ends\n")
    sample = mismatch.sample(corners["tt"], netlist, 3, tmp_path)
    assert sample.failed and sample.seed == 3
    assert (tmp_path / "cell" / "tt" / "3" / "run.log").exists()


@pytest.mark.simulation
def test_a_seed_on_which_q_never_switches_is_a_failed_sample(root, tmp_path, corners):
    sample = mismatch.sample(corners["tt"], root / "tests/cases/slow_slope/celem2_tied.sp", 2, tmp_path)
    assert sample.failed
    assert sample.error == "Q never switches (a_vth, a_vtl, b_vth, b_vtl read VDD)"


# ------------------------------------------------------------------------------
# One seed against its waveform, and determinism
# ------------------------------------------------------------------------------

def reading(rows, start, end, column, rising, level):
    """The input's value where Q first crosses the level in the given direction between start and end."""
    for before, after in zip(rows, rows[1:]):
        if not start <= before[0] < end:
            continue
        q0, q1 = (before[5], after[5]) if rising else (-before[5], -after[5])
        target = level if rising else -level
        if q0 < target <= q1:
            share = (target - q0) / (q1 - q0)
            return before[column] + share * (after[column] - before[column])
    return None


@pytest.mark.simulation
def test_one_seeds_thresholds_against_a_hand_reading_of_its_waveform(root, tmp_path, corners):
    corner = corners["tt"]
    text = mismatch.deck(corner, root / CELL, 5)
    head, _, tail = text.rpartition(".endc")
    text = head + "wrdata ramps.txt v(a) v(b) v(q)\n.endc" + tail
    found = slow_slope.figures(slow_slope.run(text, tmp_path), corner)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "ramps.txt").read_text().splitlines()]
    # Ramps start at 2, 54, 106 and 158 us and last 50 us; columns t a t b t q.
    windows = {"a_vth": (2e-6, 1, True), "a_vtl": (54e-6, 1, False),
               "b_vth": (106e-6, 3, True), "b_vtl": (158e-6, 3, False)}
    for name, (start, column, rising) in windows.items():
        value = reading(rows, start, start + 50e-6, column, rising, corner.vdd / 2)
        assert value is not None, name
        assert value == pytest.approx(found[name], abs=1e-4), name
        assert 0.2 < found[name] < corner.vdd - 0.2


@pytest.fixture(scope="module")
def seeds(root, tmp_path_factory, corners):
    """Seed 1 twice and seed 2 once, each in its own folder."""
    runs = []
    for seed in (1, 1, 2):
        folder = tmp_path_factory.mktemp("seed")
        runs.append(mismatch.sample(corners["tt"], root / CELL, seed, folder))
    return runs


def printed(sample):
    return [mismatch.volts(sample.figures[name]) for name in mismatch.COLUMNS]


@pytest.mark.simulation
def test_two_runs_of_one_seed_print_the_same_thresholds(seeds):
    first, again, _ = seeds
    assert not first.failed and not again.failed
    assert printed(first) == printed(again)


@pytest.mark.simulation
def test_two_seeds_give_different_thresholds(seeds):
    first, _, other = seeds
    assert not other.failed
    assert all(a != b for a, b in zip(printed(first)[:4], printed(other)[:4]))
