# ==============================================================================
# test_fold.py   finger counts of each device and their refusals
# ==============================================================================

import types

import pytest

from shareddiff import fold, netlist, order

STACK = """.subckt stack A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={p} L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={n} L=0.15
.ends
"""


def widths(fingers):
    found = {}
    for finger in fingers:
        found.setdefault(finger.device, []).append(finger.width)
    return found


def narrowed(rules, largest_n):
    """The rule table with another largest N finger."""
    table = types.SimpleNamespace(**{name: getattr(rules, name) for name in dir(rules) if not name.startswith("__")})
    table.NFINGER_MAX = largest_n
    return table


def test_wide_p_over_narrow_n_folds_only_the_p_device(rules):
    """Finding R13: P in two fingers of 1.0 um, N left one finger of 0.64 um."""
    cell = netlist.parse(STACK.format(p="2.0", n="0.64"), "stack.sp", rules)
    fingers = fold.fold(cell, rules)
    assert widths(fingers) == {"XP1": [1000, 1000], "XN1": [640]}


def test_extra_finger_stands_in_an_unpaired_column_costed_like_a_split(rules):
    cell = netlist.parse(STACK.format(p="2.0", n="0.64"), "stack.sp", rules)
    result = order.order(cell, fold.fold(cell, rules))
    unpaired = [column for column in result.columns if (column.p is None) != (column.n is None)]
    assert len(unpaired) == 1 and result.breaks == 0
    assert order.COST["unpaired"] == order.COST["split"]
    assert result.cost >= order.COST["unpaired"]


def test_n_device_without_a_legal_fold_is_refused_by_name(rules):
    """Under a largest N finger of 0.75 um, 0.80 um fits no finger and its halves fall under 0.42 um."""
    cell = netlist.parse(STACK.format(p="1.0", n="0.80"), "stack.sp", rules)
    with pytest.raises(netlist.NetlistError, match=r"^XN1: W=0\.8 um has no fold into fingers of 0\.42 to 0\.75 um$"):
        fold.fold(cell, narrowed(rules, 0.75))


def test_n_device_of_0_80_um_is_one_finger_under_hs333(rules):
    cell = netlist.parse(STACK.format(p="1.0", n="0.80"), "stack.sp", rules)
    assert widths(fold.fold(cell, rules))["XN1"] == [800]


def test_each_device_takes_the_fewest_fingers_that_fit(rules):
    cell = netlist.parse(STACK.format(p="10.0", n="2.6"), "stack.sp", rules)
    found = widths(fold.fold(cell, rules))
    assert found["XP1"] == [1250] * 8
    assert found["XN1"] == [650] * 4
