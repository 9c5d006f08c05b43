"""Results written whole: a folder replaced in one rename, and the old one kept when it can't be."""
from pathlib import Path

import pytest

from murocor.files import replace_folder, write_atomic


def test_replace_folder_holds_exactly_the_new_files(tmp_path):
    dest = tmp_path / "run"
    replace_folder(dest, {"a.csv": "1\n", "b.json": "{}\n"})
    replace_folder(dest, {"a.csv": "2\n"})
    assert {p.name: p.read_text() for p in dest.iterdir()} == {"a.csv": "2\n"}
    assert [p.name for p in tmp_path.iterdir()] == ["run"]


def test_a_rename_that_fails_keeps_the_old_folder(tmp_path, monkeypatch):
    dest = tmp_path / "run"
    replace_folder(dest, {"a.csv": "old\n"})
    real = Path.rename

    def rename(self, target):
        if ".tmp-" in self.name:
            raise OSError("rename refused")
        return real(self, target)
    monkeypatch.setattr(Path, "rename", rename)
    with pytest.raises(OSError, match="rename refused"):
        replace_folder(dest, {"a.csv": "new\n"})
    assert (dest / "a.csv").read_text() == "old\n"


def test_write_atomic_leaves_no_partial_file(tmp_path):
    p = tmp_path / "x" / "lib.lib"
    write_atomic(p, "library (x) {}\n")
    assert p.read_text() == "library (x) {}\n" and [q.name for q in p.parent.iterdir()] == ["lib.lib"]
