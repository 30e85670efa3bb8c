# ==============================================================================
# test_order.py   gate order search, its cost and its state limit
# ==============================================================================

import itertools
import re
import random
import types

import pytest

from shareddiff import fold, graphs, netlist, order

CASES = ("tests", "cases", "order")


def ordered(path, rules, text=None):
    cell = netlist.parse(text, str(path), rules) if text else netlist.read(path, rules)
    return order.order(cell, fold.fold(cell, rules))


def case(root, name):
    return root.joinpath(*CASES, name)


def facts_of(path, rules):
    cell = netlist.read(path, rules)
    fingers = fold.fold(cell, rules)
    return cell, fingers, order.Facts.of(cell, fingers)


def shuffled(text, seed):
    """The netlist with its device lines in another order."""
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    random.Random(seed).shuffle(devices)
    return "\n".join(devices.pop(0) if line.startswith("X") else line for line in lines) + "\n"


def paired_orders(fingers):
    """Every row in which each column pairs one P and one N finger, both ways round."""
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    ways = lambda finger: [order.Placed(finger, finger.source, finger.drain), order.Placed(finger, finger.drain, finger.source)]
    for p_row in itertools.permutations(p_fingers):
        for n_row in itertools.permutations(n_fingers):
            for placed_p in itertools.product(*map(ways, p_row)):
                for placed_n in itertools.product(*map(ways, n_row)):
                    yield [order.Column(p, n) for p, n in zip(placed_p, placed_n)]


def collapsed(row):
    """The gate names of a row with repeats of one gate and empty places left out."""
    names = [word.split("[")[0] for word in row.replace("|", " ").split() if word != "."]
    return [name for index, name in enumerate(names) if not index or names[index - 1] != name]


# ------------------------------------------------------------------------------
# Known best orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name,rows,cost", [
    ("nand2.sp", {"P": "A  B", "N": "A  B"}, 202),
    ("nor2.sp", {"P": "A  B", "N": "A  B"}, 202),
    ("buffer.sp", {"P": "A  MID", "N": "A  MID"}, 203),
])
def test_small_cells_take_their_best_order(root, rules, name, rows, cost):
    """The output on one contact on each side (2 x 100), and Y over two half columns or MID over three."""
    result = ordered(case(root, name), rules)
    assert (result.rows(), result.cost, result.breaks, result.splits) == (rows, cost, 0, 0)


def test_aoi21_shares_all_diffusion(root, rules):
    result = ordered(root / "tests" / "cases" / "aoi21.sp", rules)
    assert result.rows() == {"P": "A1  A2  B1", "N": "A1  A2  B1"}
    assert (result.breaks, result.splits, result.cost) == (0, 0, 206)


@pytest.mark.parametrize("path", ["tests/cases/order/nand2.sp", "tests/cases/order/nor2.sp",
                                  "tests/cases/aoi21.sp", "tests/cases/order/buffer.sp"])
def test_cost_is_the_least_of_every_paired_row(root, rules, path):
    """An unpaired column costs more than any of these rows, so the least paired row is the least of all."""
    cell, fingers, facts = facts_of(root / path, rules)
    costs = sorted({order.evaluate(columns, facts) for columns in paired_orders(fingers)})
    result = order.order(cell, fingers)
    assert result.cost == costs[0] == order.evaluate(result.columns, facts)
    assert costs[0] < order.COST["unpaired"]


def test_two_stages_join_at_the_rails(root, rules):
    cell, fingers, _ = facts_of(case(root, "buffer.sp"), rules)
    assert len(graphs.stages(fingers)) == 2
    columns = order.order(cell, fingers).columns
    assert columns[0].p.right == "VPWR" == columns[1].p.left
    assert columns[0].n.right == "VGND" == columns[1].n.left


def test_folded_output_stands_on_one_contact_between_its_fingers(root, rules):
    text = """.subckt inv2 A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15
.ends
"""
    result = ordered("inv2.sp", rules, text)
    assert [(column.p.left, column.p.right) for column in result.columns] == [("VPWR", "Y"), ("Y", "VPWR")]
    assert [(column.n.left, column.n.right) for column in result.columns] == [("VGND", "Y"), ("Y", "VGND")]


def test_keeper_stands_next_to_the_inverter_it_closes_a_loop_with(root, rules):
    cell, fingers, facts = facts_of(case(root, "celem2.sp"), rules)
    assert [loop.nodes for loop in graphs.feedback_loops(fingers)] == [("Q", "X")]
    assert {"Q", "X"} <= facts.watched
    columns = order.order(cell, fingers).columns
    keeper = [index for index, column in enumerate(columns) if column.p.finger.device == "XPK"]
    inverter = [index for index, column in enumerate(columns) if column.p.finger.device == "XP3"]
    assert abs(keeper[0] - inverter[0]) == 1


def test_storage_comment_marks_a_node(rules):
    text = """.subckt hold A VGND VNB VPB VPWR Y
*.storage m
XP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 m A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN2 Y m VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
"""
    cell = netlist.parse(text, "hold.sp", rules)
    assert order.Facts.of(cell, fold.fold(cell, rules)).watched == {"m", "Y"}


# ------------------------------------------------------------------------------
# Breaks
# ------------------------------------------------------------------------------

def test_no_common_trail_takes_the_least_breaks(root, rules):
    """Six odd vertices in the P graph need three trails, so two breaks and no more."""
    cell, fingers, _ = facts_of(case(root, "star.sp"), rules)
    trails, _ = graphs.trails_needed(graphs.diffusion_graph(fingers, "p"))
    result = order.order(cell, fingers)
    assert trails == 3
    assert result.breaks == trails - 1 and result.splits == 0
    assert result.rows()["P"].count("|") == 2


def test_diffusion_graph_labels_fingers_with_their_gates(root, rules):
    _, fingers, _ = facts_of(case(root, "nand2.sp"), rules)
    graph = graphs.diffusion_graph(fingers, "n")
    assert sorted((*sorted(ends), gate) for *ends, gate in graph.edges(data="gate")) == [("MID", "VGND", "B"),
                                                                                       ("MID", "Y", "A")]


# ------------------------------------------------------------------------------
# Folded devices
# ------------------------------------------------------------------------------

def test_eight_fingers_take_the_order_of_one(root, rules):
    path = case(root, "nand2_folded.sp")
    folded = ordered(path, rules)
    single = ordered(path, rules, path.read_text().replace("W=10.0", "W=1.0"))
    assert sum(1 for column in folded.columns if column.p and column.p.finger.device == "XP1") == 8
    assert {side: collapsed(row) for side, row in folded.rows().items()} == \
           {side: collapsed(row) for side, row in single.rows().items()} == {"P": ["A", "B"], "N": ["A", "B"]}
    assert folded.breaks == single.breaks == 0
    assert folded.states < order.STATE_LIMIT


def test_twenty_micrometre_devices_order_within_a_thousand_states(root, rules):
    """Identical fingers never multiply the states; 39 fingers visited 276 states when this test was written."""
    path = case(root, "inv_wide.sp")
    cell = netlist.read(path, rules)
    fingers = fold.fold(cell, rules)
    result = order.order(cell, fingers)
    assert result.states <= 1000
    assert (len(fingers), result.breaks, result.splits) == (39, 0, 0)


# ------------------------------------------------------------------------------
# Non-dual stacks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name,rows,splits,breaks,cost", [
    # One split column (600), A and Z on a P and an N region each (4 x 100)
    ("transmission_gate.sp", {"P": "CLKN", "N": "CLK"}, 1, 0, 1000),
    # One split column (600), Y on a P and an N region (2 x 100)
    ("clocked_inverter.sp", {"P": "A  CLKN", "N": "A  CLK"}, 1, 0, 800),
    # Each clock column pairs a half of the gate with the inverter's device of
    # the same clock, and the N row breaks once (1000); D on two regions
    # (2 x 100), D and n1 over four half columns each (8)
    ("opposite_phases.sp", {"P": "CLKN  CLK  Q", "N": "CLKN  CLK  | Q"}, 0, 1, 1208),
])
def test_non_dual_stacks_take_the_orders_worked_by_hand(root, rules, name, rows, splits, breaks, cost):
    result = ordered(case(root, name), rules)
    assert (result.rows(), result.splits, result.breaks, result.cost) == (rows, splits, breaks, cost)


def test_opposite_phases_pay_a_break_before_a_second_split(root, rules):
    """The gate's halves in one split column each cost 2 x 600, D 2 x 100, and CLK and CLKN two half columns each."""
    cell, fingers, facts = facts_of(case(root, "opposite_phases.sp"), rules)
    by_device = {finger.device: finger for finger in fingers}
    placed = lambda device, left, right: order.Placed(by_device[device], left, right)
    split = [order.Column(placed("XP1", "D", "m"), placed("XN1", "D", "m")),
             order.Column(placed("XP3", "m", "p1"), placed("XN3", "m", "n1")),
             order.Column(placed("XP2", "p1", "VPWR"), placed("XN2", "n1", "VGND"))]
    assert order.evaluate(split, facts) == 2 * 600 + 2 * 100 + 2 * 2 == 1404
    assert ordered(case(root, "opposite_phases.sp"), rules).cost == 1208 < 1404


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_d_latch_orders_within_the_limit_whatever_its_line_order(root, rules, seed):
    path = root / "tests" / "cases" / "nondual" / "dlatch_tg.sp"
    text = shuffled(path.read_text(), seed)
    assert text != path.read_text()
    first, second = ordered(path, rules), ordered(path, rules, text)
    assert (first.rows(), first.cost) == (second.rows(), second.cost)
    assert first.states < order.STATE_LIMIT


# ------------------------------------------------------------------------------
# Port crossings
# ------------------------------------------------------------------------------

def row_of(cell, fingers, sides):
    """Columns from (P device, left net, N device, left net) tuples, None for an empty half."""
    by_device = {finger.device: finger for finger in fingers}
    columns = []
    for device_p, left_p, device_n, left_n in sides:
        halves = []
        for device, left in ((device_p, left_p), (device_n, left_n)):
            if device is None:
                halves.append(None)
                continue
            finger = by_device[device]
            right = finger.drain if left == finger.source else finger.source
            halves.append(order.Placed(finger, left, right))
        columns.append(order.Column(*halves))
    return order.restitch(columns, (None, None))[0]


def test_crossed_outputs_cross_each_other_both_ways(root, rules):
    cell, fingers, _ = facts_of(root / "tests" / "cases" / "unroutable" / "crossed_outputs.sp", rules)
    assert order.port_crossings(order.order(cell, fingers).columns, set(cell.ports)) == 2


@pytest.mark.parametrize("path", ["tests/cases/nand2.sp", "tests/cases/aoi21.sp", "tests/cases/order/inv_wide.sp",
                                  "tests/cases/order/opposite_phases.sp"])
def test_gates_that_route_have_no_port_crossing(root, rules, path):
    cell, fingers, _ = facts_of(root / path, rules)
    assert order.port_crossings(order.order(cell, fingers).columns, set(cell.ports)) == 0


@pytest.mark.parametrize("sides,count", [
    # A on both rows at the left, Z on both at the right: two walls apart
    ([("XP1", "A", "XN1", "A")], 0),
    # A at the P left and the N right, Z the other way: the walls cross
    ([("XP1", "A", None, None), (None, None, "XN1", "Z")], 2),
])
def test_walls_cross_only_where_their_rows_disagree(root, rules, sides, count):
    cell, fingers, _ = facts_of(case(root, "transmission_gate.sp"), rules)
    assert order.port_crossings(row_of(cell, fingers, sides), set(cell.ports)) == count


def test_a_gate_pad_beyond_a_wall_on_each_side_crosses_it(root, rules):
    """m stands on both rows between the two columns that CLK and CLKN each gate, and only a port net counts."""
    cell, fingers, _ = facts_of(case(root, "opposite_phases.sp"), rules)
    columns = row_of(cell, fingers, [("XP1", "D", "XN1", "D"), ("XP3", "m", "XN3", "m"), ("XP2", "p1", "XN2", "n1")])
    assert order.port_crossings(columns, set(cell.ports)) == 0
    assert order.port_crossings(columns, set(cell.ports) | {"m"}) == 2


def test_alternatives_keep_a_row_without_crossings(root, rules):
    cell, fingers, _ = facts_of(root / "tests" / "cases" / "nand2.sp", rules)
    best = order.order(cell, fingers)
    assert order.alternatives(cell, fingers, best) == [best]


@pytest.mark.parametrize("name", ["tgate.sp", "dlatch_ci.sp", "mux2i_tg.sp"])
def test_alternatives_are_rows_without_crossings_cheapest_first(root, rules, name):
    cell, fingers, facts = facts_of(root / "tests" / "cases" / "nondual" / name, rules)
    best = order.order(cell, fingers)
    ports = set(cell.ports)
    assert order.port_crossings(best.columns, ports) > 0
    rows = order.alternatives(cell, fingers, best)
    costs = [row.cost for row in rows]
    assert costs == sorted(costs) and 0 < len(rows) <= order.ROUTED_ORDERS
    assert [order.port_crossings(row.columns, ports) for row in rows] == [0] * len(rows)
    assert all(row.cost == order.evaluate(row.columns, facts) for row in rows)


def test_alternatives_keep_the_best_row_where_every_row_crosses(root, rules):
    cell, fingers, _ = facts_of(root / "tests" / "cases" / "unroutable" / "crossed_outputs.sp", rules)
    best = order.order(cell, fingers)
    assert order.alternatives(cell, fingers, best) == [best]


@pytest.mark.parametrize("limit,rows", [(48, 48), (47, 6)])
def test_alternatives_weigh_fewer_rows_past_the_row_limit(root, rules, monkeypatch, limit, rows):
    """dlatch_ci's three stages in six orders: two rows of each stage make 48 rows, one row of each makes 6."""
    cell, fingers, _ = facts_of(root / "tests" / "cases" / "nondual" / "dlatch_ci.sp", rules)
    best = order.order(cell, fingers)
    weighed = []
    real = order.crossings
    monkeypatch.setattr(order, "crossings", lambda columns, ports: weighed.append(1) or real(columns, ports))
    monkeypatch.setattr(order, "ROW_LIMIT", limit)
    order.alternatives(cell, fingers, best)
    assert len(weighed) == 1 + rows


# ------------------------------------------------------------------------------
# Netlist order and state limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shuffled_device_lines_give_the_same_order(root, rules, seed):
    path = case(root, "dffr.sp")
    text = shuffled(path.read_text(), seed)
    assert text != path.read_text()
    first, second = ordered(path, rules), ordered(path, rules, text)
    assert (first.rows(), first.cost) == (second.rows(), second.cost)
    assert first.cost == order.evaluate(first.columns, facts_of(path, rules)[2])
    assert first.breaks == 0 and first.states < order.STATE_LIMIT


def test_state_limit_holds_at_the_count_and_fails_one_under(root, rules, monkeypatch):
    path = case(root, "nand2.sp")
    needed = ordered(path, rules).states
    monkeypatch.setattr(order, "STATE_LIMIT", needed)
    assert ordered(path, rules).states == needed
    monkeypatch.setattr(order, "STATE_LIMIT", needed - 1)
    with pytest.raises(order.OrderError, match=f"^nand2: the order search of stage 0 reached its limit of "
                                               f"{needed - 1} states without an answer$"):
        ordered(path, rules)


def test_state_limit_names_the_stage_that_reached_it(root, rules, monkeypatch):
    path = root / "tests" / "cases" / "nand3b.sp"
    counts = ordered(path, rules).stage_states
    assert counts[1] > counts[0]
    monkeypatch.setattr(order, "STATE_LIMIT", counts[1] - 1)
    with pytest.raises(order.OrderError, match="nand3b: the order search of stage 1 reached its limit"):
        ordered(path, rules)


def test_stage_order_search_has_the_same_limit(root, rules, monkeypatch):
    """Two inverters take few states each, and the order of the two stages takes more."""
    path = case(root, "buffer.sp")
    result = ordered(path, rules)
    assert result.states > max(result.stage_states)
    monkeypatch.setattr(order, "STATE_LIMIT", result.states - 1)
    with pytest.raises(order.OrderError, match="^buffer: the stage order search reached its limit of "):
        ordered(path, rules)


def test_unequal_costs_pick_the_cheaper_in_either_order(root, rules):
    """Renaming the devices makes the search meet the rows of AOI21 in the other order."""
    path = root / "tests" / "cases" / "aoi21.sp"
    text = path.read_text()
    renamed = text
    for first, second in (("XP1", "XP3"), ("XN1", "XN3")):
        renamed = renamed.replace(first, "SWAP").replace(second, first).replace("SWAP", second)
    cell, fingers, facts = facts_of(path, rules)
    costs = sorted({order.evaluate(columns, facts) for columns in paired_orders(fingers)})
    assert costs[0] < costs[1]
    results = [ordered(path, rules, source) for source in (text, renamed)]
    assert [result.cost for result in results] == [costs[0], costs[0]]
    assert results[0].rows() == results[1].rows()


# ------------------------------------------------------------------------------
# Interleaved gate nets
# ------------------------------------------------------------------------------

def gate_row(*gates):
    """Columns that hold only the given gate names, for counting interleaved spans."""
    placed = lambda gate: types.SimpleNamespace(finger=types.SimpleNamespace(gate=gate))
    return [order.Column(placed(gate), placed(gate)) for gate in gates]


@pytest.mark.parametrize("gates,count", [(("A", "B", "A", "B"), 1), (("B", "A", "B", "A"), 1),
                                         (("A", "B", "B", "A"), 0), (("B", "A", "A", "B"), 0),
                                         (("A", "B", "C", "A", "C", "B"), 2), (("A", "A", "B", "B"), 0)])
def test_interleaved_counts_spans_that_overlap_without_nesting(gates, count):
    assert order.interleaved(gate_row(*gates)) == count


def test_a_stage_turns_round_where_that_untangles_two_gate_nets(root, rules):
    """xor2's inverters A and B meet the AOI22's A and B; one way round the spans nest."""
    cell, fingers, facts = facts_of(root / "tests" / "cases" / "xor2.sp", rules)
    result = order.order(cell, fingers)
    assert order.interleaved(result.columns) == 0
    cut = next(index for index, column in enumerate(result.columns) if column.broken)
    stages = [result.columns[:cut], result.columns[cut:]]
    tangled = order.restitch(stages[0] + order.mirror(stages[1]), (None, None))[0]
    assert order.interleaved(tangled) == 1
    assert order.evaluate(tangled, facts) == order.evaluate(result.columns, facts)
    for given in ([stages[0], stages[1]], [stages[0], order.mirror(stages[1])]):
        assert order.interleaved(order.untangled(given, facts)) == 0


def tangles(columns, cell):
    return order.interleaved(columns) + order.enclosed(columns, set(cell.ports))


def test_stage_orders_are_tried_up_to_the_row_limit(root, rules, monkeypatch):
    """xor2 in three stages, the inverters of A and B first: 3! orders, 2 ** 3 turnings."""
    cell, fingers, facts = facts_of(root / "tests" / "cases" / "xor2.sp", rules)
    columns = order.order(cell, fingers).columns
    inverters = sorted(columns[:2], key=lambda column: column.p.finger.gate)
    stages = [[inverters[0]], [inverters[1]], columns[2:]]
    assert tangles(order.restitch([column for stage in stages for column in stage], (None, None))[0], cell) == 1
    monkeypatch.setattr(order, "TANGLE_LIMIT", 48)
    assert tangles(order.untangled(stages, facts, set(cell.ports)), cell) == 0
    monkeypatch.setattr(order, "TANGLE_LIMIT", 47)
    assert tangles(order.untangled(stages, facts, set(cell.ports)), cell) == 1


def test_turnings_alone_are_tried_up_to_the_row_limit(root, rules, monkeypatch):
    cell, fingers, facts = facts_of(root / "tests" / "cases" / "xor2.sp", rules)
    columns = order.order(cell, fingers).columns
    cut = next(index for index, column in enumerate(columns) if column.broken)
    stages = [columns[:cut], order.mirror(columns[cut:])]
    before = tangles(order.restitch(stages[0] + stages[1], (None, None))[0], cell)
    monkeypatch.setattr(order, "TANGLE_LIMIT", 4)
    assert tangles(order.untangled(stages, facts, set(cell.ports)), cell) == 0
    monkeypatch.setattr(order, "TANGLE_LIMIT", 3)
    assert tangles(order.untangled(stages, facts, set(cell.ports)), cell) == before > 0


def crossing_row(p_ends, n_ends):
    """Three columns gated A, B, A, whose P and N fingers have the given end nets."""
    placed = lambda gate, ends: types.SimpleNamespace(finger=types.SimpleNamespace(gate=gate), left=ends[0],
                                                      right=ends[1])
    return [order.Column(placed(gate, p), placed(gate, n)) for gate, p, n in zip("ABA", p_ends, n_ends)]


@pytest.mark.parametrize("n_ends,ports,count", [
    ((("VGND", "m"), ("m", "Y"), ("Y", "k")), {"A", "B", "Y"}, 1),
    ((("VGND", "m"), ("m", "k"), ("k", "Y")), {"A", "B", "Y"}, 0),
    ((("VGND", "m"), ("m", "Y"), ("Y", "k")), {"A", "B"}, 0),
    ((("VGND", "m"), ("m", "Y"), ("Y", "k")), {"B", "Y"}, 0),
])
def test_enclosed_counts_port_crossings_inside_a_port_gate_span(n_ends, ports, count):
    """Y's P contact stands between the first two columns; A spans all three."""
    p_ends = (("VPWR", "Y"), ("Y", "n"), ("n", "VPWR"))
    assert order.enclosed(crossing_row(p_ends, n_ends), ports) == count


# ------------------------------------------------------------------------------
# Least cost against every common trail
# ------------------------------------------------------------------------------

def common_trails(fingers):
    """Every row that pairs a P trail and an N trail of one gate sequence, with no break."""
    def trails(kind):
        side, found = [finger for finger in fingers if finger.kind == kind], {}

        def extend(used, end, placed):
            if len(placed) == len(side):
                found.setdefault(tuple(way.finger.gate for way in placed), []).append(placed)
                return
            for finger in side:
                if finger in used:
                    continue
                for left, right in ((finger.source, finger.drain), (finger.drain, finger.source)):
                    if end is None or left == end:
                        extend(used | {finger}, right, placed + [order.Placed(finger, left, right)])
        extend(frozenset(), None, [])
        return found
    p_rows, n_rows = trails("p"), trails("n")
    for gates in set(p_rows) & set(n_rows):
        for p_row in p_rows[gates]:
            for n_row in n_rows[gates]:
                yield [order.Column(p, n) for p, n in zip(p_row, n_row)]


@pytest.mark.xfail(strict=True, reason="listed miss: the order search returns 492 for the conventional C-element, "
                                       "whose row A A B Q B qn costs 472")
def test_conventional_c_element_takes_the_least_common_trail(root, rules):
    cell, fingers, facts = facts_of(case(root, "celem2_conventional.sp"), rules)
    least = min(order.evaluate(columns, facts) for columns in common_trails(fingers))
    assert order.order(cell, fingers).cost == least


def test_common_trails_find_the_least_row_of_aoi21(root, rules):
    """The brute force of the test above agrees with the search where the search is known to be right."""
    cell, fingers, facts = facts_of(root / "tests" / "cases" / "aoi21.sp", rules)
    least = min(order.evaluate(columns, facts) for columns in common_trails(fingers))
    assert order.order(cell, fingers).cost == least == 206


# ------------------------------------------------------------------------------
# Order hints
# ------------------------------------------------------------------------------

def hinted(root, rules, name, *lines):
    text = case(root, name).read_text().replace(".ends", "\n".join(lines) + "\n.ends")
    return ordered(case(root, name), rules, text)


def test_order_hint_fixes_the_row_and_shares_its_diffusion(root, rules):
    result = hinted(root, rules, "nand2.sp", "*.hint order P XP2 XP1", "*.hint order N XN2 XN1")
    assert (result.rows(), result.breaks, result.splits, result.hinted) == ({"P": "B  A", "N": "B  A"}, 0, 0, True)
    assert result.cost == order.evaluate(result.columns, order.Facts.of(*facts_of(case(root, "nand2.sp"), rules)[:2]))


def test_order_hint_may_split_columns(root, rules):
    result = hinted(root, rules, "nand2.sp", "*.hint order p XP1 XP2", "*.hint order n XN2 XN1")
    assert (result.rows(), result.breaks, result.splits) == ({"P": "A  B", "N": "B  A"}, 0, 2)


def test_order_hint_turns_each_finger_of_a_fold_to_share_diffusion(root, rules):
    result = hinted(root, rules, "nand2_folded.sp", "*.hint order P " + "XP1 " * 8 + "XP2",
                    "*.hint order N " + ". " * 7 + "XN1 XN2")
    assert (result.breaks, result.splits, [column.p.finger.index for column in result.columns[:8]]) == \
        (0, 0, list(range(8)))


def test_order_hint_takes_the_fewer_breaks_over_the_first_way_round(root, rules):
    """XN1 laid source first would end on Y, which XN2 cannot share."""
    result = hinted(root, rules, "nand2.sp", "*.hint order P XP1 XP2", "*.hint order N XN1 XN2")
    assert (result.columns[0].n.right, result.breaks) == ("MID", 0)


@pytest.mark.parametrize("lines,message", [
    (["*.hint order P XP1 XP2"], "needs a line for each of P and N"),
    (["*.hint order P XP1 XP2", "*.hint order P XP2 XP1", "*.hint order N XN1 XN2"], "a second *.hint order line for P"),
    (["*.hint order Q XP1 XP2", "*.hint order N XN1 XN2"], "needs P or N"),
    (["*.hint order P", "*.hint order N XN1 XN2"], "needs P or N"),
    (["*.hint order P XP1 XP2 .", "*.hint order N XN1 XN2"], "give 3 P and 2 N columns"),
    (["*.hint order P XP1 XP3", "*.hint order N XN1 XN2"], "XP3 is no P device"),
    (["*.hint order P XP1 XN1", "*.hint order N XP2 XN2"], "XN1 is no P device"),
    (["*.hint order P XP1 XP1", "*.hint order N XN1 XN2"], "XP1 is named more often than it has fingers"),
    (["*.hint order P XP1 . XP2", "*.hint order N XN1 . XN2"], "leave column 1 empty on both sides"),
    (["*.hint order P XP1 XP2", "*.hint order N XN1 ."], "leave out XN2.0"),
])
def test_order_hint_refuses_a_row_that_does_not_fit(root, rules, lines, message):
    with pytest.raises(order.OrderError, match=re.escape(message)):
        hinted(root, rules, "nand2.sp", *lines)
