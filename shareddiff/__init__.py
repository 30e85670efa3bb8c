# ==============================================================================
# __init__.py   netlist-to-layout synthesis for the hs333 template
# ==============================================================================

import errno
import importlib.util
import os
import tempfile
import traceback
from pathlib import Path

from . import fold, gds, graphs, netlist, order, place, route
from .errors import SynthesisError
from .netlist import NetlistError
from .order import OrderError
from .route import RouteError

__version__ = "0.1.0"

# Spare sites: boundaries tried, and each search's share of the limits
SPARE_PLACES = 4
SPARE_SHARE  = 0.25

# Every name that the package reads from a rule table.
RULE_NAMES = (
    "CELL_HEIGHT", "DEVICES", "DEVICE_MIN_WIDTH", "DIFF_ENCLOSE_LICON", "DIFF_ENCLOSE_LICON_ONE", "DIFF_EXTEND_GATE",
    "DIFF_LICON_NPC_SPACING", "DIFF_SPACING", "GATE_LENGTH", "GRID_UM", "IMPLANT_OVERHANG",
    "KEEPER_MAX_LENGTH", "LAYERS", "LICON_GATE_SPACING", "LICON_SIZE", "LICON_SPACING",
    "LI_AREA", "LI_ENCLOSE_LICON_ONE", "LI_RAIL_WIDTH", "LI_SPACING", "LI_TRACKS_X", "LI_TRACKS_Y", "LI_WIDTH",
    "LVTN_TOP", "MCON_SIZE", "MCON_SPACING", "MET1_AREA", "MET1_ENCLOSE_MCON", "MET1_ENCLOSE_MCON_ONE",
    "MET1_SPACING", "MET1_TRACKS", "MET1_WIDTH", "NDIFF_BOTTOM", "NFINGER_MAX", "NPC_ENCLOSE_PLICON", "NPC_SPACING",
    "NPC_WIDTH", "NSDM_SPACING", "NWELL_BOTTOM", "NWELL_ENCLOSE_NTAP", "NWELL_OVERHANG", "PDIFF_TOP", "PFINGER_MAX",
    "PIN_TRACK_POINTS", "PLICON_DIFF_SPACING", "PLICON_PDIFF_SPACING", "POLY_DIFF_SPACING",
    "POLY_ENCLOSE_LICON", "POLY_ENCLOSE_LICON_ONE", "POLY_EXTEND_GATE", "POLY_SPACING", "POLY_WIDTH",
    "PSDM_ENCLOSE_DIFF", "PTAP_NWELL_SPACING", "RAIL_WIDTH", "SITE_WIDTH", "TAP_ENCLOSE_LICON_ONE",
    "model_bin_fault", "nm",
)


class RulesError(SynthesisError):
    pass


class OutputError(SynthesisError):
    pass


class AreaError(SynthesisError):
    pass


def load_rules(path):
    """The rule table as a module, or a RulesError with its file and line."""
    path = Path(path)
    try:
        source = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise RulesError(f"{path}: no rule table can be read there ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RulesError(f"{path}: is not a Python text file") from None
    try:
        code = compile(source, str(path), "exec")
    except SyntaxError as error:
        raise RulesError(f"{path}:{error.lineno}: {error.msg}") from None
    spec = importlib.util.spec_from_loader(f"rules_{path.stem}", loader=None, origin=str(path))
    module = importlib.util.module_from_spec(spec)
    module.__file__ = str(path)
    try:
        exec(code, module.__dict__)
    except Exception as error:
        line = next((frame.lineno for frame in reversed(traceback.extract_tb(error.__traceback__))
                     if frame.filename == str(path)), None)
        raise RulesError(f"{path}:{line}: {type(error).__name__}: {error}") from None
    missing = [name for name in RULE_NAMES if not hasattr(module, name)]
    if missing:
        raise RulesError(f"{path}: the rule table lacks {', '.join(missing)}")
    return module


def write_together(files):
    """Write each (path, bytes) through a temporary file, and rename them all only once every one is written.

    A refusal names the file that was to be written, never the temporary file.
    """
    for path, _ in files:
        if path.is_dir():
            raise OutputError(f"{path}: cannot be written (a folder stands there)")
    parts, mask = [], os.umask(0)
    os.umask(mask)
    try:
        for path, data in files:
            handle, part = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            parts.append((part, path))
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
            # mkstemp makes the file private; the result takes the usual mode.
            os.chmod(part, 0o666 & ~mask)
        for part, path in parts:
            os.replace(part, path)
    except OSError as error:
        for part, _ in parts:
            Path(part).unlink(missing_ok=True)
        raise OutputError(f"{path}: cannot be written ({error.strerror})") from None


class Cell:
    """A synthesised cell: its netlist, finger order, placement and routed shapes."""

    def __init__(self, source, rules):
        self.rules = rules
        self.netlist = source
        self.fingers, self.order, self.placement, self.routed = [], None, None, None
        self.ports_first, self.unrouted, self.row_text = False, 0, "searched"
        if source.template == "tap":
            self.width, self.shapes, self.labels = gds.tap_shapes(rules)
        elif source.template == "fill":
            self.width, self.shapes, self.labels = gds.fill_shapes(rules)
        else:
            self.fingers = fold.fold(source, rules)
            best = order.order(source, self.fingers)
            rows = [best] if best.hinted else order.alternatives(source, self.fingers, best)
            self.order, self.placement, self.routed, self.ports_first, self.unrouted = lay_out_rows(
                source, self.fingers, rows, rules)
            if rows != [best]:
                self.row_text = f"searched, row {rows.index(self.order) + 1} of {len(rows)} without port crossings"
            self.width = self.placement.width
            self.shapes, self.labels = gds.logic_shapes(self.placement, self.routed, rules)
        # Least areas of li1 and met1
        for layer, rule in (("li1", rules.LI_AREA), ("met1", rules.MET1_AREA)):
            fault = route.area_fault(self.shapes, layer, rule)
            if fault:
                raise AreaError(f"{self.name}: {fault}")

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
            lines += [str(self.order),
                      f"fingers     {len(self.fingers)}",
                      f"breaks      {self.order.breaks}",
                      f"splits      {self.order.splits}",
                      f"cost        {self.order.cost}",
                      f"row order   {'from the *.hint order lines' if self.order.hinted else self.row_text}",
                      "contacts    " + ", ".join(f"{contact.pad.net} column {contact.pad.column} at "
                                                   f"({contact.x / 1000:g}, {contact.y / 1000:g}) um"
                                                   for contact in self.routed.contacts),
                      f"li1 length  {self.routed.wire_length / 1000:g} um",
                      f"search      {self.routed.attempts} routing attempts, {self.routed.steps} maze steps, "
                      f"{self.routed.candidates} candidate contacts",
                      f"spare sites {self.spare_text()}",
                      f"net order   {'port nets first' if self.ports_first else 'storage and output nets first'}"]
        lines.append(f"met1 straps {self.met1_straps}")
        return "\n".join(lines) + "\n"

    def spare_text(self):
        spare, last = self.placement.spare, len(self.order.columns)
        where = lambda boundary: ("at the left end" if boundary == 0 else "at the right end" if boundary == last
                                  else f"between columns {boundary - 1} and {boundary}")
        text = ", ".join([str(len(spare)), *map(where, spare)])
        if self.unrouted:
            text += f"; {self.unrouted} placement{'s' * (self.unrouted > 1)} before it did not route"
        return text

    def gds_cell(self):
        return gds.build_cell(self.name, self.shapes, self.labels, self.rules, self.netlist.ports)

    def gds_bytes(self):
        return gds.encoded(self.gds_cell())

    def write_gds(self, path):
        path = Path(path)
        # mkdir reports a file in the folder's place as "File exists". The refusal gives the
        # reason that the command line gives for the same path, "Not a directory".
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
        except FileExistsError:
            raise OutputError(f"{path}: cannot be written ({os.strerror(errno.ENOTDIR)})") from None
        except OSError as error:
            raise OutputError(f"{path}: cannot be written ({error.strerror})") from None
        write_together([(path, self.gds_bytes())])


def lay_out(source, fingers, cell_order, rules, with_spares=True):
    """Placement and routing at the least width, or with spare sites, or with the port nets routed first.

    The SPARE_PLACES boundaries nearest the shape or pad that stopped the
    first routing take one spare site each in turn, nearest first, and then
    the nearest takes one together with each of the others. Each routing
    with spare sites has SPARE_SHARE of the search's limits. Where none
    routes, the same placements are tried again with the port nets first,
    since they cannot take a met1 strap. A row that passes signals between
    its P and N rows takes the port nets first from the start. Without
    with_spares only the least width is tried, in both net orders. Returns
    the placement, its routing, whether the ports went first, and the number
    of placements that did not route.
    """
    failed, first, places = 0, None, ""
    for ports_first in (True, False) if passing(fingers, cell_order) else (False, True):
        placement = place.place(source, fingers, cell_order, rules)
        try:
            return placement, route.route(placement, source, rules, 1, ports_first), ports_first, failed
        except RouteError as error:
            failed += 1
            first = first or error
            where = error.where
        if where is None or not with_spares:
            continue
        boundaries = placement.boundaries()
        nearest = sorted(range(len(boundaries)), key=lambda index: (abs(boundaries[index] - where), index))
        tried = nearest[:SPARE_PLACES]
        places = places or ", ".join(f"{boundaries[index] / 1000:g}" for index in tried)
        spares = [(boundary,) for boundary in tried] + [tuple(sorted((tried[0], other))) for other in tried[1:]]
        for spare in spares:
            spread = place.place(source, fingers, cell_order, rules, spare)
            try:
                return spread, route.route(spread, source, rules, SPARE_SHARE, ports_first), ports_first, failed
            except RouteError:
                failed += 1
    if not places:
        raise first
    raise RouteError(f"{first}; nor does it route with one or two spare sites at x = {places} um, nor with the port "
                     "nets first") from None


def passing(fingers, cell_order):
    """Whether the row has a split column or a P and an N finger between the same two signal nets.

    Each such net joins both rows, so the port nets route first there, and
    an internal net that they cut off takes a met1 strap.
    """
    pairs = {kind: {frozenset((finger.drain, finger.source)) for finger in fingers if finger.kind == kind}
             for kind in "pn"}
    shared = {pair for pair in pairs["p"] & pairs["n"] if not pair & graphs.RAIL_NETS}
    return bool(cell_order.splits or shared)


def lay_out_rows(source, fingers, rows, rules):
    """The first of the rows that lays out, with its layout; else the first row's refusal.

    A further row is routed at its least width only, in both net orders, so
    that a cell that routes in no row is refused in little more time than
    one row takes.
    """
    first = None
    for index, row in enumerate(rows):
        try:
            return (row, *lay_out(source, fingers, row, rules, with_spares=not index))
        except RouteError as error:
            first = first or error
    raise first


def synth(netlist_path, rules_path):
    rules = load_rules(rules_path) if isinstance(rules_path, (str, Path)) else rules_path
    return Cell(netlist.read(netlist_path, rules), rules)
