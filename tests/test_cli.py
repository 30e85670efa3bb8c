# ==============================================================================
# test_cli.py   command line, defaults and refusals as a user meets them
# ==============================================================================

import re
import shutil
import tomllib
from pathlib import Path

import pytest

import shareddiff
from shareddiff import abstract, cli, netlist, order, route

GARBLED_RULES = {
    "rules_syntax.py":  "rules_syntax.py:6: invalid syntax",
    "rules_raises.py":  "rules_raises.py:6: NameError: name 'GRID' is not defined",
    "rules_partial.py": "rules_partial.py: the rule table lacks CELL_HEIGHT, DEVICES",
}


@pytest.fixture
def project(root, tmp_path, monkeypatch):
    """A copy of the files a user needs, with the working folder at its root."""
    for part in ("cells/inv_1.sp", "rules/hs333.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / part, tmp_path / part)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("shareddiff: ")
    return lines[0]


# ------------------------------------------------------------------------------
# Defaults
# ------------------------------------------------------------------------------

def test_synth_defaults_from_the_project_root(project, capsys):
    assert cli.main(["synth", "cells/inv_1.sp", "--show-order"]) == 0
    out = capsys.readouterr().out
    assert "P           A\nN           A\n" in out
    assert sorted(path.name for path in (project / "build" / "gds").iterdir()) == ["inv_1.gds", "inv_1.synth"]


def test_abstract_without_netlist_equals_the_committed_view(root, project, capsys):
    assert cli.main(["synth", "cells/inv_1.sp"]) == 0
    assert cli.main(["abstract", "build/gds/inv_1.gds"]) == 0
    assert capsys.readouterr().out == (root / "lef" / "inv_1.lef").read_text()


def test_order_prints_as_the_rows_of_the_report(root, rules):
    cell = shareddiff.synth(root / "cells" / "inv_1.sp", rules)
    assert str(cell.order) in cell.report()
    assert str(cell.order) == "P           A\nN           A"


def test_one_base_class_and_a_version(root):
    for error in (netlist.NetlistError, order.OrderError, route.RouteError, abstract.AbstractError,
                  shareddiff.RulesError, shareddiff.OutputError):
        assert issubclass(error, shareddiff.SynthesisError)
    project = tomllib.loads((root / "pyproject.toml").read_text())["project"]
    assert shareddiff.__version__ == project["version"]


def test_rule_names_cover_every_name_the_package_reads(root):
    used = set()
    for path in (root / "shareddiff").rglob("*.py"):
        used |= set(re.findall(r"\brules\.([A-Za-z_][A-Za-z0-9_]*)", path.read_text()))
    assert used <= set(shareddiff.RULE_NAMES)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GARBLED_RULES))
def test_garbled_or_partial_rules_are_refused_in_one_line(root, project, capsys, name):
    rules = root / "tests" / "cases" / "garbled" / name
    assert cli.main(["synth", "cells/inv_1.sp", "--rules", str(rules)]) == 1
    assert GARBLED_RULES[name] in one_line(capsys.readouterr().err)
    assert not (project / "build").exists()


def test_missing_rules_file_is_refused(project, capsys):
    assert cli.main(["synth", "cells/inv_1.sp", "--rules", "rules/nokit.py"]) == 1
    assert "rules/nokit.py: no rule table can be read there" in one_line(capsys.readouterr().err)


def test_unset_pdk_root_is_refused_with_the_netlist_line(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["synth", "cells/inv_1.sp"]) == 1
    assert "cells/inv_1.sp:7: XP1: PDK_ROOT is not set" in one_line(capsys.readouterr().err)
    assert not (project / "build").exists()


def test_output_on_an_existing_file_is_refused(project, capsys):
    (project / "taken").write_text("a file\n")
    assert cli.main(["synth", "cells/inv_1.sp", "-o", "taken"]) == 1
    assert "taken: -o names a file; it takes a folder" in one_line(capsys.readouterr().err)
    assert (project / "taken").read_text() == "a file\n"


def test_output_under_a_file_is_refused_and_nothing_is_written(project, capsys):
    (project / "taken").write_text("a file\n")
    assert cli.main(["synth", "cells/inv_1.sp", "-o", "taken/gds"]) == 1
    assert "taken/gds: cannot be made (Not a directory)" in one_line(capsys.readouterr().err)


def test_a_failed_write_leaves_no_part_behind(project, capsys, monkeypatch):
    folder = project / "out"
    folder.mkdir()
    (folder / "inv_1.synth").mkdir()
    assert cli.main(["synth", "cells/inv_1.sp", "-o", "out"]) == 1
    assert "cannot be written" in one_line(capsys.readouterr().err)
    assert sorted(path.name for path in folder.iterdir()) == ["inv_1.synth"]


def test_a_folder_that_takes_no_file_is_named_with_the_file_not_a_temporary_one(project, capsys):
    """/proc takes no new file even from root, who writes into a folder of mode 0o555 regardless.

    The case covers an existing -o folder whose temporary file cannot be made.
    """
    assert cli.main(["synth", "cells/inv_1.sp", "-o", "/proc"]) == 1
    assert one_line(capsys.readouterr().err) == \
        "shareddiff: /proc/inv_1.gds: cannot be written (No such file or directory)"
    assert not list(Path("/proc").glob("*inv_1*"))


@pytest.mark.parametrize("path", ["taken/inv_1.gds", "taken/gds/inv_1.gds"])
def test_write_gds_under_a_file_is_refused_as_not_a_directory(project, rules, path):
    (project / "taken").write_text("a file\n")
    cell = shareddiff.synth("cells/inv_1.sp", rules)
    with pytest.raises(shareddiff.OutputError) as error:
        cell.write_gds(path)
    assert str(error.value) == f"{path}: cannot be written (Not a directory)"
    assert sorted(path.name for path in project.iterdir()) == ["cells", "rules", "taken"]
    assert (project / "taken").read_text() == "a file\n"


@pytest.mark.parametrize("folder,refusal", [
    ("taken/gds", "shareddiff: taken/gds: cannot be made (Not a directory)"),
    ("/proc",     "shareddiff: /proc/inv_1.gds: cannot be written (No such file or directory)"),
])
def test_python_and_the_command_line_give_the_same_reason(project, rules, capsys, folder, refusal):
    (project / "taken").write_text("a file\n")
    cell = shareddiff.synth("cells/inv_1.sp", rules)
    with pytest.raises(shareddiff.OutputError) as error:
        cell.write_gds(f"{folder}/inv_1.gds")
    assert cli.main(["synth", "cells/inv_1.sp", "-o", folder]) == 1
    assert one_line(capsys.readouterr().err) == refusal
    reason = refusal[refusal.rindex(" ("):]
    assert str(error.value) == f"{folder}/inv_1.gds: cannot be written{reason}"
    assert sorted(path.name for path in project.iterdir()) == ["cells", "rules", "taken"]


@pytest.mark.parametrize("content", [None, b"not a gds stream"])
def test_unreadable_gds_gives_only_the_tools_line(project, capfd, content):
    path = project / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    assert cli.main(["abstract", str(path)]) == 1
    captured = capfd.readouterr()
    assert "[GDSTK]" not in captured.err
    assert "cell.gds: cannot be read" in one_line(captured.err)
    assert captured.out == ""


def test_an_internal_error_is_one_line(project, capsys, monkeypatch):
    def broken(*arguments):
        raise IndexError("list index out of range")
    monkeypatch.setattr(cli, "synth", broken)
    assert cli.main(["synth", "cells/inv_1.sp"]) == 1
    assert one_line(capsys.readouterr().err) == \
        "shareddiff: cells/inv_1.sp: internal error, IndexError: list index out of range"


# ------------------------------------------------------------------------------
# Cells that once crashed the router
# ------------------------------------------------------------------------------

def test_nand3_with_an_inverted_input_is_drawn(root, tmp_path):
    path = root / "tests" / "cases" / "nand3b.sp"
    assert cli.main(["synth", str(path), "-o", str(tmp_path), "--rules", str(root / "rules" / "hs333.py")]) == 0
    assert (tmp_path / "nand3b.gds").is_file()


def test_nand4_is_refused_with_a_message(root, tmp_path, capsys, monkeypatch):
    """nand4 takes 58 routing attempts, so a limit of 10 refuses it quickly."""
    monkeypatch.setattr(route, "ATTEMPT_LIMIT", 10)
    path = root / "tests" / "cases" / "nand4.sp"
    assert cli.main(["synth", str(path), "-o", str(tmp_path), "--rules", str(root / "rules" / "hs333.py")]) == 1
    assert "nand4: the gate contact search reached its limit of 10 attempts" in one_line(capsys.readouterr().err)
    assert not list(tmp_path.iterdir())
