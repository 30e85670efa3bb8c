# ==============================================================================
# test_determinism.py   outputs equal across processes and hash seeds
# ==============================================================================

import os
import subprocess
import sys

import pytest

SEEDS = ("0", "1")


def run(command, root, seed, **options):
    environment = os.environ | {"PYTHONHASHSEED": seed}
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, check=True, **options)


# Two processes with different hash seeds order sets and dictionaries of
# strings differently, which one process run twice never shows.

@pytest.mark.parametrize("path", ["cells/inv_1.sp", "tests/cases/nand3b.sp"])
def test_gds_is_byte_identical_under_two_hash_seeds(root, tmp_path, path):
    written = []
    for seed in SEEDS:
        folder = tmp_path / seed
        run([sys.executable, "-m", "shareddiff", "synth", path, "-o", str(folder)], root, seed)
        name = os.path.basename(path).removesuffix(".sp")
        written.append(((folder / f"{name}.gds").read_bytes(), (folder / f"{name}.synth").read_bytes()))
    assert written[0] == written[1]


def test_liberty_is_the_same_text_under_two_hash_seeds(root):
    script = ("import sys; sys.path.insert(0, 'tests'); import test_char; "
              "sys.stdout.write(test_char.sample_library()[1])")
    texts = [run([sys.executable, "-c", script], root, seed, text=True).stdout for seed in SEEDS]
    assert texts[0] and texts[0] == texts[1]
