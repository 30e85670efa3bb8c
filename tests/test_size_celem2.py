# ==============================================================================
# test_size_celem2.py   size sets, outcomes and choice of the C-element sweep
# ==============================================================================

import concurrent.futures
import dataclasses
import shutil
import subprocess
from pathlib import Path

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


def bench(worst):
    """Bench figures in ps whose worst delay, on B falling, is worst."""
    return {"celem2_1_a_rise_ps": worst - 3, "celem2_1_a_fall_ps": worst - 2, "celem2_1_b_rise_ps": worst - 1,
            "celem2_1_b_fall_ps": worst, "celem2_1_delay_ps": worst}


def arcs_at(late):
    return {("a", "R"): (late - 0.02, 0.05, 0.010), ("a", "F"): (late - 0.01, 0.04, 0.030),
            ("b", "R"): (late - 0.03, 0.05, 0.012), ("b", "F"): (late, 0.06, 0.032)}


def outcome(sizes, benches=(210.0, 300.0), margin=0.2, width=0.01, ih_over_th=0.2, synthesis=(8, 8 * 0.48 * 3.33),
            extracted=Path("extracted.spice"), arcs=None, schematic=(0.2, 0.25)):
    """An Outcome with the same thresholds at both corners; bench delays in ps and schematic delays in ns."""
    margins = spread(margin, width)
    verdicts = {corner: {pin: mismatch.judge(margin, margins) for pin in ("a", "b")} for corner in ("tt", "ss")}
    nominal = {corner: figures(margin, ih_over_th) for corner in ("tt", "ss")}
    if arcs is None:
        arcs = {"tt": arcs_at(0.2), "ss": arcs_at(0.25)}
    layout = size_celem2.Layout(synthesis, 1.0, extracted, 1.0)
    return size_celem2.Outcome(sizes, nominal, verdicts, {"tt": arcs_at(schematic[0]), "ss": arcs_at(schematic[1])},
                               layout, {"tt": bench(benches[0]), "ss": bench(benches[1])}, arcs)


def sized(label):
    return size_celem2.weak(label, "test")


def sweep(**chosen_figures):
    """Outcomes of every set of both sweeps: each fails the margin rule but the chosen ones, which hold."""
    found = {}
    for name in size_celem2.TRIED:
        found[name] = [outcome(sizes, **chosen_figures) if sizes.label == size_celem2.CHOSEN[name]
                       else outcome(sizes, margin=0.02) for sizes in size_celem2.TRIED[name]]
    return found


GOAL   = 12.8
LIMITS = {"tt": 218.0, "ss": 308.0}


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


def patched_cells(tmp_path):
    """A copy of celem2_1 and celem2rn_1 with the keeper fault applied."""
    (tmp_path / "cells").mkdir()
    shutil.copy(size_celem2.WEAK.netlist, tmp_path / "cells")
    shutil.copy(size_celem2.ROOT / "cells" / "celem2rn_1.sp", tmp_path / "cells")
    with open(PATCH) as patch:
        done = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path)], stdin=patch, capture_output=True,
                              text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "cells"


def test_the_fault_patch_gives_the_chosen_weak_set_its_keeper_fault(tmp_path):
    expected = size_celem2.devices_of(size_celem2.WEAK, size_celem2.fault(size_celem2.WEAK, chosen("weak")))
    assert size_celem2.netlist_sizes(patched_cells(tmp_path) / "celem2_1.sp") == expected


def test_the_fault_patch_gives_celem2rn_1_the_keeper_fault_of_celem2_1(tmp_path):
    cells = patched_cells(tmp_path)
    faulty, clean = size_celem2.netlist_sizes(cells / "celem2rn_1.sp"), size_celem2.netlist_sizes(
        size_celem2.ROOT / "cells" / "celem2rn_1.sp")
    assert {name: faulty[name] for name in size_celem2.netlist_sizes(cells / "celem2_1.sp")} == \
        size_celem2.netlist_sizes(cells / "celem2_1.sp")
    assert (faulty["XP4"], faulty["XN4"]) == (clean["XP1"], clean["XN1"])
    assert {name: size for name, size in faulty.items() if name not in ("XP4", "XN4")} == \
        {name: size for name, size in clean.items() if name not in ("XP4", "XN4")}


def test_every_set_runs_every_seed_at_both_corners_and_the_longest_runs_first(rules, tmp_path):
    sets, faults, jobs = size_celem2.jobs_of(slow_slope.corners(), rules, "rc", tmp_path)
    keys = {job.key for job in jobs}
    laid = [sizes for _, sizes in sets if not sizes.unlaid]
    for _, sizes in sets:
        assert ((sizes.label, "layout", None, None) in keys) == (not sizes.unlaid)
        for corner in ("tt", "ss"):
            assert (sizes.label, "schematic", corner, None) in keys
            assert all((sizes.label, "sample", corner, seed) in keys for seed in (None, *mismatch.SEEDS))
    assert len(jobs) == (len(laid) + len(sets) * 2 * (1 + 1 + mismatch.SAMPLES) + 2 * len(faults)
                         + len(size_celem2.STEPS))
    kinds = [job.kind for job in jobs]
    assert kinds[:len(laid)] == ["layout"] * len(laid)
    assert all(job.setting == "rc" for job in jobs[:len(laid)])
    assert jobs[len(laid)].step == size_celem2.STEPS[-1]


def test_only_c10_is_not_laid_out_and_its_reason_is_given():
    unlaid = [sizes.label for sets in size_celem2.TRIED.values() for sizes in sets if sizes.unlaid]
    assert unlaid == ["C10"]
    assert "f7cbc9e" in size_celem2.named_set("conventional", "C10").unlaid


def layout_job(label="W1"):
    return size_celem2.Job("layout", label, Path(f"{label}.sp"), "celem2_1", setting="rc")


def test_an_extracted_layout_is_followed_by_its_bench_and_arcs_at_both_corners(tmp_path):
    netlist = tmp_path / "celem2_1.spice"
    netlist.write_text(".subckt celem2_1 A B Q VGND VNB VPB VPWR\n.ends\n")
    deck = tmp_path / "deck.sp"
    layout = size_celem2.Layout((8, 12.8), 1.0, netlist, 1.0)
    found = size_celem2.followers(layout_job(), layout, slow_slope.corners(), deck)
    assert sorted(job.key for job in found) == [("W1", kind, corner, None) for kind in ("arcs", "bench")
                                                for corner in ("ss", "tt")]
    assert all(job.netlist == netlist for job in found)
    assert [job.setting for job in found if job.kind == "bench"] == [deck, deck]


@pytest.mark.parametrize("layout", [size_celem2.Layout((8, 12.8), 1.0, "signoff extract exited with 1", 1.0),
                                    size_celem2.Layout("route failed", 1.0)])
def test_a_layout_that_is_not_extracted_has_no_followers(layout):
    assert size_celem2.followers(layout_job(), layout, slow_slope.corners(), Path("deck.sp")) == []


def test_the_followers_of_a_job_run_before_the_rest_of_the_queue():
    order = []

    def task(job):
        order.append(job)
        return job, None, 0.0

    def follow(job, entry):
        return [f"{job} bench", f"{job} arcs"] if job in ("W1", "W2") else []

    done = size_celem2.run_all(["W1", "sample 1", "W2", "sample 2"], 1, follow, task,
                               concurrent.futures.ThreadPoolExecutor)
    assert order == ["W1", "W1 bench", "W1 arcs", "sample 1", "W2", "W2 bench", "W2 arcs", "sample 2"]
    assert len(done) == len(order)


def fake_extraction(code, writes):
    def run(command, cwd, stdout, stderr):
        assert command[:3] == ["signoff", "extract", "extract.toml"]
        if writes:
            (Path(cwd) / "build" / "extracted").mkdir(parents=True, exist_ok=True)
            (Path(cwd) / "build" / "extracted" / f"{command[3]}.spice").write_text("* extracted\n")
        return subprocess.CompletedProcess(command, code)
    return run


def test_the_extraction_runs_in_the_set_folder_with_the_parasitics_given(tmp_path):
    found, _ = size_celem2.extracted(tmp_path, "celem2_1", tmp_path / "W1.sp", "rc", fake_extraction(0, True))
    assert found == tmp_path / "build" / "extracted" / "celem2_1.spice"
    config = (tmp_path / "extract.toml").read_text()
    assert 'parasitics = "rc"' in config and 'schematic  = "W1.sp"' in config and 'cells      = ["celem2_1"]' in config


@pytest.mark.parametrize("code,writes,reason", [(1, True, "signoff extract exited with 1"),
                                                (0, False, "signoff extract wrote no celem2_1.spice")])
def test_a_failed_extraction_is_the_sets_failure(tmp_path, code, writes, reason):
    stale = tmp_path / "build" / "extracted" / "celem2_1.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* an earlier run\n")
    found, _ = size_celem2.extracted(tmp_path, "celem2_1", tmp_path / "W1.sp", "rc", fake_extraction(code, writes))
    assert isinstance(found, str) and found.startswith(reason)


def test_the_bench_takes_the_conventional_cell_through_a_wrapper(tmp_path):
    corner = slow_slope.corners()["ss"]
    deck = size_celem2.targets_deck()
    text = size_celem2.bench_deck(corner, size_celem2.CONVENTIONAL.netlist, deck)
    assert ".subckt celem2_1 A B Q VGND VNB VPB VPWR\nXcell A B Q VGND VNB VPB VPWR celem2_conventional\n.ends" in text
    assert ".temp 100" in text and ".param vdd=1.6" in text and "Xdut   a  b  q  vgnd  vnb  vpb  vpwr  celem2_1" in text
    assert text.rstrip().endswith(".end")


def test_the_bench_figures_are_read_from_the_log_and_a_missing_one_fails():
    corner = slow_slope.corners()["tt"]
    printed = bench(233.2)
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" + "".join(
        f"{name} = {value:.10e}\n" for name, value in printed.items())
    names = [*size_celem2.BENCH_EDGES, size_celem2.BENCH_DELAY]
    assert slow_slope.figures(log, corner, names=names) == pytest.approx(printed)
    with pytest.raises(slow_slope.SlowSlopeError, match="printed no celem2_1_delay_ps"):
        slow_slope.figures(log.replace("celem2_1_delay_ps", "celem2_1_other_ps"), corner, names=names)


def test_the_stimulus_is_read_from_the_deck(tmp_path):
    deck = size_celem2.targets_deck()
    assert (size_celem2.stimulus(deck, "slew", "s"), size_celem2.stimulus(deck, "load", "F")) == ("100 ps", "10 fF")
    other = tmp_path / "deck.sp"
    other.write_text(".param slew = 0.1n\n")
    with pytest.raises(size_celem2.SizingError, match="has 0 '.param slew' lines"):
        size_celem2.stimulus(other, "slew", "s")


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


@pytest.mark.parametrize("a_rise,b_fall,expected", [(240.0, 230.0, "A rise"), (230.0, 240.0, "B fall")])
def test_the_worst_bench_edge_is_named_in_both_orders(a_rise, b_fall, expected):
    found = outcome(sized("T"))
    found.bench["tt"].update({"celem2_1_a_rise_ps": a_rise, "celem2_1_b_fall_ps": b_fall,
                              "celem2_1_delay_ps": max(a_rise, b_fall)})
    assert found.worst_edge("tt") == expected


@pytest.mark.parametrize("benches,expected", [((228.9, 300.0), 228.9 / 218), ((200.0, 320.0), 320 / 308)])
def test_the_ratio_is_the_larger_of_the_two_corners_in_both_orders(benches, expected):
    assert outcome(sized("T"), benches=benches).ratio(LIMITS) == pytest.approx(expected)


def test_a_set_without_a_bench_figure_has_no_ratio():
    found = outcome(sized("T"))
    found.bench["ss"] = "ngspice exited with 1"
    assert found.ratio(LIMITS) is None
    assert size_celem2.choose(size_celem2.WEAK, [found], GOAL, LIMITS) is None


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
    ((230.0, 290.0), (225.0, 300.0), "S2"),
    ((225.0, 300.0), (230.0, 290.0), "S1"),
    ((200.0, 310.0), (200.0, 305.0), "S2"),
    ((200.0, 305.0), (200.0, 310.0), "S1"),
])
def test_the_least_ratio_is_taken_in_both_orders(first, second, expected):
    outcomes = [outcome(sized("S1"), benches=first), outcome(sized("S2"), benches=second)]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL, LIMITS).label == expected


@pytest.mark.parametrize("order", [("S1", "S2"), ("S2", "S1")])
def test_a_set_faster_at_tt_but_over_its_ss_row_loses_to_one_that_meets_both(order):
    """S1 is 15 ps faster at tt and 12 ps over the ss row; S2 meets both rows."""
    benches = {"S1": (200.0, 320.0), "S2": (215.0, 300.0)}
    outcomes = [outcome(sized(label), benches=benches[label]) for label in order]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL, LIMITS).label == "S2"


def test_equal_ratios_take_the_first_set_of_the_sweep():
    """Both ratios are 1.05, the first set's at tt and the second's at ss."""
    limits = {"tt": 200.0, "ss": 300.0}
    outcomes = [outcome(sized("S1"), benches=(210.0, 250.0)), outcome(sized("S2"), benches=(180.0, 315.0))]
    assert outcomes[0].ratio(limits) == outcomes[1].ratio(limits)
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL, limits).label == "S1"
    assert size_celem2.choose(size_celem2.WEAK, outcomes[::-1], GOAL, limits).label == "S2"


def test_a_faster_set_that_fails_the_margin_rule_is_not_taken():
    outcomes = [outcome(sized("S1"), benches=(150.0, 200.0), margin=0.02), outcome(sized("S2"))]
    assert not outcomes[0].holds
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL, LIMITS).label == "S2"


@pytest.mark.parametrize("sites,expected", [(8, "S1"), (9, "S2")])
def test_a_faster_weak_set_just_over_the_area_goal_is_not_taken(sites, expected):
    outcomes = [outcome(sized("S1"), benches=(150.0, 200.0), synthesis=(sites, sites * 0.48 * 3.33)),
                outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.WEAK, outcomes, GOAL, LIMITS).label == expected


def test_a_conventional_set_over_the_area_goal_is_taken():
    outcomes = [outcome(sized("S1"), benches=(150.0, 200.0), synthesis=(11, 11 * 0.48 * 3.33)),
                outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.CONVENTIONAL, outcomes, GOAL, LIMITS).label == "S1"


@pytest.mark.parametrize("change", [{"synthesis": "route failed", "extracted": None},
                                    {"extracted": "signoff extract exited with 1"},
                                    {"arcs": {"tt": "no deck", "ss": "no deck"}}])
def test_a_faster_set_without_a_layout_an_extraction_or_arcs_is_not_taken(change):
    outcomes = [outcome(sized("S1"), benches=(150.0, 200.0), **change), outcome(sized("S2"))]
    assert size_celem2.choose(size_celem2.CONVENTIONAL, outcomes, GOAL, LIMITS).label == "S2"


def test_no_set_that_holds_gives_no_choice():
    assert size_celem2.choose(size_celem2.WEAK, [outcome(sized("S1"), margin=0.02)], GOAL, LIMITS) is None


@pytest.mark.parametrize("first,second,expected", [((0.20, 0.30), (0.21, 0.25), "S1"),
                                                   ((0.21, 0.25), (0.20, 0.30), "S2")])
def test_the_earlier_rule_takes_the_least_schematic_delay_at_tt_in_both_orders(first, second, expected):
    outcomes = [outcome(sized("S1"), schematic=first), outcome(sized("S2"), schematic=second)]
    assert size_celem2.schematic_choice(size_celem2.WEAK, outcomes, GOAL).label == expected


# ------------------------------------------------------------------------------
# Claims and document
# ------------------------------------------------------------------------------

def test_the_chosen_sets_that_the_rule_takes_pass_the_claims():
    size_celem2.claims(sweep(), GOAL, LIMITS)


def test_a_document_whose_chosen_set_does_not_hold_is_refused():
    outcomes = sweep()
    outcomes["weak"] = [outcome(one.sizes, margin=0.02) if one.label == size_celem2.CHOSEN["weak"] else one
                        for one in outcomes["weak"]]
    with pytest.raises(size_celem2.SizingError, match=f"the chosen weak-feedback set {size_celem2.CHOSEN['weak']} "
                                                      "fails A margin at tt"):
        size_celem2.document(outcomes, {}, {}, slow_slope.corners(), GOAL, LIMITS, 0.48 * 3.33, {},
                             size_celem2.targets_deck())


def test_a_chosen_set_that_the_rule_does_not_take_is_refused():
    outcomes = sweep()
    faster = next(one for one in outcomes["weak"] if one.label != size_celem2.CHOSEN["weak"])
    outcomes["weak"] = [outcome(one.sizes, benches=(150.0, 200.0)) if one is faster else one
                        for one in outcomes["weak"]]
    with pytest.raises(size_celem2.SizingError, match=f"the rule takes {faster.label} for the weak-feedback"):
        size_celem2.claims(outcomes, GOAL, LIMITS)


def test_a_chosen_weak_set_over_the_area_goal_is_refused():
    with pytest.raises(size_celem2.SizingError, match="the rule takes no set for the weak-feedback"):
        size_celem2.claims(sweep(synthesis=(9, 9 * 0.48 * 3.33)), GOAL, LIMITS)


def test_a_chosen_set_that_is_not_extracted_is_refused():
    with pytest.raises(size_celem2.SizingError, match=f"set {size_celem2.CHOSEN['weak']} is not extracted: "
                                                      "signoff extract exited with 1"):
        size_celem2.claims(sweep(extracted="signoff extract exited with 1"), GOAL, LIMITS)


def test_a_missing_set_fails_the_claims():
    outcomes = sweep()
    outcomes["conventional"] = outcomes["conventional"][1:]
    with pytest.raises(size_celem2.SizingError, match="no run of C1"):
        size_celem2.claims(outcomes, GOAL, LIMITS)


def runs_of(label, layout, extracted_runs):
    """The results of every run of a set, with its bench and arcs when extracted_runs."""
    results = {(label, "layout", None, None): layout}
    for corner in ("tt", "ss"):
        for seed in (None, *mismatch.SEEDS):
            results[(label, "sample", corner, seed)] = mismatch.Sample(seed, figures(), None, 1.0)
        results[(label, "schematic", corner, None)] = arcs_at(0.2)
        if extracted_runs:
            results[(label, "bench", corner, None)] = bench(220.0)
            results[(label, "arcs", corner, None)] = arcs_at(0.25)
    return results


def test_a_failed_extraction_is_kept_as_the_sets_figures():
    sizes = size_celem2.TRIED["weak"][0]
    layout = size_celem2.Layout((7, 11.2), 1.0, "signoff extract exited with 1; see extract.log", 2.0)
    found = size_celem2.outcomes_of([(size_celem2.WEAK, sizes)], runs_of(sizes.label, layout, False))["weak"]
    assert [one.label for one in found] == [sizes.label]
    assert found[0].bench == {corner: "not extracted: signoff extract exited with 1; see extract.log"
                              for corner in ("tt", "ss")}
    assert size_celem2.missing_figures(found[0]) == [f"{sizes.label} is not extracted: signoff extract exited with 1; "
                                                     "see extract.log"]
    assert size_celem2.choose(size_celem2.WEAK, found, GOAL, LIMITS) is None


def test_a_set_that_is_not_laid_out_is_not_drawn_with_its_reason():
    sizes = size_celem2.conventional("C99", "test", unlaid="its synthesis does not end")
    results = runs_of(sizes.label, size_celem2.Layout((10, 16.0), 1.0, Path("celem2_conventional.spice"), 2.0), True)
    found = size_celem2.outcomes_of([(size_celem2.CONVENTIONAL, sizes)], results)["conventional"]
    assert not found[0].drawn
    assert found[0].layout.synthesis == "not laid out by the sweep, since its synthesis does not end"
    assert size_celem2.missing_figures(found[0]) == [f"C99 is not drawn: {found[0].layout.synthesis}"]
    assert size_celem2.choose(size_celem2.CONVENTIONAL, found, GOAL, LIMITS) is None


def test_an_extracted_set_without_its_bench_run_fails_the_outcomes():
    sizes = size_celem2.TRIED["weak"][0]
    layout = size_celem2.Layout((7, 11.2), 1.0, Path("celem2_1.spice"), 2.0)
    results = runs_of(sizes.label, layout, True)
    assert size_celem2.outcomes_of([(size_celem2.WEAK, sizes)], results)["weak"][0].bench_delay("ss") == 220.0
    del results[(sizes.label, "bench", "ss", None)]
    with pytest.raises(size_celem2.SizingError, match=f"no run of {sizes.label} at ss"):
        size_celem2.outcomes_of([(size_celem2.WEAK, sizes)], results)


def test_a_missing_layout_fails_the_outcomes():
    sizes = size_celem2.TRIED["weak"][0]
    with pytest.raises(size_celem2.SizingError, match=f"no layout of {sizes.label}"):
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


def delay_row(limit, corners=None, stretch=False):
    lines = ["[[spec]]", f'figure = "{size_celem2.DELAY}"', f"max = {limit}"]
    if corners is not None:
        lines.append(f"corners = {corners}")
    if stretch:
        lines.append("stretch = true")
    return "\n".join(lines) + "\n"


def test_the_delay_limits_are_read_from_the_configuration(tmp_path):
    assert size_celem2.delay_limits() == {"tt": 218.0, "ss": 308.0}
    config = tmp_path / "shareddiff.toml"
    config.write_text(delay_row(200, '["tt"]') + delay_row(290, '["ss"]') + delay_row(150, '["tt"]', stretch=True))
    assert size_celem2.delay_limits(config) == {"tt": 200.0, "ss": 290.0}
    config.write_text(delay_row(250))
    assert size_celem2.delay_limits(config) == {"tt": 250.0, "ss": 250.0}


def test_the_delay_limits_of_an_included_file_count(tmp_path):
    included = tmp_path / "limits.toml"
    included.write_text(delay_row(290, '["ss"]'))
    config = tmp_path / "shareddiff.toml"
    config.write_text(f'include = "{included}"\n' + delay_row(200, '["tt"]'))
    assert size_celem2.delay_limits(config) == {"tt": 200.0, "ss": 290.0}


@pytest.mark.parametrize("text", [
    delay_row(218, '["tt"]'),
    delay_row(218, '["tt"]') + delay_row(308, '["ss"]', stretch=True),
    delay_row(218, '["tt"]') + delay_row(308, '["ss"]') + delay_row(300, '["ss"]'),
    delay_row(218, '["tt"]') + delay_row('"308"', '["ss"]'),
    delay_row(218, '["tt"]') + delay_row(0, '["ss"]'),
])
def test_a_missing_or_garbled_delay_limit_is_refused(tmp_path, text):
    config = tmp_path / "shareddiff.toml"
    config.write_text(text)
    with pytest.raises(size_celem2.SizingError, match="needs one binding \\[\\[spec\\]\\] on "
                                                      "celem2_targets.celem2_1_delay_ps at ss"):
        size_celem2.delay_limits(config)


def test_a_missing_delay_configuration_is_refused(tmp_path):
    with pytest.raises(size_celem2.SizingError, match="cannot be read"):
        size_celem2.delay_limits(tmp_path / "none.toml")


def test_the_targets_deck_is_the_bench_of_the_delay_rows(tmp_path):
    assert size_celem2.targets_deck() == size_celem2.ROOT / "benches" / "celem2_targets.sp"
    config = tmp_path / "shareddiff.toml"
    config.write_text('[[bench]]\nname = "targets"\ndeck = "benches/targets.sp"\n')
    with pytest.raises(size_celem2.SizingError, match="needs one \\[\\[bench\\]\\] named celem2_targets"):
        size_celem2.targets_deck(config)
    config.write_text('[[bench]]\nname = "celem2_targets"\ndeck = "benches/none.sp"\n')
    with pytest.raises(size_celem2.SizingError, match="does not exist"):
        size_celem2.targets_deck(config)


def test_the_parasitics_are_those_of_celem2_1(tmp_path):
    assert size_celem2.parasitics_of() == "rc"
    config = tmp_path / "shareddiff.toml"
    config.write_text('[library]\nparasitics = "rc"\n[[cell]]\nname = "celem2_1"\nparasitics = "lc"\n')
    with pytest.raises(size_celem2.SizingError, match="parasitics of celem2_1 is 'lc'"):
        size_celem2.parasitics_of(config)


@pytest.mark.parametrize("value,text", [(1.0, "1.0"), (1.335, "1.335"), (0.42, "0.42"), (1.7, "1.7")])
def test_sizes_are_written_as_the_netlists_write_them(value, text):
    assert size_celem2.um(value) == text


def test_paragraphs_are_wrapped_and_tables_kept():
    sentence = "word " * 40
    assert all(len(line) <= 79 for line in size_celem2.wrapped(sentence).splitlines())
    assert not any(line.startswith("-") for line in size_celem2.wrapped("V_TH - V_TL " * 20).splitlines())
    table = size_celem2.table(["a"], [["b" * 90]])
    assert size_celem2.wrapped(table) == table
