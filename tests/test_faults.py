import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def apply(patch, folder):
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_to_the_project(patch, tmp_path):
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = apply(patch, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_stale_fault_fails(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "sizes.toml").write_text("[compensation]\nfingers = 4\n")
    assert apply(ROOT / "tests" / "faults" / "compensation_quarter.patch", tmp_path).returncode != 0
