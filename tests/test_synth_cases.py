# ==============================================================================
# test_synth_cases.py   synthesis of the case suite with a fake runner
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from tools import synth_cases

SECONDS = {"nand2": 1.0, "nor2": 3.0, "aoi21": 8.0, "xor2": 2.5}
REFUSAL = "shareddiff: aoi21: the net p1 cannot be completed in li1"


def fake(command, **options):
    """Refuses aoi21 and draws the others, in the time of SECONDS."""
    action, netlist = command[3], command[4]
    name = Path(netlist).stem
    if action == "abstract":
        options["stdout"].write(f"MACRO {name}\n")
        return subprocess.CompletedProcess(command, 0, None, ""), 0.0
    if name == "aoi21":
        return subprocess.CompletedProcess(command, 1, "", f"{REFUSAL}\n"), SECONDS[name]
    return subprocess.CompletedProcess(command, 0, "", ""), SECONDS[name]


@pytest.fixture
def netlists(tmp_path):
    paths = []
    for name in SECONDS:
        path = tmp_path / f"{name}.sp"
        path.write_text("")
        paths.append(str(path))
    return paths


def test_refused_case_is_printed_and_the_others_go_on(tmp_path, netlists, capsys):
    output = tmp_path / "out"
    assert synth_cases.main([str(output), *netlists], run=fake) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(rf"aoi21 +8\.00 s +{REFUSAL}", lines[2])
    assert [line.split()[-1] for line in lines[:4] if "aoi21" not in line] == ["drawn"] * 3
    assert sorted(path.name for path in output.iterdir()) == ["nand2.lef", "nor2.lef", "xor2.lef"]


def test_median_and_maximum_lines(tmp_path, netlists, capsys):
    synth_cases.main([str(tmp_path / "out"), *netlists], run=fake)
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"median +2\.75 s", lines[-2])
    assert re.fullmatch(r"maximum +8\.00 s +aoi21", lines[-1])


def test_refused_case_leaves_no_old_layout(tmp_path, netlists):
    output = tmp_path / "out"
    output.mkdir()
    (output / "aoi21.gds").write_text("old")
    (output / "aoi21.lef").write_text("old")
    synth_cases.main([str(output), *netlists], run=fake)
    assert not (output / "aoi21.gds").exists() and not (output / "aoi21.lef").exists()


def test_missing_netlist_fails(tmp_path, netlists, capsys):
    assert synth_cases.main([str(tmp_path / "out"), *netlists, str(tmp_path / "absent.sp")], run=fake) == 2
    assert capsys.readouterr().err.count("\n") == 1


def test_output_that_cannot_be_a_folder_fails(tmp_path, netlists, capsys):
    (tmp_path / "out").write_text("a file")
    assert synth_cases.main([str(tmp_path / "out"), *netlists], run=fake) == 2
    assert capsys.readouterr().err.count("\n") == 1


def test_timed_runner_counts_the_child_process():
    result, seconds = synth_cases.timed([sys.executable, "-c", "sum(range(3000000))"], capture_output=True)
    assert result.returncode == 0 and seconds > 0
