# ==============================================================================
# provenance.py   command line and commit of a generated document
# ==============================================================================

import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ProvenanceError(Exception):
    pass


def command_line(module, argv=None):
    """The command line of this run, with the cores that it was pinned to."""
    cores = sorted(os.sched_getaffinity(0))
    prefix = f"taskset -c {','.join(map(str, cores))} " if len(cores) < os.cpu_count() else ""
    python = Path(sys.executable)
    if python.is_relative_to(ROOT):
        python = python.relative_to(ROOT)
    words = sys.argv[1:] if argv is None else argv
    return prefix + shlex.join([str(python), "-m", module, *words])


def commit(folders):
    """The commit of HEAD, and the files under the given folders that differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *folders], cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ProvenanceError(f"git cannot name the commit ({error})") from None
    changed = [line[3:] for line in dirty.stdout.splitlines()]
    return head.stdout.strip() + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
