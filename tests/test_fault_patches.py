# ============================================================================
# test_fault_patches.py  -  each planted test bug still applies to the tree
# ============================================================================
# signoff applies the patch of each [[fault]] of the configurations to a copy
# of the project; a patch whose context has moved with a design change fails
# there only at the end of the whole run. This applies each one with
# --dry-run, which changes no file.

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/wurl_ramp.toml", "signoff/ptat_core.toml"]
PATCHES = [fault["patch"] for config in CONFIGS
           for fault in tomllib.loads((ROOT / config).read_text()).get("fault", [])]


def test_every_planted_patch_is_listed():
    assert sorted(PATCHES) == sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[Path(p).stem for p in PATCHES])
def test_patch_applies(patch):
    tool = shutil.which("patch")
    assert tool, "missing tool: patch"
    first = (ROOT / patch).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first
    done = subprocess.run([tool, "-p1", "--dry-run", "-i", patch], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
