# ==============================================================================
# order.py   gate order search over common diffusion trails
# ==============================================================================

import dataclasses
import functools

from . import graphs
from .errors import SynthesisError

STATE_LIMIT = 200_000

COST = {
    "break":      1000,
    "split":       100,
    "unpaired":    100,
    "misaligned":    1,
}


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
# Search
# ------------------------------------------------------------------------------

def orientations(finger):
    yield Placed(finger, finger.source, finger.drain)
    if finger.source != finger.drain:
        yield Placed(finger, finger.drain, finger.source)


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


def search(cell, stage_index, p_fingers, n_fingers, start):
    """The cheapest column sequence of one stage from the given end nets, exact within STATE_LIMIT."""
    p_fingers = sorted(p_fingers, key=lambda finger: finger.label)
    n_fingers = sorted(n_fingers, key=lambda finger: finger.label)
    visited = [0]

    def choices(used_p, used_n):
        free_p = [i for i in range(len(p_fingers)) if not used_p >> i & 1]
        free_n = [i for i in range(len(n_fingers)) if not used_n >> i & 1]
        gates_p = {p_fingers[i].gate for i in free_p}
        gates_n = {n_fingers[i].gate for i in free_n}
        for i in free_p:
            partners = [j for j in free_n if n_fingers[j].gate == p_fingers[i].gate]
            for j in partners:
                yield i, j
            if not partners:
                yield i, None
                for j in free_n:
                    if n_fingers[j].gate not in gates_p:
                        yield i, j
        for j in free_n:
            if n_fingers[j].gate not in gates_p:
                yield None, j

    @functools.lru_cache(maxsize=None)
    def best(used_p, used_n, end_p, end_n):
        visited[0] += 1
        if visited[0] > STATE_LIMIT:
            raise OrderError(f"{cell}: the order search of stage {stage_index} reached its limit of "
                             f"{STATE_LIMIT} states without an answer")
        if used_p == (1 << len(p_fingers)) - 1 and used_n == (1 << len(n_fingers)) - 1:
            return 0, ()
        found = None
        for i, j in choices(used_p, used_n):
            for placed_p in orientations(p_fingers[i]) if i is not None else [None]:
                for placed_n in orientations(n_fingers[j]) if j is not None else [None]:
                    break_p, next_p = joined(end_p, placed_p)
                    break_n, next_n = joined(end_n, placed_n)
                    column = Column(placed_p, placed_n, break_p, break_n)
                    step = COST["break"] * column.broken
                    step += COST["split"] * column.split + COST["unpaired"] * (placed_p is None or placed_n is None)
                    step += COST["misaligned"] * misaligned(end_p, end_n, placed_p, placed_n, column)
                    rest, tail = best(used_p | (1 << i if i is not None else 0),
                                      used_n | (1 << j if j is not None else 0), next_p, next_n)
                    if found is None or step + rest < found[0]:
                        found = (step + rest, (column,) + tail)
        return found

    cost, columns = best(0, 0, *start)
    return cost, columns, visited[0]


def misaligned(end_p, end_n, placed_p, placed_n, column):
    """Contact columns whose P and N nets are different signals, a proxy for li1 length."""
    count = 0
    if placed_p and placed_n:
        left_p = placed_p.left if (column.break_p or end_p is None) else end_p
        left_n = placed_n.left if (column.break_n or end_n is None) else end_n
        for p_net, n_net in ((left_p, left_n), (placed_p.right, placed_n.right)):
            count += p_net != n_net and p_net not in graphs.RAIL_NETS and n_net not in graphs.RAIL_NETS
    return count


def order(netlist, fingers):
    """Each stage's cheapest sequence, then each stage as found or mirrored, whichever joins its neighbours best."""
    found, states = [], 0
    for index, stage in enumerate(graphs.stages(fingers)):
        cost, columns, visited = search(netlist.name, index, [finger for finger in stage if finger.kind == "p"],
                                        [finger for finger in stage if finger.kind == "n"], (None, None))
        found.append((cost, list(columns)))
        states = max(states, visited)
    # Viterbi over the two ways of each stage; a junction costs its breaks.
    best = {way: (found[0][0], ways) for way, ways in ((0, [found[0][1]]), (1, [mirror(found[0][1])]))}
    for cost, columns in found[1:]:
        step = {}
        for way, candidate in ((0, columns), (1, mirror(columns))):
            options = []
            for total, chosen in best.values():
                tail = restitch([column for part in chosen for column in part], (None, None))[1]
                junction = restitch(candidate, tail)[0][0]
                options.append((total + cost + COST["break"] * junction.broken, chosen + [candidate]))
            step[way] = min(options, key=lambda option: option[0])
        best = step
    total, chosen = min(best.values(), key=lambda option: option[0])
    columns = restitch([column for part in chosen for column in part], (None, None))[0]
    return Order(netlist.name, columns, total, states)
