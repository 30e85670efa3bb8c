# ==============================================================================
# place.py   columns, diffusion and poly on the site grid
# ==============================================================================

import collections
import dataclasses

from .graphs import RAIL_NETS


@dataclasses.dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def distance(self, other):
        dx = max(0, other.left - self.right, self.left - other.right)
        dy = max(0, other.bottom - self.top, self.bottom - other.top)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top

    @property
    def center(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def micrometres(self):
        return f"({self.left / 1000:g}, {self.bottom / 1000:g}) to ({self.right / 1000:g}, {self.top / 1000:g}) um"


@dataclasses.dataclass
class Junction:
    """A diffusion contact column on one side."""
    side: str
    x: int
    net: str
    diffusion: Box
    contacted: bool


@dataclasses.dataclass(frozen=True)
class GatePad:
    """A gate contact in the gap. kind is shared, n (below a cut) or p (above one).

    columns holds every column whose gate the contact serves: neighbouring
    columns of one gate net are joined by a poly bar between their gate lines,
    from span[0] to span[1], and share one contact in the column given.
    """
    column: int
    x: int
    net: str
    kind: str
    line_left: int
    line_right: int
    columns: tuple = ()
    span: tuple = None


@dataclasses.dataclass
class Placement:
    cell: str
    width: int
    height: int
    gates: list
    diffusion: dict
    junctions: list
    poly: list
    pads: list
    ports: list
    rails: dict
    spare: tuple = ()

    def boundaries(self):
        """The x of each place where a spare site can go: the left end, between each two columns, the right end."""
        middles = [(left + right) // 2 for left, right in zip(self.gates, self.gates[1:])]
        return [0, *middles, self.width]


def template(rules):
    n = rules.nm
    return {
        "height":       n(rules.CELL_HEIGHT),
        "site":         n(rules.SITE_WIDTH),
        "n_bottom":     n(rules.NDIFF_BOTTOM),
        "p_top":        n(rules.PDIFF_TOP),
        "endcap":       n(rules.POLY_EXTEND_GATE.um),
        "licon":        n(rules.LICON_SIZE.um),
        "enclosure":    n(rules.DIFF_ENCLOSE_LICON.um),
        "gate_gap":     n(rules.LICON_GATE_SPACING.um),
        "diff_space":   n(rules.DIFF_SPACING.um),
        "poly_diff":    n(rules.POLY_DIFF_SPACING.um),
        "diff_extend":  n(rules.DIFF_EXTEND_GATE.um),
        "short":        n(rules.GATE_LENGTH),
        "grid":         n(rules.GRID_UM),
        "edge":         half_space(rules.DIFF_SPACING, rules),
    }


def half_space(rule, rules):
    """Half a rule, rounded up to the grid: what a shape keeps from a side edge, or half a least width."""
    grid = rules.nm(rules.GRID_UM)
    return -(-rules.nm(rule.um) // (2 * grid)) * grid


def rail_boxes(width, rules):
    """The li1 and met1 rails of a cell, by layer and net."""
    to_nm = rules.nm
    height = to_nm(rules.CELL_HEIGHT)
    li, metal = to_nm(rules.LI_RAIL_WIDTH) // 2, to_nm(rules.RAIL_WIDTH) // 2
    return {
        ("li1", "VGND"):  Box(0, -li, width, li),
        ("li1", "VPWR"):  Box(0, height - li, width, height + li),
        ("met1", "VGND"): Box(0, -metal, width, metal),
        ("met1", "VPWR"): Box(0, height - metal, width, height + metal),
    }


def terminals(fingers):
    """How many finger ends and gates each net has."""
    count = collections.Counter()
    for finger in fingers:
        count[finger.drain] += 1
        count[finger.source] += 1
        count[finger.gate] += 1
    return count


# ------------------------------------------------------------------------------
# Gate columns
# ------------------------------------------------------------------------------

def halves(length, grid):
    """Left and right half of a gate length, each on the grid."""
    left = length // 2 // grid * grid
    return left, length - left


def column_halves(column, frame):
    lengths = [placed.finger.length for placed in (column.p, column.n) if placed]
    return halves(max(lengths), frame["grid"])


def gate_positions(columns, frame, spare=()):
    """Each column's gate centre: short gates on the site edges, long ones on a site edge or centre.

    A shared contact needs licon.11 on both sides, a diffusion end needs its
    contact, enclosure and half of difftap.3 to the side edge, and two runs on
    one side keep difftap.3 between them. Where the two fingers of a shared
    contact differ in width, the wider one stops poly.4 short of the other
    gate and must still reach poly.7 past its own.
    """
    site = frame["site"]
    end = frame["gate_gap"] + frame["licon"] + frame["enclosure"]
    shared = 2 * frame["gate_gap"] + frame["licon"]
    gates, last_right = [], {"p": None, "n": None}
    for index, column in enumerate(columns):
        left_half, right_half = column_halves(column, frame)
        least = frame["edge"] + end + left_half
        if index:
            before = columns[index - 1]
            previous_right = column_halves(before, frame)[1]
            for side in ("p", "n"):
                if getattr(column, side) is None:
                    continue
                if getattr(before, side) is not None and not getattr(column, f"break_{side}"):
                    room = shared
                    if getattr(before, side).finger.width != getattr(column, side).finger.width:
                        room = max(shared, frame["diff_extend"] + frame["poly_diff"])
                    least = max(least, gates[-1] + previous_right + room + left_half)
                elif last_right[side] is not None:
                    least = max(least, last_right[side] + frame["diff_space"] + end + left_half)
            least = max(least, gates[-1] + site)
            if column.split:
                least += site
        least += site * spare.count(index)
        step = site if left_half + right_half <= frame["short"] else site // 2
        x = -(-least // step) * step
        gates.append(x)
        for side in ("p", "n"):
            if getattr(column, side) is not None:
                last_right[side] = x + right_half + end
    return gates


def joined(pads, columns):
    """Runs of neighbouring columns with one gate net, each as one pad that serves them all."""
    runs = []
    for pad in pads:
        last = runs[-1][-1] if runs else None
        if (last and last.net == pad.net and pad.column == last.column + 1
                and not columns[pad.column].split and not columns[last.column].split):
            runs[-1].append(pad)
        else:
            runs.append([pad])
    found = []
    for run in runs:
        kind = "shared" if len(run) > 1 and any(pad.kind == "shared" for pad in run) else run[0].kind
        span = (run[0].line_left, run[-1].line_right) if len(run) > 1 else None
        found.append(dataclasses.replace(run[0], kind=kind, columns=tuple(pad.column for pad in run), span=span))
    return found


def hosts(pad, placement):
    """The pad placed in each of the columns that it serves."""
    return [dataclasses.replace(pad, column=column, x=placement.gates[column], line_left=line.left, line_right=line.right)
            for column in pad.columns
            for line in [max((line for index, net, line in placement.poly if index == column and net == pad.net),
                             key=lambda line: line.right - line.left)]]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(netlist, fingers, order, rules, spare=()):
    """Columns, diffusion, poly and gate pads; spare holds a boundary index for each spare site.

    Boundary k lies before column k, and the number of columns is the right end.
    """
    frame = template(rules)
    half_contact = frame["licon"] // 2
    half_diff = half_contact + frame["enclosure"]
    reach = frame["gate_gap"] + half_contact
    uses = terminals(fingers)
    columns = order.columns
    gates = gate_positions(columns, frame, spare)
    extents = [column_halves(column, frame) for column in columns]

    def external(net, pair):
        return net in RAIL_NETS or net in netlist.ports or uses[net] > pair

    # Junctions and diffusion
    # Where two fingers of unequal width share a contact, the wider one stops
    # poly.4 short of the narrower one's gate, which runs on into the gap, and
    # the contact stack keeps to the common height.
    diffusion, junctions = {"p": [], "n": []}, []
    for side in ("p", "n"):
        previous = None
        for index, column in enumerate(columns):
            placed = getattr(column, side)
            if placed is None:
                previous = None
                continue
            gate, (left_half, right_half) = gates[index], extents[index]
            width = placed.finger.width
            bottom = frame["n_bottom"] if side == "n" else frame["p_top"] - width
            if previous is not None and not getattr(column, f"break_{side}"):
                shared = junctions[previous]
                before_gate, before_right = gates[index - 1], extents[index - 1][1]
                room_left, room_right = before_gate + before_right, gate - left_half
                shared.x = (room_left + room_right) // 2 // frame["grid"] * frame["grid"]
                shared.contacted = external(placed.left, 2)
                finger, box = diffusion[side][-1]
                narrower = min(width, box.top - box.bottom)
                right = shared.x + half_diff
                if width < box.top - box.bottom:
                    right = min(right, room_right - frame["poly_diff"])
                diffusion[side][-1] = (finger, dataclasses.replace(box, right=right))
                common_bottom = frame["n_bottom"] if side == "n" else frame["p_top"] - narrower
                shared.diffusion = Box(shared.x - half_diff, common_bottom, shared.x + half_diff, common_bottom + narrower)
                left = shared.x - half_diff
                if width > narrower:
                    left = max(left, room_left + frame["poly_diff"])
            else:
                x = gate - left_half - reach
                junctions.append(Junction(side, x, placed.left, Box(x - half_diff, bottom, x + half_diff, bottom + width), True))
                left = x - half_diff
            x = gate + right_half + reach
            junctions.append(Junction(side, x, placed.right, Box(x - half_diff, bottom, x + half_diff, bottom + width), True))
            diffusion[side].append((placed.finger, Box(left, bottom, x + half_diff, bottom + width)))
            previous = len(junctions) - 1
    junctions = [junction for junction in junctions if junction.contacted]

    # Poly and gate pads
    # An open end (None) of a poly line reaches its gate pad, once the router
    # has set the pad's height.
    poly, pads = [], []
    n_low, p_high = frame["n_bottom"] - frame["endcap"], frame["p_top"] + frame["endcap"]
    for index, column in enumerate(columns):
        gate = gates[index]

        def line(placed, bottom, top):
            left_half, right_half = halves(placed.finger.length, frame["grid"])
            return Box(gate - left_half, bottom, gate + right_half, top)

        left_edge, right_edge = gate - extents[index][0], gate + extents[index][1]
        if column.p and column.n and not column.split:
            net = column.p.finger.gate
            if column.p.finger.length == column.n.finger.length:
                poly.append((index, net, line(column.p, n_low, p_high)))
            else:
                poly += [(index, net, line(column.n, n_low, None)), (index, net, line(column.p, None, p_high))]
            pads.append(GatePad(index, gate, net, "shared", left_edge, right_edge))
            continue
        if column.n:
            poly.append((index, column.n.finger.gate, line(column.n, n_low, None)))
            pads.append(GatePad(index, gate, column.n.finger.gate, "n", left_edge, right_edge))
        if column.p:
            poly.append((index, column.p.finger.gate, line(column.p, None, p_high)))
            pads.append(GatePad(index, gate, column.p.finger.gate, "p", left_edge, right_edge))

    right_edge = max(box.right for boxes in diffusion.values() for _, box in boxes) + frame["edge"]
    width = -(-right_edge // frame["site"]) * frame["site"] + frame["site"] * spare.count(len(columns))
    return Placement(netlist.name, width, frame["height"], gates, diffusion, junctions, poly, joined(pads, columns),
                     list(netlist.ports), rail_boxes(width, rules), tuple(spare))
