import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_current_code(patch, tmp_path):
    # Copy of the patched files
    for line in patch.read_text().splitlines():
        if line.startswith("+++ b/"):
            name = line[len("+++ b/"):].split()[0]
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_stale_patch_fails_to_apply(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/stiltra/retarget/emit.py\n+++ b/stiltra/retarget/emit.py\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    (tmp_path / "stiltra" / "retarget").mkdir(parents=True)
    shutil.copy(ROOT / "stiltra" / "retarget" / "emit.py", tmp_path / "stiltra" / "retarget" / "emit.py")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(stale)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
