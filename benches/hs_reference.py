# ==============================================================================
# hs_reference.py   hs inverter delay on the target bench
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from shareddiff.char.decks import SPICEINIT, CharError, models

ROOT      = Path(__file__).resolve().parent.parent
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

CELL      = "sky130_fd_sc_hs__inv_1"
PORTS     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
GDS       = FLOW_HOME / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
LEF       = FLOW_HOME / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"
MAGICRC   = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
BENCH     = ROOT / "benches/targets.sp"
LIMITS    = ROOT / "signoff/shareddiff.limits.toml"
OUTPUT    = ROOT / "build/hs_reference"
FIGURES   = ["inv_1_rise_ps", "inv_1_fall_ps", "inv_1_delay_ps"]

MAGIC_SCRIPT = f"""\
gds read {GDS}
load {CELL}
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
"""

# The bench's own cell name is kept, so that its measures and printed names
# serve unchanged, and the hs cell is wired inside it by port name.
WRAPPER = """\
.subckt inv_1 {ports}
Xhs {nets} {cell}
.ends
"""


class ReferenceFailed(Exception):
    pass


def run(command, folder, log):
    """Run a tool in its folder and return its CPU seconds, user and system."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise ReferenceFailed(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract():
    """C-only extraction of the hs cell. Returns the netlist, its ports and CPU seconds."""
    folder = OUTPUT / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT)
    seconds = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], folder, "magic.log")
    if not netlist.exists():
        raise ReferenceFailed(f"Magic wrote no {netlist.name}; see {folder / 'magic.log'}")
    header = re.search(rf"(?m)^\.subckt {CELL} (.*)$", netlist.read_text())
    if not header or sorted(header[1].split()) != sorted(PORTS):
        raise ReferenceFailed(f"{netlist} does not define {CELL} with the ports {' '.join(PORTS)}")
    return netlist, header[1].split(), seconds


def area():
    """Width, height and area of the cell from its LEF SIZE."""
    macro = re.search(rf"(?ms)^MACRO {CELL}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", LEF.read_text())
    if not macro:
        raise ReferenceFailed(f"{LEF} has no SIZE for {CELL}")
    width, height = float(macro[1]), float(macro[2])
    return width, height, width * height


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(corner, netlist, ports):
    """Run the target bench on the hs cell at one corner. Returns the figures and CPU seconds."""
    folder = OUTPUT / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    wrapper = WRAPPER.format(ports=" ".join(PORTS), nets=" ".join(ports), cell=CELL)
    deck = "\n".join([
        f"* {CELL} at {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        *models(corner["process"]),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f'.include "{netlist}"',
        wrapper,
        BENCH.read_text(),
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(deck)
    seconds = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    text = (folder / "run.log").read_text()
    problems = re.findall(r"(?im)^\s*(error.*|.*failed!.*|.*timestep too small.*)$", text)
    if problems:
        raise ReferenceFailed(f"ngspice at {corner['name']}: {problems[0].strip()}; see {folder / 'run.log'}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temperatures != {float(corner["temp"])}:
        raise ReferenceFailed(f"ngspice at {corner['name']} ran at {sorted(temperatures)} C; see {folder / 'run.log'}")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ReferenceFailed(f"ngspice at {corner['name']} printed {name} {len(found)} times; see {folder / 'run.log'}")
        figures[name] = float(found[0])
    return figures, seconds


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    try:
        netlist, ports, magic_seconds = extract()
        width, height, size = area()
        results = [(corner, *simulate(corner, netlist, ports)) for corner in corners]
    except (ReferenceFailed, CharError) as error:
        print(f"hs_reference: {error}", file=sys.stderr)
        return 1

    print(f"{CELL}   {width:.2f} um x {height:.2f} um = {size:.2f} um2   (LEF SIZE)")
    print(f"Extraction   C only, Magic   {magic_seconds:6.2f} s CPU   {netlist.relative_to(ROOT)}")
    print()
    print(f"{'corner':<8}{'process':<9}{'vdd V':>7}{'temp C':>8}{'rise ps':>10}{'fall ps':>10}{'worst ps':>10}{'CPU s':>8}")
    for corner, figures, seconds in results:
        print(f"{corner['name']:<8}{corner['process']:<9}{corner['vdd']:>7.2f}{corner['temp']:>8g}"
              + "".join(f"{figures[name]:>10.1f}" for name in FIGURES) + f"{seconds:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
