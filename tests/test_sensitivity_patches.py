import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tools").glob("*.patch"))


# a circuit change that leaves a sensitivity patch stale shows here, not an hour into its run
@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_patch_applies_to_the_circuits(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_there_is_a_patch():
    assert PATCHES
