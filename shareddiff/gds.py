# ==============================================================================
# gds.py   template layers and GDS output with gdstk
# ==============================================================================

import datetime
import itertools
import tempfile
from pathlib import Path

import gdstk

from .place import Box, rail_boxes
from .route import square

# A fixed stamp keeps two runs byte-identical.
STAMP = datetime.datetime(1970, 1, 1)

# GDS property 1 of the prBoundary holds the netlist's port line, one space apart.
PORT_ORDER = 1


def template_shapes(width, rules, lvtn):
    """Boundary, well, implants, rails and rail contacts, common to every cell."""
    to_nm = rules.nm
    height, well = to_nm(rules.CELL_HEIGHT), to_nm(rules.NWELL_BOTTOM)
    over = to_nm(rules.IMPLANT_OVERHANG)
    # The well overhangs every side, so that a tap alone keeps difftap.10 and
    # a one-site cell keeps nwell.1.
    well_over = to_nm(rules.NWELL_OVERHANG)
    shapes = [
        ("prBoundary",       None,   Box(0, 0, width, height)),
        ("areaid.standardc", None,   Box(0, 0, width, height)),
        ("nwell",            "VPB",  Box(-well_over, well, width + well_over, height + well_over)),
    ]
    shapes += [(layer, net, box) for (layer, net), box in rail_boxes(width, rules).items()]
    if lvtn:
        shapes.append(("lvtn", None, Box(0, -over, width, to_nm(rules.LVTN_TOP))))
    half = to_nm(rules.MCON_SIZE.um) // 2
    site = to_nm(rules.SITE_WIDTH)
    for x in range(site // 2, width, site):
        shapes += [("mcon", "VGND", square(x, 0, half)), ("mcon", "VPWR", square(x, height, half))]
    return shapes


def implants(width, rules):
    to_nm = rules.nm
    height, well, over = to_nm(rules.CELL_HEIGHT), to_nm(rules.NWELL_BOTTOM), to_nm(rules.IMPLANT_OVERHANG)
    return [("nsdm", None, Box(0, -over, width, well)), ("psdm", None, Box(0, well, width, height + over))]


def tap_implants(width, rules):
    """A tap's implants: the logic cells' at the rails, the reverse around its taps.

    Each tap implant stops one implant spacing short of the well edge, where the
    neighbours' implants change, so that no two implants meet corner to corner.
    """
    to_nm = rules.nm
    height, well, over = to_nm(rules.CELL_HEIGHT), to_nm(rules.NWELL_BOTTOM), to_nm(rules.IMPLANT_OVERHANG)
    space = to_nm(rules.NSDM_SPACING.um)
    return [("nsdm", None, Box(0, -over, width, over)),
            ("psdm", None, Box(0, over, width, well - space)),
            ("nsdm", None, Box(0, well + space, width, height - over)),
            ("psdm", None, Box(0, height - over, width, height + over))]


def well_labels(width, rules):
    to_nm = rules.nm
    height, inset = to_nm(rules.CELL_HEIGHT), to_nm(rules.RAIL_WIDTH) // 4
    return [("met1.label", "VGND", width // 2, 0), ("met1.label", "VPWR", width // 2, height),
            ("pwell.label", "VNB", width // 2, inset), ("nwell.label", "VPB", width // 2, height - inset)]


# ------------------------------------------------------------------------------
# Logic cells
# ------------------------------------------------------------------------------

def logic_shapes(placement, routed, rules):
    shapes = template_shapes(placement.width, rules, lvtn=bool(placement.diffusion["n"]))
    shapes += implants(placement.width, rules)
    for side in ("p", "n"):
        shapes += [("diff", None, box) for _, box in placement.diffusion[side]]
    shapes += routed.shapes
    labels = well_labels(placement.width, rules) + routed.labels
    return shapes, labels


# ------------------------------------------------------------------------------
# Template cells
# ------------------------------------------------------------------------------

def tap_shapes(rules):
    """ptap to VGND under the well edge, ntap to VPWR above it, each with a stack of licons."""
    to_nm = rules.nm
    width, height, well = to_nm(rules.SITE_WIDTH), to_nm(rules.CELL_HEIGHT), to_nm(rules.NWELL_BOTTOM)
    licon, space = to_nm(rules.LICON_SIZE.um), to_nm(rules.LICON_SPACING.um)
    end, li_end = to_nm(rules.TAP_ENCLOSE_LICON_ONE.um), to_nm(rules.LI_ENCLOSE_LICON_ONE.um)
    surround = to_nm(rules.PSDM_ENCLOSE_DIFF.um)
    x, half = width // 2, licon // 2
    implant = tap_implants(width, rules)
    p_implant, n_implant = implant[1][2], implant[2][2]

    def tap(bottom, top, from_top):
        """The tap fills the room its implant leaves, with licons stacked from its rail end."""
        box = Box(x - half, bottom, x + half, top)
        starts = range(box.bottom + end, box.top - end - licon + 1, licon + space)
        if from_top:
            starts = range(box.top - end - licon, box.bottom + end - 1, -(licon + space))
        return box, [Box(x - half, start, x + half, start + licon) for start in sorted(starts)]

    ptap, p_cuts = tap(p_implant.bottom + surround, min(p_implant.top - surround, well - to_nm(rules.PTAP_NWELL_SPACING.um)), False)
    ntap, n_cuts = tap(max(n_implant.bottom + surround, well + to_nm(rules.NWELL_ENCLOSE_NTAP.um)), n_implant.top - surround, True)
    shapes = template_shapes(width, rules, lvtn=False) + implant
    shapes += [("tap", "VGND", ptap), ("tap", "VPWR", ntap)]
    shapes += [("licon1", "VGND", cut) for cut in p_cuts] + [("licon1", "VPWR", cut) for cut in n_cuts]
    shapes.append(("li1", "VGND", Box(x - half, 0, x + half, p_cuts[-1].top + li_end)))
    shapes.append(("li1", "VPWR", Box(x - half, n_cuts[0].bottom - li_end, x + half, height)))
    labels = [label for label in well_labels(width, rules) if label[0] == "met1.label"]
    return width, shapes, labels


def fill_shapes(rules):
    width = rules.nm(rules.SITE_WIDTH)
    return width, template_shapes(width, rules, lvtn=False) + implants(width, rules), well_labels(width, rules)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def merged(boxes, layer, datatype):
    polygons = [gdstk.rectangle((box.left / 1000, box.bottom / 1000), (box.right / 1000, box.top / 1000)) for box in boxes]
    return gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype)


def build_cell(name, shapes, labels, rules, ports):
    cell = gdstk.Cell(name)
    keyed = sorted(shapes, key=lambda shape: (shape[0], shape[1] or ""))
    for (layer, net), group in itertools.groupby(keyed, key=lambda shape: (shape[0], shape[1] or "")):
        number, datatype = rules.LAYERS[layer]
        boxes = sorted({box for _, _, box in group}, key=lambda box: (box.left, box.bottom, box.right, box.top))
        if layer in ("licon1", "mcon"):
            cell.add(*[gdstk.rectangle((box.left / 1000, box.bottom / 1000), (box.right / 1000, box.top / 1000),
                                       layer=number, datatype=datatype) for box in boxes])
        else:
            cell.add(*merged(boxes, number, datatype))
    for layer, text, x, y in labels:
        number, datatype = rules.LAYERS[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))

    # Port order
    boundary = rules.LAYERS["prBoundary"]
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == boundary:
            polygon.set_gds_property(PORT_ORDER, " ".join(ports))
    return cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path), timestamp=STAMP)


def encoded(cell):
    """The GDS stream of one cell, as bytes."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.gds"
        write(cell, path)
        return path.read_bytes()
