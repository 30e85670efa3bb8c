# ==============================================================================
# test_case_score.py   score of the case suite from a sign-off report
# ==============================================================================

import json

import pytest

from tools import case_score

CASES = [f"case{index:02}" for index in range(30)]


@pytest.fixture
def suite(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    for case in CASES:
        (folder / f"{case}.sp").write_text("")
    (folder / "garbled").mkdir()
    (folder / "garbled" / "bad.sp").write_text("")
    return tmp_path


def item(name, status="pass", text="no violation"):
    return {"name": name, "status": status, "text": text}


def report(clean, extra=()):
    """A report in which the first `clean` cases pass and the others fail lvs."""
    drc = [item(case) for case in CASES] + [item("tap_1")]
    lvs = [item(case, "pass" if index < clean else "fail", "2 devices differ")
           for index, case in enumerate(CASES)]
    lvs += [item(f"{case}/port_order") for case in CASES] + [item("tap_1", "fail", "no ports")]
    for check, entry in extra:
        (drc if check == "drc" else lvs).append(entry)
    return {"verdict": "PARTIAL", "checks": {"drc": {"status": "fail", "items": drc},
                                             "lvs": {"status": "fail", "items": lvs}}}


def score(suite, content, least=27):
    path = suite / "report.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return case_score.main([str(path), "--cases", str(suite / "cases"), "--least", str(least)])


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def test_twenty_seven_clean_cases_pass(suite, capsys):
    assert score(suite, report(27)) == 0
    assert "cases: 27 of 30 clean, at least 27 needed" in capsys.readouterr().out


def test_twenty_six_clean_cases_fail_and_print_the_misses(suite, capsys):
    assert score(suite, report(26)) == 1
    out = capsys.readouterr().out
    assert "cases: 26 of 30 clean, at least 27 needed" in out
    assert "miss case26" in out and "2 devices differ" in out
    assert "miss case25" not in out and "tap_1" not in out


# ------------------------------------------------------------------------------
# Misses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drc,lvs", [("pass", "fail"), ("fail", "pass")])
def test_one_failed_check_of_two_is_a_miss(suite, capsys, drc, lvs):
    content = report(30)
    checks = content["checks"]
    checks["drc"]["items"][0]["status"] = drc
    checks["lvs"]["items"][0]["status"] = lvs
    assert score(suite, content, least=30) == 1
    assert "miss case00" in capsys.readouterr().out


def test_case_without_items_is_a_miss(suite, capsys):
    content = report(30)
    for check in content["checks"].values():
        check["items"] = [entry for entry in check["items"] if not entry["name"].startswith("case05")]
    assert score(suite, content, least=30) == 1
    out = capsys.readouterr().out
    assert "miss case05" in out and "no item" in out


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_case_with_only_sub_items_is_a_miss(suite, capsys, check):
    """A report whose lvs items for a case hold only CASE/port_order: pass."""
    content = report(30)
    items = content["checks"][check]["items"]
    content["checks"][check]["items"] = [entry for entry in items if entry["name"] != "case03"]
    if check == "drc":
        content["checks"]["drc"]["items"].append(item("case03/npc.2"))
    assert score(suite, content, least=30) == 1
    out = capsys.readouterr().out
    assert "miss case03" in out and f"{check}  no item named case03" in out


def test_failed_item_of_a_longer_name_belongs_to_that_name(suite):
    content = report(30, [("drc", item("case01_wide", "fail", "poly.4"))])
    assert score(suite, content, least=30) == 0


def test_failed_item_under_the_case_is_a_miss(suite, capsys):
    content = report(30, [("drc", item("case07/poly.4", "error", "Magic: 1 of poly.4"))])
    assert score(suite, content, least=30) == 1
    assert "case07/poly.4" in capsys.readouterr().out


def test_without_a_gate_the_score_is_printed_and_misses_do_not_fail(suite, capsys):
    path = suite / "report.json"
    path.write_text(json.dumps(report(26)))
    assert case_score.main([str(path), "--cases", str(suite / "cases")]) == 0
    out = capsys.readouterr().out
    assert "cases: 26 of 30 clean\n" in out and "miss case26" in out


def test_without_a_gate_a_garbled_report_still_fails(suite, capsys):
    path = suite / "report.json"
    path.write_text("{\"checks\": {\"drc\"")
    assert case_score.main([str(path), "--cases", str(suite / "cases")]) == 2


# ------------------------------------------------------------------------------
# Unusable reports
# ------------------------------------------------------------------------------

def test_missing_report_fails(suite, capsys):
    code = case_score.main([str(suite / "absent.json"), "--cases", str(suite / "cases")])
    assert code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


@pytest.mark.parametrize("content", ["{\"checks\": {\"drc\"", "\0\0\0", json.dumps({"verdict": "PASS"}),
                                     json.dumps({"checks": {"drc": {"items": []}}}), json.dumps([1, 2])])
def test_garbled_report_fails(suite, capsys, content):
    assert score(suite, content) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_folder_without_cases_fails(suite):
    (suite / "empty").mkdir()
    assert case_score.main([str(suite / "report.json"), "--cases", str(suite / "empty")]) == 2
