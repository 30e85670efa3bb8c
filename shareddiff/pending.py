# ==============================================================================
# pending.py   reader of signoff/pending and its layout rows
# ==============================================================================

import fnmatch
import tomllib
from pathlib import Path

from .errors import SynthesisError

LAYOUT_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original")


class PendingError(SynthesisError):
    pass


def read_pending(path):
    """[(key, reason)] from the pending list; a row with no reason is an error."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: the row '{text}' has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def layout_pending(cell, name, rows):
    """The first pending row that holds a layout check of this cell, or None."""
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(name, parts[0]) or parts[1] not in LAYOUT_CHECKS:
            continue
        item = parts[2] if len(parts) > 2 else "*"
        if fnmatch.fnmatchcase(cell, item.split("/")[0]):
            return key, reason
    return None


def cells_of(config):
    settings = tomllib.loads(Path(config).read_text())
    cells = settings.get("library", {}).get("cells")
    if not cells:
        raise PendingError(f"{config} lists no [library] cells")
    return settings.get("name", Path(config).stem), cells
