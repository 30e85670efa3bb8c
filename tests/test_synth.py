# ==============================================================================
# test_synth.py   synthesis of cells on the hs333 template
# ==============================================================================

import gdstk
import pytest

import shareddiff
from shareddiff import abstract, cli, fold, netlist, order, place, route

CASES = ("long_l", "keeper_l07", "nand2_stepped")


CACHE = {}


def synth(root, rules, path):
    """A synthesised cell, kept for the tests that patch nothing."""
    key = str(root / path)
    if key not in CACHE:
        CACHE[key] = shareddiff.synth(root / path, rules)
    return CACHE[key]


def fresh(root, rules, path):
    return shareddiff.synth(root / path, rules)


def half_rule(rules, rule):
    return -(-rules.nm(rule.um) // 10) * 5


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_inverter_takes_two_sites_with_its_gate_on_the_site_edge(root, rules):
    cell = synth(root, rules, "cells/inv_1.sp")
    assert cell.order.rows() == {"P": "A", "N": "A"}
    assert cell.order.breaks == 0
    assert cell.sites == 2 and cell.width == 960
    assert cell.placement.gates == [480]


def test_columns_stand_on_site_edges_and_take_one_site_each_plus_one(root, rules):
    cell = synth(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.placement.gates == [480, 960]
    assert cell.sites == 3


@pytest.mark.parametrize("path", ["cells/inv_1.sp", *(f"tests/cases/{name}.sp" for name in CASES)])
def test_side_edges_keep_half_of_each_spacing_rule(root, rules, path):
    cell = synth(root, rules, path)
    keep = {"diff": rules.DIFF_SPACING, "poly": rules.POLY_SPACING, "licon1": rules.LICON_SPACING,
            "npc": rules.NPC_SPACING}
    rails = {box for box in cell.placement.rails.values()}
    for layer, net, box in cell.shapes:
        rule = keep.get(layer) or (rules.LI_SPACING if layer == "li1" and box not in rails else None)
        if rule:
            assert box.left >= half_rule(rules, rule) and box.right <= cell.width - half_rule(rules, rule), (layer, net, box)


@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand3b.sp", "tests/cases/aoi21.sp"])
def test_every_shape_is_on_the_grid_and_mcons_do_not_merge(root, rules, path):
    """nand3b's straps once landed between grid steps, and two of its mcons merged past ct.1."""
    cell = synth(root, rules, path)
    grid = rules.nm(rules.GRID_UM)
    for layer, net, box in cell.shapes:
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), (layer, net, box)
    cuts = sorted({box for layer, _, box in cell.shapes if layer == "mcon"}, key=lambda box: (box.left, box.bottom))
    for index, cut in enumerate(cuts):
        assert all(not cut.overlaps(other) for other in cuts[index + 1:]), cut


def test_li1_rails_are_drawn_once(root, rules):
    cell = synth(root, rules, "cells/inv_1.sp")
    rails = [box for layer, net, box in cell.shapes if layer == "li1" and box in cell.placement.rails.values()]
    assert len(rails) == 2


def test_every_li1_pair_of_different_nets_keeps_spacing(root, rules):
    for path in ("cells/inv_1.sp", "cells/tap_1.sp", "cells/fill_1.sp", *(f"tests/cases/{name}.sp" for name in CASES)):
        cell = synth(root, rules, path)
        shapes = [(net, box) for layer, net, box in cell.shapes if layer == "li1"]
        for index, (net, box) in enumerate(shapes):
            for other, shape in shapes[index + 1:]:
                if net != other:
                    assert box.distance(shape) >= rules.nm(rules.LI_SPACING.um), (path, net, other)


# ------------------------------------------------------------------------------
# Gate lengths
# ------------------------------------------------------------------------------

def gate_lengths(cell):
    """Width of each poly line where it crosses diffusion, in nm."""
    diffusion = [box for layer, _, box in cell.shapes if layer == "diff"]
    found = set()
    for layer, net, box in cell.shapes:
        if layer == "poly" and any(box.overlaps(other) and box.bottom < other.bottom and box.top > other.top
                                   for other in diffusion):
            found.add(box.right - box.left)
    return found


def test_long_gate_is_drawn_at_its_netlist_length(root, rules):
    cell = synth(root, rules, "tests/cases/long_l.sp")
    assert gate_lengths(cell) == {1000}
    assert cell.sites == 4


def test_keeper_length_gate_between_short_gates_costs_one_site(root, rules, tmp_path):
    """The width is the placer's; the cell at 0.15 um is placed and not routed."""
    source = root / "tests" / "cases" / "keeper_l07.sp"
    short = tmp_path / "keeper_l07.sp"
    short.write_text(source.read_text().replace("L=0.7", "L=0.15"))
    long_cell = synth(root, rules, source)
    cell = netlist.read(short, rules)
    fingers = fold.fold(cell, rules)
    short_width = place.place(cell, fingers, order.order(cell, fingers), rules).width
    assert gate_lengths(long_cell) == {150, 700}
    assert long_cell.width == short_width + rules.nm(rules.SITE_WIDTH)


def test_wider_finger_stops_poly4_short_of_the_next_gate(root, rules):
    """The AOI211 fault of the template review: B's gate runs on past the wider diffusion of A."""
    cell = synth(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.order.rows() == {"P": "A  B", "N": "A  B"}
    boxes = sorted((box for _, box in cell.placement.diffusion["n"]), key=lambda box: box.top - box.bottom)
    narrow, wide = boxes
    assert (narrow.top - narrow.bottom, wide.top - wide.bottom) == (420, 650)
    gate_left = cell.placement.gates[1] - rules.nm(rules.GATE_LENGTH) // 2
    assert wide.right == gate_left - rules.nm(rules.POLY_DIFF_SPACING.um)


@pytest.mark.parametrize("path", ["cells/celem2_1.sp", "tests/cases/nand2_stepped.sp", "tests/cases/keeper_l07.sp"])
def test_every_finger_reaches_poly7_past_its_gate(root, rules, path):
    """celem2_1's stacks are wider than its long keeper, whose gate once stood 0.045 um too close."""
    cell = synth(root, rules, path)
    extend = rules.nm(rules.DIFF_EXTEND_GATE.um)
    for side, boxes in cell.placement.diffusion.items():
        for finger, box in boxes:
            index = next(index for index, column in enumerate(cell.order.columns)
                         if getattr(column, side) and getattr(column, side).finger is finger)
            left_half, right_half = place.halves(finger.length, rules.nm(rules.GRID_UM))
            gate = cell.placement.gates[index]
            assert box.left <= gate - left_half - extend and box.right >= gate + right_half + extend, (side, index)


def test_unequal_fingers_beside_a_long_gate_stand_apart_by_poly7_and_poly4(root, rules):
    cell = synth(root, rules, "cells/celem2_1.sp")
    gates = cell.placement.gates
    columns, grid = cell.order.columns, rules.nm(rules.GRID_UM)
    keeper = next(index for index, column in enumerate(columns)
                  if column.p and column.p.finger.length > rules.nm(rules.GATE_LENGTH))
    assert columns[keeper].p.finger.width != columns[keeper - 1].p.finger.width
    room = (gates[keeper] - place.halves(columns[keeper].p.finger.length, grid)[0]
            - gates[keeper - 1] - place.halves(columns[keeper - 1].p.finger.length, grid)[1])
    assert room >= rules.nm(rules.DIFF_EXTEND_GATE.um) + rules.nm(rules.POLY_DIFF_SPACING.um)


# ------------------------------------------------------------------------------
# Contacts and routing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", ["cells/celem2_1.sp", "tests/cases/nand2_fold4.sp", "tests/cases/oai21_wide.sp"])
def test_a_joined_pad_meets_its_other_gate_lines_or_keeps_poly2(root, rules, path):
    """celem2_1's qn pad once stood 0.115 um from its second gate line, beside the bar that joins them."""
    cell = synth(root, rules, path)
    space, size = rules.nm(rules.POLY_SPACING.um), route.sizes(rules)
    joined = [contact for contact in cell.routed.contacts if len(contact.pad.columns) > 1]
    assert joined, path
    for contact in joined:
        others = set(contact.pad.columns) - {contact.pad.column}
        lines = route.gate_lines(cell.placement, set(range(len(cell.placement.gates))) - others)
        for part in route.contact_boxes(contact, size)["poly"]:
            assert all(not 0 < part.distance(line) < space for line in lines), (contact.pad.net, contact.x)

def test_inverter_output_keeps_li1_spacing_to_the_input_pad(root, rules):
    """Finding T1: the gate contact moves sideways so that Y's strap crosses the gap beside it."""
    cell = synth(root, rules, "cells/inv_1.sp")
    space = rules.nm(rules.LI_SPACING.um)
    shapes = [(net, box) for layer, net, box in cell.shapes if layer == "li1"]
    pads = [box for net, box in shapes if net == "A"]
    outputs = [box for net, box in shapes if net == "Y"]
    assert pads and outputs
    assert min(pad.distance(box) for pad in pads for box in outputs) >= space
    contact = cell.routed.contacts[0]
    assert contact.x < cell.placement.gates[0]


def licon_counts(cell):
    counts = {}
    for layer, net, box in cell.shapes:
        if layer == "licon1":
            counts[net] = counts.get(net, 0) + 1
    return counts


@pytest.mark.parametrize("reverse", [False, True])
def test_contact_search_gives_up_the_smaller_share_of_a_stack_in_either_order(root, rules, monkeypatch, reverse):
    """A's second track point costs one of VPWR's four licons rather than one of VGND's two."""
    options = route.contact_options
    monkeypatch.setattr(route, "contact_options",
                        lambda *args: (lambda found: (found[0][::-1] if reverse else found[0], found[1]))(options(*args)))
    counts = licon_counts(fresh(root, rules, "cells/inv_1.sp"))
    assert counts["VGND"] == 2 and counts["VPWR"] == 3


@pytest.mark.parametrize("figure,limit,words", [("attempts", "ATTEMPT_LIMIT", "attempts"),
                                                ("steps", "STEP_LIMIT", "maze steps"),
                                                ("candidates", "CANDIDATE_LIMIT", "candidate contacts")])
def test_contact_search_holds_at_each_count_and_fails_one_under(root, rules, monkeypatch, figure, limit, words):
    """With one mode, whose share is the whole attempt limit.

    The search is run alone, since one attempt under, inv_1 routes with a spare
    site within a quarter of the limit.
    """
    monkeypatch.setattr(route, "MODES", route.MODES[:1])
    cell = fresh(root, rules, "cells/inv_1.sp")
    needed = getattr(cell.routed, figure)
    monkeypatch.setattr(route, limit, needed)
    assert getattr(route.route(cell.placement, cell.netlist, rules), figure) == needed
    monkeypatch.setattr(route, limit, needed - 1)
    with pytest.raises(route.RouteError, match=f"inv_1: the gate contact search reached its limit of {needed - 1} {words}"):
        route.route(cell.placement, cell.netlist, rules)


def test_output_that_li1_cannot_complete_fails_with_its_net_and_writes_nothing(root, tmp_path, capsys):
    """Finding T3: a port net gets no met1 strap."""
    path = root / "tests" / "cases" / "unroutable" / "crossed_outputs.sp"
    assert cli.main(["synth", str(path), "--rules", str(root / "rules" / "hs333.py"), "-o", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "crossed_outputs: the net Y cannot be completed in li1" in error
    assert "li1 of" in error
    assert not list(tmp_path.iterdir())


def test_internal_net_that_li1_cannot_complete_gets_a_met1_strap(root, rules, tmp_path):
    """aoi21's p1 must pass the VPWR contact between its two P contacts; a met1 strap joins them."""
    cell = synth(root, rules, "tests/cases/aoi21.sp")
    assert cell.met1_straps == 1 and "met1 straps 1" in cell.report()
    metal = [(layer, net) for layer, net, box in cell.shapes if layer in ("met1", "mcon") and net not in ("VGND", "VPWR")]
    assert sorted(metal) == [("mcon", "p1"), ("mcon", "p1"), ("met1", "p1"), ("met1", "p1"), ("met1", "p1")]
    path = tmp_path / "aoi21.gds"
    cell.write_gds(path)
    lef = abstract.lef(path, root / "rules" / "hs333.py")
    obstructions = lef[lef.index("  OBS"):]
    assert "LAYER met1 ;" in obstructions and "LAYER mcon ;" in obstructions


def test_strap_pads_take_m1_5_across_and_m1_4_along(root, rules):
    """A pad 0.17 + 2 x 0.06 um wide and 0.17 + 2 x 0.03 um tall, around each mcon of the strap."""
    cell = synth(root, rules, "tests/cases/aoi21.sp")
    cuts = [box for layer, net, box in cell.shapes if layer == "mcon" and net == "p1"]
    pads = [box for layer, net, box in cell.shapes if layer == "met1" and net == "p1"
            and any(box.left < cut.left and cut.right < box.right for cut in cuts)
            and (box.right - box.left, box.top - box.bottom) == (290, 230)]
    assert len(cuts) == 2 and len(pads) == 2
    for cut, pad in zip(sorted(cuts, key=lambda box: box.left), sorted(pads, key=lambda box: box.left)):
        assert (cut.left - pad.left, pad.top - cut.top) == (60, 30)


@pytest.mark.parametrize("path,passes", [("tests/cases/nondual/tgate.sp", True),
                                         ("tests/cases/nondual/clkinv.sp", True),
                                         ("tests/cases/nand2.sp", False),
                                         ("tests/cases/xor2.sp", False)])
def test_rows_that_pass_signals_between_rows_route_their_ports_first(root, rules, path, passes):
    """A transmission gate joins one pair of signal nets on both rows, and a clocked inverter splits a column."""
    cell = netlist.read(root / path, rules)
    fingers = fold.fold(cell, rules)
    assert shareddiff.passing(fingers, order.order(cell, fingers)) is passes


# ------------------------------------------------------------------------------
# Spare sites
# ------------------------------------------------------------------------------

def routes_only_with(spare, where):
    """A router that fails at where unless the placement holds the given spare sites."""
    real = route.route

    def fake(placement, source, rules, share=1, ports_first=False):
        if placement.spare != spare or ports_first:
            raise route.RouteError(f"{placement.cell}: blocked", where)
        return real(placement, source, rules, share)
    return fake


@pytest.mark.parametrize("where,spare", [(40, (0,)), (1400, (2,))])
def test_spare_site_goes_first_to_the_boundary_nearest_the_failure(root, rules, monkeypatch, where, spare):
    """nand2_stepped's boundaries lie at x = 0, 0.72 and 1.44 um."""
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 1)
    monkeypatch.setattr(route, "route", routes_only_with(spare, where))
    cell = fresh(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.placement.spare == spare and cell.sites == 4
    other = (2,) if spare == (0,) else (0,)
    monkeypatch.setattr(route, "route", routes_only_with(other, where))
    with pytest.raises(route.RouteError, match=f"one or two spare sites at x = {'0' if spare == (0,) else '1.44'} um, nor with "
                                                   "the port nets first$"):
        fresh(root, rules, "tests/cases/nand2_stepped.sp")


def test_spare_site_holds_at_the_count_of_places_and_fails_one_under(root, rules, monkeypatch):
    monkeypatch.setattr(route, "route", routes_only_with((2,), 0))
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 3)
    assert fresh(root, rules, "tests/cases/nand2_stepped.sp").placement.spare == (2,)
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 2)
    with pytest.raises(route.RouteError, match=r"^nand2_stepped: blocked; nor does it route with one or two spare "
                                               r"sites at x = 0, 0.72 um, nor with the port nets first$"):
        fresh(root, rules, "tests/cases/nand2_stepped.sp")


def test_two_spare_sites_come_after_every_single_one_and_hold_the_nearest(root, rules, monkeypatch):
    """The least width, three single places and the pair (0, 1) fail before the pair (0, 2) routes."""
    monkeypatch.setattr(route, "route", routes_only_with((0, 2), 0))
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 3)
    cell = fresh(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.placement.spare == (0, 2) and cell.sites == 5
    assert "spare sites 2, at the left end, at the right end; 5 placements before it did not route\n" in cell.report()
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 2)
    with pytest.raises(route.RouteError, match="nor does it route"):
        fresh(root, rules, "tests/cases/nand2_stepped.sp")
    monkeypatch.setattr(shareddiff, "SPARE_PLACES", 3)
    monkeypatch.setattr(route, "route", routes_only_with((1, 2), 0))
    with pytest.raises(route.RouteError, match="nor does it route"):
        fresh(root, rules, "tests/cases/nand2_stepped.sp")


def test_port_nets_go_first_where_no_spare_site_routes(root, rules, monkeypatch):
    """The least width, three single places and two pairs fail with the storage and output nets first."""
    real = route.route

    def fake(placement, source, rules, share=1, ports_first=False):
        if not ports_first:
            raise route.RouteError(f"{placement.cell}: blocked", 720)
        return real(placement, source, rules, share, ports_first)
    monkeypatch.setattr(route, "route", fake)
    cell = fresh(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.ports_first and cell.placement.spare == () and cell.unrouted == 6
    assert "net order   port nets first\n" in cell.report()


def test_port_nets_come_before_storage_and_outputs_only_when_asked(root, rules):
    cell = synth(root, rules, "cells/celem2_1.sp")
    assert route.net_order(cell.placement, cell.netlist) == ["qn", "Q", "A", "B"]
    assert route.net_order(cell.placement, cell.netlist, ports_first=True) == ["A", "B", "Q", "qn"]
    assert "net order   storage and output nets first\n" in cell.report()


def test_failure_without_a_place_gets_no_spare_site(root, rules, monkeypatch):
    monkeypatch.setattr(route, "route", routes_only_with((1,), None))
    with pytest.raises(route.RouteError, match="^nand2_stepped: blocked$"):
        fresh(root, rules, "tests/cases/nand2_stepped.sp")


@pytest.mark.parametrize("spare,gates,words", [((1,), [480, 1440], "between columns 0 and 1; 1 placement"),
                                               ((0,), [960, 1440], "at the left end; 2 placements"),
                                               ((2,), [480, 960], "at the right end; 3 placements")])
def test_spare_site_widens_the_cell_where_it_stands(root, rules, monkeypatch, spare, gates, words):
    """The failure stands on boundary 1, and the two ends tie, the left end first."""
    monkeypatch.setattr(route, "route", routes_only_with(spare, 720))
    cell = fresh(root, rules, "tests/cases/nand2_stepped.sp")
    assert cell.placement.gates == gates and cell.width == 1920
    assert f"spare sites 1, {words} before it did not route\n" in cell.report()


def test_spare_search_takes_its_share_of_the_attempt_limit(root, rules, monkeypatch):
    monkeypatch.setattr(route, "MODES", route.MODES[:1])
    cell = fresh(root, rules, "cells/inv_1.sp")
    needed = cell.routed.attempts
    monkeypatch.setattr(route, "ATTEMPT_LIMIT", 2 * needed)
    assert route.route(cell.placement, cell.netlist, rules, 0.5).attempts == needed
    monkeypatch.setattr(route, "ATTEMPT_LIMIT", 2 * needed - 1)
    with pytest.raises(route.RouteError, match=f"limit of {needed - 1} attempts"):
        route.route(cell.placement, cell.netlist, rules, 0.5)


# ------------------------------------------------------------------------------
# Pins and report
# ------------------------------------------------------------------------------

def test_every_signal_port_has_one_label_on_an_li1_track_point(root, rules):
    cell = synth(root, rules, "cells/inv_1.sp")
    (x0, dx), (y0, dy) = rules.LI_TRACKS_X, rules.LI_TRACKS_Y
    labels = [(text, x, y) for layer, text, x, y in cell.labels if layer == "li1.label"]
    assert sorted(text for text, _, _ in labels) == ["A", "Y"]
    for text, x, y in labels:
        assert (x - rules.nm(x0)) % rules.nm(dx) == 0 and (y - rules.nm(y0)) % rules.nm(dy) == 0, text
        boxes = [box for kind, net, box in cell.shapes if kind == "li1" and net == text]
        assert any(box.left <= x <= box.right and box.bottom <= y <= box.top for box in boxes), text


@pytest.mark.parametrize("path,ports", [("tests/cases/ports/inv_reversed.sp", "Y VPWR VPB VNB VGND A"),
                                        ("cells/tap_1.sp", "VGND VPWR"), ("cells/fill_1.sp", "VGND VNB VPB VPWR")])
def test_prboundary_holds_the_port_line_and_nothing_else_does(root, rules, tmp_path, path, ports):
    gds = tmp_path / "cell.gds"
    synth(root, rules, path).write_gds(gds)
    polygons = gdstk.read_gds(str(gds)).top_level()[0].polygons
    marked = [polygon for polygon in polygons if polygon.properties]
    assert [(polygon.layer, polygon.datatype) for polygon in marked] == [rules.LAYERS["prBoundary"]]
    assert marked[0].get_gds_property(1).rstrip("\0") == ports
    assert abstract.Drawing(gds, rules).port_order() == ports.split()


def test_report_names_order_contacts_and_straps(root, rules):
    report = synth(root, rules, "cells/inv_1.sp").report()
    assert "P           A\n" in report and "N           A\n" in report
    assert "A column 0 at (0.325," in report
    assert "met1 straps" in report
    assert "spare sites 0\n" in report


def test_report_says_whether_the_row_was_hinted_or_searched(root, rules, tmp_path):
    source = root / "tests" / "cases" / "order" / "nand2.sp"
    hinted = tmp_path / "nand2.sp"
    hinted.write_text(source.read_text().replace(".ends", "*.hint order P XP2 XP1\n*.hint order N XN2 XN1\n.ends"))
    assert "row order   searched\n" in shareddiff.synth(source, rules).report()
    cell = shareddiff.synth(hinted, rules)
    assert "row order   from the *.hint order lines\n" in cell.report()
    assert str(cell.order).splitlines()[0].split()[1:] == ["B", "A"]
