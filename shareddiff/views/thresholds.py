# ==============================================================================
# thresholds.py   slow-slope figures for the datasheets
# ==============================================================================

import json
import math
from pathlib import Path, PurePosixPath

from ..char.decks import CharError

BENCH  = "slow_slope"
FOLDER = "build/thresholds"
KEYS   = ("generator", "bench", "cell", "netlist", "inverter")

# A margin may differ from its two thresholds by the rounding of ngspice's
# printed figures; a wider gap means the record was edited or mixed up.
AGREEMENT = 0.0005


def cells(settings):
    """The cells that a [[spec]] row on a slow-slope figure names, in order."""
    found = []
    for row in settings.get("spec", []):
        if not str(row.get("figure", "")).startswith(f"{BENCH}."):
            continue
        if not isinstance(row.get("cell"), str):
            raise CharError(f"spec row {row.get('name', '?')}: takes the figure {row['figure']} and names no cell")
        if row["cell"] not in found:
            found.append(row["cell"])
    return found


def bench_of(settings):
    """The deck of the configuration's slow-slope [[bench]]."""
    decks = [bench.get("deck") for bench in settings.get("bench", []) if bench.get("name") == BENCH]
    if len(decks) != 1 or not isinstance(decks[0], str):
        raise CharError(f"the configuration has {len(decks)} [[bench]] entries named {BENCH} with a deck, not one")
    return decks[0]


def path_of(folder, cell):
    return str(PurePosixPath(folder) / f"{cell}.json")


def figure_names(inputs):
    names = ["inv_1_vil", "inv_1_vih"]
    for pin in inputs:
        names += [f"{pin.lower()}_{name}" for name in ("vth", "vtl", "th_over_tl", "ih_over_th")]
    return names


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read(path, cell, corners, inputs, bench, shown=None):
    """A cell's record from tools/slow_slope.py --write, once every corner and the figures of each input it does
    not hold are found in it."""
    shown = shown or str(path)
    try:
        content = json.loads(Path(path).read_text())
    except OSError as error:
        raise CharError(f"{shown}: cannot be read ({error.strerror}); tools/slow_slope.py --write makes it") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharError(f"{shown}: is no JSON ({error})") from None
    if not isinstance(content, dict):
        raise CharError(f"{shown}: holds no object of figures")
    for key in KEYS:
        if not isinstance(content.get(key), str) or not content[key]:
            raise CharError(f"{shown}: names no {key}")
    if not number(content.get("ramp_us")) or content["ramp_us"] <= 0:
        raise CharError(f"{shown}: gives no ramp time")
    if content["cell"] != cell:
        raise CharError(f"{shown}: holds the figures of {content['cell']}, not {cell}")
    if content["bench"] != bench:
        raise CharError(f"{shown}: was made on {content['bench']}, not on the configuration's {bench}")
    held = content.get("held", {})
    if (not isinstance(held, dict) or any(pin not in inputs for pin in held)
            or any(level not in (0, 1) or isinstance(level, bool) for level in held.values())):
        raise CharError(f"{shown}: holds {json.dumps(held)} as its held inputs, not inputs of {cell} at 0 or 1")
    inputs = [pin for pin in inputs if pin not in held]
    runs = content.get("corners")
    if not isinstance(runs, dict):
        raise CharError(f"{shown}: holds no corners")
    names = figure_names(inputs)
    figures = {}
    for corner in corners:
        run = runs.get(corner.name)
        if not isinstance(run, dict) or not isinstance(run.get("figures"), dict):
            raise CharError(f"{shown}: holds no run at {corner.name}")
        for key, expected in (("vdd", corner.vdd), ("temperature", corner.temp)):
            if not number(run.get(key)) or abs(run[key] - expected) > 1e-9:
                raise CharError(f"{shown}: ran {corner.name} at {key} {run.get(key)}, not {expected:g}")
        missing = [name for name in names if name not in run["figures"]]
        if missing:
            raise CharError(f"{shown}: gives no {', '.join(missing)} at {corner.name}")
        garbled = [name for name in names if not number(run["figures"][name])]
        if garbled:
            raise CharError(f"{shown}: gives {', '.join(garbled)} at {corner.name} as no number")
        found = {name: float(run["figures"][name]) for name in names}
        for pin in (pin.lower() for pin in inputs):
            for margin, value in ((f"{pin}_th_over_tl", found[f"{pin}_vth"] - found[f"{pin}_vtl"]),
                                  (f"{pin}_ih_over_th", found["inv_1_vih"] - found[f"{pin}_vth"])):
                if abs(found[margin] - value) > AGREEMENT:
                    raise CharError(f"{shown}: gives {margin} at {corner.name} as {found[margin]:.4f} V, "
                                    f"but its thresholds make {value:.4f} V")
        figures[corner.name] = found
    return {**{key: content[key] for key in KEYS}, "ramp_us": float(content["ramp_us"]), "source": shown,
            "held": dict(sorted(held.items())), "inputs": inputs, "figures": figures}
