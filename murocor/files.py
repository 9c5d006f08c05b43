"""Writing results so that a reader never sees half of a run."""
from __future__ import annotations

import os
import shutil
import threading
from pathlib import Path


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
