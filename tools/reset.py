# ==============================================================================
# reset.py   celem2rn_1 reset bench at one corner
# ==============================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

from shareddiff.char import decks
from tools import slow_slope

ROOT     = slow_slope.ROOT
BENCH    = ROOT / "benches" / "celem2rn_reset.sp"
INVERTER = slow_slope.INVERTER
OUTPUT   = ROOT / "build" / "reset"

CELL       = "celem2rn_1"
CELL_PORTS = ["A", "B", "Q", "RN", "VGND", "VNB", "VPB", "VPWR"]
STATES     = ("11", "10", "01")
FIGURES    = [*(f"{kind}_{state}" for state in STATES for kind in ("set", "q", "reset")), "set_walk", "q_walk_peak"]

# Q counts as set above 90 % of VDD and as low under 10 %.
HIGH = 0.9
LOW  = 0.1


class ResetError(slow_slope.SlowSlopeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def wrapper(netlist):
    """celem2rn_1 around the netlist's cell, its ports joined by name, or nothing when the cell is celem2rn_1."""
    name, ports = slow_slope.subckt(netlist)
    if sorted(ports) != sorted(CELL_PORTS):
        raise ResetError(f"{netlist}: {name} has the ports {' '.join(ports)}, not {' '.join(CELL_PORTS)}")
    # The bench joins celem2rn_1 by position, and a wrapper cannot take the name that the netlist already defines.
    if name == CELL and ports != CELL_PORTS:
        raise ResetError(f"{netlist}: {name} has its ports in the order {' '.join(ports)}, which the bench "
                         f"would join by position; it needs {' '.join(CELL_PORTS)}")
    if name == CELL:
        return ""
    return f".subckt {CELL} {' '.join(CELL_PORTS)}\nXcell {' '.join(ports)} {name}\n.ends\n"


def deck(corner, netlist, inverter=INVERTER, bench=BENCH):
    """The reset bench at one corner with the kit's models, the netlist as celem2rn_1 and inv_1 as its load."""
    name, ports = slow_slope.subckt(inverter)
    if name != "inv_1" or ports != slow_slope.INVERTER_PORTS:
        raise ResetError(f"{inverter}: defines {name} {' '.join(ports)}, not inv_1 "
                         f"{' '.join(slow_slope.INVERTER_PORTS)}")
    text = slow_slope.bench_text(bench)
    cell = wrapper(netlist)
    return "\n".join([
        f"* celem2rn_reset of {Path(netlist).name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        *decks.models(corner.process),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(inverter).resolve()}"',
        cell,
        text,
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Verdict:
    """The reset times in seconds by state, None where Q did not fall, and the reasons why the cell fails."""
    times: dict
    peak: float
    reasons: tuple

    @property
    def holds(self):
        return not self.reasons

    @property
    def worst(self):
        """The state and time of the slowest reset, or None when a state did not reset."""
        if any(time is None for time in self.times.values()):
            return None
        return max(self.times.items(), key=lambda item: (item[1], item[0]))


def judge(figures, vdd):
    """Whether each reset phase set Q, then cleared it, and whether Q stayed low through the walk."""
    reasons, times = [], {}
    for state in STATES:
        if figures[f"set_{state}"] < HIGH * vdd:
            reasons.append(f"A={state[0]} B={state[1]}: Q was {figures[f'set_{state}']:.3f} V, not set, when RN fell")
            times[state] = None
        elif figures[f"q_{state}"] > LOW * vdd:
            reasons.append(f"A={state[0]} B={state[1]}: Q stays at {figures[f'q_{state}']:.3f} V after RN falls")
            times[state] = None
        else:
            times[state] = figures[f"reset_{state}"]
    if figures["set_walk"] < HIGH * vdd:
        reasons.append(f"walk: Q was {figures['set_walk']:.3f} V, not set, when RN fell")
    if figures["q_walk_peak"] > LOW * vdd:
        reasons.append(f"walk: Q reaches {figures['q_walk_peak']:.3f} V while RN is low")
    return Verdict(times, figures["q_walk_peak"], tuple(reasons))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(corner, netlist, folder, inverter=INVERTER):
    """The bench's figures for a netlist at a corner, run in its own folder."""
    log = slow_slope.run(deck(corner, netlist, inverter), folder)
    return slow_slope.figures(log, corner, f"{Path(netlist).name} at {corner.name}, see {Path(folder) / 'run.log'}",
                              FIGURES)


def table(netlist, corner, verdict):
    lines = [f"{Path(netlist).name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    for state, time in verdict.times.items():
        shown = "does not reset" if time is None else f"{time * 1e12:8.1f} ps"
        lines.append(f"    A={state[0]} B={state[1]} Q=1, RN falling    {shown}")
    lines.append(f"    RN low, A and B walking      Q peak {verdict.peak:.4f} V")
    lines.append("    " + ("holds" if verdict.holds else "fails: " + "; ".join(verdict.reasons)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset of celem2rn_1 from each state that holds Q = 1")
    parser.add_argument("netlist")
    parser.add_argument("--corner", action="append", help="tt or ss; both when not given")
    parser.add_argument("--inverter", default=str(INVERTER))
    parser.add_argument("--folder", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        known = slow_slope.corners()
        chosen = arguments.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise ResetError(f"no corner {', '.join(unknown)}; the limits name {', '.join(known)}")
        deck(known[chosen[0]], arguments.netlist, arguments.inverter)
        results = []
        for name in chosen:
            folder = Path(arguments.folder) / Path(arguments.netlist).stem / name
            found = measure(known[name], arguments.netlist, folder, arguments.inverter)
            results.append((known[name], judge(found, known[name].vdd)))
    except (slow_slope.SlowSlopeError, decks.CharError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for corner, verdict in results:
        print("\n".join(table(arguments.netlist, corner, verdict)))
    failed = [f"{Path(arguments.netlist).name} at {corner.name}: " + "; ".join(verdict.reasons)
              for corner, verdict in results if not verdict.holds]
    for line in failed:
        print(f"reset: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
