# ==============================================================================
# test_npc.py   npc joined around the gate contacts
# ==============================================================================

import itertools
import types

import pytest

import shareddiff
from shareddiff import route
from shareddiff.place import Box

FAMILY = ("or2", "and2", "or3", "and3", "or2b", "and2b")


def npc(*boxes):
    return [{"npc": box} for box in boxes]


def square(left, bottom, side=370):
    return Box(left, bottom, left + side, bottom + side)


def apart(boxes, size):
    return all(a.distance(b) >= size["npc_space"] for a, b in itertools.combinations(boxes, 2))


def wide(boxes, size, least):
    return all(min(box.right - box.left, box.top - box.bottom) >= least for box in boxes)


@pytest.fixture(scope="module")
def size(rules):
    return route.sizes(rules)


# ------------------------------------------------------------------------------
# Joiner
# ------------------------------------------------------------------------------

def test_corners_just_under_the_spacing_are_joined(size):
    # 140 and 225 nm apart in x and y: 265 nm at the corner
    a, b = square(0, 0), square(510, 595)
    joined = route.npc_boxes(npc(a, b), size)
    assert joined == [Box(0, 0, 880, 965)]


def test_corners_just_over_the_spacing_are_left(size):
    # 165 and 220 nm apart in x and y: 275 nm at the corner
    a, b = square(0, 0), square(535, 590)
    assert sorted(route.npc_boxes(npc(a, b), size), key=lambda box: box.left) == [a, b]


def test_a_third_pad_beside_a_joined_pair_is_joined_too(size):
    """The review's OR2: a raised pad 0.05 um and 0.21 um from the box that joins the next column's pair."""
    raised = Box(295, 2130, 665, 2500)
    lower, upper = Box(715, 970, 1085, 1340), Box(1195, 1550, 1565, 1920)
    assert raised.distance(lower) >= size["npc_space"] and raised.distance(upper) >= size["npc_space"]
    for boxes in ((raised, lower, upper), (upper, lower, raised)):
        joined = route.npc_boxes(npc(*boxes), size)
        assert joined == [Box(295, 970, 1565, 2500)]


def test_a_joined_shape_with_a_narrow_neck_is_widened(size, rules):
    # Two pads overlapping 265 nm in x and 70 nm in y would leave a neck under npc.1.
    a, b = square(0, 0), square(105, 300)
    joined = route.npc_boxes(npc(a, b), size)
    assert joined == [Box(0, 0, 475, 670)]
    assert wide(joined, size, rules.nm(rules.NPC_WIDTH.um))


def test_the_result_keeps_npc_2_and_npc_1_in_any_input_order(size, rules):
    boxes = [square(0, 0), square(400, 500), square(950, 0), square(1600, 900), square(2300, 0)]
    for ordered in (boxes, boxes[::-1]):
        joined = route.npc_boxes(npc(*ordered), size)
        assert apart(joined, size) and wide(joined, size, rules.nm(rules.NPC_WIDTH.um))
        assert sorted(joined, key=lambda box: box.left) == sorted(route.npc_boxes(npc(*boxes), size),
                                                                    key=lambda box: box.left)


def test_a_wider_npc_1_widens_every_contact(rules):
    wider = types.SimpleNamespace(**vars(rules))
    wider.NPC_WIDTH = rules.NPC_WIDTH._replace(um=0.41)
    size = route.sizes(wider)
    assert size["npc_half"] == 205
    assert route.sizes(rules)["npc_half"] == 185


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", FAMILY)
def test_two_stage_gates_keep_npc_2_between_their_contacts(root, rules, name):
    cell = shareddiff.synth(root / "tests" / "cases" / "npc" / f"{name}.sp", rules)
    size = route.sizes(rules)
    boxes = [box for layer, _, box in cell.shapes if layer == "npc"]
    assert apart(boxes, size) and wide(boxes, size, rules.nm(rules.NPC_WIDTH.um))
