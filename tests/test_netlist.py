# ==============================================================================
# test_netlist.py   netlist reader and its refusals
# ==============================================================================

import pytest

from shareddiff import cli, fold, netlist
from shareddiff.netlist import NetlistError

GARBLED = {
    "unknown_model.sp":   (7, "unknown model sky130_fd_pr__nfet_01v8_hvt"),
    "missing_width.sp":   (6, "XP1 has no W"),
    "missing_length.sp":  (7, "XN1 has no L"),
    "no_ends.sp":         (5, "has no .ends"),
    "stray_ends.sp":      (9, ".ends without an open .subckt"),
    "two_subckts.sp":     (9, "a second .subckt"),
    "narrow_lvt.sp":      (7, "XN1 (sky130_fd_pr__nfet_01v8_lvt W=0.36 L=0.15): no model bin holds it"),
    "body_on_rail.sp":    (7, "XN1 has its body on VGND"),
    "unreadable_size.sp": (6, "XP1 has an unreadable size"),
    "off_grid.sp":        (6, "off the 5 nm grid"),
    "wrong_terminals.sp": (6, "XP1 needs drain, gate, source, body and model"),
    "metres.sp":          (6, "XP1 has W=1.335e-6, which reads as 1.335e-06 um; sizes are in micrometres, as in W=1.335"),
    "unused_port.sp":     (5, "the port B is used by no device"),
    "dangling_drain.sp":  (8, "the drain of XN2, n5, goes to no other device and no port"),
    "floating_gate.sp":   (7, "the gate of XN1, g, is driven by no device and is no port"),
    "path_name.sp":       (5, "the cell name '../../x' is no plain identifier"),
    "non_ascii_name.sp":  (5, "the cell name 'invé' is no plain identifier"),
    "non_ascii_pin.sp":   (5, "the port 'Ÿ' is no plain identifier"),
    "binary.sp":          (6, "is not a text netlist (a NUL byte)"),
    "latin1.sp":          (5, "is not a text netlist (a byte outside UTF-8)"),
    "superscript_m.sp":   (6, "XP1 has an unreadable m=²"),
    "template_hint.sp":   (7, "a fill template cell has no device for a *.hint fingers line"),
}
SPELLING = ("byte_order_mark.sp", "template_tap.sp", "upper_case.sp")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist_is_refused_with_file_and_line(root, rules, name):
    path = root / "tests" / "cases" / "garbled" / name
    line, words = GARBLED[name]
    with pytest.raises(NetlistError) as error:
        netlist.read(path, rules)
    assert f"{path}:{line}:" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist_writes_no_gds(root, tmp_path, name, capsys):
    path = root / "tests" / "cases" / "garbled" / name
    line, words = GARBLED[name]
    assert cli.main(["synth", str(path), "--rules", str(root / "rules" / "hs333.py"), "-o", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())
    refusal = capsys.readouterr().err
    assert refusal.count("\n") == 1 and refusal.startswith(f"shareddiff: {path}:{line}: ") and words in refusal


def test_missing_netlist_fails(root, rules):
    with pytest.raises(NetlistError, match="cannot be read"):
        netlist.read(root / "cells" / "no_such_cell.sp", rules)


def test_narrowest_legal_nfet_is_read(rules):
    text = """.subckt edge A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
"""
    cell = netlist.parse(text, "edge.sp", rules)
    assert [device.width for device in cell.devices] == [420, 420]


def test_one_step_under_the_narrowest_nfet_is_refused(rules):
    text = """.subckt edge A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.415 L=0.15
.ends
"""
    with pytest.raises(NetlistError, match="edge.sp:3: XN1"):
        netlist.parse(text, "edge.sp", rules)


@pytest.mark.parametrize("length,refused", [("0.15", False), ("0.145", True), ("1.0", False), ("1.005", True)])
def test_gate_length_limits(rules, length, refused):
    text = f""".subckt keeper A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L={length}
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
"""
    if refused:
        with pytest.raises(NetlistError, match=rf"keeper.sp:2: XP1 has L={length} um, outside the 0.15 to 1 um"):
            netlist.parse(text, "keeper.sp", rules)
    else:
        assert netlist.parse(text, "keeper.sp", rules).devices[0].length == round(float(length) * 1000)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_inverter_is_read(root, rules):
    cell = netlist.read(root / "cells" / "inv_1.sp", rules)
    assert cell.name == "inv_1"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    kinds = {device.name: (device.kind, device.gate, device.width, device.length) for device in cell.devices}
    assert kinds == {"XP1": ("p", "A", 1335, 150), "XN1": ("n", "A", 740, 150)}


def test_units_and_continuation_lines(rules):
    text = """.subckt units A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ W=1.2u L=150n
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.78 L=0.15 m=2
.ends
"""
    cell = netlist.parse(text, "units.sp", rules)
    assert [(d.width, d.length, d.multiplier) for d in cell.devices] == [(1200, 150, 1), (780, 150, 2)]


CELEM = """.subckt celem A B VGND VNB VPB VPWR Q
{directives}
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XP2 qn B p1 VPB sky130_fd_pr__pfet_01v8 W=1.335 L=0.15
XN1 qn B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XP3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
XN3 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15
XP4 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.73
XN4 qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.73
.ends
"""


def test_next_state_of_a_c_element_is_read(root, rules):
    cell = netlist.read(root / "tests" / "cases" / "char" / "celem2_1.sp", rules)
    assert cell.next_states == {"Q": "(A&B) | (Q&(A|B))"}
    assert cell.functions == {} and cell.outputs == ["Q"] and cell.storage == {"qn"}


@pytest.mark.parametrize("directives,words", [
    ("*.next_state Q", "2: *.next_state needs an output and its next value"),
    ("*.next_state X (A&B) | (X&(A|B))", "2: *.next_state names X, which is no signal port"),
    ("*.next_state VPWR (A&B) | (VPWR&(A|B))", "2: *.next_state names VPWR, which is no signal port"),
    ("*.next_state Q (A&B) | (Q&(A|VPWR))", "2: *.next_state of Q reads VPWR, which are no signal ports"),
    ("*.next_state Q (A&B) | (Q&(A|", "2: '(A&B) | (Q&(A|': a name or '(' was expected"),
    ("*.next_state Q (A&B)", "2: *.next_state of Q does not read Q; a cell that holds no state takes *.function"),
    ("*.next_state Q (A&!Q) | (A&B)", "2: '(A&!Q) | (A&B)': with A=1, B=0 Q inverts itself"),
    ("*.next_state Q Q&A", "2: *.next_state of Q never makes Q 1, so Q cannot switch"),
    ("*.next_state Q Q|A", "2: *.next_state of Q never makes Q 0, so Q cannot switch"),
    ("*.function Q (A&B)\n*.next_state Q (A&B) | (Q&(A|B))", "3: Q has a second *.function or *.next_state line"),
    ("*.next_state Q (A&B) | (Q&(A|B))\n*.next_state Q (A&B) | (Q&(A|B))", "3: Q has a second *.function"),
])
def test_garbled_next_state_is_refused_with_file_and_line(rules, directives, words):
    with pytest.raises(NetlistError) as error:
        netlist.parse(CELEM.format(directives=directives), "celem.sp", rules)
    assert f"celem.sp:{words}" in str(error.value)


def test_next_state_may_not_read_another_output(rules):
    text = CELEM.format(directives="*.function qn (!Q)\n*.next_state Q (A&B) | (qn&(A|B)) | (Q&A)")
    text = text.replace("A B VGND", "A B qn VGND")
    with pytest.raises(NetlistError, match=r"celem.sp:3: \*.next_state of Q reads the output qn"):
        netlist.parse(text, "celem.sp", rules)


def test_template_cells_take_no_devices(root, rules):
    assert netlist.read(root / "cells" / "tap_1.sp", rules).template == "tap"
    assert netlist.read(root / "cells" / "fill_1.sp", rules).template == "fill"


# ------------------------------------------------------------------------------
# Spelling
# ------------------------------------------------------------------------------

def test_model_names_are_read_in_any_case_and_keep_the_kits_spelling(root, rules):
    cell = netlist.read(root / "tests" / "cases" / "spelling" / "upper_case.sp", rules)
    assert [(device.name, device.model, device.width, device.length, device.multiplier) for device in cell.devices] == \
        [("XP1", "sky130_fd_pr__pfet_01v8", 1335, 150, 1), ("xn1", "sky130_fd_pr__nfet_01v8_lvt", 740, 150, 1)]


def test_a_byte_order_mark_at_the_start_is_skipped(root, rules):
    cell = netlist.read(root / "tests" / "cases" / "spelling" / "byte_order_mark.sp", rules)
    assert (cell.name, [device.name for device in cell.devices]) == ("byte_order_mark", ["XP1", "XN1"])


def test_a_byte_order_mark_after_the_start_is_refused(root, rules):
    text = (root / "cells" / "inv_1.sp").read_text().replace("XN1", "\ufeffXN1")
    with pytest.raises(NetlistError, match="^inv_1.sp:8: unsupported element \ufeffXN1;"):
        netlist.parse(text, "inv_1.sp", rules)


def test_a_template_is_named_in_any_case(root, rules):
    assert netlist.read(root / "tests" / "cases" / "spelling" / "template_tap.sp", rules).template == "tap"


@pytest.mark.parametrize("name", SPELLING)
def test_each_spelling_is_drawn_from_the_command_line(root, tmp_path, name):
    path = root / "tests" / "cases" / "spelling" / name
    assert cli.main(["synth", str(path), "--rules", str(root / "rules" / "hs333.py"), "-o", str(tmp_path)]) == 0
    stem = name.removesuffix(".sp")
    assert sorted(written.name for written in tmp_path.iterdir()) == [f"{stem}.gds", f"{stem}.synth"]


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

def test_widest_single_finger_and_one_step_past_it(rules):
    largest = rules.nm(rules.PFINGER_MAX)
    text = f""".subckt wide A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={largest / 1000} L=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={(largest + 5) / 1000} L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
"""
    fingers = fold.fold(netlist.parse(text, "wide.sp", rules), rules)
    by_device = {}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger.width)
    assert by_device["XP1"] == [largest]
    assert sorted(by_device["XP2"]) == sorted(fold.split(largest + 5, 2, 5))
    assert sum(by_device["XP2"]) == largest + 5
