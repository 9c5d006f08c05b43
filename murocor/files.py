from __future__ import annotations

import os
import shutil
import subprocess
import threading
from pathlib import Path

SOURCE_ROOT = Path(__file__).resolve().parents[1]


def write_atomic(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp-{os.getpid()}-{threading.get_ident()}")
    tmp.write_text(text)
    tmp.replace(path)


def replace_folder(dest: Path, files: dict) -> None:
    """Make `dest` hold exactly `files` ({name: text}), written in a hidden sibling folder and
    renamed into place, so a run that fails before this leaves the last good folder as it was."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    for stale in dest.parent.glob(f".{dest.name}.*"):
        shutil.rmtree(stale, ignore_errors=True)
    tmp = dest.parent / f".{dest.name}.tmp-{os.getpid()}"
    tmp.mkdir()
    for name, text in files.items():
        (tmp / name).write_text(text)
    old = dest.parent / f".{dest.name}.old-{os.getpid()}"
    if dest.exists():
        dest.rename(old)
    try:
        tmp.rename(dest)
    except OSError:
        if old.exists():
            old.rename(dest)
        raise
    if old.exists():
        shutil.rmtree(old)


def source_commit(root: Path = SOURCE_ROOT) -> str:
    """The commit the sources were run at, for naming a run in the reports: the short hash, with
    '+changes' when tracked files differ from it, or 'no git checkout'."""
    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                              timeout=60)
    try:
        head = git("rev-parse", "--short", "HEAD")
        if head.returncode != 0:
            return "no git checkout"
        changes = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.TimeoutExpired):
        return "no git checkout"
    return head.stdout.strip() + ("+changes" if changes.stdout.strip() else "")
