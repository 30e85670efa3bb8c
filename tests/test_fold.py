# ==============================================================================
# test_fold.py   finger counts of each device and their refusals
# ==============================================================================

import types

import pytest

from shareddiff import cli, fold, netlist, order

STACK = """.subckt stack A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={p} L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={n} L=0.15
.ends
"""


# Each hint goes in before the .ends of cells/inv_1.sp, on line 9, whose XP1 of
# 1.335 um takes 1 to 3 fingers.
HINT_REFUSALS = {
    "*.hint fingers XQ9 2":    (9,  "XQ9 is no device of the netlist"),
    "*.hint fingers xp1 2":    (9,  "xp1 is no device of the netlist"),
    "*.hint fingers XP1 0":    (9,  "*.hint fingers gives XP1 0 fingers; a device takes 1 or more"),
    "*.hint fingers XP1 -1":   (9,  "*.hint fingers gives XP1 -1 fingers; a device takes 1 or more"),
    "*.hint fingers XP1 x":    (9,  "*.hint fingers gives XP1 the unreadable count x"),
    "*.hint fingers XP1 ²":    (9,  "*.hint fingers gives XP1 the unreadable count ²"),
    "*.hint fingers XP1 2.0":  (9,  "*.hint fingers gives XP1 the unreadable count 2.0"),
    "*.hint fingers XP1":      (9,  "*.hint fingers needs a device name and a finger count"),
    "*.hint fingers XP1 2 3":  (9,  "*.hint fingers needs a device name and a finger count"),
    "*.hint fingers XP1 4":    (9,  "a fold of XP1 into 4 fingers gives fingers outside 0.42 to 1.335 um"),
    "*.hint fingers XP1 2\n*.hint fingers XP1 3": (10, "a second *.hint fingers line for XP1"),
}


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


# ------------------------------------------------------------------------------
# Hinted counts
# ------------------------------------------------------------------------------

def hinted_inverter(root, folder, lines):
    path = folder / "inv_1.sp"
    path.write_text((root / "cells" / "inv_1.sp").read_text().replace(".ends", f"{lines}\n.ends"))
    return path


@pytest.mark.parametrize("count", [1, 3])
def test_fingers_hint_at_each_end_of_its_range_is_taken(root, rules, tmp_path, count):
    cell = netlist.read(hinted_inverter(root, tmp_path, f"*.hint fingers XP1 {count}"), rules)
    found = widths(fold.fold(cell, rules))
    assert (len(found["XP1"]), sum(found["XP1"]), found["XN1"]) == (count, 1335, [740])


@pytest.mark.parametrize("lines", sorted(HINT_REFUSALS))
def test_garbled_fingers_hint_is_refused_in_one_line_and_writes_nothing(root, rules, tmp_path, capsys, lines):
    path = hinted_inverter(root, tmp_path, lines)
    line, reason = HINT_REFUSALS[lines]
    with pytest.raises(netlist.NetlistError) as error:
        fold.fold(netlist.read(path, rules), rules)
    assert str(error.value) == f"{path}:{line}: {reason}"
    output = tmp_path / "out"
    assert cli.main(["synth", str(path), "--rules", str(root / "rules" / "hs333.py"), "-o", str(output)]) == 1
    assert capsys.readouterr().err == f"shareddiff: {path}:{line}: {reason}\n"
    assert not output.exists()
