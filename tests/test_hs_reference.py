# ==============================================================================
# test_hs_reference.py   reading steps of the hs reference script
# ==============================================================================

import importlib.util

import pytest


@pytest.fixture
def reference(root):
    spec = importlib.util.spec_from_file_location("hs_reference", root / "benches" / "hs_reference.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_area_from_the_lef_size(reference, tmp_path, monkeypatch):
    lef = tmp_path / "cells.lef"
    lef.write_text(f"MACRO {reference.CELL}\n  CLASS CORE ;\n  SIZE  1.440000 BY  3.330000 ;\nEND {reference.CELL}\n")
    monkeypatch.setattr(reference, "LEF", lef)
    assert reference.area()[2] == pytest.approx(4.7952)


def test_lef_without_the_cell_fails(reference, tmp_path, monkeypatch):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO other_cell\n  SIZE 1 BY 1 ;\nEND other_cell\n")
    monkeypatch.setattr(reference, "LEF", lef)
    with pytest.raises(reference.ReferenceFailed, match="has no SIZE"):
        reference.area()
