# ==============================================================================
# extract_cells.py   per-cell extraction, skipping cells with pending layouts
# ==============================================================================
#
# One cell whose LVS fails would stop a single `signoff extract` over all
# cells, so each cell runs alone, and a cell whose layout rows are pending is
# skipped with a printed line (design review finding R12).

import argparse
import subprocess
import sys
import tomllib

from shareddiff.pending import PendingError, cells_of, layout_pending, read_pending


def main(argv=None, run=subprocess.run):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        name, cells = cells_of(arguments.config)
        rows = read_pending(arguments.pending)
    except (OSError, PendingError, tomllib.TOMLDecodeError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 2
    failed = []
    for cell in cells:
        held = layout_pending(cell, name, rows)
        if held:
            print(f"extract: skipping {cell}, its layout is pending ({held[0]}: {held[1]})")
            continue
        result = run(["signoff", "extract", arguments.config, cell])
        if result.returncode:
            failed.append(cell)
    if failed:
        print(f"extract: signoff extract failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
