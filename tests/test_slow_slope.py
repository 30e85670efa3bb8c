# ==============================================================================
# test_slow_slope.py   slow-slope bench and its schematic runner
# ==============================================================================
#
# The ngspice tests run one 208 us transient each, about 4 s.

import json

import pytest

from tools import slow_slope

CASES = "tests/cases/slow_slope"


@pytest.fixture(scope="module")
def corners():
    return slow_slope.corners()


def log_with(values, temp=25, extra=""):
    """A log as ngspice prints it, with the given figures."""
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"]
    lines += [f"{name:<20}=  {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra


def every_figure(value="7.500000e-01"):
    return {name: value for name in slow_slope.FIGURES}


# ------------------------------------------------------------------------------
# Bench against a hand reading
# ------------------------------------------------------------------------------

def crossing(rows, level):
    """Time of the first rise of column 3 through the level, interpolated between samples."""
    for (t0, _, _, q0), (t1, _, _, q1) in zip(rows, rows[1:]):
        if q0 < level <= q1:
            return t0 + (level - q0) * (t1 - t0) / (q1 - q0)
    return None


def value_at(rows, time):
    for (t0, a0, _, _), (t1, a1, _, _) in zip(rows, rows[1:]):
        if t0 <= time <= t1:
            return a0 + (time - t0) * (a1 - a0) / (t1 - t0)
    return None


def test_a_vth_against_a_hand_reading_of_the_waveform(root, tmp_path, corners):
    corner = corners["tt"]
    text = slow_slope.deck(corner, root / "cells" / "celem2_1.sp")
    head, _, tail = text.rpartition(".endc")
    text = head + "wrdata ramp.txt v(a) v(q)\n.endc" + tail
    found = slow_slope.figures(slow_slope.run(text, tmp_path), corner)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "ramp.txt").read_text().splitlines()]
    time = crossing(rows, corner.vdd / 2)
    assert time is not None
    assert value_at(rows, time) == pytest.approx(found["a_vth"], abs=0.002)
    assert 0.2 < found["a_vth"] < corner.vdd - 0.2


# ------------------------------------------------------------------------------
# Sentinel
# ------------------------------------------------------------------------------

def test_a_cell_that_never_switches_reads_vdd_and_fails_its_margins(root, tmp_path, corners):
    corner = corners["tt"]
    found = slow_slope.measure(corner, root / CASES / "celem2_tied.sp", tmp_path)
    for name in slow_slope.THRESHOLDS:
        assert found[name] == pytest.approx(corner.vdd, abs=1e-6)
    for pin in ("a", "b"):
        assert found[f"{pin}_ih_over_th"] < 0
        assert found[f"{pin}_th_over_tl"] == pytest.approx(0, abs=1e-6)
    assert 0 < found["inv_1_vil"] < found["inv_1_vih"] < corner.vdd


def test_an_inverter_without_a_unity_gain_point_fails_both_margins(root, tmp_path, corners):
    corner = corners["tt"]
    found = slow_slope.measure(corner, root / "cells" / "celem2_1.sp", tmp_path,
                               root / CASES / "inv_1_tied.sp")
    assert found["inv_1_vil"] == pytest.approx(corner.vdd, abs=1e-6)
    assert found["inv_1_vih"] == pytest.approx(0, abs=1e-6)
    for pin in ("a", "b"):
        assert found[f"{pin}_ih_over_th"] < 0
        assert found[f"{pin}_tl_over_il"] < 0


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_a_missing_netlist_is_refused(tmp_path, corners):
    with pytest.raises(slow_slope.SlowSlopeError, match="cannot be read"):
        slow_slope.measure(corners["tt"], tmp_path / "absent.sp", tmp_path)


def test_a_netlist_with_other_ports_is_refused(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell A B VGND VPWR Q\n.ends\n")
    with pytest.raises(slow_slope.SlowSlopeError, match="has the ports"):
        slow_slope.deck(corners["tt"], netlist)


def test_a_netlist_with_two_subckts_is_refused(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt one A B VGND VNB VPB VPWR Q\n.ends\n.subckt two A B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(slow_slope.SlowSlopeError, match="2 .subckt lines"):
        slow_slope.deck(corners["tt"], netlist)


def test_an_inverter_with_its_ports_in_another_order_is_refused(root, tmp_path, corners):
    inverter = tmp_path / "inv_1.sp"
    inverter.write_text(".subckt inv_1 Y A VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(slow_slope.SlowSlopeError, match="not inv_1 A VGND"):
        slow_slope.deck(corners["tt"], root / "cells" / "celem2_1.sp", inverter)


def test_a_step_for_a_bench_without_a_step_line_is_refused(root, tmp_path, corners):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.control\n.endc\n")
    with pytest.raises(slow_slope.SlowSlopeError, match="0 '.param step' lines"):
        slow_slope.deck(corners["tt"], root / "cells" / "celem2_1.sp", bench=bench, step="1n")


def test_a_wrapper_joins_the_ports_by_name(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt other Q VPWR VPB VNB VGND B A\n.ends\n")
    assert "Xcell Q VPWR VPB VNB VGND B A other" in slow_slope.wrapper(netlist)


def test_an_unknown_corner_name_fails_on_the_command_line(root, capsys):
    assert slow_slope.main([str(root / "cells" / "celem2_1.sp"), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_ngspice_stopping_on_an_error_is_refused(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell A B VGND VNB VPB VPWR Q\nXbad A Q nosuchmodel\n.ends\n")
    with pytest.raises(slow_slope.SlowSlopeError):
        slow_slope.measure(corners["tt"], netlist, tmp_path)


def test_a_full_log_is_read(corners):
    found = slow_slope.figures(log_with(every_figure()), corners["tt"])
    assert found == {name: 0.75 for name in slow_slope.FIGURES}


@pytest.mark.parametrize("value", ["garbage", "", "nan", "inf"])
def test_a_garbled_figure_is_refused(corners, value):
    values = every_figure() | {"a_vth": value}
    with pytest.raises(slow_slope.SlowSlopeError, match="a_vth is printed as"):
        slow_slope.figures(log_with(values), corners["tt"])


def test_a_missing_figure_is_refused(corners):
    values = every_figure()
    del values["b_tl_over_il"]
    with pytest.raises(slow_slope.SlowSlopeError, match="printed no b_tl_over_il"):
        slow_slope.figures(log_with(values), corners["tt"])


def test_a_figure_printed_twice_is_refused(corners):
    with pytest.raises(slow_slope.SlowSlopeError, match="a_vtl is printed twice"):
        slow_slope.figures(log_with(every_figure(), extra="a_vtl = 0.5\n"), corners["tt"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", " meas tran a_vth find a_read when q_read=0.5 failed!",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_an_ngspice_problem_is_refused(corners, line):
    with pytest.raises(slow_slope.SlowSlopeError):
        slow_slope.figures(log_with(every_figure(), extra=line + "\n"), corners["tt"])


def test_a_run_at_another_temperature_is_refused(corners):
    with pytest.raises(slow_slope.SlowSlopeError, match="not 25 C"):
        slow_slope.figures(log_with(every_figure(), temp=27), corners["tt"])


# ------------------------------------------------------------------------------
# Record for the datasheets
# ------------------------------------------------------------------------------

def consistent(vth, vtl, vil=0.65, vih=0.92):
    """Figures whose margins follow from their thresholds, as the bench prints them."""
    found = {"inv_1_vil": vil, "inv_1_vih": vih}
    for pin, shift in (("a", 0.0), ("b", 0.01)):
        found |= {f"{pin}_vth": vth + shift, f"{pin}_vtl": vtl + shift, f"{pin}_th_over_tl": vth - vtl,
                  f"{pin}_ih_over_th": vih - vth - shift, f"{pin}_tl_over_il": vtl + shift - vil}
    return found


def test_write_records_every_corner_run_and_reads_back_in_the_views(root, tmp_path, monkeypatch, capsys, corners):
    from shareddiff.views import thresholds
    values = {"tt": consistent(0.86, 0.74), "ss": consistent(0.81, 0.70, 0.66, 0.88)}
    folders = []

    def measure(corner, netlist, folder, inverter=slow_slope.INVERTER, step=None, held=None):
        folders.append(folder)
        return values[corner.name]

    monkeypatch.setattr(slow_slope, "measure", measure)
    path = tmp_path / "thresholds" / "celem2_1.json"
    assert slow_slope.main([str(root / "cells" / "celem2_1.sp"), "--inverter", str(root / "cells" / "inv_1.sp"),
                            "--folder", str(tmp_path / "runs"), "--write", str(path)]) == 0
    assert f"wrote {path}" in capsys.readouterr().out
    assert len(set(folders)) == 2
    content = json.loads(path.read_text())
    assert {key: content[key] for key in ("generator", "bench", "ramp_us", "cell", "netlist", "inverter")} == {
        "generator": "tools/slow_slope.py", "bench": "benches/slow_slope.sp", "ramp_us": 50.0, "cell": "celem2_1",
        "netlist": "cells/celem2_1.sp", "inverter": "cells/inv_1.sp"}
    assert content["held"] == {}
    assert content["corners"]["ss"] == {"process": "ss", "vdd": 1.6, "temperature": 100.0, "figures": values["ss"]}
    record = thresholds.read(path, "celem2_1", list(corners.values()), ["A", "B"], "benches/slow_slope.sp")
    assert record["figures"]["tt"]["b_vtl"] == pytest.approx(0.75)
    assert record["figures"]["ss"]["a_vth"] == pytest.approx(0.81)


def test_a_failed_run_removes_the_last_record(root, tmp_path, monkeypatch):
    def measure(corner, netlist, folder, inverter=slow_slope.INVERTER, step=None, held=None):
        raise slow_slope.SlowSlopeError("celem2_1.sp at ss: printed no a_vth")

    monkeypatch.setattr(slow_slope, "measure", measure)
    path = tmp_path / "celem2_1.json"
    path.write_text("{}")
    assert slow_slope.main([str(root / "cells" / "celem2_1.sp"), "--folder", str(tmp_path), "--write", str(path)]) == 1
    assert not path.exists()


def test_a_record_in_place_of_a_folder_fails_before_any_run(root, tmp_path, monkeypatch, capsys):
    def measure(*arguments, **options):
        raise AssertionError("ran")

    monkeypatch.setattr(slow_slope, "measure", measure)
    (tmp_path / "file").write_text("")
    assert slow_slope.main([str(root / "cells" / "celem2_1.sp"), "--folder", str(tmp_path),
                            "--write", str(tmp_path / "file" / "celem2_1.json")]) == 1
    assert "cannot be removed" in capsys.readouterr().err


def test_a_record_that_cannot_be_written_fails_and_leaves_no_part(root, tmp_path, monkeypatch, capsys):
    def replace(source, target):
        raise OSError(28, "No space left on device", str(target))

    monkeypatch.setattr(slow_slope, "measure", lambda corner, *rest, **options: consistent(0.86, 0.74))
    monkeypatch.setattr(slow_slope.os, "replace", replace)
    assert slow_slope.main([str(root / "cells" / "celem2_1.sp"), "--folder", str(tmp_path / "runs"),
                            "--write", str(tmp_path / "celem2_1.json")]) == 1
    assert "celem2_1.json: cannot be written (No space left on device)" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("line,words", [("", "0 '.param ramp' lines"), (".param ramp = 50n\n", "not in microseconds"),
                                        (".param ramp = 50u\n.param ramp = 20u\n", "2 '.param ramp' lines")])
def test_a_bench_without_one_ramp_in_microseconds_is_refused(tmp_path, line, words):
    bench = tmp_path / "bench.sp"
    bench.write_text(f"* bench\n{line}.control\n.endc\n")
    with pytest.raises(slow_slope.SlowSlopeError, match=words):
        slow_slope.ramp_of(bench)


def test_the_bench_ramps_over_50_us():
    assert slow_slope.ramp_of() == 50.0


def test_a_celem2_1_with_its_ports_in_another_order_is_refused(tmp_path):
    netlist = tmp_path / "celem2_1.spice"
    netlist.write_text(".subckt celem2_1 VGND VNB VPB VPWR A B Q\n.ends\n")
    with pytest.raises(slow_slope.SlowSlopeError, match="would join by position"):
        slow_slope.wrapper(netlist)


# ------------------------------------------------------------------------------
# Inputs beyond A and B
# ------------------------------------------------------------------------------

RESET_CELL = ".subckt resettable A B Q RN VGND VNB VPB VPWR\n.ends\n"


@pytest.mark.parametrize("level,rail", [(1, "VPWR"), (0, "VGND")])
def test_a_wrapper_ties_a_held_input_to_the_rail_of_its_level(tmp_path, level, rail):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(RESET_CELL)
    text = slow_slope.wrapper(netlist, {"RN": level})
    assert text.splitlines() == [".subckt celem2_1 A B Q VGND VNB VPB VPWR",
                                 f"Xcell A B Q {rail} VGND VNB VPB VPWR resettable", ".ends"]


def test_a_deck_of_a_cell_with_rn_held_high_ties_rn_to_vpwr(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(RESET_CELL)
    text = slow_slope.deck(corners["ss"], netlist, held={"RN": 1})
    assert "Xcell A B Q VPWR VGND VNB VPB VPWR resettable" in text
    assert text.splitlines()[0].endswith(", RN held at 1")


def test_a_cell_with_an_extra_input_and_no_stated_level_is_refused(tmp_path, corners):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(RESET_CELL)
    with pytest.raises(slow_slope.SlowSlopeError, match="the input RN beyond A and B with no level stated"):
        slow_slope.deck(corners["tt"], netlist)


def test_a_cell_with_an_extra_input_and_no_stated_level_fails_the_command_line(tmp_path, capsys):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(RESET_CELL)
    assert slow_slope.main([str(netlist), "--corner", "tt", "--folder", str(tmp_path / "runs")]) == 1
    assert "no level stated" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_a_held_input_that_the_cell_lacks_is_refused(root):
    with pytest.raises(slow_slope.SlowSlopeError, match="has no input RN beyond A and B"):
        slow_slope.wrapper(root / "cells" / "celem2_1.sp", {"RN": 1})


@pytest.mark.parametrize("texts,words", [(["RN=2"], "needs PIN=0 or PIN=1"), (["RN"], "needs PIN=0 or PIN=1"),
                                         (["RN=1", "RN=0"], "RN is held twice")])
def test_a_garbled_hold_is_refused(texts, words):
    with pytest.raises(slow_slope.SlowSlopeError, match=words):
        slow_slope.levels(texts)


def test_celem2rn_1_with_rn_held_low_never_switches(root, tmp_path, corners):
    corner = corners["tt"]
    found = slow_slope.measure(corner, root / "cells" / "celem2rn_1.sp", tmp_path, held={"RN": 0})
    for name in slow_slope.THRESHOLDS:
        assert found[name] == pytest.approx(corner.vdd, abs=1e-6)


def test_the_deck_of_celem2_1_is_the_bench_as_written(root, corners):
    corner = corners["tt"]
    netlist, inverter = root / "cells" / "celem2_1.sp", root / "cells" / "inv_1.sp"
    expected = "\n".join([f"* slow_slope of celem2_1.sp at tt, {corner.vdd:g} V, {corner.temp:g} C",
                          *slow_slope.decks.models("tt"), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                          f'.include "{netlist}"', f'.include "{inverter}"', "",
                          (root / "benches" / "slow_slope.sp").read_text(), ".end", ""])
    assert slow_slope.deck(corner, netlist) == expected
    assert slow_slope.deck(corner, netlist, held={}) == expected


@pytest.mark.extracted
def test_the_extracted_netlists_make_a_deck(root, corners):
    text = slow_slope.deck(corners["tt"], root / "build" / "extracted" / "celem2_1.spice",
                           root / "build" / "extracted" / "inv_1.spice")
    assert "Xcell" not in text
    assert f'.include "{root / "build" / "extracted" / "celem2_1.spice"}"' in text
