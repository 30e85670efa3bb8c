# ==============================================================================
# test_route.py   router limits, routing count, shape areas and fault order
# ==============================================================================

import os
import re
import subprocess
import sys
import types

import pytest

import shareddiff
from shareddiff import route
from shareddiff.place import Box

SEARCH = re.compile(r"search +(\d+) routing attempts, (\d+) maze steps, (\d+) candidate contacts")


def rules_copy(root, tmp_path, **values):
    """rules/hs333.py with the values of the named rules replaced, written to tmp_path and loaded."""
    text = (root / "rules" / "hs333.py").read_text()
    for name, value in values.items():
        text, count = re.subn(rf'^({name} += Rule\("[^"]+", +)[0-9.]+,', rf"\g<1>{value},", text, flags=re.M)
        assert count == 1, name
    path = tmp_path / "hs333.py"
    path.write_text(text)
    return shareddiff.load_rules(path)


# ------------------------------------------------------------------------------
# Search limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit,words", [("ATTEMPT_LIMIT", "attempts"), ("STEP_LIMIT", "maze steps"),
                                         ("CANDIDATE_LIMIT", "candidate contacts")])
@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand2.sp", "cells/celem2_1.sp"])
def test_limit_of_one_refuses_with_the_cell_and_the_limit(root, rules, monkeypatch, path, limit, words):
    """The candidate limit stops inv_1 and nand2, and the other two stop celem2_1, before any contact fails."""
    monkeypatch.setattr(route, limit, 1)
    name = path.rsplit("/", 1)[1][:-3]
    with pytest.raises(route.RouteError, match=f"^{name}: the gate contact search reached its limit of 1 {words}"):
        shareddiff.synth(root / path, rules)


@pytest.mark.parametrize("figure,limit,words", [(2, "STEP_LIMIT", "maze steps"),
                                                (3, "CANDIDATE_LIMIT", "candidate contacts")])
def test_limit_holds_at_the_count_of_the_report_and_refuses_one_under(root, rules, monkeypatch, figure, limit, words):
    """The attempt limit is split among the modes; test_synth tries it with one mode."""
    needed = int(SEARCH.search(shareddiff.synth(root / "cells" / "inv_1.sp", rules).report()).group(figure))
    monkeypatch.setattr(route, limit, needed)
    assert int(SEARCH.search(shareddiff.synth(root / "cells" / "inv_1.sp", rules).report()).group(figure)) == needed
    monkeypatch.setattr(route, limit, needed - 1)
    with pytest.raises(route.RouteError, match=f"^inv_1: the gate contact search reached its limit of {needed - 1} "
                                               f"{words}"):
        shareddiff.synth(root / "cells" / "inv_1.sp", rules)


# ------------------------------------------------------------------------------
# Routing count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand2.sp", "tests/cases/aoi21.sp", "cells/celem2_1.sp"])
def test_search_routes_each_set_of_contacts_once(root, rules, monkeypatch, path):
    """The last pad's contacts were once routed again by the next level of the search."""
    calls, real = [], route.route_nets

    def counting(placement, fixed, *others, **named):
        calls.append(tuple(fixed))
        return real(placement, fixed, *others, **named)
    monkeypatch.setattr(route, "route_nets", counting)
    cell = shareddiff.synth(root / path, rules)
    assert len(calls) == cell.routed.attempts
    assert len(set(calls)) == len(calls)


# ------------------------------------------------------------------------------
# Shape areas
# ------------------------------------------------------------------------------

def test_area_counts_overlap_once_and_a_corner_joins_nothing():
    crossed = [Box(0, 0, 300, 100), Box(100, -100, 200, 200)]
    assert route.union_area(crossed) == 30000 + 20000
    assert len(route.pieces(crossed + [Box(300, 0, 400, 50)])) == 1
    assert len(route.pieces(crossed + [Box(300, 200, 400, 300)])) == 2


@pytest.mark.parametrize("box,grown", [
    (Box(505, 1365, 515, 1365), Box(420, 1280, 600, 1450)),
    (Box(505, 1000, 505, 1100), Box(420, 915, 590, 1185)),
    (Box(505, 1000, 515, 1100), Box(505, 1000, 515, 1100)),
])
def test_a_filler_of_no_extent_grows_to_the_wire_width(box, grown):
    assert route.thickened(box, 85) == grown


def test_corners_apart_in_x_alone_take_one_filler(rules):
    """Two li1 shapes of one net whose corners meet at one height, 10 nm apart in x."""
    placement = types.SimpleNamespace(width=4000, height=3330)
    layer = route.layers(types.SimpleNamespace(width=4000, height=3330, rails={
        ("met1", "VGND"): Box(0, -240, 4000, 240)}), route.sizes(rules))["li1"]
    grid = route.Grid(placement, [("a", Box(335, 1035, 505, 1365)), ("a", Box(515, 1365, 685, 1700))], layer)
    assert grid.fill_notches("a") is None
    assert [box for net, box in grid.fixed[2:]] == [Box(420, 1280, 600, 1450)]


def hop_grids(rules, met1_wall):
    """li1 and met1 grids of a 2.4 um cell: x at both ends, a li1 wall of w between, and a met1 wall of v."""
    size = route.sizes(rules)
    rails = {("met1", "VGND"): Box(0, -240, 2400, 240), ("met1", "VPWR"): Box(0, 3090, 2400, 3570),
             ("li1", "VGND"): Box(0, -85, 2400, 85), ("li1", "VPWR"): Box(0, 3245, 2400, 3415)}
    placement = types.SimpleNamespace(width=2400, height=3330, rails=rails)
    layer = route.layers(placement, size)
    fixed = [("x", Box(200, 1000, 370, 1500)), ("x", Box(2030, 1000, 2200, 1500)), ("w", Box(1200, 300, 1370, 3030))]
    fixed += [(net, box) for (kind, net), box in rails.items() if kind == "li1"]
    grid = route.Grid(placement, fixed, layer["li1"])
    metal = route.Grid(placement, [(net, box) for (kind, net), box in rails.items() if kind == "met1"] + met1_wall,
                       layer["met1"], (grid.xs, grid.ys), grid.steps)
    metal.cuts = []
    tree = set(grid.nodes_in(fixed[0][1]))
    target = set(grid.nodes_in(fixed[1][1]))
    laid = []
    lay = lambda net, path: laid.append(path)
    return size, grid, metal, tree, target, lay, laid


def test_hop_passes_under_a_met1_wall_and_over_a_li1_wall(rules):
    """v's met1 wall stands between x and w, so the path runs in li1 past v and in met1 over w."""
    size, grid, metal, tree, target, lay, laid = hop_grids(rules, [("v", Box(420, 500, 560, 2830))])
    shapes = route.hop(metal, grid, "x", tree, target, size, lay)
    cuts = [box for layer, net, box in shapes if layer == "mcon"]
    assert len(cuts) == 2
    assert all(560 + 140 <= box.left - 60 for box in cuts)
    assert min(box.left for box in cuts) < 1200 and max(box.right for box in cuts) > 1370
    assert laid and all(x >= 200 for path in laid for x, _ in path)


def test_hop_finds_nothing_where_met1_and_li1_both_close_the_way(rules):
    size, grid, metal, tree, target, lay, laid = hop_grids(rules, [("v", Box(420, 500, 560, 2830)),
                                                                   ("v", Box(1450, 500, 1590, 2830))])
    assert route.hop(metal, grid, "x", tree, target, size, lay) is None
    assert laid == []


@pytest.mark.parametrize("path,name,layer,rule,net,area",
                         [("cells/inv_1.sp", "LI_AREA", "li1", "li.6", "A", 0.0918),
                          ("tests/cases/nand3b.sp", "LI_AREA", "li1", "li.6", "a", 0.0561),
                          ("tests/cases/aoi21_stack.sp", "MET1_AREA", "met1", "m1.6", "p1", 0.2237)])
def test_least_area_holds_at_the_smallest_shape_and_refuses_one_grid_step_over(root, tmp_path, path, name, layer, rule,
                                                                             net, area):
    """inv_1's A pad runs on to a second track point, nand3b's pad of a meets only a met1 strap, and
    aoi21_stack's strap joins its two met1 pads."""
    assert shareddiff.synth(root / path, rules_copy(root, tmp_path, **{name: area})).width
    over = round(area + 0.005 ** 2, 6)
    cell = path.rsplit("/", 1)[1][:-3]
    with pytest.raises(shareddiff.AreaError, match=rf"^{cell}: the {layer} of {net} at \(.*\) um covers "
                                                   rf"{area:g} um2, under {re.escape(rule)} \({over:g} um2\)$"):
        shareddiff.synth(root / path, rules_copy(root, tmp_path, **{name: over}))


@pytest.mark.parametrize("path", ["cells/inv_1.sp", "cells/tap_1.sp", "cells/fill_1.sp", "tests/cases/aoi21_stack.sp"])
def test_unchanged_rule_table_keeps_every_area(root, rules, path):
    cell = shareddiff.synth(root / path, rules)
    assert route.area_fault(cell.shapes, "li1", rules.LI_AREA) is None
    assert route.area_fault(cell.shapes, "met1", rules.MET1_AREA) is None


def test_rule_table_without_the_li1_area_is_refused(root, tmp_path):
    path = tmp_path / "hs333.py"
    path.write_text(re.sub(r"^LI_AREA .*\n", "", (root / "rules" / "hs333.py").read_text(), flags=re.M))
    with pytest.raises(shareddiff.RulesError, match="the rule table lacks LI_AREA$"):
        shareddiff.load_rules(path)


# ------------------------------------------------------------------------------
# Fault order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("faults,common", [(["a", "b", "b"], "b"), (["b", "a", "a"], "a"),
                                           (["a", "b"], "a"), (["b", "a"], "b")])
def test_most_common_fault_wins_and_a_tie_goes_to_the_first_seen(faults, common):
    assert route.most_common(faults) == common


@pytest.mark.parametrize("spacing,fault", [(0.265, "licon.9"), (0.27, "licon.14"), (0.275, "licon.14")])
def test_refusal_names_the_fault_of_most_places(root, tmp_path, spacing, fault):
    """With licon.9 at 0.3 um, the gap holds no contact of inv_1's A; licon.14 at 0.27 um breaks half the places."""
    rules = rules_copy(root, tmp_path, PLICON_DIFF_SPACING=spacing, PLICON_PDIFF_SPACING=0.3)
    with pytest.raises(route.RouteError, match=rf"^inv_1: the gate contact of A in column 0 has no legal place; "
                                               rf"every one breaks {re.escape(fault)} "):
        shareddiff.synth(root / "cells" / "inv_1.sp", rules)


def test_refusal_text_does_not_depend_on_the_hash_seed(root, tmp_path):
    """Seeds 0 and 1 once named the two tied faults in turn."""
    rules_copy(root, tmp_path, PLICON_DIFF_SPACING=0.27, PLICON_PDIFF_SPACING=0.3)
    command = [sys.executable, "-m", "shareddiff", "synth", str(root / "cells" / "inv_1.sp"),
               "--rules", str(tmp_path / "hs333.py"), "-o", str(tmp_path / "out")]
    texts = []
    for seed in ("0", "1"):
        run = subprocess.run(command, cwd=root, capture_output=True, text=True,
                             env={**os.environ, "PYTHONHASHSEED": seed})
        assert run.returncode == 1
        texts.append(run.stderr)
    assert texts[0] == texts[1]
    assert "every one breaks licon.14 to N diffusion" in texts[0]
    assert not (tmp_path / "out").exists()
