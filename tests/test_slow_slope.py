# ==============================================================================
# test_slow_slope.py   slow-slope bench and its schematic runner
# ==============================================================================
#
# The ngspice tests run one 208 us transient each, about 4 s.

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
