# ============================================================================
# test_fault_patches.py  -  each planted test bug still applies to the tree
# ============================================================================
# signoff applies the patches of tests/faults to a copy of the project; a
# patch whose context has moved with a design change fails there only after
# the whole run. This reads each patch and applies it with --dry-run, which
# changes no file.

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_found():
    assert len(PATCHES) == 4


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies(patch):
    tool = shutil.which("patch")
    assert tool, "missing tool: patch"
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first
    done = subprocess.run([tool, "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
