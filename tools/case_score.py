# ==============================================================================
# case_score.py   score of the synthesiser case suite
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

CHECKS = ("drc", "lvs")


class ReportError(Exception):
    pass


def read_report(path):
    """The items of each check in CHECKS, from a signoff report.json."""
    try:
        report = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError):
        raise ReportError(f"{path}: is not JSON") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ReportError(f"{path}: holds no checks")
    items = {}
    for check in CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise ReportError(f"{path}: holds no {check} check with items")
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise ReportError(f"{path}: an item of the {check} check has no name")
        items[check] = entry["items"]
    return items


def items_of(case, items):
    # Match the whole name or its part before a slash, so that nand2 does not
    # take the items of nand2_stepped.
    return [item for item in items if item["name"] == case or item["name"].startswith(case + "/")]


def faults_of(case, report):
    """The failed items of a case, and a line for each check that gave it no item of its own name."""
    faults = []
    for check in CHECKS:
        own = items_of(case, report[check])
        # A check that could not run, or ran only part of its comparison,
        # leaves the case no item of its own name, and that is a miss, never
        # a pass, whatever its sub-items say.
        if not any(item["name"] == case for item in own):
            faults.append((check, None, None, None))
        faults += [(check, item["name"], str(item.get("status")), str(item.get("text", "")))
                   for item in own if item.get("status") != "pass"]
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("--cases", default="tests/cases")
    parser.add_argument("--least", type=int, default=None, help="fail below this many clean cases")
    arguments = parser.parse_args(argv)

    # Cases and report
    cases = sorted(path.stem for path in Path(arguments.cases).glob("*.sp"))
    if not cases:
        print(f"case_score: {arguments.cases}: holds no case netlist", file=sys.stderr)
        return 2
    try:
        report = read_report(arguments.report)
    except ReportError as error:
        print(f"case_score: {error}", file=sys.stderr)
        return 2

    # Misses and score
    clean = 0
    for case in cases:
        faults = faults_of(case, report)
        if not faults:
            clean += 1
            continue
        print(f"miss {case}")
        width = max(len(name or "") for _, name, _, _ in faults) + 2
        for check, name, status, text in faults:
            if name is None:
                print(f"    {check:<5}no item named {case}")
            else:
                print(f"    {check:<5}{name:<{width}}{status:<9}{text}")
    if arguments.least is None:
        print(f"cases: {clean} of {len(cases)} clean")
        return 0
    print(f"cases: {clean} of {len(cases)} clean, at least {arguments.least} needed")
    return 0 if clean >= arguments.least else 1


if __name__ == "__main__":
    sys.exit(main())
