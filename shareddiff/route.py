# ==============================================================================
# route.py   gate contacts and li1 maze routing
# ==============================================================================

import dataclasses
import heapq
import itertools

from .errors import SynthesisError
from .graphs import RAIL_NETS
from .place import Box, half_space, hosts

HEIGHTS_PER_OFFSET  = 6
OFFSETS_PER_PAD     = 4
CANDIDATES_PER_PAD  = 32
ATTEMPT_LIMIT       = 600
STEP_LIMIT          = 2_000_000
VIA_COST            = 2_000      # nm of wire that a change of layer weighs
NEAR_COLUMNS        = 3
CANDIDATE_LIMIT     = 10_000
HEIGHT_STEPS_APART  = 4
# Search modes: the band of the pads, the sides whose rail stacks leave a
# channel, and the eighths of ATTEMPT_LIMIT that the search may have used by
# the end of the mode.
MODES = (
    ("high", (),          4),
    ("low",  (),          5),
    ("high", ("n",),      6),
    ("low",  ("p",),      7),
    ("high", ("n", "p"),  8),
)
MODE_EIGHTHS = 8


class RouteError(SynthesisError):
    """A routing failure; where is the x in nm of the shape or pad that it names, or None."""

    def __init__(self, message, where=None):
        super().__init__(message)
        self.where = where


class StepLimit(Exception):
    """The maze steps of one contact search, queue steps and spacing checks, passed their limit."""


class CandidateLimit(Exception):
    """The candidate contacts weighed by one contact search passed CANDIDATE_LIMIT."""


@dataclasses.dataclass
class Routed:
    cell: str
    width: int
    height: int
    shapes: list           # (layer, net or None, Box)
    labels: list           # (layer, text, x, y)
    contacts: list         # Contact
    wire_length: int
    met1_straps: int
    attempts: int
    steps: int
    candidates: int


@dataclasses.dataclass(frozen=True)
class Contact:
    """A gate contact as placed: its pad, licon centre, the li1 reach below and above the licon, and pin access li1."""
    pad: object
    x: int
    y: int
    low: int
    high: int
    access: tuple = ()


@dataclasses.dataclass
class Failure:
    """Why one attempt did not route: the net, the shape in its way, and how far the attempt got.

    culprits names the nets whose gate contacts are to blame, or is None where
    any contact may be.
    """
    net: str
    blocker: str
    progress: int
    culprits: frozenset = None
    where: int = None


def sizes(rules):
    to_nm = rules.nm
    licon = to_nm(rules.LICON_SIZE.um)
    return {
        "licon":          licon,
        "licon_space":    to_nm(rules.LICON_SPACING.um),
        "li":             to_nm(rules.LI_WIDTH.um),
        "li_space":       to_nm(rules.LI_SPACING.um),
        "li_end":         to_nm(rules.LI_ENCLOSE_LICON_ONE.um),
        "diff_end":       to_nm(rules.DIFF_ENCLOSE_LICON_ONE.um),
        "npc_space":      to_nm(rules.NPC_SPACING.um),
        "npc_half":       max(licon // 2 + to_nm(rules.NPC_ENCLOSE_PLICON.um), half_space(rules.NPC_WIDTH, rules)),
        "npc_licon":      to_nm(rules.DIFF_LICON_NPC_SPACING.um),
        "pc_ndiff":       to_nm(rules.PLICON_DIFF_SPACING.um),
        "pc_pdiff":       to_nm(rules.PLICON_PDIFF_SPACING.um),
        "poly_diff":      to_nm(rules.POLY_DIFF_SPACING.um),
        "poly_space":     to_nm(rules.POLY_SPACING.um),
        "poly_width":     to_nm(rules.POLY_WIDTH.um),
        "poly_side":      licon // 2 + to_nm(rules.POLY_ENCLOSE_LICON.um),
        "poly_end":       licon // 2 + to_nm(rules.POLY_ENCLOSE_LICON_ONE.um),
        "grid":           to_nm(rules.GRID_UM),
        "track_x":        tuple(to_nm(value) for value in rules.LI_TRACKS_X),
        "track_y":        tuple(to_nm(value) for value in rules.LI_TRACKS_Y),
        "pin_points":     rules.PIN_TRACK_POINTS,
        "edge_npc":       half_space(rules.NPC_SPACING, rules),
        "edge_poly":      half_space(rules.POLY_SPACING, rules),
        "edge_li":        half_space(rules.LI_SPACING, rules),
        "mcon":           to_nm(rules.MCON_SIZE.um),
        "mcon_space":     to_nm(rules.MCON_SPACING.um),
        "met1":           to_nm(rules.MET1_WIDTH.um),
        "met1_space":     to_nm(rules.MET1_SPACING.um),
        "met1_pad":       to_nm(rules.MCON_SIZE.um) // 2 + to_nm(rules.MET1_ENCLOSE_MCON_ONE.um),
        "met1_pad_y":     to_nm(rules.MCON_SIZE.um) // 2 + to_nm(rules.MET1_ENCLOSE_MCON.um),
        "met1_tracks":    tuple(to_nm(value) for value in rules.MET1_TRACKS),
        "edge_met1":      half_space(rules.MET1_SPACING, rules),
    }


def layers(placement, size):
    """The routing parameters of li1 and of the met1 straps, whose pads keep m1.2 from the rails."""
    rail = placement.rails[("met1", "VGND")].top + size["met1_space"] + size["met1_pad_y"]
    return {
        "li1":  {"width": size["li"], "space": size["li_space"], "edge": size["edge_li"], "grid": size["grid"],
                 "track_x": size["track_x"], "track_y": size["track_y"], "low": 0, "high": placement.height},
        "met1": {"width": size["met1"], "space": size["met1_space"], "grid": size["grid"],
                 "edge": size["edge_met1"] + size["met1_pad"] - size["met1"] // 2,
                 "track_x": size["met1_tracks"], "track_y": size["met1_tracks"],
                 "low": rail, "high": placement.height - rail},
    }


def between(a, b):
    """The rectangle that closes the gap between two boxes: across a facing gap, or over a diagonal one."""
    if a.bottom < b.top and b.bottom < a.top:
        return Box(min(a.right, b.right), max(a.bottom, b.bottom), max(a.left, b.left), min(a.top, b.top))
    if a.left < b.right and b.left < a.right:
        return Box(max(a.left, b.left), min(a.top, b.top), min(a.right, b.right), max(a.bottom, b.bottom))
    return Box(min(a.right, b.right), min(a.top, b.top), max(a.left, b.left), max(a.bottom, b.bottom))


def thickened(box, half):
    """The box, grown by half on every side where one of its extents is zero.

    Two shapes whose corners face across a gap in x alone give a filler of no
    height, which overlaps nothing and so would be added on every pass. The
    grown filler overlaps both shapes by a wire's width, so the joint has no
    neck.
    """
    if box.top == box.bottom or box.right == box.left:
        return Box(box.left - half, box.bottom - half, box.right + half, box.top + half)
    return box


def uncovered(box, others):
    """Whether some part of box lies outside every one of the others."""
    pieces = [box]
    for other in [other for other in others if box.overlaps(other)]:
        pieces = [part for piece in pieces for part in subtract(piece, other)]
        if not pieces:
            return False
    return True


def subtract(box, other):
    if not box.overlaps(other):
        return [box]
    parts = []
    if box.left < other.left:
        parts.append(Box(box.left, box.bottom, other.left, box.top))
    if other.right < box.right:
        parts.append(Box(other.right, box.bottom, box.right, box.top))
    middle_left, middle_right = max(box.left, other.left), min(box.right, other.right)
    if box.bottom < other.bottom:
        parts.append(Box(middle_left, box.bottom, middle_right, other.bottom))
    if other.top < box.top:
        parts.append(Box(middle_left, other.top, middle_right, box.top))
    return parts


def runs(path):
    """The path's points at its bends, so that each straight run is one wire."""
    if len(path) < 2:
        return list(path)
    kept = [path[0]]
    for before, point, after in zip(path, path[1:], path[2:]):
        if (before[0] == point[0] == after[0]) or (before[1] == point[1] == after[1]):
            continue
        kept.append(point)
    return kept + [path[-1]]


def square(x, y, half):
    return Box(x - half, y - half, x + half, y + half)


def track_values(offset, pitch, low, high):
    first = -(-(low - offset) // pitch)
    return [offset + index * pitch for index in range(first, (high - offset) // pitch + 1)]


# ------------------------------------------------------------------------------
# Gate contacts
# ------------------------------------------------------------------------------

def contact_boxes(contact, size):
    """Poly pad, poly stub to the gate, licon, li1 pad and npc of a gate contact.

    A split column's pads lie flat, so that two fit one above the other.
    """
    pad, x, y = contact.pad, contact.x, contact.y
    flat = pad.kind != "shared"
    across, along = (size["poly_end"], size["poly_side"]) if flat else (size["poly_side"], size["poly_end"])
    half = size["licon"] // 2
    li_across, li_along = (half + size["li_end"], half) if flat else (half, half + size["li_end"])
    poly = [Box(x - across, y - along, x + across, y + along)]
    stub = size["poly_width"] // 2
    if x != pad.x:
        poly.append(Box(min(x, pad.x), y - stub, max(x, pad.x), y + stub))
    if pad.span:
        poly.append(Box(pad.span[0], y - stub, pad.span[1], y + stub))
    return {
        "poly":   poly,
        "licon1": square(x, y, half),
        "li1":    Box(x - li_across, min(y - li_along, contact.low), x + li_across, max(y + li_along, contact.high)),
        "access": list(contact.access),
        "npc":    square(x, y, size["npc_half"]),
    }


def gate_lines(placement, columns):
    """Poly lines of the columns not given, with open ends taken across the whole gap."""
    low = min(box.bottom for boxes in placement.diffusion.values() for _, box in boxes)
    high = max(box.top for boxes in placement.diffusion.values() for _, box in boxes)
    return [Box(line.left, low if line.bottom is None else line.bottom, line.right, high if line.top is None else line.top)
            for index, _, line in placement.poly if index not in columns]


def open_ends(placement, contact, space):
    """The part of each open-ended gate line of the contact's column between the contact and its diffusion.

    Each part stops the spacing short of the diffusion that the gate enters,
    and comes with the boxes of that diffusion.
    """
    pad, found = contact.pad, []
    for index, net, line in placement.poly:
        if index not in pad.columns or net != pad.net or (line.bottom is not None and line.top is not None):
            continue
        side = "p" if line.bottom is None else "n"
        own = [box for _, box in placement.diffusion[side] if box.left < line.right and line.left < box.right]
        if not own:
            continue
        if side == "p":
            end = min(box.bottom for box in own) - space
            if contact.y < end:
                found.append((Box(line.left, contact.y, line.right, end), own))
        else:
            end = max(box.top for box in own) + space
            if contact.y > end:
                found.append((Box(line.left, end, line.right, contact.y), own))
    return found


def contact_fault(placement, contact, size, lines):
    """The first rule that a contact breaks against diffusion, the side edges and other gates, or None."""
    boxes = contact_boxes(contact, size)
    width = placement.width
    if boxes["npc"].left < size["edge_npc"] or boxes["npc"].right > width - size["edge_npc"]:
        return "npc.2 against a neighbour's npc across the side edge"
    if any(part.left < size["edge_poly"] or part.right > width - size["edge_poly"] for part in boxes["poly"]):
        return "poly.2 against a neighbour's poly across the side edge"
    if any(li.left < size["edge_li"] or li.right > width - size["edge_li"] for li in [boxes["li1"], *boxes["access"]]):
        return "li.3 against a neighbour's li1 across the side edge"
    for _, box in placement.diffusion["n"]:
        if boxes["licon1"].distance(box) < size["pc_ndiff"]:
            return f"licon.14 to N diffusion at {box.micrometres()}"
    for _, box in placement.diffusion["p"]:
        if boxes["licon1"].distance(box) < size["pc_pdiff"]:
            return f"licon.9 to P diffusion at {box.micrometres()}"
    for side in ("n", "p"):
        for _, box in placement.diffusion[side]:
            if any(part.distance(box) < size["poly_diff"] for part in boxes["poly"]):
                return f"poly.4 to diffusion at {box.micrometres()}"
    for segment, own in open_ends(placement, contact, size["poly_diff"]):
        for side in ("n", "p"):
            for _, box in placement.diffusion[side]:
                if box not in own and segment.distance(box) < size["poly_diff"]:
                    return f"poly.4 from the gate's reach to its contact to diffusion at {box.micrometres()}"
    for line in lines:
        if any(part.distance(line) < size["poly_space"] for part in boxes["poly"]):
            return f"poly.2 to the gate at {line.micrometres()}"
    # The other gate lines of a joined pad meet its bar, and the pad either
    # meets them too or keeps poly.2, so that no notch opens beside the bar.
    others = set(contact.pad.columns) - {contact.pad.column}
    for line in gate_lines(placement, set(range(len(placement.gates))) - others):
        if any(0 < part.distance(line) < size["poly_space"] for part in boxes["poly"]):
            return f"poly.2 to its own gate at {line.micrometres()}, beside the poly bar"
    return None


def offsets(placement, pad, size):
    """A few licon x positions: the gate itself, the ends of the room beside it, and each li1 x track in reach."""
    half = size["licon"] // 2
    across = size["poly_side"] if pad.kind == "shared" else size["poly_end"]
    low = max(size["edge_npc"] + size["npc_half"], pad.line_left - across)
    high = min(placement.width - size["edge_npc"] - size["npc_half"], pad.line_right + across)
    lines = gate_lines(placement, pad.columns)
    for line in lines:
        if line.right <= pad.line_left:
            low = max(low, line.right + size["poly_space"] + across)
        elif line.left >= pad.line_right:
            high = min(high, line.left - size["poly_space"] - across)
    if low > high:
        return [], lines
    offset, pitch = size["track_x"]
    found = [min(max(pad.x, low), high), low, high]
    for track in track_values(offset, pitch, low - half, high + half):
        start, end = max(track - half, low), min(track + half, high)
        if start <= end:
            found.append(min(max(pad.x, start), end))
    unique = []
    for x in sorted(found, key=lambda x: (abs(x - pad.x), x)):
        if x not in unique:
            unique.append(x)
    return unique[:OFFSETS_PER_PAD], lines


def spread(heights, size):
    """A few legal heights over the range: both ends, then those whose pad covers an li1 track, then the rest."""
    offset, pitch = size["track_y"]
    reach = size["licon"] // 2 + size["li_end"]

    def covers(y):
        return bool(track_values(offset, pitch, y - reach, y + reach))

    levels = [heights[round(level * (len(heights) - 1) / 4)] for level in range(5)]
    chosen = []
    for y in [heights[0], heights[-1]] + sorted(levels, key=lambda y: (not covers(y), y)):
        if all(abs(y - other) >= HEIGHT_STEPS_APART * size["grid"] for other in chosen):
            chosen.append(y)
    return sorted(chosen, key=lambda y: (not covers(y), y))[:HEIGHTS_PER_OFFSET]


def reaches(contact, size, width):
    """The contact as it is, and for a pin with too few track points, the same with li1 that reaches more.

    A pad on an x track stretches over a second y track. Otherwise an li1 bar
    on a y track runs to both neighbouring contact columns, or to one of them
    and on along it to the next y track.
    """
    boxes = contact_boxes(contact, size)
    li = boxes["li1"]
    (x_offset, x_pitch), (y_offset, y_pitch) = size["track_x"], size["track_y"]
    half = size["li"] // 2
    columns = track_values(x_offset, x_pitch, li.left, li.right)
    covered = track_values(y_offset, y_pitch, li.bottom, li.top)
    if len(columns) * len(covered) >= size["pin_points"]:
        return [contact]
    found = [contact]
    if columns:
        nearest = track_values(y_offset, y_pitch, contact.y - y_pitch, contact.y + y_pitch)
        for low, high in zip(nearest, nearest[1:]):
            found.append(dataclasses.replace(contact, low=min(contact.low, low - half), high=max(contact.high, high + half)))
        return found
    left = track_values(x_offset, x_pitch, li.left - x_pitch, li.left)
    right = track_values(x_offset, x_pitch, li.right, li.right + x_pitch)
    left, right = (left[-1] if left else None), (right[0] if right else None)
    for row in track_values(y_offset, y_pitch, li.bottom - half, li.top + half):
        shapes = []
        if left is not None and right is not None and left - half >= 0 and right + half <= width:
            shapes.append((Box(left - half, row - half, right + half, row + half),))
        for side in (left, right):
            if side is None:
                continue
            bar = Box(min(side, li.left) - half if side < li.left else li.left, row - half,
                      max(side + half, li.right), row + half)
            for other in (row - y_pitch, row + y_pitch):
                shapes.append((bar, Box(side - half, min(row, other) - half, side + half, max(row, other) + half)))
        found += [dataclasses.replace(contact, access=access) for access in shapes]
    return found


def access_points(contact, size):
    boxes = contact_boxes(contact, size)
    return len(on_track([boxes["li1"], *boxes["access"]], track_points_within(boxes, size)))


def track_points_within(boxes, size):
    (x0, dx), (y0, dy) = size["track_x"], size["track_y"]
    shapes = [boxes["li1"], *boxes["access"]]
    left, right = min(box.left for box in shapes), max(box.right for box in shapes)
    bottom, top = min(box.bottom for box in shapes), max(box.top for box in shapes)
    return [(x, y) for x in track_values(x0, dx, left, right) for y in track_values(y0, dy, bottom, top)]


def most_common(faults):
    """The fault seen most often, the first seen among those tied."""
    return max(dict.fromkeys(faults), key=faults.count)


def contact_options(placement, pad, pins, size):
    """Legal contacts of one pad in any column that it serves, or ([], the rule that stopped every one)."""
    found, faults = [], []
    for host in hosts(pad, placement):
        more, fault = host_options(placement, host, pins, size)
        found += more
        faults += [fault] if fault else []
    if not found:
        return [], most_common(faults)
    return found, None


def host_options(placement, pad, pins, size):
    xs, lines = offsets(placement, pad, size)
    found, faults = [], []
    gap_low = min(box.top for _, box in placement.diffusion["n"]) if placement.diffusion["n"] else 0
    gap_high = max(box.bottom for _, box in placement.diffusion["p"]) if placement.diffusion["p"] else placement.height
    for x in xs:
        legal = []
        for y in range(gap_low, gap_high + 1, size["grid"]):
            fault = contact_fault(placement, Contact(pad, x, y, y, y), size, lines)
            if fault:
                faults.append(fault)
            else:
                legal.append(y)
        for y in spread(legal, size) if legal else []:
            base = Contact(pad, x, y, y, y)
            found += reaches(base, size, placement.width) if pad.net in pins else [base]
    if not found:
        common = most_common(faults) if faults else "no room between the diffusions"
        return [], common
    return found, None


def contacts_clash(contacts, size, shapes=None):
    """The first pair of contacts that break poly.2, li.3 or a split column's order, as text, or None.

    shapes, where given, returns a contact's boxes in place of contact_boxes.
    """
    boxes = [shapes(contact) if shapes else contact_boxes(contact, size) for contact in contacts]
    for (a, box_a), (b, box_b) in itertools.combinations(enumerate(boxes), 2):
        pad_a, pad_b = contacts[a].pad, contacts[b].pad
        same_column = pad_a.column == pad_b.column
        if not same_column or pad_a.kind != "shared":
            if any(p.distance(q) < size["poly_space"] for p in box_a["poly"] for q in box_b["poly"]):
                return f"poly.2 between the gate contacts of {pad_a.net} and {pad_b.net}"
        if pad_a.net != pad_b.net and any(p.distance(q) < size["li_space"] for p in [box_a["li1"], *box_a["access"]]
                                          for q in [box_b["li1"], *box_b["access"]]):
            return f"li.3 between the gate contacts of {pad_a.net} and {pad_b.net}"
        if same_column and {pad_a.kind, pad_b.kind} == {"n", "p"}:
            lower, upper = (a, b) if pad_a.kind == "n" else (b, a)
            if contacts[lower].y >= contacts[upper].y:
                return f"the split gate contacts of column {pad_a.column} in the wrong order"
    return None


def npc_boxes(contact_shapes, size):
    """npc around every poly contact, each group closer than npc.2 joined into its bounding box.

    A joined box can come within npc.2 of a third shape that neither of its
    own shapes came near, so joining repeats until every two boxes keep
    npc.2. The result is apart rectangles, each at least one contact's npc
    wide, so no part of it is narrower than npc.1.
    """
    boxes = sorted({shapes["npc"] for shapes in contact_shapes}, key=lambda box: (box.left, box.bottom))
    joined = True
    while joined:
        joined = False
        for a, b in itertools.combinations(boxes, 2):
            if a.distance(b) < size["npc_space"]:
                boxes = [box for box in boxes if box is not a and box is not b]
                boxes.append(Box(min(a.left, b.left), min(a.bottom, b.bottom), max(a.right, b.right), max(a.top, b.top)))
                boxes.sort(key=lambda box: (box.left, box.bottom))
                joined = True
                break
    return boxes


# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

def stack(junction, placement, size, keep_out, pad_li, channel=False):
    """Licons of one contact column, from the rail side inwards, and the li1 strap over them.

    With a channel, the stack keeps at least one licon and stops short of the
    diffusion's inner edge by enough for an li1 wire to pass over it.
    """
    half = size["licon"] // 2
    step = size["licon"] + size["licon_space"]
    diffusion = junction.diffusion
    depth = size["diff_end"] + (size["li"] + size["li_space"] if channel else 0)
    licons = []
    for level in itertools.count():
        if junction.side == "n":
            bottom = diffusion.bottom + size["diff_end"] + level * step
            box = Box(junction.x - half, bottom, junction.x + half, bottom + size["licon"])
            if box.top > diffusion.top - (depth if licons else size["diff_end"]):
                break
        else:
            top = diffusion.top - size["diff_end"] - level * step
            box = Box(junction.x - half, top - size["licon"], junction.x + half, top)
            if box.bottom < diffusion.bottom + (depth if licons else size["diff_end"]):
                break
        strap = Box(box.left, box.bottom - size["li_end"], box.right, box.top + size["li_end"])
        if any(box.distance(npc) < size["npc_licon"] for npc in keep_out):
            break
        if any((net != junction.net or strap.distance(li) > 0) and strap.distance(li) < size["li_space"] for net, li in pad_li):
            break
        licons.append(box)
    if not licons:
        return None, None
    low = min(box.bottom for box in licons) - size["li_end"]
    high = max(box.top for box in licons) + size["li_end"]
    rails = placement.rails
    if junction.net == "VGND" and junction.side == "n":
        low = rails[("li1", "VGND")].bottom
    elif junction.net == "VPWR" and junction.side == "p":
        high = rails[("li1", "VPWR")].top
    elif junction.net in RAIL_NETS:
        raise RouteError(f"{placement.cell}: {junction.net} on the {junction.side} side at x={junction.x / 1000:g} um "
                         "would need a route across the cell to its rail")
    return licons, Box(junction.x - half, low, junction.x + half, high)


# ------------------------------------------------------------------------------
# Shape areas
# ------------------------------------------------------------------------------

def joined(a, b):
    """Whether two boxes overlap or share a stretch of edge; boxes that meet only at a corner stay apart."""
    across = min(a.right, b.right) - max(a.left, b.left)
    along = min(a.top, b.top) - max(a.bottom, b.bottom)
    return across >= 0 and along >= 0 and max(across, along) > 0


def pieces(boxes):
    """The boxes gathered into the shapes that they make together."""
    groups = []
    for box in boxes:
        touched = [group for group in groups if any(joined(box, other) for other in group)]
        groups = [group for group in groups if group not in touched] + [[box, *sum(touched, [])]]
    return groups


def union_area(boxes):
    """The area in nm2 that the boxes cover, each part counted once."""
    xs = sorted({x for box in boxes for x in (box.left, box.right)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        covered, reach = 0, None
        for bottom, top in sorted((box.bottom, box.top) for box in boxes if box.left <= left and right <= box.right):
            start = bottom if reach is None else max(bottom, reach)
            if top > start:
                covered += top - start
                reach = top
        total += covered * (right - left)
    return total


def area_fault(shapes, layer, rule):
    """The first shape of one net on the layer whose area falls under the rule, as text, or None.

    The shapes of one net are merged first, since the rule measures each
    merged shape.
    """
    least = int(round(rule.um * 1_000_000))
    nets = {}
    for kind, net, box in shapes:
        if kind == layer:
            nets.setdefault(net, []).append(box)
    for net in sorted(nets, key=str):
        for piece in sorted(pieces(nets[net]), key=lambda piece: min((box.left, box.bottom) for box in piece)):
            area = union_area(piece)
            if area < least:
                outline = Box(min(box.left for box in piece), min(box.bottom for box in piece),
                              max(box.right for box in piece), max(box.top for box in piece))
                return (f"the {layer} of {net} at {outline.micrometres()} covers {area / 1_000_000:g} um2, "
                        f"under {rule.name} ({rule.um:g} um2)")
    return None


# ------------------------------------------------------------------------------
# Maze router
# ------------------------------------------------------------------------------

class Grid:
    BUCKET = 400

    def __init__(self, placement, fixed, layer, extra=((), ()), steps=None):
        # steps holds the count and its limit, shared by every grid of one search
        self.placement, self.layer, self.steps = placement, layer, steps if steps is not None else [0, STEP_LIMIT]
        self.fixed, self.buckets = [], {}
        for net, box in fixed:
            self.add(net, box)
        half = layer["width"] // 2
        track_x, track_y = layer["track_x"], layer["track_y"]
        xs = set(range(track_x[0] % (track_x[1] // 2), placement.width, track_x[1] // 2)) | set(extra[0])
        xs |= {box.center[0] for _, box in fixed}
        ys = set(range(track_y[0], placement.height, track_y[1])) | set(extra[1])
        # Besides the tracks, wires may run just clear of each fixed shape.
        clear = layer["space"] + half
        for _, box in fixed:
            ys |= {box.center[1], box.bottom - clear, box.top + clear}
            xs |= {box.left - clear, box.right + clear}
            if box.top - box.bottom > 2 * layer["width"]:
                ys |= {box.bottom + half, box.top - half}
        # A centre of a box may fall between grid steps; every line snaps down to the grid.
        grid = layer["grid"]
        xs, ys = {x // grid * grid for x in xs}, {y // grid * grid for y in ys}
        margin = half + layer["edge"]
        self.xs = sorted(x for x in xs if margin <= x <= placement.width - margin)
        self.ys = sorted(y for y in ys if layer["low"] < y < layer["high"])
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, y in enumerate(self.ys)}
        self.adjacent = {}

    def cells(self, box, margin=0):
        size = self.BUCKET
        for i in range((box.left - margin) // size, (box.right + margin) // size + 1):
            for j in range((box.bottom - margin) // size, (box.top + margin) // size + 1):
                yield i, j

    def add(self, net, box):
        self.fixed.append((net, box))
        for cell in self.cells(box):
            self.buckets.setdefault(cell, []).append((net, box))

    def crowding(self, net, box):
        """The first shape of another net closer than the layer's spacing to box, or None."""
        self.steps[0] += 1
        if self.steps[0] > self.steps[1]:
            raise StepLimit()
        space = self.layer["space"]
        for cell in self.cells(box, space):
            for other, shape in self.buckets.get(cell, ()):
                if other != net and box.distance(shape) < space:
                    return other, shape
        return None

    def legal(self, net, box):
        return self.crowding(net, box) is None

    def fill_notches(self, net):
        """Fill each gap under li.3 between two shapes of one net; return the shape that a filler would crowd, or None.

        Each pass fills the gaps of the shapes that it starts with, and a
        further pass looks at the fillers too, until one adds nothing.
        """
        own = [shape for other, shape in self.fixed if other == net]
        # A pair of shapes that a pass has seen is filled or covered for good,
        # so each later pass looks only at pairs with a filler of the last one.
        seen = 0
        for _ in range(len(own) + 1):
            count = len(own)
            close = [(own[first], own[second]) for first in range(count) for second in range(max(first + 1, seen), count)
                     if 0 < own[first].distance(own[second]) < self.layer["space"]]
            seen = count
            added = False
            for a, b in close:
                filler = thickened(between(a, b), self.layer["width"] // 2)
                if not uncovered(filler, own):
                    continue
                crowded = self.crowding(net, filler)
                if crowded:
                    return crowded
                self.add(net, filler)
                own.append(filler)
                added = True
            if not added:
                return None
        return (net, own[0])

    def segment(self, a, b):
        half = self.layer["width"] // 2
        return Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)

    def neighbours(self, node):
        found = self.adjacent.get(node)
        if found is None:
            i, j = self.column[node[0]], self.row[node[1]]
            found = [((self.xs[i + di], self.ys[j + dj]), (di, dj)) for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))
                     if 0 <= i + di < len(self.xs) and 0 <= j + dj < len(self.ys)]
            self.adjacent[node] = found
        return found

    def nodes_in(self, box):
        half = self.layer["width"] // 2
        return [(x, y) for x in self.xs for y in self.ys
                if box.left + half <= x <= box.right - half and box.bottom + half <= y <= box.top - half]

    def route(self, net, sources, targets, obstacles=True):
        """Shortest legal path from any source node to any target node, with a cost on bends."""
        targets = set(targets)
        if sources & targets:
            return []
        low_x, high_x = min(x for x, _ in targets), max(x for x, _ in targets)
        low_y, high_y = min(y for _, y in targets), max(y for _, y in targets)
        bend = self.layer["width"]

        def guess(node):
            x, y = node
            return (low_x - x if x < low_x else x - high_x if x > high_x else 0) + \
                   (low_y - y if y < low_y else y - high_y if y > high_y else 0)

        counter = itertools.count()
        queue = [(guess(node), next(counter), 0, node, None) for node in sorted(sources)]
        heapq.heapify(queue)
        came, best, open_edges = {}, {(node, None): 0 for node in sources}, {}
        while queue:
            _, _, cost, node, heading = heapq.heappop(queue)
            self.steps[0] += 1
            if self.steps[0] > self.steps[1]:
                raise StepLimit()
            if node in targets:
                path = [node]
                key = (node, heading)
                while key in came:
                    key = came[key]
                    path.append(key[0])
                return path[::-1]
            if cost > best.get((node, heading), cost):
                continue
            for after, direction in self.neighbours(node):
                if obstacles:
                    edge = (node, after) if node < after else (after, node)
                    if edge not in open_edges:
                        open_edges[edge] = self.legal(net, self.segment(node, after))
                    if not open_edges[edge]:
                        continue
                step = abs(after[0] - node[0]) + abs(after[1] - node[1])
                step += bend if heading not in (None, direction) else 0
                key = (after, direction)
                if cost + step < best.get(key, float("inf")):
                    best[key] = cost + step
                    came[key] = (node, heading)
                    heapq.heappush(queue, (cost + step + guess(after), next(counter), cost + step, after, direction))
        return None

    def blocker(self, net, sources, targets):
        """The shape that stands in the way, the first one crowded by the path that ignores other nets, or None."""
        path = self.route(net, sources, targets, obstacles=False) or []
        for a, b in zip(path, path[1:]):
            crowded = self.crowding(net, self.segment(a, b))
            if crowded:
                return crowded
        return None


def describe(net, box):
    return f"the li1 of {net} at {box.micrometres()}"


def track_points(placement, size):
    (x0, dx), (y0, dy) = size["track_x"], size["track_y"]
    return [(x, y) for x in range(x0, placement.width, dx) for y in range(y0, placement.height, dy)]


def on_track(boxes, points):
    return sorted({point for point in points for box in boxes
                   if box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top})


def strap(metal, grid, net, tree, target, size, lay):
    """A met1 strap from an li1 node of the tree to one of the target, each end an mcon under a pad, or None.

    Where one side has no node on which a pad keeps m1.2 from the rails, that
    side first reaches one in li1.
    """
    half = size["mcon"] // 2

    def landings(nodes):
        return {node for node in nodes if node[0] in metal.column and node[1] in metal.row
                and metal.legal(net, met1_pad(*node, size))
                and all(cut == square(*node, half) or cut.distance(square(*node, half)) >= size["mcon_space"]
                        for cut in metal.cuts)}

    def anchors(nodes):
        """The nodes, and the points nearest the ends of each li1 box of the net that holds one, where an mcon fits."""
        found = set(nodes)
        for other, box in grid.fixed:
            if other != net or not any(box.left <= x <= box.right and box.bottom <= y <= box.top for x, y in nodes):
                continue
            x = box.center[0]
            if box.left + half <= x <= box.right - half and box.top - box.bottom >= 2 * half:
                found |= {(x, box.bottom + half), (x, box.top - half)}
        return found

    def reach(nodes):
        found = landings(anchors(nodes))
        if found:
            return found
        legal = landings({(x, y) for x in grid.xs for y in grid.ys})
        path = grid.route(net, nodes, legal) if legal else None
        if not path:
            return set()
        lay(net, path)
        nodes |= set(path)
        return landings(set(path))

    sources, targets = reach(tree), reach(target)
    path = metal.route(net, sources, targets) if sources and targets else None
    if not path:
        return None
    return filled(metal, net, lay_met1(metal, net, path, size))


def met1_pad(x, y, size):
    """The met1 pad of an mcon, m1.5 across and m1.4 along y, so that it sits nearer the rails."""
    return Box(x - size["met1_pad"], y - size["met1_pad_y"], x + size["met1_pad"], y + size["met1_pad_y"])


def lay_met1(metal, net, path, size):
    """The met1 runs of a path and an mcon under a pad at each end, added to the grid."""
    half, shapes = size["mcon"] // 2, []
    corners = runs(path)
    for a, b in zip(corners, corners[1:]):
        box = metal.segment(a, b)
        metal.add(net, box)
        shapes.append(("met1", net, box))
    for node in dict.fromkeys((path[0], path[-1])):
        metal.add(net, met1_pad(*node, size))
        metal.cuts.append(square(*node, half))
        shapes += [("met1", net, met1_pad(*node, size)), ("mcon", net, square(*node, half))]
    return shapes


def filled(metal, net, shapes):
    """The shapes with the met1 fillers of the net's notches, or None where a filler would crowd another net."""
    before = len(metal.fixed)
    if metal.fill_notches(net):
        return None
    return shapes + [("met1", other, box) for other, box in metal.fixed[before:]]


def hop(metal, grid, net, tree, target, size, lay):
    """A path from the tree to the target that changes between li1 and met1 at mcons, or None.

    Each change costs VIA_COST, so the path takes met1 only where li1 is
    blocked. It can pass under one met1 strap in li1 and over one li1 wire in
    met1, where a single strap would have to cross the other's.
    """
    half = size["mcon"] // 2
    grids = (grid, metal)
    targets = set(target)
    low_x, high_x = min(x for x, _ in targets), max(x for x, _ in targets)
    low_y, high_y = min(y for _, y in targets), max(y for _, y in targets)

    def guess(node):
        x, y = node
        return max(0, low_x - x, x - high_x) + max(0, low_y - y, y - high_y)

    landing = {}

    def lands(node):
        if node not in landing:
            landing[node] = (node[0] in metal.column and node[1] in metal.row and metal.legal(net, met1_pad(*node, size))
                             and all(cut.distance(square(*node, half)) >= size["mcon_space"] for cut in metal.cuts))
        return landing[node]

    counter = itertools.count()
    queue = [(guess(node), next(counter), 0, (0, node)) for node in sorted(tree)]
    heapq.heapify(queue)
    best, came, open_edges = {(0, node): 0 for node in tree}, {}, {}
    found = None
    while queue:
        _, _, cost, state = heapq.heappop(queue)
        grid.steps[0] += 1
        if grid.steps[0] > grid.steps[1]:
            raise StepLimit()
        if cost > best.get(state, cost):
            continue
        layer, node = state
        if layer == 0 and node in targets:
            found = state
            break
        moves = []
        for after, _ in grids[layer].neighbours(node) if node[0] in grids[layer].column and node[1] in grids[layer].row \
                else []:
            edge = (layer, node, after) if node < after else (layer, after, node)
            if edge not in open_edges:
                open_edges[edge] = grids[layer].legal(net, grids[layer].segment(node, after))
            if open_edges[edge]:
                moves.append(((layer, after), abs(after[0] - node[0]) + abs(after[1] - node[1])))
        if lands(node) and node[0] in grids[1 - layer].column and node[1] in grids[1 - layer].row:
            moves.append(((1 - layer, node), VIA_COST))
        for following, step in moves:
            if cost + step < best.get(following, float("inf")):
                best[following] = cost + step
                came[following] = state
                heapq.heappush(queue, (cost + step + guess(following[1]), next(counter), cost + step, following))
    if found is None:
        return None

    # Path back, cut into runs on one layer
    states = [found]
    while states[-1] in came:
        states.append(came[states[-1]])
    states.reverse()
    pieces, shapes = [[states[0]]], []
    for state in states[1:]:
        if state[0] != pieces[-1][-1][0]:
            pieces.append([])
        pieces[-1].append(state)
    vias = [piece[0][1] for piece in pieces[1:]]
    if any(a != b and square(*a, half).distance(square(*b, half)) < size["mcon_space"]
           for a, b in itertools.combinations(vias, 2)):
        return None
    for piece in pieces:
        nodes = [node for _, node in piece]
        if piece[0][0] == 0:
            lay(net, nodes)
        else:
            shapes += lay_met1(metal, net, nodes, size)
    return filled(metal, net, shapes)


def blame(crowded, net, pad_shapes):
    """The description of a blocking shape, the nets to blame (its contact's and the net's own) and its x."""
    if crowded is None:
        return "no path on the grid", None, None
    other = pad_shapes.get(crowded[1])
    return describe(*crowded), (frozenset({other, net}) if other else None), crowded[1].center[0]


def route_nets(placement, fixed, nets, pins, size, pad_shapes=None, steps=None, pins_last=False):
    """li1 wires that join each net's terminals and give each pin its track points.

    Where li1 cannot join two parts of an internal net, a met1 strap joins
    them. With pins_last, the pins reach for their track points only once
    every pin is joined, before the first other net. Returns ([(net, Box)] on
    li1, [(layer, net, Box)] of the straps, the strap count, the li1 length),
    or a Failure.
    """
    layer = layers(placement, size)
    grid = Grid(placement, list(fixed), layer["li1"], steps=steps)
    metal, straps, count = None, [], 0
    points = track_points(placement, size)
    reachable = {point for point in points if point[0] in grid.column and point[1] in grid.row}
    wires, length = [], 0

    def lay(net, path):
        nonlocal length
        corners = runs(path)
        for a, b in zip(corners, corners[1:]):
            box = grid.segment(a, b)
            wires.append((net, box))
            grid.add(net, box)
            length += abs(a[0] - b[0]) + abs(a[1] - b[1])

    def finish_net(progress, net, tree):
        """A pin's track points and the net's notch fillers, or a Failure."""
        if net in pins and tree:
            while True:
                covered = set(on_track([box for other, box in grid.fixed if other == net], points))
                if len(covered) >= size["pin_points"]:
                    break
                path = grid.route(net, tree, reachable - covered)
                if not path:
                    return Failure(net, f"it covers {len(covered)} li1 track points and can reach no more", progress,
                                   where=min(x for x, _ in tree))
                lay(net, path)
                tree |= set(path)
        before = len(grid.fixed)
        crowded = grid.fill_notches(net)
        if crowded:
            return Failure(net, f"a notch filler would crowd {describe(*crowded)}", progress)
        wires.extend(grid.fixed[before:])
        return None

    waiting = []
    for progress, net in enumerate(nets):
        if waiting and net not in pins:
            for before, pin, joined in waiting:
                failure = finish_net(before, pin, joined)
                if failure:
                    return failure
            waiting = []
        terminals = [box for other, box in fixed if other == net]
        groups = [set(grid.nodes_in(box)) for box in terminals]
        for box, group in zip(terminals, groups):
            if not group:
                return Failure(net, f"its shape at {box.micrometres()} holds no li1 grid point", progress)
        tree, left = set(groups[0]) if groups else set(), groups[1:]
        while left:
            left.sort(key=lambda group: min(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a in group for b in tree))
            target = left.pop(0)
            path = grid.route(net, tree, target)
            if path is not None:
                lay(net, path)
                tree |= set(path) | target
                continue
            blocked, culprits, where = blame(grid.blocker(net, tree, target), net, pad_shapes or {})
            if net in pins:
                return Failure(net, blocked, progress, culprits, where)
            if metal is None:
                rails = [(other, box) for (kind, other), box in placement.rails.items() if kind == "met1"]
                # Points just inside the ends of each li1 shape let an mcon land
                # as near a rail as its met1 pad allows.
                ends = {y for _, box in grid.fixed for y in (box.bottom + size["mcon"] // 2, box.top - size["mcon"] // 2)}
                metal = Grid(placement, rails, layer["met1"], (grid.xs, sorted(set(grid.ys) | ends)), grid.steps)
                metal.cuts = []
            joined = strap(metal, grid, net, tree, target, size, lay)
            if joined is None:
                joined = hop(metal, grid, net, tree, target, size, lay)
            if joined is None:
                return Failure(net, f"{blocked}, and no met1 strap reaches past it", progress, culprits, where)
            straps += joined
            count += 1
            tree |= target
        if net in pins and tree and pins_last:
            waiting.append((progress, net, tree))
            continue
        failure = finish_net(progress, net, tree)
        if failure:
            return failure

    # Pins whose track points wait for every pin
    for progress, net, tree in waiting:
        failure = finish_net(progress, net, tree)
        if failure:
            return failure
    return wires, straps, count, length


# ------------------------------------------------------------------------------
# Cell routing
# ------------------------------------------------------------------------------

def net_order(placement, netlist, ports_first=False):
    """Storage and output nets first, then the rest by name; or, with ports_first, the port nets by name first."""
    nets = {junction.net for junction in placement.junctions} | {pad.net for pad in placement.pads}
    driven = {junction.net for junction in placement.junctions}
    if ports_first:
        return sorted(nets - RAIL_NETS, key=lambda net: (net not in placement.ports, net not in netlist.storage, net))
    critical = lambda net: (net not in netlist.storage, net not in placement.ports or net not in driven, net)
    return sorted(nets - RAIL_NETS, key=critical)


def near_pairs(shapes, space):
    """Pairs of (net, Box) whose boxes come within space of each other in x, found by a sweep from the left."""
    ordered = sorted(shapes, key=lambda item: item[1].left)
    for index, (net, box) in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other[1].left >= box.right + space:
                break
            yield (net, box), other


def prepare(placement, contacts, size, channels=(), shapes=None, stacks=None):
    """Contact shapes, diffusion stacks and the fixed li1 of the given contacts, or a Failure.

    channels names the sides, n or p, whose stacks leave a channel over the
    diffusion. shapes is as for contacts_clash, and stacks, where given, is a
    dictionary that keeps each stack for the shapes near it.
    """
    stacks = {} if stacks is None else stacks
    reach = size["licon"] // 2 + max(size["npc_licon"], size["li_space"]) + size["grid"]
    contact_shapes = [shapes(contact) if shapes else contact_boxes(contact, size) for contact in contacts]
    npc = npc_boxes(contact_shapes, size)
    pad_li = [(contact.pad.net, box) for contact, boxes in zip(contacts, contact_shapes)
              for box in [boxes["li1"], *boxes["access"]]]
    licons, fixed, lost = [], list(pad_li), 0.0
    for index, junction in enumerate(placement.junctions):
        channel = junction.side in channels
        # A stack depends only on the shapes within reach of its column.
        near = lambda box: box.right > junction.x - reach and box.left < junction.x + reach
        near_npc = tuple(box for box in npc if near(box))
        near_li = tuple(item for item in pad_li if near(item[1]))
        key = (index, channel, near_npc, near_li)
        if key not in stacks:
            stacks[key] = stack(junction, placement, size, near_npc, near_li, channel)
        if (index, "free") not in stacks:
            stacks[(index, "free")] = len(stack(junction, placement, size, [], [])[0])
        cuts, strap = stacks[key]
        if cuts is None:
            near = min(pad_li, key=lambda item: item[1].distance(junction.diffusion), default=None)
            reason = f"its contact at x={junction.x / 1000:g} um has no room next to " + (describe(*near) if near else "npc")
            return Failure(junction.net, reason, -1, frozenset({near[0]}) if near else None)
        licons += [("licon1", junction.net, box) for box in cuts]
        fixed.append((junction.net, strap))
        lost += 1 - len(cuts) / stacks[(index, "free")]
    fixed += [(net, box) for (layer, net), box in placement.rails.items() if layer == "li1"]
    for (net_a, box_a), (net_b, box_b) in near_pairs(fixed, size["li_space"]):
        gap = box_a.distance(box_b)
        if gap < size["li_space"] and (net_a != net_b or gap > 0):
            pads = {box: net for net, box in pad_li}
            culprits = frozenset(pads[box] for box in (box_a, box_b) if box in pads) or None
            return Failure(net_a, f"{describe(net_b, box_b)} is closer than li.3", -1, culprits)
    return contact_shapes, npc, licons, fixed, {box: net for net, box in pad_li}, lost


def route(placement, netlist, rules, share=1, ports_first=False):
    """Gate contacts placed net by net, in the order of net_order, each pad trying its own positions.

    The search runs in the MODES in turn and goes depth first over the pads.
    Each pad's legal contacts are ranked by what they cost without routing,
    and routed in that order until one lets every net complete; where a later
    pad finds none, the search steps back to the pad to blame. It stops at
    ATTEMPT_LIMIT routing attempts, STEP_LIMIT maze steps or CANDIDATE_LIMIT
    candidate contacts, each times share. ports_first routes the port nets
    before the storage and output nodes.
    """
    limits = {name: max(1, int(value * share)) for name, value in
              (("attempts", ATTEMPT_LIMIT), ("steps", STEP_LIMIT), ("candidates", CANDIDATE_LIMIT))}
    size = sizes(rules)
    pins = set(placement.ports) - RAIL_NETS
    nets = net_order(placement, netlist, ports_first)
    pads = [pad for net in nets for pad in placement.pads if pad.net == net]
    options = {}
    for pad in pads:
        options[pad], fault = contact_options(placement, pad, pins, size)
        if not options[pad]:
            raise RouteError(f"{placement.cell}: the gate contact of {pad.net} in column {pad.column} has no legal place; "
                             f"every one breaks {fault}")
    attempts, deepest, band, budget, channels, weighed = [0], [None], ["high"], [limits["attempts"]], [()], [0]
    steps = [0, limits["steps"]]
    gap_low = min((box.top for _, box in placement.diffusion["n"]), default=0)
    gap_high = max((box.bottom for _, box in placement.diffusion["p"]), default=placement.height)

    # Contact shapes, pair clashes and stacks, each worked out once a search
    drawn, clashes, stacks = {}, {}, {}

    def shapes(contact):
        if contact not in drawn:
            drawn[contact] = contact_boxes(contact, size)
        return drawn[contact]

    def clash(a, b):
        if (a, b) not in clashes:
            clashes[(a, b)] = contacts_clash([a, b], size, shapes)
        return clashes[(a, b)]

    def failed(limit):
        """The RouteError of the deepest failure, after the limit that stopped the search, if one did."""
        if deepest[0] is None:
            return RouteError(f"{placement.cell}: the gate contact search reached its limit of {limit} before any "
                              "contact failed")
        text = fail_text(placement, deepest[0], pins)
        if limit:
            text = f"{placement.cell}: the gate contact search reached its limit of {limit}; " + text.split(": ", 1)[1]
        return RouteError(text, deepest[0].where)

    def note(failure, depth):
        key = (depth, failure.progress)
        if deepest[0] is None or key > deepest[1]:
            deepest[0], deepest[1:] = failure, [key]

    def tried(contacts, prepared):
        attempts[0] += 1
        if attempts[0] > budget[0]:
            raise failed(f"{limits['attempts']} attempts")
        routed = route_nets(placement, prepared[3], nets, pins, size, prepared[4], steps, ports_first)
        if isinstance(routed, Failure):
            note(routed, len(contacts))
            return routed
        return (*prepared[:4], *routed)

    room = {}

    def blocked(contact, position):
        """The candidates of the pads after position that the contact rules out."""
        # Only pads within NEAR_COLUMNS columns can come within poly.2 or li.3.
        if (contact, position) not in room:
            near = [pad for pad in pads[position + 1:]
                    if min(abs(a - b) for a in pad.columns for b in contact.pad.columns) <= NEAR_COLUMNS]
            room[(contact, position)] = sum(1 for pad in near for other in options[pad] if clash(contact, other))
        return room[(contact, position)]

    def merge(conflicts, culprits):
        return None if conflicts is None or culprits is None else conflicts | culprits

    def search(position, placed):
        """The placed contacts and their routing, or the nets to blame for the failure (None for any)."""
        # The loop below routes the last pad's contacts and returns, so only a
        # cell without gate pads comes here.
        if position == len(pads):
            prepared = prepare(placement, placed, size, channels[0], shapes, stacks)
            if isinstance(prepared, Failure):
                note(prepared, len(placed))
                return prepared.culprits
            result = tried(placed, prepared)
            return result.culprits if isinstance(result, Failure) else (placed, result)
        pad = pads[position]
        ranked, conflicts = [], frozenset()
        for index, contact in enumerate(options[pad]):
            clashing = next((other for other in placed if clash(other, contact)), None)
            if clashing:
                note(Failure(pad.net, clash(clashing, contact), -1), len(placed))
                conflicts = merge(conflicts, frozenset({clashing.pad.net}))
                continue
            weighed[0] += 1
            if weighed[0] > limits["candidates"]:
                raise CandidateLimit(f"{limits['candidates']} candidate contacts in {attempts[0]} attempts")
            prepared = prepare(placement, placed + [contact], size, channels[0], shapes, stacks)
            if isinstance(prepared, Failure):
                note(prepared, len(placed) + 1)
                conflicts = merge(conflicts, prepared.culprits)
                continue
            # Fewest track points short of a pin's two, fewest diffusion
            # contacts lost as a share of each stack, the least room taken
            # from pads still to place, the nearest to the band's edge, then
            # the least offset from the gate. With the ports first, a pin
            # reaches for its track points after every net is joined, so its
            # pad's own points do not count.
            short = 0
            if pad.net in pins and not ports_first:
                short = max(0, size["pin_points"] - access_points(contact, size))
            edge = gap_high - contact.y if band[0] == "high" else contact.y - gap_low
            ranked.append(((short, prepared[-1], blocked(contact, position), edge, abs(contact.x - pad.x)), index,
                           contact, prepared))
        for _, _, contact, prepared in sorted(ranked, key=lambda item: item[:2])[:CANDIDATES_PER_PAD]:
            result = tried(placed + [contact], prepared)
            if isinstance(result, Failure):
                conflicts = merge(conflicts, result.culprits)
                continue
            # The last pad's routing is the whole cell's
            if position + 1 == len(pads):
                return placed + [contact], result
            found = search(position + 1, placed + [contact])
            if isinstance(found, tuple):
                return found
            # A failure further on that no choice of this pad can mend goes
            # straight back to the pad to blame.
            if found is not None and pad.net not in found:
                return found
            conflicts = merge(conflicts, found)
        return None if conflicts is None else conflicts - {pad.net}

    # No wire crosses the gap between two pads, so horizontal runs need a
    # channel. Pads high leave one over the N stacks and pads low one under
    # the P stacks; failing both, the stacks of a side give up their inner
    # licons for a channel over the diffusion. Each mode has its share of the
    # attempts.
    found = None
    for index, (band[0], channels[0], eighths) in enumerate(MODES):
        budget[0] = limits["attempts"] * eighths // MODE_EIGHTHS if index < len(MODES) - 1 else limits["attempts"]
        try:
            found = search(0, [])
        except StepLimit:
            raise failed(f"{limits['steps']} maze steps in {attempts[0]} attempts") from None
        except CandidateLimit as error:
            raise failed(str(error)) from None
        except RouteError:
            if index == len(MODES) - 1:
                raise
        if isinstance(found, tuple):
            break
    if not isinstance(found, tuple):
        raise failed(None)
    return finish(placement, *found, size, attempts[0], steps[0], weighed[0])


def fail_text(placement, failure, pins):
    if failure.net in pins:
        return (f"{placement.cell}: the net {failure.net} cannot be completed in li1: {failure.blocker}; "
                "a port net is completed in li1 alone, so that its pin stays whole")
    return f"{placement.cell}: the internal net {failure.net} cannot be completed: {failure.blocker}"


def finish(placement, contacts, result, size, attempts, steps, weighed):
    contact_shapes, npc, licons, fixed, wires, straps, count, length = result
    shapes = list(licons)
    rails = set(placement.rails.values())

    # Poly lines reach their contacts
    for index, net, line in placement.poly:
        ends = [contact.y for contact in contacts if index in contact.pad.columns and contact.pad.net == net]
        bottom = line.bottom if line.bottom is not None else min(ends)
        top = line.top if line.top is not None else max(ends)
        shapes.append(("poly", net, Box(line.left, bottom, line.right, top)))
    for contact, boxes in zip(contacts, contact_shapes):
        shapes += [("poly", contact.pad.net, box) for box in boxes["poly"]]
        shapes.append(("licon1", contact.pad.net, boxes["licon1"]))
    shapes += [("npc", None, box) for box in npc]
    shapes += [("li1", net, box) for net, box in fixed + wires if box not in rails]
    shapes += straps
    labels = port_labels(placement, shapes, size)
    return Routed(placement.cell, placement.width, placement.height, shapes, labels, contacts, length, count, attempts,
                  steps, weighed)


def port_labels(placement, shapes, size):
    """A label a signal port, on the lowest and leftmost li1 track point of its net."""
    labels = []
    for port in placement.ports:
        if port in RAIL_NETS or port in ("VPB", "VNB"):
            continue
        boxes = [box for layer, net, box in shapes if layer == "li1" and net == port]
        points = on_track(boxes, track_points(placement, size))
        if len(points) < size["pin_points"]:
            raise RouteError(f"{placement.cell}: the port {port} covers {len(points)} li1 track points, "
                             f"fewer than {size['pin_points']}")
        x, y = min(points, key=lambda point: (point[1], point[0]))
        labels.append(("li1.label", port, x, y))
    return labels
