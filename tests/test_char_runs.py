# ==============================================================================
# test_char_runs.py   characterised figures against second simulations
# ==============================================================================
#
# These tests read build/extracted/ and build/lib/, so `make check` runs them
# after `make char` with -m extracted.

import math
import os
import subprocess

import pytest

from shareddiff.char import characterise_cell, decks, liberty

pytestmark = pytest.mark.extracted

RESISTOR_OHMS = 20e3


@pytest.fixture(scope="module")
def typical(root):
    corner = decks.corners(root / "signoff" / "shareddiff.limits.toml")[0]
    cell = liberty.read(root / corner.lib).one("cell", "inv_1")
    return corner, cell


def simulate(root, folder, corner, body):
    """A plain deck around the extracted inv_1, written here and not by the characteriser."""
    deck = "\n".join([f"* second deck at {corner.name}", *decks.models(corner.process), f".temp {corner.temp:g}",
                      f'.include "{root / "build" / "extracted" / "inv_1.spice"}"',
                      f"Vvpwr vpwr 0 {corner.vdd:g}", f"Vvpb vpb 0 {corner.vdd:g}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0",
                      "Xdut a vgnd vnb vpb vpwr y inv_1", body, ".end", ""])
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def integral(rows):
    return sum((t1 - t0) * (a0 + a1) / 2 for (t0, a0), (t1, a1) in zip(rows, rows[1:]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_at_60ff_against_supply_charge_integrated_here(root, tmp_path, typical, edge):
    """Finding R10: the load's C V^2 comes off the rising output only."""
    corner, cell = typical
    vdd, slew, load = corner.vdd, decks.SLEWS[decks.MIDDLE], decks.LOADS[-1]
    ramp = slew / decks.RAMP_SHARE
    start, stop = decks.START_NS, decks.START_NS + ramp + decks.SETTLE_NS
    low, high = (vdd, 0) if edge == "rise" else (0, vdd)
    simulate(root, tmp_path, corner, "\n".join([
        f"Va a 0 pwl(0 {low:g} {start:g}n {low:g} {start + ramp:g}n {high:g})", f"Cload y 0 {load:g}p",
        ".control", f"tran 1p {stop:g}n 0 1p", "wrdata supply.txt i(vvpwr) i(vvpb)", ".endc"]))
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "supply.txt").read_text().splitlines()]
    window = [(row[0], -(row[1] + row[3])) for row in rows if row[0] >= start * 1e-9]
    delivered = vdd * integral(window)
    expected = delivered - (load * 1e-12 * vdd ** 2 if edge == "rise" else 0.0)
    power = cell.one("pin", "Y").one("internal_power")
    table = liberty.values(power.one(f"{edge}_power"))[decks.MIDDLE][decks.POINTS - 1]
    assert table * 1e-12 == pytest.approx(expected, rel=0.03, abs=0.05e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_against_an_rc_charging_time(root, tmp_path, typical, edge):
    """A step through a resistor reaches half the supply after R C ln 2 for a linear C."""
    corner, cell = typical
    low, high = (0, corner.vdd) if edge == "rise" else (corner.vdd, 0)
    output = simulate(root, tmp_path, corner, "\n".join([
        f"Vstep s 0 pwl(0 {low:g} 10p {high:g})", f"Rin s a {RESISTOR_OHMS:g}",
        f"Cload y 0 {decks.LOADS[decks.MIDDLE]:g}p",
        ".control", "tran 0.1p 2n", f"meas tran half trig v(s) val={corner.vdd / 2:g} {edge}=1 "
        f"targ v(a) val={corner.vdd / 2:g} {edge}=1", ".endc"]))
    half = float(next(line.split("=")[1].split()[0] for line in output.splitlines() if line.strip().startswith("half")))
    rc = half / (RESISTOR_OHMS * math.log(2))
    table = float(cell.one("pin", "A").attributes[f"{edge}_capacitance"]) * 1e-12
    print(f"{edge}: {table * 1e15:.3f} fF in the Liberty, {rc * 1e15:.3f} fF from R C ln 2")
    assert table == pytest.approx(rc, rel=0.25)


def test_a_wrong_function_is_caught_by_the_truth_table(root, tmp_path, typical):
    corner, _ = typical
    schematic = tmp_path / "inv_1.sp"
    schematic.write_text((root / "cells" / "inv_1.sp").read_text().replace("*.function Y (!A)", "*.function Y (A)"))
    paths = {"rules": str(root / "rules" / "hs333.py"), "schematic": str(schematic),
             "arcs": str(root / "cells" / "inv_1.arcs"), "lef": str(root / "build" / "lef" / "inv_1.lef"),
             "extracted": str(root / "build" / "extracted" / "inv_1.spice"), "folder": str(tmp_path / "run")}
    with pytest.raises(decks.CharError, match=r"with !A Y settles at 1.8 V, but its function \(A\) gives 0"):
        characterise_cell(("inv_1", corner, paths))
