# ==============================================================================
# test_route.py   router limits, routing count, shape areas and fault order
# ==============================================================================

import re

import pytest

import shareddiff
from shareddiff import route

SEARCH = re.compile(r"search +(\d+) routing attempts, (\d+) maze steps, (\d+) candidate contacts")



# ------------------------------------------------------------------------------
# Search limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit,words", [("ATTEMPT_LIMIT", "attempts"), ("STEP_LIMIT", "maze steps"),
                                         ("CANDIDATE_LIMIT", "candidate contacts")])
@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand2.sp", "cells/celem2_1.sp"])
def test_limit_of_one_refuses_with_the_cell_and_the_limit(root, rules, monkeypatch, path, limit, words):
    """The candidate limit stops inv_1 and nand2, and the other two stop celem2_1, before any contact fails."""
    monkeypatch.setattr(route, limit, 1)
    name = path.rsplit("/", 1)[1][:-3]
    with pytest.raises(route.RouteError, match=f"^{name}: the gate contact search reached its limit of 1 {words}"):
        shareddiff.synth(root / path, rules)


@pytest.mark.parametrize("figure,limit,words", [(2, "STEP_LIMIT", "maze steps"),
                                                (3, "CANDIDATE_LIMIT", "candidate contacts")])
def test_limit_holds_at_the_count_of_the_report_and_refuses_one_under(root, rules, monkeypatch, figure, limit, words):
    """The attempt limit is split among the modes; test_synth tries it with one mode."""
    needed = int(SEARCH.search(shareddiff.synth(root / "cells" / "inv_1.sp", rules).report()).group(figure))
    monkeypatch.setattr(route, limit, needed)
    assert int(SEARCH.search(shareddiff.synth(root / "cells" / "inv_1.sp", rules).report()).group(figure)) == needed
    monkeypatch.setattr(route, limit, needed - 1)
    with pytest.raises(route.RouteError, match=f"^inv_1: the gate contact search reached its limit of {needed - 1} "
                                               f"{words}"):
        shareddiff.synth(root / "cells" / "inv_1.sp", rules)


# ------------------------------------------------------------------------------
# Routing count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand2.sp", "tests/cases/aoi21.sp", "cells/celem2_1.sp"])
def test_search_routes_each_set_of_contacts_once(root, rules, monkeypatch, path):
    """The last pad's contacts were once routed again by the next level of the search."""
    calls, real = [], route.route_nets

    def counting(placement, fixed, *others, **named):
        calls.append(tuple(fixed))
        return real(placement, fixed, *others, **named)
    monkeypatch.setattr(route, "route_nets", counting)
    cell = shareddiff.synth(root / path, rules)
    assert len(calls) == cell.routed.attempts
    assert len(set(calls)) == len(calls)
