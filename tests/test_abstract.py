# ==============================================================================
# test_abstract.py   LEF abstract against the layout it reads
# ==============================================================================

import re

import gdstk
import pytest

import shareddiff
from shareddiff import abstract, cli

REVERSED = ["Y", "VPWR", "VPB", "VNB", "VGND", "A"]


@pytest.fixture(scope="module")
def inverter_gds(root, tmp_path_factory):
    path = tmp_path_factory.mktemp("abstract") / "inv_1.gds"
    shareddiff.synth(root / "cells" / "inv_1.sp", root / "rules" / "hs333.py").write_gds(path)
    return path


@pytest.fixture(scope="module")
def reversed_gds(root, tmp_path_factory):
    path = tmp_path_factory.mktemp("abstract") / "inv_reversed.gds"
    shareddiff.synth(root / "tests" / "cases" / "ports" / "inv_reversed.sp", root / "rules" / "hs333.py").write_gds(path)
    return path


def rewritten(source, path, change):
    """A copy of the GDS at source, with change applied to its top cell."""
    library = gdstk.read_gds(str(source))
    change(library.top_level()[0])
    library.write_gds(str(path))
    return path


def with_port_order(*values):
    def change(cell):
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (235, 4):
                polygon.properties = [["S_GDS_PROPERTY", 1, value] for value in values]
    return change


def abstract_command(root, path, netlist=None):
    arguments = ["abstract", str(path), "--rules", str(root / "rules" / "hs333.py")]
    return cli.main(arguments + (["--netlist", str(netlist)] if netlist else []))


def pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("shareddiff: ")
    return lines[0]


def test_pins_match_the_labels_of_the_gds(root, inverter_gds):
    text = abstract.lef(inverter_gds, root / "rules" / "hs333.py", root / "cells" / "inv_1.sp")
    labels = {label.text for label in gdstk.read_gds(str(inverter_gds)).top_level()[0].labels}
    assert set(pins(text)) == labels
    assert pins(text) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_pin_shapes_lie_on_their_labelled_li1(root, inverter_gds):
    text = abstract.lef(inverter_gds, root / "rules" / "hs333.py", root / "cells" / "inv_1.sp")
    block = re.search(r"PIN A\n(.*?)END A", text, re.S)[1]
    rects = [tuple(map(float, match)) for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
    label = next(l for l in gdstk.read_gds(str(inverter_gds)).top_level()[0].labels if l.text == "A")
    assert any(x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1 for x0, y0, x1, y1 in rects)


def test_antenna_areas_against_a_hand_calculation(root, inverter_gds):
    """Gate area is W L of both devices; diffusion area is each drain from gate edge to diffusion edge."""
    text = abstract.lef(inverter_gds, root / "rules" / "hs333.py", root / "cells" / "inv_1.sp")
    gate = (1.335 + 0.74) * 0.15
    drain_contact = 0.480 + 0.075 + 0.055 + 0.085
    drain_length = drain_contact + 0.085 + 0.040 - (0.480 + 0.075)
    diffusion = drain_length * (1.335 + 0.74)
    assert float(re.search(r"ANTENNAGATEAREA (\S+)", text)[1]) == pytest.approx(gate, abs=1e-4)
    assert float(re.search(r"ANTENNADIFFAREA (\S+)", text)[1]) == pytest.approx(diffusion, abs=1e-4)


def test_missing_pin_label_is_refused(root, inverter_gds, tmp_path):
    library = gdstk.read_gds(str(inverter_gds))
    cell = library.top_level()[0]
    cell.remove(*[label for label in cell.labels if label.text == "A"])
    broken = tmp_path / "inv_1.gds"
    library.write_gds(str(broken))
    with pytest.raises(abstract.AbstractError, match="ports A of"):
        abstract.lef(broken, root / "rules" / "hs333.py", root / "cells" / "inv_1.sp")


def test_label_off_its_shape_is_refused(root, inverter_gds, tmp_path):
    library = gdstk.read_gds(str(inverter_gds))
    cell = library.top_level()[0]
    label = next(l for l in cell.labels if l.text == "A")
    label.origin = (0.05, 1.6)
    broken = tmp_path / "inv_1.gds"
    library.write_gds(str(broken))
    with pytest.raises(abstract.AbstractError, match="lies on no li1 shape"):
        abstract.lef(broken, root / "rules" / "hs333.py", root / "cells" / "inv_1.sp")


def test_garbled_gds_is_refused(root, tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a gds stream")
    with pytest.raises(abstract.AbstractError, match="cannot be read"):
        abstract.lef(broken, root / "rules" / "hs333.py")


@pytest.mark.parametrize("name,kind", [("tap_1", "CORE WELLTAP"), ("fill_1", "CORE SPACER")])
def test_template_cells_have_their_class(root, tmp_path, name, kind):
    path = tmp_path / f"{name}.gds"
    shareddiff.synth(root / "cells" / f"{name}.sp", root / "rules" / "hs333.py").write_gds(path)
    text = abstract.lef(path, root / "rules" / "hs333.py", root / "cells" / f"{name}.sp")
    assert f"CLASS {kind} ;" in text


def test_mcon_shapes_are_obstructions(root, inverter_gds):
    text = abstract.lef(inverter_gds, root / "rules" / "hs333.py")
    obstructions = re.search(r"  OBS\n(.*?)\n  END\n", text, re.S)[1]
    assert "LAYER mcon ;" in obstructions
    mcon = re.search(r"LAYER mcon ;\n((?:      RECT .*\n?)+)", obstructions)[1]
    assert len(mcon.strip().splitlines()) == 4


def track_points(text, pin, rules):
    """li1 track points inside the pin's rectangles, counted from the LEF text."""
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}", text, re.S)[1]
    rects = [tuple(round(float(v) * 1000) for v in match) for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
    (x0, dx), (y0, dy) = [tuple(rules.nm(v) for v in pair) for pair in (rules.LI_TRACKS_X, rules.LI_TRACKS_Y)]
    return {(x, y) for left, bottom, right, top in rects
            for x in range(x0, right + 1, dx) for y in range(y0, top + 1, dy)
            if left <= x <= right and bottom <= y <= top}


@pytest.mark.parametrize("source", ["built", "committed"])
def test_inverter_pins_offer_two_track_points_or_more(root, rules, inverter_gds, source):
    text = abstract.lef(inverter_gds, root / "rules" / "hs333.py") if source == "built" else \
        (root / "lef" / "inv_1.lef").read_text()
    assert len(track_points(text, "A", rules)) >= 2
    assert len(track_points(text, "Y", rules)) >= 7


def test_track_point_count_sees_a_pin_one_grid_step_short_of_a_track():
    text = "PIN A\n  RECT 0.245 1.155 0.410 1.750 ;\nEND A\n"

    class Tracks:
        LI_TRACKS_X, LI_TRACKS_Y = (0.24, 0.48), (0.185, 0.37)

        @staticmethod
        def nm(value):
            return round(value * 1000)

    assert track_points(text, "A", Tracks) == set()
    assert len(track_points(text.replace("0.245", "0.240"), "A", Tracks)) == 2


# ------------------------------------------------------------------------------
# Pin order
# ------------------------------------------------------------------------------

def test_pins_follow_the_port_line_with_or_without_the_netlist(root, reversed_gds, capsys):
    plain = abstract.lef(reversed_gds, root / "rules" / "hs333.py")
    assert pins(plain) == REVERSED
    assert plain == abstract.lef(reversed_gds, root / "rules" / "hs333.py",
                                 root / "tests" / "cases" / "ports" / "inv_reversed.sp")
    assert capsys.readouterr().err == ""


def test_gds_without_a_port_order_gets_alphabetical_pins_and_a_note(root, reversed_gds, tmp_path, capsys):
    path = rewritten(reversed_gds, tmp_path / "inv_reversed.gds", with_port_order())
    assert abstract_command(root, path) == 0
    captured = capsys.readouterr()
    assert pins(captured.out) == sorted(REVERSED)
    assert "inv_reversed.gds: no port order on its prBoundary, so the pins are listed in alphabetical order" in \
        one_line(captured.err)


def test_netlist_in_another_port_order_is_refused(root, reversed_gds, capsys):
    assert abstract_command(root, reversed_gds, root / "cells" / "inv_1.sp") == 1
    captured = capsys.readouterr()
    line = one_line(captured.err)
    assert "inv_reversed.gds: the port order Y VPWR VPB VNB VGND A on its prBoundary differs" in line
    assert "A VGND VNB VPB VPWR Y in " in line and line.endswith("inv_1.sp")
    assert captured.out == ""


@pytest.mark.parametrize("values,reason", [
    ([b"Y VPWR VPB VNB VGND A;"], "'A;' is no plain identifier"),
    ([b"Y VPWR  VPB VNB VGND A"], "'' is no plain identifier"),
    ([b"Y VPWR VPB VNB VGND A Y"], "Y is listed twice"),
    ([b"Y VPWR VPB VNB VGND \xc4"], "it is not ASCII text"),
    ([b""], "it is empty"),
])
def test_garbled_port_order_is_refused(root, reversed_gds, tmp_path, capsys, values, reason):
    path = rewritten(reversed_gds, tmp_path / "inv_reversed.gds", with_port_order(*values))
    assert abstract_command(root, path) == 1
    captured = capsys.readouterr()
    assert f"inv_reversed.gds: the port order on its prBoundary (GDS property 1) is garbled: {reason}" in \
        one_line(captured.err)
    assert captured.out == ""


def test_port_order_naming_a_port_without_a_label_is_refused(root, reversed_gds, tmp_path):
    def unlabel(cell):
        cell.remove(*[label for label in cell.labels if label.text == "A"])
    path = rewritten(reversed_gds, tmp_path / "inv_reversed.gds", unlabel)
    with pytest.raises(abstract.AbstractError, match="inv_reversed.gds: the ports A of the port order on its "
                                                     "prBoundary have no label"):
        abstract.lef(path, root / "rules" / "hs333.py")


def test_label_missing_from_the_port_order_is_refused(root, reversed_gds, tmp_path):
    path = rewritten(reversed_gds, tmp_path / "inv_reversed.gds", with_port_order(b"Y VPWR VPB VNB VGND"))
    with pytest.raises(abstract.AbstractError, match="inv_reversed.gds: the labels A are missing from the port "
                                                     "order"):
        abstract.lef(path, root / "rules" / "hs333.py")
