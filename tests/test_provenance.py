# ==============================================================================
# test_provenance.py   command line and commit of generated documents
# ==============================================================================

import subprocess

import pytest

from tools import provenance


def test_command_line_names_the_module_and_its_arguments(monkeypatch):
    monkeypatch.setattr(provenance.os, "sched_getaffinity", lambda pid: {2, 3})
    monkeypatch.setattr(provenance.os, "cpu_count", lambda: 8)
    line = provenance.command_line("tools.size_celem2", ["--workers", "2"])
    assert line.startswith("taskset -c 2,3 ") and line.endswith("-m tools.size_celem2 --workers 2")


def test_command_line_on_every_core_has_no_taskset(monkeypatch):
    monkeypatch.setattr(provenance.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setattr(provenance.os, "cpu_count", lambda: 8)
    assert not provenance.command_line("tools.celem2_study", []).startswith("taskset")


def test_commit_names_uncommitted_inputs(monkeypatch):
    answers = {"rev-parse": " 1234abc\n", "status": " M cells/celem2_1.sp\n"}
    monkeypatch.setattr(provenance.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, 0, answers[command[1]], ""))
    assert provenance.commit(["cells"]) == "1234abc with uncommitted changes to cells/celem2_1.sp"


def test_commit_without_git_fails(monkeypatch):
    def broken(command, **options):
        raise subprocess.CalledProcessError(128, command)
    monkeypatch.setattr(provenance.subprocess, "run", broken)
    with pytest.raises(provenance.ProvenanceError, match="git cannot name the commit"):
        provenance.commit(["cells"])
