# ==============================================================================
# test_order.py   gate order search and its state limit
# ==============================================================================

import random

import pytest

from shareddiff import fold, graphs, netlist, order


def ordered(path, rules, text=None):
    cell = netlist.parse(text, str(path), rules) if text else netlist.read(path, rules)
    return order.order(cell, fold.fold(cell, rules))


def test_nand2_shares_all_diffusion(root, rules):
    result = ordered(root / "tests" / "cases" / "order" / "nand2.sp", rules)
    assert result.breaks == 0 and result.splits == 0
    assert result.rows() == {"P": "A  B", "N": "A  B"}


def test_buffer_stages_join_at_the_rails(root, rules):
    cell = netlist.read(root / "tests" / "cases" / "order" / "buffer.sp", rules)
    assert len(graphs.stages(fold.fold(cell, rules))) == 2
    result = ordered(root / "tests" / "cases" / "order" / "buffer.sp", rules)
    assert result.breaks == 0


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shuffled_device_lines_give_the_same_order(root, rules, seed):
    path = root / "tests" / "cases" / "order" / "nand2.sp"
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    shuffled = devices[:]
    random.Random(seed).shuffle(shuffled)
    text = "\n".join(line if not line.startswith("X") else shuffled.pop(0) for line in lines) + "\n"
    assert text != path.read_text() or seed == 0
    first, second = ordered(path, rules), ordered(path, rules, text)
    assert (first.rows(), first.cost) == (second.rows(), second.cost)


def test_state_limit_holds_at_the_count_and_fails_one_under(root, rules, monkeypatch):
    path = root / "tests" / "cases" / "order" / "nand2.sp"
    needed = ordered(path, rules).states
    monkeypatch.setattr(order, "STATE_LIMIT", needed)
    assert ordered(path, rules).states == needed
    monkeypatch.setattr(order, "STATE_LIMIT", needed - 1)
    with pytest.raises(order.OrderError, match="nand2: the order search of stage 0 reached its limit"):
        ordered(path, rules)


def test_unequal_costs_pick_the_cheaper_in_either_order(rules):
    """Two orders of one stage that differ only by a break: the search keeps the one without, whichever it meets first."""
    text = """.subckt pair A B VGND VNB VPB VPWR Y Z
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
XP2 Z B Y VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN2 Z B Y VNB sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15
.ends
"""
    swapped = text.replace("XP1", "XQ9").replace("XN1", "XM9")
    for source in (text, swapped):
        result = ordered("pair.sp", rules, source)
        assert result.breaks == 0
