# ==============================================================================
# order.py   gate order search over common diffusion trails
# ==============================================================================

import bisect
import dataclasses
import itertools
import math

from . import graphs
from .errors import SynthesisError

STATE_LIMIT = 200_000
TANGLE_LIMIT = 4096       # rows tried in search of fewer tangles
ROW_LIMIT = 20_000        # rows weighed in search of fewer port crossings
ROUTED_ORDERS = 2         # rows without port crossings handed to the router

# Weights of the cost terms, lowest total wins. Lengths count half columns,
# 0.24 um from a gate to the contact column beside it.
COST = {
    "break":      1000,     # each column that starts new diffusion after a finger
    "split":       600,     # each column with different gate nets on P and N
    "unpaired":    600,     # each column with a finger on one side only
    "area":        100,     # each diffusion region on a storage or output node
    "loop":         10,     # each half column spanned by a feedback loop
    "wire":          1,     # each half column spanned by a signal net
}

INFINITE = math.inf
FOREIGN = "*"


class OrderError(SynthesisError):
    pass


@dataclasses.dataclass(frozen=True)
class Placed:
    """A finger with the nets at its left and right ends."""
    finger: object
    left: str
    right: str


@dataclasses.dataclass(frozen=True)
class Column:
    p: Placed = None
    n: Placed = None
    break_p: bool = False
    break_n: bool = False

    @property
    def split(self):
        return bool(self.p and self.n and self.p.finger.gate != self.n.finger.gate)

    @property
    def broken(self):
        return self.break_p or self.break_n


@dataclasses.dataclass
class Order:
    cell: str
    columns: list
    cost: int
    states: int = 0
    stage_states: list = dataclasses.field(default_factory=list)
    hinted: bool = False

    @property
    def breaks(self):
        return sum(column.broken for column in self.columns)

    @property
    def splits(self):
        return sum(column.split for column in self.columns)

    def rows(self):
        """The P and N gate rows, aligned, with | at a diffusion break."""
        rows = {"P": [], "N": []}
        for column in self.columns:
            for side, placed, broken in (("P", column.p, column.break_p), ("N", column.n, column.break_n)):
                text = placed.finger.gate if placed else "."
                if placed and placed.finger.index or placed and self.count(placed.finger) > 1:
                    text += f"[{placed.finger.index}]"
                rows[side].append(("| " if broken else "") + text)
        width = [max(len(rows["P"][i]), len(rows["N"][i])) for i in range(len(self.columns))]
        return {side: "  ".join(text.ljust(size) for text, size in zip(cells, width)).rstrip()
                for side, cells in rows.items()}

    def __str__(self):
        rows = self.rows()
        return f"P           {rows['P']}\nN           {rows['N']}"

    def count(self, finger):
        return sum(1 for column in self.columns for placed in (column.p, column.n)
                   if placed and placed.finger.device == finger.device)


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def joined(previous, placed):
    """Whether a finger breaks the diffusion after the previous end net, and the row's new end net."""
    if placed is None:
        return False, None
    return previous is not None and previous != placed.left, placed.right


def restitch(columns, start):
    """The columns with their break flags set anew after the given end nets."""
    stitched, (end_p, end_n) = [], start
    for column in columns:
        break_p, end_p = joined(end_p, column.p)
        break_n, end_n = joined(end_n, column.n)
        stitched.append(Column(column.p, column.n, break_p, break_n))
    return stitched, (end_p, end_n)


def mirror(columns):
    flip = lambda placed: placed and Placed(placed.finger, placed.right, placed.left)
    return restitch([Column(flip(column.p), flip(column.n)) for column in reversed(columns)], (None, None))[0]


def renumbered(columns):
    """The columns with each device's fingers handed out again in index order, left to right."""
    spare = {}
    for column in columns:
        for placed in (column.p, column.n):
            if placed:
                spare.setdefault(placed.finger.device, []).append(placed.finger)
    for fingers in spare.values():
        fingers.sort(key=lambda finger: finger.index, reverse=True)
    swap = lambda placed: placed and Placed(spare[placed.finger.device].pop(), placed.left, placed.right)
    return [Column(swap(column.p), swap(column.n), column.break_p, column.break_n) for column in columns]


def interleaved(columns):
    """The pairs of gate nets whose column spans overlap without one holding the other.

    Each net of such a pair has a pad inside the other's span, so both need a
    horizontal li1 run past the other's pad.
    """
    spans = {}
    for index, column in enumerate(columns):
        for placed in (column.p, column.n):
            if placed:
                low, high = spans.get(placed.finger.gate, (index, index))
                spans[placed.finger.gate] = (min(low, index), max(high, index))
    ordered = sorted(spans.values())
    return sum(1 for (low, high), (other_low, other_high) in itertools.combinations(ordered, 2)
               if low < other_low < high < other_high)


def enclosed(columns, ports):
    """The port nets that join P and N diffusion with every contact inside the span of a port's gate pads.

    Such a net must cross between the N and P rows within that span, where
    its li1 cuts the port's own run from pad to pad.
    """
    spans, ends = {}, {}
    for index, column in enumerate(columns):
        for side, placed in (("p", column.p), ("n", column.n)):
            if placed:
                low, high = spans.get(placed.finger.gate, (2 * index + 1, 2 * index + 1))
                spans[placed.finger.gate] = (min(low, 2 * index + 1), max(high, 2 * index + 1))
                for net, position in ((placed.left, 2 * index), (placed.right, 2 * index + 2)):
                    ends.setdefault(net, {}).setdefault(side, []).append(position)
    count = 0
    for net, sides in ends.items():
        if net not in ports or net in graphs.RAIL_NETS or len(sides) < 2:
            continue
        first, last = min(min(found) for found in sides.values()), max(max(found) for found in sides.values())
        count += sum(1 for gate, (low, high) in spans.items() if gate in ports and low < first and last < high)
    return count


def untangled(stages, facts, ports=()):
    """The row of the stages with the fewest tangles among those of the same cost.

    A tangle is a pair of interleaved gate nets or an enclosed crossing. The
    stages are tried in every order and each way round where that makes at
    most TANGLE_LIMIT rows, else each way round in their own order, else the
    row is left as it is.
    """
    count = len(stages)
    joined = lambda sequence, turns: restitch([column for index, turn in zip(sequence, turns)
                                               for column in (mirror(stages[index]) if turn else stages[index])],
                                              (None, None))[0]
    tangles = lambda columns: interleaved(columns) + enclosed(columns, ports)
    best = joined(range(count), [False] * count)
    if math.factorial(count) * 2 ** count <= TANGLE_LIMIT:
        sequences = itertools.permutations(range(count))
    elif 2 ** count <= TANGLE_LIMIT:
        sequences = [tuple(range(count))]
    else:
        return best
    cost, tangle = evaluate(best, facts), tangles(best)
    for sequence in sequences:
        for turns in itertools.product((False, True), repeat=count):
            columns = joined(sequence, turns)
            if tangle and evaluate(columns, facts) == cost and tangles(columns) < tangle:
                best, tangle = columns, tangles(columns)
    return best


def reading(columns):
    """The gates of a row, P then N, and then its left ends with rails first, for choosing between equal rows."""
    sides = ([column.p for column in columns], [column.n for column in columns])
    gates = [[placed.finger.gate if placed else "" for placed in side] for side in sides]
    ends = [[(placed.left not in graphs.RAIL_NETS, placed.left) if placed else (False, "") for placed in side]
            for side in sides]
    return gates, ends


# ------------------------------------------------------------------------------
# Outlines
# ------------------------------------------------------------------------------
#
# An outline is what a neighbouring stage sees of a row end on one side: no
# finger (None), a rail by name, or any other net (FOREIGN). Two stages share
# no other net, so a junction breaks unless a side is empty or both are the
# same rail.

def outline(net, named=()):
    """The outline of a row end on net; a net in named keeps its name, which no other stage shares."""
    if net is None or net in graphs.RAIL_NETS or net in named:
        return net
    return FOREIGN


def outlines_of(columns, named=()):
    """The outlines of the first column's left ends and of the last column's right ends."""
    first, last = columns[0], columns[-1]
    return ((outline(first.p and first.p.left, named), outline(first.n and first.n.left, named)),
            (outline(last.p and last.p.right, named), outline(last.n and last.n.right, named)))


def junction_breaks(end, start):
    """Whether a stage whose row starts with one outline pair breaks after one that ends with another."""
    return any(before is not None and after is not None and (before == FOREIGN or before != after)
               for before, after in zip(end, start))


def covers(wider, narrower):
    """Whether one outline pair breaks at a junction no more often than another."""
    return all(first is None or first == second or second == FOREIGN for first, second in zip(wider, narrower))


def flexibility(pair):
    return sum(2 if side is None else side in graphs.RAIL_NETS for side in pair)


def outline_key(side):
    return (side is not None, side == FOREIGN, side or "")


def pair_key(pairs):
    return [outline_key(side) for pair in pairs for side in pair]


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Facts:
    """What the cost reads of a cell: watched nodes, and the nets and loops whose span it counts.

    Nets and loops are items, each with one bit, so that a set of them is an int.
    """
    watched: frozenset
    items: tuple
    weights: tuple
    net_bits: dict
    device_bits: dict
    net_mask: int

    @classmethod
    def of(cls, netlist, fingers):
        watched = frozenset(graphs.storage_nodes(netlist, fingers) | graphs.output_nodes(netlist, fingers))
        nets = sorted({net for finger in fingers for net in (finger.drain, finger.gate, finger.source)}
                      - graphs.RAIL_NETS)
        loops = sorted(graphs.feedback_loops(fingers), key=lambda loop: loop.devices)
        weights = tuple([COST["wire"]] * len(nets) + [COST["loop"]] * len(loops))
        device_bits = {}
        for index, loop in enumerate(loops, len(nets)):
            for device in loop.devices:
                device_bits[device] = device_bits.get(device, 0) | 1 << index
        return cls(watched, tuple(nets) + tuple(loops), weights, {net: 1 << index for index, net in enumerate(nets)},
                   device_bits, (1 << len(nets)) - 1)

    def bits(self, *nets):
        found = 0
        for net in nets:
            found |= self.net_bits.get(net, 0)
        return found

    def length(self, bits):
        """The weighted count of the items in a set."""
        return (bits & self.net_mask).bit_count() * COST["wire"] + (bits & ~self.net_mask).bit_count() * COST["loop"]

    def terminals(self, columns):
        """Each item's first and last position in half columns: left contact 2c, gate 2c + 1, right contact 2c + 2."""
        found = {}
        for index, column in enumerate(columns):
            for placed in (column.p, column.n):
                if placed is None:
                    continue
                finger = placed.finger
                for bits, position in ((self.bits(placed.left), 2 * index),
                                       (self.bits(finger.gate) | self.device_bits.get(finger.device, 0), 2 * index + 1),
                                       (self.bits(placed.right), 2 * index + 2)):
                    for item in range(len(self.items)):
                        if bits >> item & 1:
                            low, high = found.get(item, (position, position))
                            found[item] = (min(low, position), max(high, position))
        return found


def evaluate(columns, facts):
    """The cost of a whole row, each term counted from the columns alone."""
    columns, _ = restitch(columns, (None, None))
    total = COST["break"] * sum(column.broken for column in columns)
    total += COST["split"] * sum(column.split for column in columns)
    total += COST["unpaired"] * sum((column.p is None) != (column.n is None) for column in columns)
    for side in ("p", "n"):
        end = None
        for column in columns:
            placed = getattr(column, side)
            if placed is None:
                end = None
                continue
            if end is None or end != placed.left:
                total += COST["area"] * (placed.left in facts.watched)
            total += COST["area"] * (placed.right in facts.watched)
            end = placed.right
    for item, (low, high) in facts.terminals(columns).items():
        total += facts.weights[item] * (high - low)
    return total


# ------------------------------------------------------------------------------
# Stage search
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, eq=False)
class Way:
    """A group's finger laid with one end on the left."""
    number: int
    group: int
    step: int
    left: str
    right: str
    gate: str
    left_bits: int
    gate_bits: int
    right_bits: int
    left_watched: int
    right_watched: int


@dataclasses.dataclass
class Group:
    """Interchangeable fingers: one device's, with one gate and one pair of ends."""
    fingers: list
    ways: list
    bits: int
    gate: str
    step: int


@dataclasses.dataclass
class Arrangement:
    start: tuple
    end: tuple
    cost: int
    columns: list
    spans: dict


class StageSearch:
    """The cheapest rows of one stage, for the outlines of their two ends.

    A state between columns is (P code, N code, P end net, N end net). A code
    counts the fingers still to place in each group as the digits of a
    mixed-radix number, so that identical fingers never multiply the states.
    Each column is chosen in two steps, its P finger and then its N finger,
    and the state between them adds the number of the P way (-1 for none).
    """

    def __init__(self, cell, index, fingers, facts, named=frozenset()):
        self.cell, self.index, self.facts, self.named = cell, index, facts, named
        self.ways = []
        self.sides = {kind: self.groups([finger for finger in fingers if finger.kind == kind]) for kind in "pn"}
        self.gates = sorted({group.gate for groups in self.sides.values() for group in groups})
        self.full = {kind: sum(len(group.fingers) * group.step for group in groups) for kind, groups in self.sides.items()}
        self.memo, self.visits = {}, 0
        self.caches = {name: {} for name in ("counts", "side", "runs", "profile", "pairing", "spread", "bound",
                                             "state", "steps", "moves")}

    def groups(self, fingers):
        by_device = {}
        for finger in fingers:
            by_device.setdefault(finger.device, []).append(finger)
        found, step = [], 1
        for device in sorted(by_device):
            members = sorted(by_device[device], key=lambda finger: finger.index)
            first = members[0]
            ends = [(first.source, first.drain)] + ([(first.drain, first.source)] if first.drain != first.source else [])
            loop = self.facts.device_bits.get(device, 0)
            ways = []
            for left, right in ends:
                ways.append(Way(len(self.ways), len(found), step, left, right, first.gate, self.facts.bits(left),
                                self.facts.bits(first.gate) | loop, self.facts.bits(right),
                                int(left in self.facts.watched), int(right in self.facts.watched)))
                self.ways.append(ways[-1])
            found.append(Group(members, ways, self.facts.bits(first.drain, first.gate, first.source) | loop,
                               first.gate, step))
            step *= len(members) + 1
        return found

    def counts(self, kind, code):
        cache = self.caches["counts"]
        if (kind, code) not in cache:
            cache[(kind, code)] = tuple(code // group.step % (len(group.fingers) + 1) for group in self.sides[kind])
        return cache[(kind, code)]

    # Bounds

    def side_facts(self, kind, code):
        """Trails needed by the remaining fingers of one side, their nets, and their ends on watched nodes."""
        cache = self.caches["side"]
        if (kind, code) not in cache:
            remaining = [finger for group, count in zip(self.sides[kind], self.counts(kind, code))
                         for finger in group.fingers[:count]]
            trails, nets = graphs.trails_needed(graphs.diffusion_graph(remaining, kind))
            watched = {}
            for finger in remaining:
                for net in (finger.source, finger.drain):
                    if net in self.facts.watched:
                        watched[net] = watched.get(net, 0) + 1
            cache[(kind, code)] = (trails, nets, watched)
        return cache[(kind, code)]

    def runs(self, kind, code, end, free):
        """Run starts that one side still owes a break or an empty column, and regions owed on watched nodes."""
        cache = self.caches["runs"]
        key = (kind, code, end, free)
        if key not in cache:
            trails, nets, watched = self.side_facts(kind, code)
            free = free or end is None or end in nets
            area = sum(-(-max(0, count - (net == end)) // 2) for net, count in watched.items())
            cache[key] = (max(0, trails - free) if trails else 0, area)
        return cache[key]

    def profile(self, kind, code):
        """Of the remaining fingers of one side: counts by gate, by item touched and by item at the gate,
        and the items of the used and of the remaining fingers."""
        cache = self.caches["profile"]
        if (kind, code) not in cache:
            gates, reach, gated = [0] * len(self.gates), [0] * len(self.facts.items), [0] * len(self.facts.items)
            used = left = 0
            for group, count in zip(self.sides[kind], self.counts(kind, code)):
                gates[self.gates.index(group.gate)] += count
                if count < len(group.fingers):
                    used |= group.bits
                if count:
                    left |= group.bits
                    for item in range(len(reach)):
                        reach[item] += count * (group.bits >> item & 1)
                        gated[item] += count * (group.ways[0].gate_bits >> item & 1)
            cache[(kind, code)] = (tuple(gates), tuple(reach), tuple(gated), used, left)
        return cache[(kind, code)]

    def masks(self, code_p, code_n):
        """The items of the fingers used so far and of the fingers still to place."""
        used_p, left_p = self.profile("p", code_p)[3:]
        used_n, left_n = self.profile("n", code_n)[3:]
        return used_p | used_n, left_p | left_n

    def pairing(self, code_p, code_n):
        """The least count of columns that cannot pair equal gates, and the N fingers less the P fingers."""
        cache = self.caches["pairing"]
        if (code_p, code_n) not in cache:
            gates_p, gates_n = self.profile("p", code_p)[0], self.profile("n", code_n)[0]
            excess_p = sum(max(0, p - n) for p, n in zip(gates_p, gates_n))
            excess_n = sum(max(0, n - p) for p, n in zip(gates_p, gates_n))
            cache[(code_p, code_n)] = (max(excess_p, excess_n), sum(gates_n) - sum(gates_p))
        return cache[(code_p, code_n)]

    def spread(self, code_p, code_n, before_p, before_n):
        """A lower bound of the wire and loop length still to come.

        An item on m remaining fingers of one side spans m columns. Seen
        before, it stays open from the next column to the left contact of the
        last, 2m - 2 half columns, and else it spans at least 2m - 4 from
        contact to contact. On g gates it spans 2g - 1 and 2g - 2.
        """
        cache = self.caches["spread"]
        key = (code_p, code_n, before_p, before_n)
        if key not in cache:
            seen, _ = self.masks(before_p, before_n)
            _, reach_p, gated_p, _, _ = self.profile("p", code_p)
            _, reach_n, gated_n, _, _ = self.profile("n", code_n)
            total = 0
            for item, weight in enumerate(self.facts.weights):
                columns, gates = max(reach_p[item], reach_n[item]), max(gated_p[item], gated_n[item])
                if columns:
                    before = seen >> item & 1
                    total += weight * max(0, 2 * columns - 4 + 2 * before, 2 * gates - 2 + before)
            cache[key] = total
        return cache[key]

    def bound(self, runs_p, runs_n, pairing, tail):
        """A lower bound of the break, pairing and area cost still to come, towards the given empty last sides.

        Columns with a finger on one side only satisfy N-only less P-only
        = #N - #P. A run that starts after a column empty on its side owes no
        break, and a last column empty on one side starts no run, so each
        owed start costs a break or one more such column.
        """
        cache = self.caches["bound"]
        key = (runs_p, runs_n, pairing, tail)
        if key not in cache:
            (starts_p, area_p), (starts_n, area_n), (mismatch, difference) = runs_p, runs_n, pairing
            last_n, last_p = tail or (False, False)
            least = INFINITE
            for breaks in range(max(starts_p, starts_n) + 1):
                resets_p, resets_n = max(0, starts_p - breaks), max(0, starts_n - breaks)
                p_only = max(0, -difference, resets_n + last_p, resets_p + last_n - difference)
                lone = max(mismatch, 2 * p_only + difference)
                least = min(least, COST["break"] * breaks + min(COST["split"], COST["unpaired"]) * lone)
            cache[key] = least + COST["area"] * (area_p + area_n)
        return cache[key]

    def state_bound(self, key, tail):
        code_p, code_n, end_p, end_n = key
        if not code_p and not code_n:
            return 0
        cache = self.caches["state"]
        if (key, tail) not in cache:
            cache[(key, tail)] = (self.bound(self.runs("p", code_p, end_p, False), self.runs("n", code_n, end_n, False),
                                             self.pairing(code_p, code_n), tail)
                                  + self.spread(code_p, code_n, code_p, code_n))
        return cache[(key, tail)]

    def half_bound(self, key, tail):
        """The bound between the two steps of a column, its N side counted as still to come."""
        code_p, code_n, end_p, end_n, number = key
        if number < 0:
            return self.state_bound((code_p, code_n, None, end_n), tail)
        way = self.ways[number]
        broke = end_p is not None and end_p != way.left
        return (self.bound(self.runs("p", code_p - way.step, way.right, False), self.runs("n", code_n, end_n, broke),
                           self.pairing(code_p, code_n), tail)
                + self.spread(code_p - way.step, code_n, code_p, code_n))

    # Moves

    def steps(self, key):
        """Every next step from a state, as (rank, step cost, way, next state).

        The first step of a column pays for its P regions and break, the
        second for its N regions and break, the pair and the column's wire.
        """
        cache = self.caches["steps"]
        if key in cache:
            return cache[key]
        found = []
        if len(key) == 4:
            code_p, code_n, end_p, end_n = key
            options = [None] if code_n else []
            options += [way for group, count in zip(self.sides["p"], self.counts("p", code_p)) if count
                        for way in group.ways]
            for rank, way in enumerate(options):
                cost = 0
                if way:
                    shared = end_p is not None and end_p == way.left
                    cost = (COST["area"] * ((not shared and way.left_watched) + way.right_watched)
                            + COST["break"] * (end_p is not None and not shared))
                found.append((rank, cost, way, key + (way.number if way else -1,)))
            cache[key] = found
            return found
        code_p, code_n, end_p, end_n, number = key
        way_p = self.ways[number] if number >= 0 else None
        used, _ = self.masks(code_p, code_n)
        next_p = code_p - (way_p.step if way_p else 0)
        later_p = self.profile("p", next_p)[4]
        broke_p = way_p is not None and end_p is not None and end_p != way_p.left
        options = [None] if way_p else []
        options += [way for group, count in zip(self.sides["n"], self.counts("n", code_n)) if count
                    for way in group.ways]
        for rank, way in enumerate(options):
            next_n = code_n - (way.step if way else 0)
            later = later_p | self.profile("n", next_n)[4]
            lefts = gates = rights = cost = 0
            if way:
                shared = end_n is not None and end_n == way.left
                cost += COST["area"] * ((not shared and way.left_watched) + way.right_watched)
                cost += COST["break"] * (end_n is not None and not shared and not broke_p)
                lefts, gates, rights = way.left_bits, way.gate_bits, way.right_bits
            if way_p and way:
                cost += COST["split"] * (way_p.gate != way.gate)
            else:
                cost += COST["unpaired"]
            if way_p:
                lefts, gates, rights = lefts | way_p.left_bits, gates | way_p.gate_bits, rights | way_p.right_bits
            cost += self.facts.length((used | lefts) & (gates | rights | later))
            cost += self.facts.length((used | lefts | gates) & (rights | later))
            found.append((rank, cost, way, (next_p, next_n, way_p.right if way_p else None, way.right if way else None)))
        cache[key] = found
        return found

    def moves(self, key, tail):
        """The next steps that can still reach the end, as (estimate, rank, step cost, way, next state), best first."""
        cache = self.caches["moves"]
        if (key, tail) not in cache:
            if len(key) == 4:
                found = [(step + self.half_bound(following, tail), rank, step, way, following)
                         for rank, step, way, following in self.steps(key)]
            else:
                found = [(step + self.state_bound(following, tail), rank, step, way, following)
                         for rank, step, way, following in self.steps(key) if not stranded(following, tail)]
            found.sort(key=lambda move: move[:2])
            cache[(key, tail)] = found
        return cache[(key, tail)]

    # Search

    def solve(self, key, target, limit):
        """(value, exact, choice): the least cost to the target end if under limit, else a bound at or over it.

        A bound found under one limit answers any lower limit, and an exact
        value answers every limit, so a state is searched again only when
        a caller raises its limit.
        """
        entry = self.memo.get((key, target))
        if entry is not None and (entry[1] or entry[0] >= limit):
            return entry
        self.visits += 1
        if self.visits > STATE_LIMIT:
            raise OrderError(f"{self.cell}: the order search of stage {self.index} reached its limit of "
                             f"{STATE_LIMIT} states without an answer")
        if len(key) == 4 and not key[0] and not key[1]:
            entry = (0 if target is None or (outline(key[2], self.named), outline(key[3], self.named)) == target
                     else INFINITE, True, None)
        else:
            best, choice, lower = INFINITE, None, INFINITE
            for estimate, _, step, way, following in self.moves(key, tail_of(target)):
                ceiling = min(limit, best)
                if estimate >= ceiling:
                    lower = min(lower, estimate)
                    break
                value, exact, _ = self.solve(following, target, ceiling - step)
                if exact and step + value < best:
                    best, choice = step + value, (way, following)
                elif not exact:
                    lower = min(lower, step + value)
            entry = (best, True, choice) if best < limit else (min(best, lower), False, None)
        self.memo[(key, target)] = entry
        return entry

    def cheapest(self, start, end, limit):
        """The cheapest row under limit that starts and ends with the given outline pairs (None for any)."""
        root = (self.full["p"], self.full["n"], None, None)
        tail = tail_of(end)
        best, choice = limit, None
        for _, _, step_p, way_p, half in self.moves(root, tail):
            if start is not None and outline(way_p and way_p.left, self.named) != start[0]:
                continue
            for estimate, _, step_n, way_n, following in self.moves(half, tail):
                if start is not None and outline(way_n and way_n.left, self.named) != start[1]:
                    continue
                if step_p + estimate >= best:
                    break
                value, exact, _ = self.solve(following, end, best - step_p - step_n)
                if exact and step_p + step_n + value < best:
                    best, choice = step_p + step_n + value, (way_p, way_n, following)
        if choice is None:
            return None
        columns = self.columns(*choice, end)
        return Arrangement(*outlines_of(columns, self.named), best, columns, self.facts.terminals(columns))

    def columns(self, way_p, way_n, following, target):
        """The columns along the recorded choices, each group handing out its fingers in index order."""
        handed = {"p": [0] * len(self.sides["p"]), "n": [0] * len(self.sides["n"])}
        columns = []
        while True:
            placed = []
            for kind, way in (("p", way_p), ("n", way_n)):
                if way is None:
                    placed.append(None)
                    continue
                placed.append(Placed(self.sides[kind][way.group].fingers[handed[kind][way.group]], way.left, way.right))
                handed[kind][way.group] += 1
            columns.append(Column(*placed))
            choice = self.memo[(following, target)][2]
            if choice is None:
                return restitch(columns, (None, None))[0]
            way_p, half = choice
            way_n, following = self.memo[(half, target)][2]

    def mirrored(self, arrangement):
        columns = renumbered(mirror(arrangement.columns))
        return Arrangement(arrangement.end, arrangement.start, arrangement.cost, columns, self.facts.terminals(columns))

    def outlines(self):
        """The outline pairs that a first or last column may show."""
        sides = []
        for kind, other in (("p", "n"), ("n", "p")):
            if not self.sides[kind]:
                sides.append([None])
                continue
            found = {outline(net, self.named) for group in self.sides[kind] for way in group.ways
                     for net in (way.left, way.right)}
            if self.sides[other]:
                found.add(None)
            sides.append(sorted(found, key=outline_key))
        pairs = [(p, n) for p in sides[0] for n in sides[1] if (p, n) != (None, None)]
        return sorted(pairs, key=lambda pair: (-flexibility(pair), pair_key([pair])))

    def arrangements(self):
        """The cheapest row, and the cheapest for each other outline pair that could save a break at a junction.

        A row is kept only if it costs less than every kept one whose
        outlines cover its own, plus a break for each end they do not cover,
        which is all a better outline can save. A mirrored row costs the
        same, so the cheapest row that starts with an outline pair also
        bounds every row that ends with it.
        """
        known, least = {}, {}

        def keep(arrangement):
            for found in (arrangement, self.mirrored(arrangement)):
                known.setdefault((found.start, found.end), found)

        def ceiling(start, end):
            return min(found.cost + COST["break"] * ((start is not None and not covers(found.start, start))
                                                     + (end is not None and not covers(found.end, end)))
                       for found in known.values())

        keep(self.cheapest(None, None, INFINITE))
        outlines = self.outlines()

        # Each start, any end
        for start in outlines:
            limit = ceiling(start, None)
            arrangement = self.cheapest(start, None, limit)
            if arrangement:
                keep(arrangement)
            least[start] = arrangement.cost if arrangement else limit

        # Pairs that neither bound rules out
        searched = set()
        for start, end in sorted(((start, end) for start in outlines for end in outlines),
                                 key=lambda pair: (-flexibility(pair[0]) - flexibility(pair[1]), pair_key(pair))):
            if (start, end) in known or (end, start) in searched:
                continue
            searched.add((start, end))
            limit = ceiling(start, end)
            if max(least[start], least[end]) < limit:
                arrangement = self.cheapest(start, end, limit)
                if arrangement:
                    keep(arrangement)
        return [known[pair] for pair in sorted(known, key=pair_key)]


def tail_of(target):
    """Which sides the last column leaves empty, or None where any end will do."""
    return target and (target[0] is None, target[1] is None)


def stranded(key, tail):
    """Whether a state can no longer end as required: a used-up side would end empty."""
    code_p, code_n, _, _ = key
    if tail is None or not code_p and not code_n:
        return False
    return (not code_p and not tail[0]) or (not code_n and not tail[1])


# ------------------------------------------------------------------------------
# Port crossings
# ------------------------------------------------------------------------------
#
# A port net is completed in li1, and li1 cannot cross li1. Seen from above,
# the gap between the rows is a disc whose rim holds the diffusion contacts,
# N along the bottom from left to right and P along the top back again, and
# whose inside holds the gate pads. A port net with contacts on the rim cuts
# the disc into one region for each arc between its contacts, so another
# port net must keep every terminal in the region of one of those arcs. A
# gate pad reaches the region of the arc straight below it or of the arc
# straight above it. Neighbouring unsplit columns of one gate net share a pad
# on a poly bar, which may stand at any of them.

def rim(columns):
    """Each net's contact positions by row, its gate pad runs by column, and the width of the row in positions."""
    found = {}
    for index, column in enumerate(columns):
        for side in ("p", "n"):
            placed = getattr(column, side)
            if placed is None:
                continue
            before = columns[index - 1] if index else None
            shared = before is not None and getattr(before, side) is not None and not getattr(column, f"break_{side}")
            spots = found.setdefault(placed.left, {})
            spots.setdefault(side, set()).add(4 * index if shared else 4 * index + 1)
            found.setdefault(placed.right, {}).setdefault(side, set()).add(4 * index + 4)
    for index, column in enumerate(columns):
        for side in ("p", "n"):
            placed = getattr(column, side)
            if placed is None or (side == "n" and column.p and not column.split):
                continue
            pads = found.setdefault(placed.finger.gate, {}).setdefault("pads", [])
            if pads and pads[-1][1] == index - 1 and not column.split and not columns[index - 1].split:
                pads[-1] = (pads[-1][0], index)
            else:
                pads.append((index, index))
    return found, 4 * len(columns) + 8


def crossing_pairs(columns):
    """The ordered pairs of signal nets (cutting, crossing) in which li1 of the second must cross the first."""
    columns, _ = restitch(columns, (None, None))
    found, middle = rim(columns)
    around = lambda side, position: position if side == "n" else 2 * middle - position
    nets = {net: spots for net, spots in found.items() if net not in graphs.RAIL_NETS}
    pairs = set()
    for cutting, spots in nets.items():
        ring = sorted(around(side, position) for side in ("p", "n") for position in spots.get(side, ()))
        if len(ring) < 2:
            continue
        arc = lambda place: bisect.bisect(ring, place) % len(ring)
        for net, other in nets.items():
            if net == cutting:
                continue
            common = set(range(len(ring)))
            for side in ("p", "n"):
                for position in other.get(side, ()):
                    common &= {arc(around(side, position))}
            for first, last in other.get("pads", ()):
                common &= {arc(around(side, 4 * index + 2)) for index in range(first, last + 1) for side in ("p", "n")}
            if not common:
                pairs.add((cutting, net))
    return pairs


def crossings(columns, ports):
    """The port crossings and the strap crossings of a row, from one count of its crossing pairs.

    A port crossing is an ordered pair of port nets in which the second must
    cross the first in li1. A strap crossing is a pair of internal nets that
    must both cross a port net in met1, and cross each other.
    """
    pairs = crossing_pairs(columns)
    ported = sum(1 for cutting, net in pairs if cutting in ports and net in ports)
    forced = {net for cutting, net in pairs if cutting in ports and net not in ports}
    strapped = sum(1 for first, second in itertools.combinations(sorted(forced), 2)
                   if (first, second) in pairs or (second, first) in pairs)
    return ported, strapped


def port_crossings(columns, ports):
    return crossings(columns, ports)[0]


def strap_crossings(columns, ports):
    return crossings(columns, ports)[1]


def alternatives(netlist, fingers, best):
    """Up to ROUTED_ORDERS rows better than the best row, where it has crossings; else the best row.

    A better row has no port crossing and, where the best row has none
    either, fewer crossing met1 straps. The rows come with the fewest
    crossing straps first, then cheapest.

    Each stage offers its cheapest rows for every pair of end outlines, port
    nets at the ends named, and the stages are tried in every order. Where
    that makes more than ROW_LIMIT rows, each stage offers only its cheapest
    few. A row with a port crossing cannot be completed in li1, so where no
    row is free of them the best row alone is routed, to be refused.
    """
    ports = set(netlist.ports)
    ported, least = crossings(best.columns, ports)
    if not ported and not least:
        return [best]
    least = None if ported else least
    facts = Facts.of(netlist, fingers)
    named = frozenset(ports - graphs.RAIL_NETS)
    offered = []
    for index, stage in enumerate(graphs.stages(fingers)):
        search = StageSearch(netlist.name, index, stage, facts, named)
        offered.append(sorted(search.arrangements(), key=lambda arrangement: arrangement.cost))
    count = len(offered)
    keep = max(len(choices) for choices in offered)
    while keep > 1 and math.factorial(count) * math.prod(min(keep, len(choices)) for choices in offered) > ROW_LIMIT:
        keep -= 1
    found = {}
    for sequence in itertools.permutations(range(count)):
        for choice in itertools.product(*(offered[index][:keep] for index in sequence)):
            columns, _ = restitch([column for arrangement in choice for column in arrangement.columns], (None, None))
            ported, straps = crossings(columns, ports)
            if ported or least is not None and straps >= least:
                continue
            key = str(Order(netlist.name, columns, 0))
            if key not in found and str(Order(netlist.name, mirror(columns), 0)) not in found:
                found[key] = ((straps, evaluate(columns, facts), key), columns)
    if not found:
        return [best]
    ranked = sorted(found.values(), key=lambda item: item[0])[:ROUTED_ORDERS]
    return [Order(netlist.name, renumbered(columns), cost, best.states, best.stage_states)
            for (_, cost, _), columns in ranked]


# ------------------------------------------------------------------------------
# Hinted order
# ------------------------------------------------------------------------------
#
# A netlist may fix the row with two lines, one a side, each naming a device
# for each finger left to right and . for an empty half column:
#
#   *.hint order P  XP6 XP1 XP2 XP4 XP5 XP3
#   *.hint order N  XN6 XN2 XN1 XN4 XN5 XN3

def hinted_rows(netlist, fingers):
    """The fingers of each side of an order hint, None in an empty half column, or None without a hint."""
    lines = [(values, number) for kind, values, number in netlist.hints if kind == "order"]
    if not lines:
        return None
    fail = lambda number, text: OrderError(f"{netlist.path}:{number}: {text}")
    rows = {}
    for values, number in lines:
        side = values[0].lower()
        if side not in ("p", "n") or len(values) < 2:
            raise fail(number, "*.hint order needs P or N and then a device name or . for each column")
        if side in rows:
            raise fail(number, f"a second *.hint order line for {side.upper()}")
        rows[side] = (values[1:], number)
    if len(rows) < 2:
        number = next(iter(rows.values()))[1]
        raise fail(number, "*.hint order needs a line for each of P and N")
    if len(rows["p"][0]) != len(rows["n"][0]):
        raise fail(rows["n"][1], f"the *.hint order lines give {len(rows['p'][0])} P and {len(rows['n'][0])} N "
                                 "columns")
    spare = {}
    for finger in sorted(fingers, key=lambda finger: (finger.device, finger.index)):
        spare.setdefault((finger.kind, finger.device), []).append(finger)
    found = {}
    for side, (names, number) in rows.items():
        found[side] = []
        for name in names:
            if name == ".":
                found[side].append(None)
                continue
            if not spare.get((side, name)):
                known = any(finger.device == name and finger.kind == side for finger in fingers)
                raise fail(number, f"{name} is no {side.upper()} device of the netlist" if not known
                           else f"{name} is named more often than it has fingers")
            found[side].append(spare[(side, name)].pop(0))
    missing = sorted(finger.label for left in spare.values() for finger in left)
    if missing:
        raise fail(rows["n"][1], f"the *.hint order lines leave out {', '.join(missing)}")
    return found["p"], found["n"]


def turned(side, facts):
    """Each finger of a side laid with the fewest breaks, then the least watched diffusion.

    A dynamic program over the fingers keeps, for each net that the row can
    end on, the cheapest way round of the fingers so far.
    """
    ends = {None: (0, [])}
    for finger in side:
        if finger is None:
            best = min(ends.values(), key=lambda pair: pair[0])
            ends = {None: (best[0], best[1] + [None])}
            continue
        reached = {}
        for end, (cost, laid) in sorted(ends.items(), key=lambda pair: (pair[0] is not None, pair[0] or "")):
            for left, right in ((finger.source, finger.drain), (finger.drain, finger.source)):
                shared = end is not None and end == left
                total = cost + COST["break"] * (end is not None and not shared)
                total += COST["area"] * ((not shared and left in facts.watched) + (right in facts.watched))
                if right not in reached or total < reached[right][0]:
                    reached[right] = (total, laid + [Placed(finger, left, right)])
        ends = reached
    return min(ends.values(), key=lambda pair: pair[0])[1]


def fixed(netlist, fingers, rows):
    """The order that a netlist's *.hint order lines give, each finger turned to share the most diffusion."""
    facts = Facts.of(netlist, fingers)
    p_side, n_side = (turned(side, facts) for side in rows)
    empty = [index for index, (p, n) in enumerate(zip(p_side, n_side)) if p is None and n is None]
    if empty:
        raise OrderError(f"{netlist.name}: the *.hint order lines leave column {empty[0]} empty on both sides")
    columns, _ = restitch([Column(p, n) for p, n in zip(p_side, n_side)], (None, None))
    return Order(netlist.name, columns, evaluate(columns, facts), hinted=True)


# ------------------------------------------------------------------------------
# Stage order
# ------------------------------------------------------------------------------

def order(netlist, fingers):
    """Each stage's cheapest rows, then the stages in the order and way round that cost least in all.

    The stages are ordered by dynamic programming over the set of stages
    placed and the outline at the right end. A stage pays its own cost, a
    break where it meets the one before, and the span of its nets and loops
    towards the stages on either side.
    """
    rows = hinted_rows(netlist, fingers)
    if rows is not None:
        return fixed(netlist, fingers, rows)
    facts = Facts.of(netlist, fingers)
    stages = graphs.stages(fingers)
    everything = (1 << len(stages)) - 1
    found, visits = [], []
    for index, stage in enumerate(stages):
        search = StageSearch(netlist.name, index, stage, facts)
        found.append(search.arrangements())
        visits.append(search.visits)

    # Stages of each item
    reach = [0] * len(facts.items)
    for index, arrangements in enumerate(found):
        for item in arrangements[0].spans:
            reach[item] |= 1 << index

    crossings = {}

    def crossing(placed, stage):
        """The weight of the items that reach both sides of a stage and have no terminal in it."""
        if (placed, stage) not in crossings:
            right = everything & ~placed & ~(1 << stage)
            crossings[(placed, stage)] = sum(facts.weights[item] for item, stages_of in enumerate(reach)
                                             if not stages_of >> stage & 1 and stages_of & placed and stages_of & right)
        return crossings[(placed, stage)]

    def outer(arrangement, placed, stage):
        """The span inside a stage of the items that reach the stages on either side."""
        right = everything & ~placed & ~(1 << stage)
        width = 2 * len(arrangement.columns)
        total = width * crossing(placed, stage)
        for item, (low, high) in arrangement.spans.items():
            total += facts.weights[item] * (low * bool(reach[item] & placed) + (width - high) * bool(reach[item] & right))
        return total

    # Subsets in increasing order
    best = [{} for _ in range(everything + 1)]
    best[0][(None, None)] = (0, None)
    states = 1
    for placed, ends in enumerate(best):
        for end in sorted(ends, key=lambda pair: pair_key([pair])):
            cost = ends[end][0]
            for stage, arrangements in enumerate(found):
                if placed >> stage & 1:
                    continue
                reached = best[placed | 1 << stage]
                for choice, arrangement in enumerate(arrangements):
                    total = (cost + COST["break"] * junction_breaks(end, arrangement.start) + arrangement.cost
                             + outer(arrangement, placed, stage))
                    if arrangement.end not in reached:
                        states += 1
                        if states > STATE_LIMIT:
                            raise OrderError(f"{netlist.name}: the stage order search reached its limit of "
                                             f"{STATE_LIMIT} states without an answer")
                    elif total >= reached[arrangement.end][0]:
                        continue
                    reached[arrangement.end] = (total, (placed, end, stage, choice))

    # Path back from the cheapest end
    finals = best[everything]
    end = min(sorted(finals, key=lambda pair: pair_key([pair])), key=lambda pair: finals[pair][0])
    total, chosen, placed = finals[end][0], [], everything
    while best[placed][end][1] is not None:
        placed, end, stage, choice = best[placed][end][1]
        chosen.append(found[stage][choice])
    columns = untangled([arrangement.columns for arrangement in reversed(chosen)], facts, set(netlist.ports))

    # A row and its mirror image cost the same. The one whose gates read
    # first in name order is taken, and then the one with rails on the left.
    flipped = renumbered(mirror(columns))
    if reading(flipped) < reading(columns) and evaluate(flipped, facts) == evaluate(columns, facts):
        columns = flipped
    return Order(netlist.name, renumbered(columns), total, max(visits + [states]), visits)
