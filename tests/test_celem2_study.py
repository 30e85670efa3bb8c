# ==============================================================================
# test_celem2_study.py   C-element study generator and its refusals
# ==============================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from shareddiff.char import decks, measure
from tools import celem2_study as study
from tools import mismatch, slow_slope

SLEWS = "0.01, 0.035, 0.1225, 0.4286, 1.5"
LOADS = "0.0005, 0.001655, 0.005477, 0.01813, 0.06"


def grid(base, rows, columns):
    """A table whose value at row i and column j is base + 10 i + j."""
    return ", ".join('"' + ", ".join(f"{base + 10 * i + j:g}" for j in range(columns)) + '"' for i in range(rows))


def library(cell="celem2_1", slews=SLEWS, loads=LOADS, fall_slews=None):
    """A Liberty text with one cell and one arc of A to Q, each table of its own base value and of its indices' size."""
    def group(name, base, index_1=slews):
        table = grid(base, len(index_1.split(",")), len(loads.split(",")))
        return f'{name} ("delay_5x5") {{ index_1("{index_1}"); index_2("{loads}"); values({table}); }}'
    return (f'library ("shareddiff__tt_025C_1v80") {{ cell ("{cell}") {{ area : 11.1888; pin ("Q") {{ '
            f'direction : "output"; timing () {{ related_pin : "A"; '
            f'{group("cell_rise", 100)} {group("rise_transition", 200)} '
            f'{group("cell_fall", 300, fall_slews or slews)} {group("fall_transition", 400)} }} '
            f'internal_power () {{ related_pin : "A"; {group("rise_power", 500)} {group("fall_power", 600)} }} '
            "} } }\n")


def arcs(a_rise=0.1, a_fall=0.2, b_rise=0.1, b_fall=0.2):
    return {("A", "R"): (a_rise, 0.05, 0.01), ("A", "F"): (a_fall, 0.06, 0.02),
            ("B", "R"): (b_rise, 0.07, 0.03), ("B", "F"): (b_fall, 0.08, 0.04)}


def energies(a_rise, a_fall, b_rise, b_fall):
    return {("A", "R"): (0.1, 0.05, a_rise), ("A", "F"): (0.2, 0.06, a_fall),
            ("B", "R"): (0.1, 0.07, b_rise), ("B", "F"): (0.2, 0.08, b_fall)}


def thresholds(th_over_tl=0.2, ih_over_th=0.1):
    found = {name: 0.7 for name in slow_slope.FIGURES}
    for pin in ("a", "b"):
        found |= {f"{pin}_th_over_tl": th_over_tl, f"{pin}_ih_over_th": ih_over_th}
    return found


@pytest.fixture(scope="module")
def corners():
    return list(slow_slope.corners().values())


# ------------------------------------------------------------------------------
# Middle point of the Liberty
# ------------------------------------------------------------------------------

def test_the_middle_point_is_read_from_the_liberty(tmp_path):
    path = tmp_path / "library.lib"
    path.write_text(library())
    assert study.middle_point(path) == ((0.1225, decks.MIDDLE), (0.005477, decks.MIDDLE))


def test_the_liberty_figures_take_each_edge_from_its_own_table(tmp_path):
    path = tmp_path / "library.lib"
    path.write_text(library())
    figures = study.liberty_figures(path, study.middle_point(path))
    assert figures == {("A", "R"): (122, 222, 522), ("A", "F"): (322, 422, 622)}


@pytest.mark.parametrize("changes,message", [
    ({"slews": "0.01, 0.035, 0.1225, 0.4286"}, "4 slew indices, so no middle one"),
    ({"loads": "0.0005, 0.001655, 0.005478, 0.01813, 0.06"}, "middle load 0.005478 of celem2_1 is not on"),
    ({"fall_slews": "0.01, 0.035, 0.1225, 0.4286, 1.4"}, "2 different index sets, not one"),
    ({"cell": "inv_1"}, "0 cell groups named celem2_1, not one"),
])
def test_a_liberty_without_a_usable_middle_point_is_refused(tmp_path, changes, message):
    path = tmp_path / "library.lib"
    path.write_text(library(**changes))
    with pytest.raises(study.StudyError, match=message):
        study.middle_point(path)


def test_a_missing_liberty_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="missing; run make char"):
        study.middle_point(tmp_path / "library.lib")


def test_a_garbled_liberty_is_refused(tmp_path):
    path = tmp_path / "library.lib"
    path.write_text(library()[:-10])
    with pytest.raises(study.StudyError, match="ends inside a group"):
        study.middle_point(path)


# ------------------------------------------------------------------------------
# Kit cell
# ------------------------------------------------------------------------------

def test_the_kit_area_is_that_of_the_kit_liberty(corners):
    assert study.kit_area(corners[0]) == pytest.approx(10.0096)


def test_a_liberty_without_the_kit_cell_is_refused():
    with pytest.raises(study.StudyError, match="has no cell sky130_fd_sc_hd__maj3_1"):
        study.liberty_area(library(), study.KIT_CELL, "library.lib")


def test_an_unclosed_kit_cell_is_refused():
    with pytest.raises(study.StudyError, match="does not close"):
        study.liberty_area(library(cell=study.KIT_CELL)[:-8], study.KIT_CELL, "library.lib")


def test_the_wrapper_feeds_x_back_to_c(tmp_path):
    netlist = tmp_path / "maj3.spice"
    netlist.write_text(f".subckt {study.KIT_CELL} A B C VGND VNB VPB VPWR X\n.ends\n")
    lines = study.kit_wrapper(netlist).splitlines()
    assert f"Xmajority A B Q VGND VNB VPB VPWR Q {study.KIT_CELL}" in lines
    assert ".subckt celem2_maj3 A B Q VGND VNB VPB VPWR" in lines


def test_the_hs_wrapper_feeds_x_back_to_c_in_magic_port_order(tmp_path):
    netlist = tmp_path / "maj3.spice"
    netlist.write_text(f".subckt {study.HS_CELL} VNB VPB VPWR VGND A B X C\n.ends\n")
    lines = study.kit_wrapper(netlist, study.HS_CELL, "celem2_maj3_hs").splitlines()
    assert f"Xmajority VNB VPB VPWR VGND A B Q Q {study.HS_CELL}" in lines
    assert ".subckt celem2_maj3_hs A B Q VGND VNB VPB VPWR" in lines


def test_the_hs_area_is_that_of_the_orfs_liberty(corners):
    # 3.84 um by 3.33 um in the platform's LEF
    assert study.kit_area(corners[0], study.HS_CELL, study.hs_liberty(corners[0])) == pytest.approx(12.7872)


def test_a_kit_netlist_without_c_is_refused(tmp_path):
    netlist = tmp_path / "maj3.spice"
    netlist.write_text(f".subckt {study.KIT_CELL} A B VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(study.StudyError, match="has the ports A B VGND VNB VPB VPWR X"):
        study.kit_wrapper(netlist)


def test_the_device_models_are_read_from_the_transistor_lines(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* sky130_fd_pr__nfet_01v8 in a comment\n.subckt cell A Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15\n"
                       "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15\n"
                       "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15\nRw0 A B 1.0\n.ends\n")
    assert study.device_models(netlist) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]


def test_a_netlist_without_transistors_is_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y\nRw0 A Y 1.0\n.ends\n")
    with pytest.raises(study.StudyError, match="names no kit transistor"):
        study.device_models(netlist)


def test_a_failed_extraction_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "OUTPUT", tmp_path)
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)

    class Done:
        returncode = 0

    with pytest.raises(study.StudyError, match="signoff extract wrote no netlist"):
        study.extract_kit_cell("rc", run=lambda *arguments, **options: Done())
    Done.returncode = 3
    with pytest.raises(study.StudyError, match="exited with 3"):
        study.extract_kit_cell("rc", run=lambda *arguments, **options: Done())


MAGIC_NETLIST = (f".subckt {study.HS_CELL} VNB VPB VPWR VGND A B X C\n"
                 "X0 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15\n.ends\n")


class Tools:
    """Stands in for Magic and signoff, each with its own exit status. Magic writes the netlist that it is given."""

    def __init__(self, magic=0, magic_writes=MAGIC_NETLIST, signoff=0):
        self.status = {"magic": magic, "signoff": signoff}
        self.magic_writes = magic_writes
        self.commands = []

    def __call__(self, command, cwd, **options):
        self.commands.append(command)
        if command[0] == "magic" and self.magic_writes is not None:
            (Path(cwd) / f"{study.HS_CELL}.spice").write_text(self.magic_writes)

        class Done:
            returncode = self.status[command[0]]

        return Done()


@pytest.fixture
def hs_kit(monkeypatch, tmp_path):
    """An ORFS platform in tmp_path that holds the hs GDS, and the study's output in tmp_path."""
    monkeypatch.setattr(study, "OUTPUT", tmp_path / "study")
    monkeypatch.setattr(study, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    gds = tmp_path / "orfs" / study.HS_GDS
    gds.parent.mkdir(parents=True)
    gds.write_text("")
    return gds


@pytest.mark.parametrize("tools,message", [
    (Tools(magic=1), f"Magic exited with 1 on {study.HS_CELL}"),
    (Tools(magic_writes=None), f"Magic wrote no device netlist of {study.HS_CELL}"),
    (Tools(magic_writes=f".subckt {study.HS_CELL}\n.ends\n"), f"{study.HS_CELL} has the ports , not A B C"),
    (Tools(magic_writes=MAGIC_NETLIST.replace("X0", "R0")), "names no kit transistor"),
    (Tools(signoff=3), f"signoff extract of {study.HS_CELL} exited with 3"),
    (Tools(), "signoff extract wrote no netlist"),
])
def test_a_failed_hs_extraction_is_refused_in_one_line(hs_kit, tools, message):
    with pytest.raises(study.StudyError, match=re.escape(message)) as refusal:
        study.extract_hs_cell("rc", run=tools)
    assert "\n" not in str(refusal.value)


def test_the_hs_cell_is_extracted_against_magic_s_netlist(hs_kit):
    tools = Tools()
    netlist = study.EXTRACTED / f"{study.HS_CELL}.spice"
    netlist.parent.mkdir()

    def writing(command, cwd, **options):
        if command[0] == "signoff":
            netlist.write_text(MAGIC_NETLIST)
        return tools(command, cwd, **options)

    assert study.extract_hs_cell("rc", run=writing)[0] == netlist
    assert [command[0] for command in tools.commands] == ["magic", "signoff"]
    config = (study.OUTPUT / study.HS_CONFIG).read_text()
    assert f'layout     = "$FLOW_HOME/{study.HS_GDS}"' in config
    assert 'parasitics = "rc"' in config
    schematic = re.search(r'(?m)^schematic\s*=\s*"(.*)"$', config)[1]
    assert (study.ROOT / schematic).resolve() == study.OUTPUT / "magic" / f"{study.HS_CELL}.spice"
    assert f"gds read {hs_kit}\nload {study.HS_CELL}\n" in (study.OUTPUT / "magic" / "extract.tcl").read_text()


def test_a_missing_hs_gds_is_refused_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    monkeypatch.setattr(study, "middle_point", lambda path: ((0.1225, 2), (0.005477, 2)))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    (tmp_path / "celem2_1.spice").write_text("")
    (tmp_path / "inv_1.spice").write_text("")
    output = tmp_path / "celem2.rst"
    assert study.main(["--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error == (f"celem2_study: {tmp_path / 'orfs' / study.HS_GDS}: missing; the hs C-element is drawn from "
                     "the ORFS sky130hs platform\n")
    assert not output.exists()


def test_an_unset_flow_home_is_refused(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(study.StudyError, match="FLOW_HOME is not set"):
        study.hs_schematic(run=None)


def test_the_study_cell_is_refused_before_it_is_drawn(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "STUDY_GDS", tmp_path / "celem2_conventional.gds")
    with pytest.raises(study.StudyError, match="run make study-cells"):
        study.extract_study_cell(run=None)


@pytest.mark.parametrize("study_parasitics,message", [("c", "sets parasitics c for celem2_conventional, not rc"),
                                                      ("rc", "signoff extract wrote no netlist")])
def test_the_study_cell_is_extracted_with_the_parasitics_of_celem2_1(monkeypatch, tmp_path, study_parasitics,
                                                                     message):
    monkeypatch.setattr(study, "OUTPUT", tmp_path)
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    monkeypatch.setattr(study, "STUDY_GDS", tmp_path / "celem2_conventional.gds")
    monkeypatch.setattr(study, "CONFIG", tmp_path / "library.toml")
    monkeypatch.setattr(study, "STUDY_CONFIG", study.ROOT / "build" / "celem2_study_test.toml")
    study.STUDY_GDS.write_text("")
    study.CONFIG.write_text('[library]\nparasitics = "rc"\n')
    study.STUDY_CONFIG.parent.mkdir(exist_ok=True)
    study.STUDY_CONFIG.write_text(f'[library]\nparasitics = "{study_parasitics}"\n')

    class Done:
        returncode = 0

    try:
        with pytest.raises(study.StudyError, match=re.escape(message)):
            study.extract_study_cell(run=lambda *arguments, **options: Done())
    finally:
        study.STUDY_CONFIG.unlink()


@pytest.mark.parametrize("text,expected", [
    ('[library]\nparasitics = "rc"\n', "rc"),
    ('[library]\nparasitics = "c"\n[[cell]]\nname = "celem2_1"\nparasitics = "rc"\n', "rc"),
    ('[library]\nparasitics = "rc"\n[[cell]]\nname = "tap_1"\nparasitics = "c"\n', "rc"),
    ("[library]\n", "c"),
])
def test_the_parasitics_follow_the_configuration(tmp_path, text, expected):
    config = tmp_path / "library.toml"
    config.write_text(text)
    assert study.parasitics_of(config) == expected


def test_unknown_parasitics_are_refused(tmp_path):
    config = tmp_path / "library.toml"
    config.write_text('[library]\nparasitics = "rcc"\n')
    with pytest.raises(study.StudyError, match="neither c nor rc"):
        study.parasitics_of(config)


# ------------------------------------------------------------------------------
# Worst arc, faster structure and binding rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("items,expected", [(["a"], "a"), (["a", "b"], "a and b"), (["a", "b", "c"], "a, b and c")])
def test_items_are_listed_as_running_text(items, expected):
    assert study.listed(items) == expected


@pytest.mark.parametrize("figures,expected", [
    (arcs(a_fall=0.25, b_fall=0.24), (0.25, ("A", "F"))),
    (arcs(a_fall=0.24, b_fall=0.25), (0.25, ("B", "F"))),
    (arcs(a_rise=0.3, b_rise=0.31), (0.31, ("B", "R"))),
    (arcs(a_fall=0.25, b_fall=0.25), (0.25, ("A", "F"))),
])
def test_the_worst_arc_in_both_orders(figures, expected):
    assert study.worst(figures) == expected


def test_the_worst_slew_reads_the_slew():
    assert study.worst(arcs(), part=1) == (0.08, ("B", "F"))


@pytest.mark.parametrize("weak,conventional,expected", [
    (0.25, 0.26, "weak-feedback"), (0.26, 0.25, "conventional"), (0.25, 0.25, None)])
def test_the_faster_structure_in_both_orders(weak, conventional, expected):
    assert study.faster(("weak-feedback", weak), ("conventional", conventional)) == expected


@pytest.mark.parametrize("th_over_tl,ih_over_th,expected", [
    (0.001, 0.001, []),
    (0.0, 0.1, ["A V_TL < V_TH", "B V_TL < V_TH"]),
    (0.1, -0.001, ["A V_TH < V_IH", "B V_TH < V_IH"]),
])
def test_a_binding_row_holds_only_above_zero(th_over_tl, ih_over_th, expected):
    assert study.failures(thresholds(th_over_tl, ih_over_th)) == expected


# Hand sums: A 19.29 + 50.38 = 69.67 fJ, B 22.14 + 49.60 = 71.74 fJ.
@pytest.mark.parametrize("figures,expected", [
    (energies(0.01929, 0.05038, 0.02214, 0.04960), (0.07174, "B")),
    (energies(0.02214, 0.04960, 0.01929, 0.05038), (0.07174, "A")),
    (energies(0.02, 0.05, 0.03, 0.04), (0.07, "A")),
])
def test_the_energy_a_cycle_is_the_larger_sum_of_one_input_s_arcs(figures, expected):
    energy, pin = study.cycle_energy(figures)
    assert (round(energy, 8), pin) == expected


# ------------------------------------------------------------------------------
# Runs and their refusals
# ------------------------------------------------------------------------------

def conventional(corners):
    """The conventional cell's runs on its schematic, which stands in for the extracted netlist that they read."""
    candidate = dataclasses.replace(study.candidates("rc")[1],
                                    netlist=study.ROOT / "cells" / "study" / "celem2_conventional.sp")
    return ("arcs", candidate, corners[0], ((0.1225, decks.MIDDLE), (0.005477, decks.MIDDLE)))


@pytest.mark.parametrize("log,message", [
    ("Doing analysis at TEMP = 25.000000\n", "the measure delay_a0s0_2_2 is missing"),
    ("Doing analysis at TEMP = 100.000000\n", "ran at [100.0] C, not 25 C"),
    ("Doing analysis at TEMP = 25.000000\ndelay_a0s0_2_2 = 1.2.3e-10\n", "printed a figure that is no number"),
])
def test_garbled_output_of_the_arc_deck_is_refused(monkeypatch, corners, log, message):
    monkeypatch.setattr(measure, "run", lambda deck, folder: log)
    key, result, _ = study.simulate(conventional(corners))
    assert key == ("arcs", "conventional", "tt")
    assert isinstance(result, str) and message in result
    with pytest.raises(study.StudyError, match="runs failed"):
        study.collected([(key, result, 0.0)])


def test_garbled_output_of_the_slow_slope_bench_is_refused(monkeypatch, corners, tmp_path):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    (tmp_path / "inv_1.spice").write_text(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(slow_slope, "run", lambda text, folder: "Doing analysis at TEMP = 25.0\na_vth = x\n")
    _, result, _ = study.simulate(("slow_slope", *conventional(corners)[1:]))
    assert "a_vth is printed as 'x', which is no number" in result


def test_a_missing_extracted_netlist_is_refused(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    monkeypatch.setattr(study, "middle_point", lambda path: ((0.1225, 2), (0.005477, 2)))
    output = tmp_path / "celem2.rst"
    assert study.main(["--output", str(output)]) == 1
    assert "celem2_1.spice: missing; run make extract" in capsys.readouterr().err
    assert not output.exists()


def test_every_failed_run_is_listed():
    done = [(("arcs", "weak", "tt"), {"arcs": {}}, 1.0), (("arcs", "weak", "ss"), "no figure", 1.0),
            (("slow_slope", "hd", "tt"), "printed no a_vth", 1.0)]
    with pytest.raises(study.StudyError, match="arcs weak ss: no figure\n    slow_slope hd tt: printed no a_vth"):
        study.collected(done)


def test_the_jobs_run_each_cell_at_each_corner_on_both_benches(corners):
    jobs = study.jobs_of(study.candidates("rc"), corners, None)
    assert len(jobs) == 16
    assert len({(bench, candidate.key, corner.name) for bench, candidate, corner, _ in jobs}) == 16
    assert jobs[0][0] == "slow_slope"


# ------------------------------------------------------------------------------
# Spread under mismatch
# ------------------------------------------------------------------------------

def fake_run(corner, nominal_a=0.2, nominal_b=0.035, failed=()):
    """A mismatch run without ngspice: both inputs at 0.19 V on odd seeds and 0.21 V on even ones."""
    samples = []
    for seed in mismatch.SEEDS:
        if seed in failed:
            samples.append(mismatch.Sample(seed, None, "ngspice exited with 1", 0.0))
            continue
        margin = 0.19 if seed % 2 else 0.21
        samples.append(mismatch.Sample(seed, {"a_th_over_tl": margin, "b_th_over_tl": margin}, None, 1.0))
    return mismatch.Run(corner, Path("build/extracted/celem2_1.spice"),
                        {"a_th_over_tl": nominal_a, "b_th_over_tl": nominal_b}, tuple(samples), 31.0)


def test_the_spread_columns_come_from_the_run(corners):
    # Mean 0.2 V. Each sample 0.01 V off it, so s = sqrt(30 x 0.0001 / 29) = 0.010171 V,
    # and the limit 3 x 1.2797 x 0.010171 = 0.039047 V.
    rows = study.spread_rows("celem2_1", fake_run(corners[0]))
    assert rows == [
        ["celem2_1", "tt", "A", "0.2000", "0.2000", "0.0102", "0.0390", "0.1900 (seed 1)", "holds"],
        ["celem2_1", "tt", "B", "0.0350", "0.2000", "0.0102", "0.0390", "0.1900 (seed 1)",
         "fails (nominal 0.0350 V is under 3 x 1.28 x 0.0102 V = 0.0390 V)"],
    ]


@pytest.mark.parametrize("nominal_b,holds", [(0.0390, False), (0.0391, True)])
def test_the_spread_verdict_turns_at_the_limit(corners, nominal_b, holds):
    assert study.spread_rows("celem2_1", fake_run(corners[0], nominal_b=nominal_b))[1][-1].startswith(
        "holds" if holds else "fails")


def test_a_failed_seed_fails_the_spread_columns(corners):
    row = study.spread_rows("celem2_1", fake_run(corners[1], failed=(7,)))[0]
    assert row[1] == "ss"
    assert row[-1] == "fails (seed 7 failed; 29 good samples, fewer than 30)"


def test_the_spreads_run_only_the_drawn_structures(corners):
    asked = []

    def measure(corner, netlist, workers, folder, inverter):
        asked.append((Path(netlist).name, corner.name, workers, folder))
        return fake_run(corner)

    found = study.spreads_of(study.candidates("rc"), corners, 2, "inv_1.spice", measure)
    assert sorted(found) == [("conventional", "ss"), ("conventional", "tt"), ("weak", "ss"), ("weak", "tt")]
    assert sorted(asked) == [("celem2_1.spice", "ss", 2, study.MISMATCH), ("celem2_1.spice", "tt", 2, study.MISMATCH),
                             ("celem2_conventional.spice", "ss", 2, study.MISMATCH),
                             ("celem2_conventional.spice", "tt", 2, study.MISMATCH)]


def test_a_failed_nominal_mismatch_run_is_refused_in_one_line(corners):
    def measure(corner, netlist, workers, folder, inverter):
        raise mismatch.MismatchError(f"{netlist} at {corner.name}, nominal run: ngspice exited with 1")

    with pytest.raises(study.StudyError, match="celem2_1 at tt under mismatch: .*nominal run") as refusal:
        study.spreads_of(study.candidates("rc"), corners, 2, "inv_1.spice", measure)
    assert "\n" not in str(refusal.value)


@pytest.mark.parametrize("nominal_a,agrees", [(0.2, True), (0.2001, False)])
def test_the_mismatch_nominal_must_equal_the_study_s(corners, nominal_a, agrees):
    spreads = {("weak", "tt"): fake_run(corners[0], nominal_a=nominal_a, nominal_b=0.2)}
    own = {("slow_slope", "weak", "tt"): thresholds(0.2)}
    if agrees:
        assert study.agreed(spreads, own) == spreads
    else:
        with pytest.raises(study.StudyError, match="nominal A V_TH - V_TL is 0.2001 V, the study's 0.2000 V"):
            study.agreed(spreads, own)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def results(weak_tt=0.25, conventional_tt=0.26, weak_ss=0.30, conventional_ss=0.40):
    found = {}
    delays = {("weak", "tt"): weak_tt, ("conventional", "tt"): conventional_tt,
              ("weak", "ss"): weak_ss, ("conventional", "ss"): conventional_ss,
              ("hs", "tt"): 0.23, ("hs", "ss"): 0.32, ("hd", "tt"): 0.43, ("hd", "ss"): 0.70}
    for (key, corner), delay in delays.items():
        found[("arcs", key, corner)] = {"arcs": arcs(a_fall=delay), "leakage": 0.3e-9, "states": 6}
        found[("slow_slope", key, corner)] = thresholds(-0.007 if key == "hd" else 0.2)
    return found


def spreads_for(corners, nominal_b=0.035):
    return {(key, corner.name): fake_run(corner, nominal_b=nominal_b) for key in ("weak", "conventional")
            for corner in corners}


def render(corners, found, areas=None, spreads=None):
    run = {"command": "python -m tools.celem2_study", "commit": "abc1234", "extract": 3.5, "runs": 16,
           "mismatch_runs": 124, "workers": 2, "seconds": 268.0, "wall": 148.0,
           "liberty": "build/lib/shareddiff__tt_025C_1v80.lib", "kit_liberty": "sky130_fd_sc_hd__tt_025C_1v80.lib",
           "hs_liberty": "sky130_fd_sc_hs__tt_025C_1v80.lib"}
    point = ((0.1225, 2), (0.005477, 2))
    models = {"weak": ["sky130_fd_pr__pfet_01v8"], "conventional": ["sky130_fd_pr__pfet_01v8"],
              "hs": ["sky130_fd_pr__pfet_01v8"], "hd": ["sky130_fd_pr__pfet_01v8_hvt"]}
    areas = areas if areas is not None else {"weak": 11.1888, "conventional": 17.582, "hs": 12.7872, "hd": 10.0096}
    spreads = spreads if spreads is not None else spreads_for(corners)
    return study.document(study.candidates("rc"), corners, point, areas, models, found, spreads, run)


def test_the_document_names_its_run_and_the_drawn_study_cell(corners):
    text = " ".join(render(corners, results()).split())
    assert "``python -m tools.celem2_study`` at commit abc1234" in text
    assert "in the row that the netlist's ``*.hint order`` lines give" in text
    assert "* - celem2_conventional - 17.58 - 260.0 (A to Q falling)" in text
    assert "extracted by ``signoff extract``, parasitics rc" in text
    assert "schematic" not in text
    assert ("The weak-feedback celem2_1 is faster than the conventional structure on the worst A or B to Q delay "
            "at the middle grid point, 250.0 ps against 260.0 ps at tt and 300.0 ps against 400.0 ps at ss") in text
    assert "The cell celem2_1, the conventional structure and the hs maj3_1 C-element hold both binding rows" in text
    assert "The hd maj3_1 C-element fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss" in text
    assert "the mean over the six static states" in text


def test_the_document_sets_the_hs_cell_beside_the_others(corners):
    text = " ".join(render(corners, results()).split())
    assert ("It made 16 ngspice runs on the corners' own models, one for each bench, cell and corner, and 124 runs "
            "of the slow-slope bench under the kit's mismatch models (section 8), on 2 workers. They took 268 s "
            "of ngspice CPU time") in text
    # Energies of arcs(): A 0.01 + 0.02 pJ, B 0.03 + 0.04 pJ
    assert ("* - sky130_fd_sc_hs__maj3_1, X fed back to C - 12.79 - 230.0 (A to Q falling) - 320.0 (A to Q falling) "
            "- 70.00 (B) - 70.00 (B)") in text
    assert "* - sky130_fd_sc_hs__maj3_1, X fed back to C - majority gate - ``build/study/celem2_maj3_hs.sp``" in text
    assert "Magic's device netlist of the same layout" in text


def test_the_document_gives_the_spread_of_the_two_structures(corners):
    text = " ".join(render(corners, results()).split())
    assert ("* - celem2_conventional - ss - B - 0.0350 - 0.2000 - 0.0102 - 0.0390 - 0.1900 (seed 1) - fails (nominal "
            "0.0350 V is under 3 x 1.28 x 0.0102 V = 0.0390 V)") in text
    assert "The limit is 3 x 1.28 x s, with s the standard deviation of the 30 samples" in text
    assert "once for each of the seeds 1 to 30 at each corner" in text
    assert "The cell celem2_1 fails it on B at tt, B at ss. The conventional structure fails it on B at tt" in text
    assert "The samples of the two structures are therefore not paired" in text
    assert ("The hs maj3_1 C-element and the hd maj3_1 C-element are made of kit cells, which this project does "
            "not size, so their thresholds are given nominally only") in text
    assert "- sky130_fd_sc_hs__maj3_1, X fed back to C - tt - A" not in text


def test_structures_that_hold_the_spread_rule_are_named(corners):
    text = " ".join(render(corners, results(), spreads=spreads_for(corners, nominal_b=0.2)).split())
    assert "The cell celem2_1 and the conventional structure hold the rule on each input at both corners." in text


def test_a_structure_without_a_mismatch_run_is_refused(corners):
    spreads = spreads_for(corners)
    del spreads[("conventional", "ss")]
    with pytest.raises(study.StudyError, match="no mismatch run of celem2_conventional at ss"):
        render(corners, results(), spreads=spreads)


def test_cells_with_unequal_static_state_counts_are_refused(corners):
    found = results()
    found[("arcs", "hd", "ss")]["states"] = 8
    with pytest.raises(study.StudyError, match="6, 8 static states"):
        render(corners, found)


def test_a_cell_without_an_area_is_refused(corners):
    with pytest.raises(study.StudyError, match="celem2_conventional has no area"):
        render(corners, results(), {"weak": 11.1888, "hs": 12.7872, "hd": 10.0096})


@pytest.mark.parametrize("delays,sentence", [
    ((0.27, 0.26, 0.41, 0.40), "The conventional structure is faster than the weak-feedback celem2_1"),
    ((0.25, 0.26, 0.41, 0.40), "Neither structure is faster at both corners"),
])
def test_the_document_names_the_faster_structure_in_both_orders(corners, delays, sentence):
    assert sentence in " ".join(render(corners, results(*delays)).split())


# ------------------------------------------------------------------------------
# Against the built Liberty
# ------------------------------------------------------------------------------

@pytest.mark.extracted
def test_the_study_agrees_with_the_liberty_of_celem2_1(root, corners, tmp_path):
    """The rising and falling edges differ by a third in delay and a factor of 2.7 in energy at this point."""
    corner = corners[0]
    path = root / corner.lib
    point = study.middle_point(path)
    weak = study.candidates(study.parasitics_of())[0]
    found = study.arcs_run(weak, corner, point, tmp_path)["arcs"]
    expected = study.liberty_figures(path, point)
    assert set(found) == set(expected) == set(study.ARC_NAMES)
    for key, (delay, slew, energy) in expected.items():
        assert found[key][0] == pytest.approx(delay, rel=0.01), key
        assert found[key][1] == pytest.approx(slew, rel=0.01), key
        assert found[key][2] == pytest.approx(energy, rel=0.02), key
