# ==============================================================================
# test_size_celem2.py   size sets and verdicts of the C-element sizing sweep
# ==============================================================================

import dataclasses

import pytest

from shareddiff import netlist as reader
from tools import size_celem2, slow_slope


def chosen(name):
    return next(sizes for sizes in size_celem2.TRIED[name] if sizes.label == size_celem2.CHOSEN[name])


def figures(th_over_tl=0.2, ih_over_th=0.2, tl_over_il=-0.1, **changes):
    found = {name: 0.7 for name in slow_slope.FIGURES}
    for pin in ("a", "b"):
        found |= {f"{pin}_th_over_tl": th_over_tl, f"{pin}_ih_over_th": ih_over_th, f"{pin}_tl_over_il": tl_over_il}
    return found | changes


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["weak", "conventional"])
def test_the_study_netlists_hold_the_chosen_sizes(name):
    size_celem2.check_chosen(size_celem2.STRUCTURES[name], chosen(name))


def test_a_netlist_that_drifts_from_the_chosen_set_is_refused(tmp_path):
    structure = size_celem2.WEAK
    netlist = tmp_path / "celem2_weak.sp"
    netlist.write_text(structure.netlist.read_text().replace("W=0.42 L=0.73", "W=0.42 L=0.74", 1))
    with pytest.raises(size_celem2.SizingError, match="put the chosen sizes in the netlist"):
        size_celem2.check_chosen(dataclasses.replace(structure, netlist=netlist), chosen("weak"))


def test_a_rendered_set_changes_only_its_devices(rules, tmp_path):
    structure = size_celem2.CONVENTIONAL
    sizes = size_celem2.TRIED["conventional"][0]
    netlist = tmp_path / "cell.sp"
    netlist.write_text(size_celem2.render(structure, sizes))
    assert size_celem2.netlist_sizes(netlist) == size_celem2.devices_of(structure, sizes)
    assert reader.read(netlist, rules).name == "celem2_conventional"


def test_a_netlist_without_a_role_device_is_refused(tmp_path):
    netlist = tmp_path / "celem2_weak.sp"
    netlist.write_text(size_celem2.WEAK.netlist.read_text().replace("XN4 ", "XN9 "))
    structure = dataclasses.replace(size_celem2.WEAK, netlist=netlist)
    with pytest.raises(size_celem2.SizingError, match="no device line XN4"):
        size_celem2.render(structure, chosen("weak"))


@pytest.mark.parametrize("name", ["weak", "conventional"])
def test_the_keeper_fault_takes_the_stack_sizes(name):
    structure = size_celem2.STRUCTURES[name]
    faulty = size_celem2.fault(structure, chosen(name))
    for role in structure.keepers:
        stack = structure.p_stack if role.startswith("P") else structure.n_stack
        assert faulty.of(role) == chosen(name).of(stack)
    assert faulty.of(structure.p_stack) == chosen(name).of(structure.p_stack)


def test_every_set_runs_at_both_corners_and_the_finest_step_first():
    sets, jobs = size_celem2.jobs_of(slow_slope.corners())
    assert len(jobs) == 2 * len(sets) + len(size_celem2.STEPS)
    assert jobs[0][3] == size_celem2.STEPS[-1]
    assert {key for key, *_ in jobs} >= {f"{sizes.label}/{corner}" for _, sizes in sets for corner in ("tt", "ss")}


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a,b,expected", [(0.1, 0.2, (0.1, "A")), (0.2, 0.1, (0.1, "B"))])
def test_the_least_margin_names_its_input_in_both_orders(a, b, expected):
    assert size_celem2.least({"a_ih_over_th": a, "b_ih_over_th": b}, "ih_over_th") == expected


@pytest.mark.parametrize("value,expected", [
    (0.10, "meets the aim"),
    (0.0999, "holds, least margin 99.9 mV"),
    (0.001, "holds, least margin 1.0 mV"),
    (0.0, "fails A V_TL < V_TH at tt, B V_TL < V_TH at tt"),
])
def test_verdicts_on_either_side_of_the_aim_and_of_zero(value, expected):
    results = {"S/tt": figures(th_over_tl=value), "S/ss": figures()}
    assert size_celem2.verdict(results, "S", ["tt", "ss"]) == expected


def test_a_failed_stretch_row_does_not_fail_a_set():
    results = {"S/tt": figures(tl_over_il=-0.5), "S/ss": figures(tl_over_il=-0.5)}
    assert size_celem2.verdict(results, "S", ["tt", "ss"]) == "meets the aim"


def test_a_chosen_set_under_the_aim_fails_the_claims():
    results = {f"{sizes.label}/{corner}": figures() for name in size_celem2.TRIED
               for sizes in size_celem2.TRIED[name] for corner in ("tt", "ss")}
    results["W1/ss"] = figures(ih_over_th=0.1)
    results[f"{size_celem2.CHOSEN['weak']}/ss"] = figures(ih_over_th=0.05)
    with pytest.raises(size_celem2.SizingError, match="under the aim"):
        size_celem2.claims(results)


def passing_results():
    """Figures under which every claim of the document holds."""
    meets = lambda name, label: (name == "weak" and label not in size_celem2.FOLDED) or label in ("C7", "C8")
    results = {f"{sizes.label}/{corner}": figures(th_over_tl=0.2 if meets(name, sizes.label) else 0.05)
               for name in size_celem2.TRIED for sizes in size_celem2.TRIED[name] for corner in ("tt", "ss")}
    results["W1/ss"] = figures(ih_over_th=0.1)
    return results


@pytest.mark.parametrize("label", ["W7", "W8"])
def test_a_folded_p_stack_that_meets_the_aim_fails_the_claims(label):
    results = passing_results()
    size_celem2.claims(results)
    results[f"{label}/ss"] = results[f"{label}/tt"] = figures(th_over_tl=0.2)
    with pytest.raises(size_celem2.SizingError, match=f"{label}, with a folded P stack, meets the aim"):
        size_celem2.claims(results)


@pytest.mark.parametrize("label,passes", [("W6", True), ("W5", False), ("W4", False)])
def test_the_chosen_weak_set_must_be_w4_with_a_wider_output_inverter(monkeypatch, label, passes):
    """W5 differs in its keeper, and W4 itself has no wider inverter."""
    results = passing_results()
    monkeypatch.setitem(size_celem2.CHOSEN, "weak", label)
    if passes:
        size_celem2.claims(results)
        return
    with pytest.raises(size_celem2.SizingError, match="not W4 with a wider output inverter"):
        size_celem2.claims(results)


def test_a_missing_run_fails_the_claims():
    with pytest.raises(size_celem2.SizingError, match="no run of W1 at tt"):
        size_celem2.claims({})


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value,text", [(1.0, "1.0"), (1.335, "1.335"), (0.42, "0.42"), (1.7, "1.7")])
def test_sizes_are_written_as_the_netlists_write_them(value, text):
    assert size_celem2.um(value) == text


def test_paragraphs_are_wrapped_and_tables_kept():
    sentence = "word " * 40
    assert all(len(line) <= 79 for line in size_celem2.wrapped(sentence).splitlines())
    assert not any(line.startswith("-") for line in size_celem2.wrapped("V_TH - V_TL " * 20).splitlines())
    table = size_celem2.table(["a"], [["b" * 90]])
    assert size_celem2.wrapped(table) == table
