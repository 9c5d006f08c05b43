import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_fault_patch_applies_to_a_copy(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    shutil.copytree(ROOT / "murocor", tmp_path / "murocor")
    r = subprocess.run(["patch", "-p1", "--forward", "--batch"], stdin=patch.open(),
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "deliberate test bug" in "".join(p.read_text() for p in (tmp_path / "murocor").rglob("*.py"))
