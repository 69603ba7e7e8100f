"""Planted faults"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCHES = sorted({entry["patch"] for name in ("foldscan", "kitcells")
                  for entry in tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text()).get("fault", [])
                  if "patch" in entry})


def test_every_patch_is_named_by_a_fault():
    assert PATCHES == sorted(f"tests/faults/{path.name}" for path in (ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES)
def test_the_patch_says_it_is_a_test_bug_and_applies(tmp_path, patch):
    text = (ROOT / patch).read_text()
    assert text.lower().startswith("deliberate test bug")

    # apply it to a copy of the files it touches
    targets = [line[6:].strip() for line in text.splitlines() if line.startswith("+++ b/")]
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    print(f"applying {patch} to {', '.join(targets)}")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert all((tmp_path / target).read_text() != (ROOT / target).read_text() for target in targets)
