# ==============================================================================
# abstract.py   LEF macro of a cell layout
# ==============================================================================

import contextlib
import os
import sys
from pathlib import Path

import gdstk

from . import load_rules
from .errors import SynthesisError
from .gds import PORT_ORDER
from .netlist import IDENTIFIER
from .netlist import read as read_netlist

RULES = Path("rules/hs333.py")
POWER = {"VPWR": "POWER", "VGND": "GROUND"}
WELLS = {"nwell.label": ("VPB", "POWER", "nwell"), "pwell.label": ("VNB", "GROUND", "pwell")}


class AbstractError(SynthesisError):
    pass


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def touching(a, b):
    return bool(gdstk.boolean(a, b, "and"))


def rectangles(polygon):
    """A rectilinear polygon cut into rectangles along its vertical edges."""
    xs = sorted({round(x, 3) for x, _ in polygon.points})
    found = []
    for left, right in zip(xs, xs[1:]):
        strip = gdstk.rectangle((left, -1e4), (right, 1e4))
        for piece in gdstk.boolean(polygon, strip, "and"):
            (x0, y0), (x1, y1) = piece.bounding_box()
            found.append((x0, y0, x1, y1))
    merged = []
    for box in sorted(found, key=lambda box: (round(box[1], 3), round(box[3], 3), round(box[0], 3))):
        last = merged[-1] if merged else None
        if last and abs(last[1] - box[1]) < 1e-6 and abs(last[3] - box[3]) < 1e-6 and abs(last[2] - box[0]) < 1e-6:
            merged[-1] = (last[0], last[1], box[2], last[3])
        else:
            merged.append(box)
    return merged


@contextlib.contextmanager
def silent_stderr():
    """gdstk prints its own line on the C stream before it raises, so that stream goes to /dev/null meanwhile."""
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 2)
            yield
    finally:
        os.dup2(saved, 2)
        os.close(saved)


class Drawing:
    """The cell's shapes by layer name, and its nets traced through li1, licon and poly."""

    def __init__(self, path, rules):
        try:
            with open(path, "rb"):
                pass
        except OSError as error:
            raise AbstractError(f"{path}: cannot be read ({error.strerror})") from None
        try:
            with silent_stderr():
                library = gdstk.read_gds(str(path))
        except (OSError, RuntimeError) as error:
            raise AbstractError(f"{path}: cannot be read as GDS ({error})") from None
        tops = library.top_level()
        if len(tops) != 1:
            raise AbstractError(f"{path}: holds {len(tops)} top cells, not one")
        self.cell, self.path = tops[0], path
        numbers = {value: name for name, value in rules.LAYERS.items()}
        self.layers = {name: [] for name in rules.LAYERS}
        for polygon in self.cell.get_polygons():
            name = numbers.get((polygon.layer, polygon.datatype))
            if name:
                self.layers[name].append(polygon)
        self.labels = [(numbers.get((label.layer, label.texttype)), label.text, label.origin) for label in self.cell.labels]
        diffusion = gdstk.boolean(self.layers["diff"], self.layers["poly"], "not")
        self.gates = gdstk.boolean(self.layers["diff"], self.layers["poly"], "and")
        self.regions = diffusion
        licons = self.layers["licon1"]
        self.poly_contacts = [contact for contact in licons if touching(contact, self.layers["poly"]) and not touching(contact, self.layers["diff"])]
        self.diff_contacts = [contact for contact in licons if touching(contact, self.layers["diff"])]

    def boundary_shape(self):
        boxes = self.layers["prBoundary"]
        if len(boxes) != 1:
            raise AbstractError(f"{self.path}: needs one prBoundary (235/4) shape, and has {len(boxes)}")
        return boxes[0]

    def boundary(self):
        return self.boundary_shape().bounding_box()

    def port_order(self):
        """The port line that the synthesiser keeps on the prBoundary, or None where there is none."""
        values = [value for name, *value in self.boundary_shape().properties
                  if name == "S_GDS_PROPERTY" and value[:1] == [PORT_ORDER]]
        if not values:
            return None
        garbled = f"{self.path}: the port order on its prBoundary (GDS property {PORT_ORDER}) is garbled"
        value = values[0][1]
        # GDS pads a text of odd length with one NUL.
        if value.endswith(b"\0"):
            value = value[:-1]
        try:
            text = value.decode("ascii")
        except UnicodeDecodeError:
            raise AbstractError(f"{garbled}: it is not ASCII text") from None
        ports = text.split(" ")
        if not text:
            raise AbstractError(f"{garbled}: it is empty")
        wrong = next((port for port in ports if not IDENTIFIER.fullmatch(port)), None)
        if wrong is not None:
            raise AbstractError(f"{garbled}: {wrong!r} is no plain identifier")
        twice = next((port for port in ports if ports.count(port) > 1), None)
        if twice is not None:
            raise AbstractError(f"{garbled}: {twice} is listed twice")
        return ports

    def net_of(self, layer, point):
        shapes = [polygon for polygon in self.layers[layer] if polygon.contain(point)]
        if not shapes:
            raise AbstractError(f"{self.path}: the label at ({point[0]:g}, {point[1]:g}) lies on no {layer} shape")
        return self.traced(layer, shapes[0])

    def traced(self, layer, start):
        """li1 and poly shapes joined to start through poly contacts."""
        found = {"li1": [], "poly": []}
        if layer != "li1":
            return {layer: [start]}
        queue = [("li1", start)]
        while queue:
            kind, shape = queue.pop()
            if any(shape is other for other in found[kind]):
                continue
            found[kind].append(shape)
            other = "poly" if kind == "li1" else "li1"
            for contact in self.poly_contacts:
                if touching(contact, shape):
                    queue += [(other, polygon) for polygon in self.layers[other] if touching(contact, polygon)]
        return found

    def gate_area(self, net):
        return area(gdstk.boolean(net.get("poly", []), self.gates, "and")) if net.get("poly") else 0.0

    def diffusion_area(self, net):
        contacts = [contact for contact in self.diff_contacts if any(touching(contact, shape) for shape in net.get("li1", []))]
        return area([region for region in self.regions if any(touching(contact, region) for contact in contacts)])


# ------------------------------------------------------------------------------
# LEF writer
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.3f}"


def rect_lines(layer, polygons, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    boxes = sorted({tuple(round(v, 3) for v in box) for polygon in polygons for box in rectangles(polygon)})
    lines += [f"{indent}  RECT {' '.join(number(v) for v in box)} ;" for box in boxes]
    return lines


def lef(gds_path, rules_path=None, netlist_path=None):
    rules = load_rules(rules_path or RULES)
    drawing = Drawing(gds_path, rules)
    name = drawing.cell.name
    (left, bottom), (right, top) = drawing.boundary()
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise AbstractError(f"{gds_path}: the prBoundary does not start at the origin")

    pins, taken = {}, {"li1": [], "mcon": [], "met1": []}
    for layer, text, point in drawing.labels:
        if layer == "li1.label":
            net = drawing.net_of("li1", point)
            kind = "OUTPUT" if drawing.diffusion_area(net) > 0 else "INPUT"
            pins.setdefault(text, {"layer": "li1", "shapes": [], "use": "SIGNAL", "direction": kind, "net": net})
            pins[text]["shapes"] += [s for s in net["li1"] if not any(s is t for t in pins[text]["shapes"])]
        elif layer == "met1.label":
            if text not in POWER:
                raise AbstractError(f"{gds_path}: the met1 label {text} is no rail; rails are {', '.join(POWER)}")
            net = drawing.net_of("met1", point)
            pins.setdefault(text, {"layer": "met1", "shapes": [], "use": POWER[text], "direction": "INOUT", "net": net})
            pins[text]["shapes"] += net["met1"]
        elif layer in WELLS:
            expected, use, well = WELLS[layer]
            if text != expected:
                raise AbstractError(f"{gds_path}: the {layer} label reads {text}, not {expected}")
            shapes = drawing.layers["nwell"] if well == "nwell" else \
                gdstk.boolean(gdstk.rectangle((left, bottom), (right, top)), drawing.layers["nwell"], "not")
            pins[text] = {"layer": well, "shapes": shapes, "use": use, "direction": "INOUT", "net": None}
    for pin in pins.values():
        if pin["layer"] in taken:
            taken[pin["layer"]] += pin["shapes"]

    listed = None
    if netlist_path:
        listed = read_netlist(netlist_path, rules).ports
        missing = [port for port in listed if port not in pins]
        extra = [pin for pin in pins if pin not in listed]
        if missing:
            raise AbstractError(f"{gds_path}: the ports {', '.join(missing)} of {netlist_path} have no label in the layout")
        if extra:
            raise AbstractError(f"{gds_path}: the labels {', '.join(extra)} are no ports of {netlist_path}")

    # Pin order
    ports = drawing.port_order()
    if ports is not None:
        if listed is not None and ports != listed:
            raise AbstractError(f"{gds_path}: the port order {' '.join(ports)} on its prBoundary differs from "
                                f"{' '.join(listed)} in {netlist_path}")
        unlabelled = [port for port in ports if port not in pins]
        unnamed = [pin for pin in pins if pin not in ports]
        if unlabelled:
            raise AbstractError(f"{gds_path}: the ports {', '.join(unlabelled)} of the port order on its prBoundary "
                                "have no label in the layout")
        if unnamed:
            raise AbstractError(f"{gds_path}: the labels {', '.join(unnamed)} are missing from the port order on its "
                                "prBoundary")

    if not drawing.gates:
        kind = "CORE WELLTAP" if drawing.layers["tap"] else "CORE SPACER"
    else:
        kind = "CORE"
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {kind} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {number(right - left)} BY {number(top - bottom)} ;", "  SYMMETRY X Y ;", "  SITE hs333 ;"]
    for text in sorted(pins) if ports is None else ports:
        pin = pins[text]
        lines += [f"  PIN {text}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if pin["use"] == "SIGNAL":
            gate, diffusion = drawing.gate_area(pin["net"]), drawing.diffusion_area(pin["net"])
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} ;")
        lines += ["    PORT"] + rect_lines(pin["layer"], pin["shapes"], "      ") + ["    END", f"  END {text}"]
    obstructions = []
    for layer in ("li1", "mcon", "met1"):
        free = [polygon for polygon in drawing.layers[layer] if not any(polygon is t for t in taken[layer])]
        if free:
            obstructions += rect_lines(layer, free, "    ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    if ports is None:
        print(f"shareddiff: {gds_path}: no port order on its prBoundary, so the pins are listed in alphabetical order",
              file=sys.stderr)
    return "\n".join(lines)
