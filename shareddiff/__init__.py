# ==============================================================================
# __init__.py   netlist-to-layout synthesis for the hs333 template
# ==============================================================================

import importlib.util
from pathlib import Path

from . import fold, gds, netlist, order, place, route
from .netlist import NetlistError
from .order import OrderError
from .route import RouteError

SynthesisError = (NetlistError, OrderError, RouteError)


def load_rules(path):
    path = Path(path)
    spec = importlib.util.spec_from_file_location(f"rules_{path.stem}", path)
    if spec is None or not path.is_file():
        raise FileNotFoundError(f"no rule table at {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Cell:
    """A synthesised cell: its netlist, finger order, placement and routed shapes."""

    def __init__(self, source, rules):
        self.rules = rules
        self.netlist = source
        self.fingers, self.order, self.placement, self.routed = [], None, None, None
        if source.template == "tap":
            self.width, self.shapes, self.labels = gds.tap_shapes(rules)
        elif source.template == "fill":
            self.width, self.shapes, self.labels = gds.fill_shapes(rules)
        else:
            self.fingers = fold.fold(source, rules)
            self.order = order.order(source, self.fingers)
            self.placement = place.place(source, self.fingers, self.order, rules)
            self.routed = route.route(self.placement, source, rules)
            self.width = self.placement.width
            self.shapes, self.labels = gds.logic_shapes(self.placement, self.routed, rules)

    @property
    def name(self):
        return self.netlist.name

    @property
    def sites(self):
        return self.width // self.rules.nm(self.rules.SITE_WIDTH)

    @property
    def met1_straps(self):
        return self.routed.met1_straps if self.routed else 0

    def report(self):
        """The synthesis report: size, order, gate contact heights and straps."""
        lines = [f"cell        {self.name}",
                 f"size        {self.width / 1000:g} x {self.rules.CELL_HEIGHT:g} um, "
                 f"{self.sites} site{'s' * (self.sites > 1)}"]
        if self.order is None:
            lines.append(f"template    {self.netlist.template}")
        else:
            rows = self.order.rows()
            lines += [f"P           {rows['P']}", f"N           {rows['N']}",
                      f"fingers     {len(self.fingers)}",
                      f"breaks      {self.order.breaks}",
                      f"splits      {self.order.splits}",
                      f"cost        {self.order.cost}",
                      "contacts    " + ", ".join(f"{contact.pad.net} column {contact.pad.column} at "
                                                   f"({contact.x / 1000:g}, {contact.y / 1000:g}) um"
                                                   for contact in self.routed.contacts),
                      f"li1 length  {self.routed.wire_length / 1000:g} um"]
        lines.append(f"met1 straps {self.met1_straps}")
        return "\n".join(lines) + "\n"

    def gds_cell(self):
        return gds.build_cell(self.name, self.shapes, self.labels, self.rules)

    def write_gds(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        gds.write(self.gds_cell(), path)


def synth(netlist_path, rules_path):
    rules = load_rules(rules_path) if isinstance(rules_path, (str, Path)) else rules_path
    return Cell(netlist.read(netlist_path, rules), rules)
