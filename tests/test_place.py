# ==============================================================================
# test_place.py   gate columns and sites of the hs333 template
# ==============================================================================

import pytest

from shareddiff import fold, netlist, order, place

INVERTER = """.subckt edge A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L={length}
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L={length}
.ends
"""

NAND3 = """.subckt middle A B C VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L={length}
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L={length}
XN3 Y C n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
.ends
"""


def placed(text, rules):
    cell = netlist.parse(text, "case.sp", rules)
    fingers = fold.fold(cell, rules)
    return place.place(cell, fingers, order.order(cell, fingers), rules)


def sites(placement, rules):
    return placement.width // rules.nm(rules.SITE_WIDTH)


# ------------------------------------------------------------------------------
# Long gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length,extra", [("0.15", 0), ("0.64", 1), ("0.645", 2), ("1.0", 2)])
def test_long_gate_at_the_ends_of_its_run(rules, length, extra):
    """One site more up to L = 0.64 um at the end of a run, two above."""
    assert sites(placed(INVERTER.format(length=length), rules), rules) == 2 + extra


@pytest.mark.parametrize("length,extra", [("0.15", 0), ("0.73", 1), ("0.735", 2)])
def test_long_gate_between_two_short_gates(rules, length, extra):
    """One site more up to L = 0.73 um between two gates, two above."""
    placement = placed(NAND3.format(length=length), rules)
    assert placement.gates[0] == 480
    assert sites(placement, rules) == 4 + extra


def test_long_gate_stands_on_a_site_centre_and_short_ones_on_site_edges(rules):
    placement = placed(NAND3.format(length="0.7"), rules)
    assert placement.gates == [480, 1200, 1920]
    contacts = sorted(junction.x for junction in placement.junctions if junction.side == "p")
    assert contacts[0] == 480 - 75 - 55 - 85


# ------------------------------------------------------------------------------
# Breaks and split columns
# ------------------------------------------------------------------------------

def finger(name, kind, gate, drain, source):
    return fold.Finger(name, 0, kind, gate, drain, source, 650 if kind == "n" else 1000, 150)


def columns_of(*pairs):
    found = []
    for p, n, broken in pairs:
        found.append(order.Column(p and order.Placed(p, p.source, p.drain), n and order.Placed(n, n.source, n.drain),
                                  broken, broken))
    return found


def test_break_and_split_column_each_cost_one_site(rules):
    frame = place.template(rules)
    first = (finger("P1", "p", "A", "Y", "VPWR"), finger("N1", "n", "A", "Y", "VGND"), False)
    shared = (finger("P2", "p", "B", "VPWR", "Y"), finger("N2", "n", "B", "VGND", "Y"), False)
    broken = (finger("P2", "p", "B", "X", "VPWR"), finger("N2", "n", "B", "X", "VGND"), True)
    split = (finger("P2", "p", "B", "VPWR", "Y"), finger("N2", "n", "C", "VGND", "Y"), False)
    assert place.gate_positions(columns_of(first, shared), frame) == [480, 960]
    assert place.gate_positions(columns_of(first, broken), frame) == [480, 1440]
    assert place.gate_positions(columns_of(first, split), frame) == [480, 1440]
