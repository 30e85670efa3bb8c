# ==============================================================================
# mismatch.py   slow-slope thresholds under the kit's mismatch models
# ==============================================================================
#
# Architecture section 9.1. Each sample is benches/slow_slope.sp under the
# corner's _mm section of libs.tech/combined, with one seed, in one ngspice
# process of one thread. Inputs beyond A and B are held as tools/slow_slope.py
# holds them.

import argparse
import dataclasses
import math
import multiprocessing
import re
import resource
import sys
from pathlib import Path

from shareddiff.char import decks
from tools import slow_slope

OUTPUT   = slow_slope.ROOT / "build" / "mismatch"
INVERTER = slow_slope.INVERTER
BENCH    = slow_slope.BENCH
INPUTS   = slow_slope.INPUTS
WORKERS  = 4

# Seeds 1 to 30. The list is fixed so that every run samples the same dies, and
# two size sets are compared on the same draws. Another list gives another
# standard deviation (design review M1), which the confidence bound covers, so
# no list is better than this one. ngspice hands out a seed's draws in the
# order of the device instances, so one seed on the extracted netlist, or on a
# reordered schematic, is another die.
SEEDS = tuple(range(1, 31))

SAMPLES    = len(SEEDS)
CONFIDENCE = 0.95
SIGMAS     = 3

SWITCH = re.compile(r"(?i)^\.param\s+mc_mm_switch\s*=\s*1\s*$")


class MismatchError(slow_slope.SlowSlopeError):
    pass


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def named(seeds):
    """'seed 7' or 'seeds 4 7'."""
    seeds = list(seeds)
    return ("seed " if len(seeds) == 1 else "seeds ") + " ".join(str(seed) for seed in seeds)


def mean(values):
    values = list(values)
    if not values:
        raise MismatchError("a mean needs at least one value")
    return sum(values) / len(values)


def deviation(values):
    """The sample standard deviation, with n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError(f"a standard deviation needs at least two values, not {len(values)}")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def lower_gamma(a, x, terms=10000):
    """The regularised lower incomplete gamma function P(a, x), by its power series."""
    if a <= 0 or x < 0:
        raise MismatchError(f"P(a, x) needs a > 0 and x >= 0, not a = {a:g} and x = {x:g}")
    if x == 0:
        return 0.0
    term = total = 1.0 / a
    for k in range(1, terms):
        term *= x / (a + k)
        total += term
        if term < total * 1e-16:
            return min(1.0, total * math.exp(a * math.log(x) - x - math.lgamma(a)))
    raise MismatchError(f"P({a:g}, {x:g}) did not converge in {terms} terms")


def chi2_quantile(probability, freedom, steps=200):
    """The x below which a chi-square variable of the given degrees of freedom lies with the given probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise MismatchError(f"a chi-square quantile needs 0 < p < 1 and at least one degree of freedom, "
                            f"not p = {probability:g} and {freedom}")
    low, high = 0.0, float(freedom)
    for _ in range(64):
        if lower_gamma(freedom / 2, high / 2) > probability:
            break
        high *= 2
    for _ in range(steps):
        middle = (low + high) / 2
        if lower_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def confidence_factor(count, confidence=CONFIDENCE):
    """The one-sided upper confidence bound of a standard deviation over the sample's, for `count` samples.

    sqrt((n - 1) / chi2_{1 - confidence, n - 1}), 1.28 for 30 samples at 95 %.
    """
    if count < 2:
        raise MismatchError(f"a confidence bound needs at least two samples, not {count}")
    return math.sqrt((count - 1) / chi2_quantile(1 - confidence, count - 1))


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Verdict:
    """The margin rule of section 9.1 for one input at one corner, with its figures in volts.

    limit is what a spec row carries: SIGMAS times bound, where bound is the
    confidence factor times the sample's standard deviation. worst is the seed
    and V_TH - V_TL of the least sample. reasons is empty when the input holds.
    """
    nominal: float
    margins: tuple
    failed: tuple
    mean: float | None
    deviation: float | None
    factor: float | None
    bound: float | None
    limit: float | None
    worst: tuple | None
    reasons: tuple

    @property
    def holds(self):
        return not self.reasons


def judge(nominal, margins, failed=()):
    """The verdict on one input at one corner.

    nominal is the plain corner's V_TH - V_TL, margins maps each good seed to
    its sampled V_TH - V_TL, and failed lists the seeds whose run failed or
    whose Q never switched. The input holds when no seed failed, there are at
    least SAMPLES margins, every margin is above zero and nominal is at least
    the verdict's limit.
    """
    margins = dict(margins)
    reasons = []
    if failed:
        reasons.append(f"{named(failed)} failed")
    if len(margins) < SAMPLES:
        reasons.append(f"{len(margins)} good samples, fewer than {SAMPLES}")
    inverted = [seed for seed, margin in margins.items() if margin <= 0]
    if inverted:
        reasons.append(f"{named(inverted)}: V_TL >= V_TH")
    centre = spread = factor = bound = limit = worst = None
    if margins:
        centre = mean(margins.values())
        worst = min(margins.items(), key=lambda item: (item[1], item[0]))
    if len(margins) >= 2:
        spread = deviation(margins.values())
        factor = confidence_factor(len(margins))
        bound = factor * spread
        limit = SIGMAS * bound
        # Samples that all agree mean that the seed never reached the devices.
        if len(set(margins.values())) == 1:
            reasons.append("the samples do not differ, so the mismatch models drew nothing")
        elif nominal < limit:
            reasons.append(f"nominal {nominal:.4f} V is under {SIGMAS} x {factor:.2f} x {spread:.4f} V = {limit:.4f} V")
    return Verdict(nominal, tuple(sorted(margins.items())), tuple(failed), centre, spread, factor, bound, limit,
                   worst, tuple(reasons))


# ------------------------------------------------------------------------------
# Deck and samples
# ------------------------------------------------------------------------------

def section(corner):
    """The mismatch section of the kit's combined models for a corner."""
    return f"{corner.process}_mm"


def deck(corner, netlist, seed, inverter=INVERTER, bench=BENCH, held=None):
    """The slow-slope deck of one seed, under the corner's mismatch section."""
    cards = decks.models(section(corner))
    if not any(SWITCH.match(card) for card in cards):
        raise MismatchError(f"section {section(corner)} of the kit's models does not set mc_mm_switch=1")
    text = slow_slope.deck(dataclasses.replace(corner, process=section(corner)), netlist, inverter, bench, held=held)
    title, rest = text.split("\n", 1)
    return f"{title}, seed {seed}\n.option seed={seed}\n{rest}"


@dataclasses.dataclass(frozen=True)
class Sample:
    """One run of the bench: its seed (None for the nominal run), figures, error and ngspice CPU seconds.

    error is set when the run failed or its Q never switched. figures are
    kept when only the latter happened.
    """
    seed: int | None
    figures: dict | None
    error: str | None
    seconds: float

    @property
    def failed(self):
        return self.error is not None


def stuck(figures, corner):
    """The bench's sentinel: each threshold that reads VDD, because Q never switched on its ramp."""
    return [name for name in slow_slope.THRESHOLDS if abs(figures[name] - corner.vdd) < 1e-6]


def folder_of(folder, netlist, corner, seed):
    return Path(folder) / Path(netlist).stem / corner.name / ("nominal" if seed is None else str(seed))


def sample(corner, netlist, seed, folder=OUTPUT, inverter=INVERTER, held=None):
    """One seed's run in build/mismatch/<netlist stem>/<corner>/<seed>/, or the nominal run for seed None."""
    where = folder_of(folder, netlist, corner, seed)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = error = None
    try:
        if seed is None:
            text = slow_slope.deck(corner, netlist, inverter, held=held)
        else:
            text = deck(corner, netlist, seed, inverter, held=held)
        log = slow_slope.run(text, where)
        figures = slow_slope.figures(log, corner, f"{Path(netlist).name} at {corner.name}, see {where / 'run.log'}")
        names = stuck(figures, corner)
        if names:
            error = f"Q never switches ({', '.join(names)} read VDD)"
    except (slow_slope.SlowSlopeError, decks.CharError) as problem:
        error = str(problem)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Sample(seed, figures, error, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)


def simulate(job):
    return sample(*job)


@dataclasses.dataclass(frozen=True)
class Run:
    """The nominal figures and the samples of one netlist at one corner."""
    corner: decks.Corner
    netlist: Path
    nominal: dict
    samples: tuple
    seconds: float
    held: tuple = ()

    def verdicts(self):
        """The verdict of each input, by its name in INPUTS."""
        found = {}
        for pin in INPUTS:
            good = {one.seed: one.figures[f"{pin}_th_over_tl"] for one in self.samples if not one.failed}
            failed = [one.seed for one in self.samples if one.failed]
            found[pin] = judge(self.nominal[f"{pin}_th_over_tl"], good, failed)
        return found


def measure(corner, netlist, workers=WORKERS, folder=OUTPUT, inverter=INVERTER, held=None):
    """The nominal run and one sample of each of SEEDS for a netlist at a corner, in a pool of workers.

    The netlist is a schematic or an extracted one, as tools/slow_slope.py
    takes it, with held inputs as it holds them. A nominal run that fails or whose Q never switches is refused;
    a failed sample is kept in the Run as failed.
    """
    if workers < 1:
        raise MismatchError(f"{workers} workers; at least one is needed")
    # Refusals before any run
    slow_slope.deck(corner, netlist, inverter, held=held)
    deck(corner, netlist, SEEDS[0], inverter, held=held)
    jobs = [(corner, netlist, seed, folder, inverter, held) for seed in (None, *SEEDS)]
    with multiprocessing.Pool(min(workers, len(jobs))) as pool:
        done = pool.map(simulate, jobs)
    nominal, samples = done[0], tuple(done[1:])
    if nominal.failed:
        raise MismatchError(f"{netlist} at {corner.name}, nominal run: {nominal.error}")
    return Run(corner, Path(netlist), nominal.figures, samples, sum(one.seconds for one in done),
               tuple(sorted((held or {}).items())))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def volts(value):
    """A figure as the report prints it."""
    return f"{value:.4f}"


COLUMNS = [*slow_slope.THRESHOLDS, *(f"{pin}_th_over_tl" for pin in INPUTS)]


def table(run):
    """Each seed's thresholds and margins, and each input's verdict, as lines."""
    corner = run.corner
    lines = [f"{run.netlist.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"{section(corner)} models, "
             + (f"{slow_slope.shown_levels(dict(run.held))}, " if run.held else "")
             + f"seeds {' '.join(str(seed) for seed in SEEDS)}",
             "    " + f"{'seed':<9}" + "".join(f"{name:>14}" for name in COLUMNS)]
    lines.append("    " + f"{'nominal':<9}" + "".join(f"{volts(run.nominal[name]):>14}" for name in COLUMNS))
    for one in run.samples:
        if one.figures is None:
            lines.append(f"    {one.seed:<9}failed: {one.error}")
            continue
        row = "    " + f"{one.seed:<9}" + "".join(f"{volts(one.figures[name]):>14}" for name in COLUMNS)
        lines.append(row + (f"  failed: {one.error}" if one.failed else ""))
    lines.append("")
    lines.append(f"    {'input':<7}{'nominal':>9}{'mean':>9}{'s':>9}{'bound':>9}{'limit':>9}{'worst':>9}"
                 f"{'seed':>6}  verdict")
    for pin, verdict in run.verdicts().items():
        seed, worst = verdict.worst or ("-", None)
        figures = [verdict.nominal, verdict.mean, verdict.deviation, verdict.bound, verdict.limit, worst]
        shown = "".join(f"{'-' if value is None else volts(value):>9}" for value in figures)
        lines.append(f"    {pin.upper():<7}{shown}{seed!s:>6}  "
                     + ("holds" if verdict.holds else "fails: " + "; ".join(verdict.reasons)))
    factor = confidence_factor(SAMPLES)
    lines.append(f"    bound = {factor:.4f} x s, the one-sided {CONFIDENCE:.0%} upper confidence bound for "
                 f"{SAMPLES} samples; limit = {SIGMAS} x bound")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slow-slope thresholds of a C-element netlist under mismatch")
    parser.add_argument("netlist")
    parser.add_argument("--corner", action="append", help="tt or ss; both when not given")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--inverter", default=str(INVERTER))
    parser.add_argument("--folder", default=str(OUTPUT))
    parser.add_argument("--hold", action="append", metavar="PIN=LEVEL",
                        help="level 0 or 1 of an input beyond A and B, such as RN=1")
    arguments = parser.parse_args(argv)
    runs = []
    try:
        held = slow_slope.levels(arguments.hold)
        known = slow_slope.corners()
        chosen = arguments.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise MismatchError(f"no corner {', '.join(unknown)}; the limits name {', '.join(known)}")
        for name in chosen:
            runs.append(measure(known[name], arguments.netlist, arguments.workers, arguments.folder,
                                arguments.inverter, held))
    except (slow_slope.SlowSlopeError, decks.CharError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    problems = []
    for run in runs:
        print("\n".join(table(run)))
        print()
        failed = [one.seed for one in run.samples if one.failed]
        if failed:
            problems.append(f"{run.netlist.name} at {run.corner.name}: {named(failed)} failed, "
                            f"{SAMPLES - len(failed)} of {SAMPLES} samples are good")
        for pin, verdict in run.verdicts().items():
            if not verdict.holds and not failed:
                problems.append(f"{run.netlist.name} at {run.corner.name}: input {pin.upper()} fails: "
                                + "; ".join(verdict.reasons))
    seconds = sum(run.seconds for run in runs)
    print(f"ngspice CPU time: {seconds:.0f} s in {len(runs) * (SAMPLES + 1)} runs")
    for problem in problems:
        print(f"mismatch: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
