# ==============================================================================
# test_size_celem2.py   size sets, outcomes and choice of the C-element sweep
# ==============================================================================

import dataclasses
import shutil
import subprocess

import pytest

from shareddiff import netlist as reader
from tools import mismatch, size_celem2, slow_slope

PATCH = size_celem2.ROOT / "tests" / "faults" / "keeper_matches_stack.patch"


def chosen(name):
    return size_celem2.named_set(name, size_celem2.CHOSEN[name])


def figures(th_over_tl=0.2, ih_over_th=0.2, tl_over_il=-0.1):
    found = {name: 0.7 for name in slow_slope.FIGURES}
    for pin in ("a", "b"):
        found |= {f"{pin}_th_over_tl": th_over_tl, f"{pin}_ih_over_th": ih_over_th, f"{pin}_tl_over_il": tl_over_il}
    return found


def spread(nominal, width):
    """Thirty unequal margins about nominal, from nominal - width to nominal + width."""
    return {seed: nominal + width * ((seed * 7) % 11 - 5) / 5 for seed in mismatch.SEEDS}


def outcome(sizes, delay=(0.2, 0.25), margin=0.2, width=0.01, ih_over_th=0.2, synthesis=(8, 8 * 0.48 * 3.33),
            arcs=None):
    """An Outcome with the same figures at both corners; delay in ns at tt and ss, the B arcs the slower."""
    margins = spread(margin, width)
    verdicts = {corner: {pin: mismatch.judge(margin, margins) for pin in ("a", "b")} for corner in ("tt", "ss")}
    nominal = {corner: figures(margin, ih_over_th) for corner in ("tt", "ss")}
    if arcs is None:
        arcs = {corner: {("a", "R"): (late - 0.02, 0.05, 0.010), ("a", "F"): (late - 0.01, 0.04, 0.030),
                         ("b", "R"): (late - 0.03, 0.05, 0.012), ("b", "F"): (late, 0.06, 0.032)}
                for corner, late in zip(("tt", "ss"), delay)}
    return size_celem2.Outcome(sizes, nominal, verdicts, arcs, synthesis)


def sized(label):
    return size_celem2.weak(label, "test")


def sweep(**chosen_figures):
    """Outcomes of every set of both sweeps: each fails the margin rule but the chosen ones, which hold."""
    found = {}
    for name in size_celem2.TRIED:
        found[name] = [outcome(sizes, **chosen_figures) if sizes.label == size_celem2.CHOSEN[name]
                       else outcome(sizes, margin=0.02) for sizes in size_celem2.TRIED[name]]
    return found


GOAL = 12.8


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["weak", "conventional"])
def test_the_study_netlists_hold_the_chosen_sizes(name):
    size_celem2.check_chosen(size_celem2.STRUCTURES[name], chosen(name))


def test_a_netlist_that_drifts_from_the_chosen_set_is_refused(tmp_path):
    structure = size_celem2.WEAK
    netlist = tmp_path / "celem2_weak.sp"
    netlist.write_text(structure.netlist.read_text().replace("W=0.42 L=", "W=0.43 L=", 1))
    with pytest.raises(size_celem2.SizingError, match="put the chosen sizes in the netlist"):
        size_celem2.check_chosen(dataclasses.replace(structure, netlist=netlist), chosen("weak"))


def test_a_rendered_set_changes_only_its_devices(rules, tmp_path):
    structure = size_celem2.CONVENTIONAL
    sizes = size_celem2.TRIED["conventional"][0]
    netlist = tmp_path / "cell.sp"
    netlist.write_text(size_celem2.render(structure, sizes))
    assert size_celem2.netlist_sizes(netlist) == size_celem2.devices_of(structure, sizes)
    assert reader.read(netlist, rules).name == "celem2_conventional"


def test_the_keepers_of_a_weak_set_take_their_own_lengths_and_the_inverter_its_own_widths():
    sizes = size_celem2.weak("T", "test", p_keeper=(0.42, 0.5), n_keeper=(0.42, 1.0), output=(0.8, 1.2))
    devices = size_celem2.devices_of(size_celem2.WEAK, sizes)
    assert (devices["XP4"], devices["XN4"]) == ((0.42, 0.5), (0.42, 1.0))
    assert (devices["XP3"], devices["XN3"]) == ((0.8, 0.15), (1.2, 0.15))


def test_a_netlist_without_a_role_device_is_refused(tmp_path):
    netlist = tmp_path / "celem2_weak.sp"
    netlist.write_text(size_celem2.WEAK.netlist.read_text().replace("XN4 ", "XN9 "))
    structure = dataclasses.replace(size_celem2.WEAK, netlist=netlist)
    with pytest.raises(size_celem2.SizingError, match="no device line XN4"):
        size_celem2.render(structure, chosen("weak"))


@pytest.mark.parametrize("width,added", [(0.85, True), (1.7, False), (0.42, False)])
def test_a_keeper_narrower_than_its_hinted_fingers_is_held_at_the_hint_count(rules, tmp_path, width, added):
    """0.85 um folds into one finger where the hint names two; 0.42 um cannot take two."""
    sizes = size_celem2.conventional("T", "test", n_keeper_inputs=width)
    text = size_celem2.written(size_celem2.CONVENTIONAL, sizes, rules, tmp_path).read_text()
    lines = [line for line in text.splitlines() if line.startswith("*.hint fingers")]
    assert lines == (["*.hint fingers XN5 2", "*.hint fingers XN6 2"] if added else [])


@pytest.mark.parametrize("name", ["weak", "conventional"])
def test_the_keeper_fault_takes_the_stack_sizes(name):
    structure = size_celem2.STRUCTURES[name]
    faulty = size_celem2.fault(structure, chosen(name))
    for role in structure.keepers:
        stack = structure.p_stack if role.startswith("P") else structure.n_stack
        assert faulty.of(role) == chosen(name).of(stack)
    assert faulty.of(structure.p_stack) == chosen(name).of(structure.p_stack)


def test_the_fault_patch_gives_the_chosen_weak_set_its_keeper_fault(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(size_celem2.WEAK.netlist, tmp_path / "cells")
    with open(PATCH) as patch:
        done = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path)], stdin=patch, capture_output=True,
                              text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = size_celem2.devices_of(size_celem2.WEAK, size_celem2.fault(size_celem2.WEAK, chosen("weak")))
    assert size_celem2.netlist_sizes(tmp_path / "cells" / "celem2_1.sp") == expected


def test_every_set_runs_every_seed_at_both_corners_and_the_longest_runs_first(rules, tmp_path):
    sets, faults, jobs = size_celem2.jobs_of(slow_slope.corners(), rules, tmp_path)
    keys = {job.key for job in jobs}
    for _, sizes in sets:
        assert (sizes.label, "synthesis", None, None) in keys
        for corner in ("tt", "ss"):
            assert (sizes.label, "arcs", corner, None) in keys
            assert all((sizes.label, "sample", corner, seed) in keys for seed in (None, *mismatch.SEEDS))
    assert len(jobs) == len(sets) * (1 + 2 * (1 + 1 + mismatch.SAMPLES)) + 2 * len(faults) + len(size_celem2.STEPS)
    kinds = [job.kind for job in jobs]
    assert kinds[:len(sets)] == ["synthesis"] * len(sets)
    assert jobs[len(sets)].step == size_celem2.STEPS[-1]


# ------------------------------------------------------------------------------
# Figures of a set
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a,b,expected", [(0.1, 0.2, (0.1, "A")), (0.2, 0.1, (0.1, "B"))])
def test_the_least_margin_names_its_input_in_both_orders(a, b, expected):
    assert size_celem2.least({"a_ih_over_th": a, "b_ih_over_th": b}, "ih_over_th") == expected


@pytest.mark.parametrize("a_fall,b_fall,expected", [(0.30, 0.25, 0.30), (0.25, 0.30, 0.30)])
def test_the_worst_delay_is_the_largest_arc_in_both_orders(a_fall, b_fall, expected):
    arcs = {("a", "R"): (0.1, 0.05, 0.01), ("a", "F"): (a_fall, 0.04, 0.03),
            ("b", "R"): (0.1, 0.05, 0.01), ("b", "F"): (b_fall, 0.04, 0.03)}
    found = outcome(sized("T"), arcs={"tt": arcs, "ss": "no deck"})
    assert found.delay("tt") == expected
    assert found.delay("ss") is None


def test_the_energy_of_a_cycle_is_half_the_four_arcs():
    assert outcome(sized("T")).energy("tt") == pytest.approx((0.010 + 0.030 + 0.012 + 0.032) / 2)


def test_a_set_holds_above_the_limit_and_fails_just_under_it():
    limit = size_celem2.mismatch.SIGMAS * mismatch.confidence_factor(30) * mismatch.deviation(spread(0, 0.01).values())
    assert outcome(sized("T"), margin=limit + 1e-6).holds
    under = outcome(sized("T"), margin=limit - 1e-6)
    assert not under.holds
    assert under.verdict() == "fails A margin at tt, B margin at tt, A margin at ss, B margin at ss"


def test_a_nominal_row_at_zero_fails_a_set_whose_margin_holds():
    found = outcome(sized("T"), ih_over_th=0.0)
    assert not found.holds and found.margin_failures() == []
    assert found.row_failures() == ["A V_TH < V_IH at tt", "B V_TH < V_IH at tt", "A V_TH < V_IH at ss",
                                    "B V_TH < V_IH at ss"]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first,second,expected", [
    ((0.20, 0.30), (0.21, 0.25), "S1"),
    ((0.21, 0.25), (0.20, 0.30), "S2"),
    ((0.20, 0.30), (0.20, 0.29), "S2"),
    ((0.20, 0.29), (0.20, 0.30), "S1"),
])
def test_the_fastest_set_is_taken_by_tt_then_ss_in_both_orders(first, second, expected):
    outcomes = [outcome(sized("S1"), delay=first), outcome(sized("S2"), delay=second)]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL).label == expected


def test_equal_delays_take_the_first_set_of_the_sweep():
    outcomes = [outcome(sized("S1")), outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL).label == "S1"


def test_a_faster_set_that_fails_the_margin_rule_is_not_taken():
    outcomes = [outcome(sized("S1"), delay=(0.15, 0.2), margin=0.02), outcome(sized("S2"))]
    assert not outcomes[0].holds
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL).label == "S2"


@pytest.mark.parametrize("sites,expected", [(8, "S1"), (9, "S2")])
def test_a_faster_weak_set_just_over_the_area_goal_is_not_taken(sites, expected):
    outcomes = [outcome(sized("S1"), delay=(0.15, 0.2), synthesis=(sites, sites * 0.48 * 3.33)),
                outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL).label == expected


def test_a_conventional_set_over_the_area_goal_is_taken():
    outcomes = [outcome(sized("S1"), delay=(0.15, 0.2), synthesis=(11, 11 * 0.48 * 3.33)), outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.CONVENTIONAL, outcomes, GOAL).label == "S1"


@pytest.mark.parametrize("change", [{"synthesis": "route failed"}, {"arcs": {"tt": "no deck", "ss": "no deck"}}])
def test_a_faster_set_without_a_layout_or_a_delay_is_not_taken(change):
    outcomes = [outcome(sized("S1"), delay=(0.15, 0.2), **change), outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.CONVENTIONAL, outcomes, GOAL).label == "S2"


def test_no_set_that_holds_gives_no_choice():
    assert size_celem2.choose(size_celem2.WEAK, [outcome(sized("S1"), margin=0.02)], GOAL) is None


# ------------------------------------------------------------------------------
# Claims and document
# ------------------------------------------------------------------------------

def test_the_chosen_sets_that_the_rule_takes_pass_the_claims():
    size_celem2.claims(sweep(), GOAL)


def test_a_document_whose_chosen_set_does_not_hold_is_refused():
    outcomes = sweep()
    outcomes["weak"] = [outcome(one.sizes, margin=0.02) if one.label == size_celem2.CHOSEN["weak"] else one
                        for one in outcomes["weak"]]
    with pytest.raises(size_celem2.SizingError, match=f"the chosen weak-feedback set {size_celem2.CHOSEN['weak']} "
                                                      "fails A margin at tt"):
        size_celem2.document(outcomes, {}, {}, slow_slope.corners(), GOAL, 0.48 * 3.33, {})


def test_a_chosen_set_that_the_rule_does_not_take_is_refused():
    outcomes = sweep()
    faster = next(one for one in outcomes["weak"] if one.label != size_celem2.CHOSEN["weak"])
    outcomes["weak"] = [outcome(one.sizes, delay=(0.1, 0.1)) if one is faster else one for one in outcomes["weak"]]
    with pytest.raises(size_celem2.SizingError, match=f"the rule takes {faster.label} for the weak-feedback"):
        size_celem2.claims(outcomes, GOAL)


def test_a_chosen_weak_set_over_the_area_goal_is_refused():
    with pytest.raises(size_celem2.SizingError, match="the rule takes no set for the weak-feedback"):
        size_celem2.claims(sweep(synthesis=(9, 9 * 0.48 * 3.33)), GOAL)


def test_a_missing_set_fails_the_claims():
    outcomes = sweep()
    outcomes["conventional"] = outcomes["conventional"][1:]
    with pytest.raises(size_celem2.SizingError, match="no run of C1"):
        size_celem2.claims(outcomes, GOAL)


def test_a_missing_run_fails_the_outcomes():
    sizes = size_celem2.TRIED["weak"][0]
    with pytest.raises(size_celem2.SizingError, match=f"no run of {sizes.label} at tt"):
        size_celem2.outcomes_of([(size_celem2.WEAK, sizes)], {})


def test_the_area_goal_is_read_from_the_configuration(tmp_path):
    assert size_celem2.area_goal() == 12.8
    config = tmp_path / "shareddiff.toml"
    config.write_text('[[goal]]\nfigure = "inv_1.area_um2"\nmax = 3.2\n')
    with pytest.raises(size_celem2.SizingError, match="needs one \\[\\[goal\\]\\] on celem2_1.area_um2"):
        size_celem2.area_goal(config)
    config.write_text('[[goal]\n')
    with pytest.raises(size_celem2.SizingError, match="is no TOML file"):
        size_celem2.area_goal(config)


@pytest.mark.parametrize("value,text", [(1.0, "1.0"), (1.335, "1.335"), (0.42, "0.42"), (1.7, "1.7")])
def test_sizes_are_written_as_the_netlists_write_them(value, text):
    assert size_celem2.um(value) == text


def test_paragraphs_are_wrapped_and_tables_kept():
    sentence = "word " * 40
    assert all(len(line) <= 79 for line in size_celem2.wrapped(sentence).splitlines())
    assert not any(line.startswith("-") for line in size_celem2.wrapped("V_TH - V_TL " * 20).splitlines())
    table = size_celem2.table(["a"], [["b" * 90]])
    assert size_celem2.wrapped(table) == table
