from pathlib import Path

import pytest

from murocor import files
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


def test_source_commit_names_the_commit_and_its_changes(tmp_path):
    import subprocess
    assert files.source_commit(tmp_path) == "no git checkout"

    def git(*args):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t",
                               "-c", "user.email=t@t", *args], check=True, capture_output=True,
                              text=True).stdout.strip()
    git("init", "-q")
    (tmp_path / "a.txt").write_text("1\n")
    git("add", "a.txt")
    git("commit", "-q", "-m", "a")
    head = git("rev-parse", "--short", "HEAD")
    assert files.source_commit(tmp_path) == head
    (tmp_path / "b.txt").write_text("untracked files are not changes\n")
    assert files.source_commit(tmp_path) == head
    (tmp_path / "a.txt").write_text("2\n")
    assert files.source_commit(tmp_path) == head + "+changes"
