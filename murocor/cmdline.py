from __future__ import annotations

import argparse
import math
import os
import signal
import sys
from pathlib import Path


class BuildError(RuntimeError):
    """The build folder can't be used."""


class HelpFormatter(argparse.ArgumentDefaultsHelpFormatter):
    """Defaults in every option's help, except where there is none or the help gives it."""

    def _get_help_string(self, action):
        text = action.help or ""
        if action.default in (None, False) or "default" in text:
            return text
        return super()._get_help_string(action)


def _whole(text: str, least: int, what: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if n < least:
        raise argparse.ArgumentTypeError(f"{n} {what}: give {least} or more")
    return n


def positive_int(text: str) -> int:
    return _whole(text, 1, "is not a count")


def non_negative_int(text: str) -> int:
    return _whole(text, 0, "is below zero")


def non_negative_number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text}: give a finite value, 0 or more")
    return value


def report_main(name: str, out: str, write, errors: tuple, argv=None,
                est: str | None = None) -> int:
    """The command line of a report writer: --build and --out, then write(build, out). A writer
    of estimates gives est, the default of --est, and is called as write(build, out, est)."""
    ap = parser(f"python -m murocor.{name}", description=f"Write {out}")
    ap.add_argument("--build", default="build", help="the build folder the runs wrote to")
    if est is not None:
        ap.add_argument("--est", default=est, help="the folder of estimate files")
    ap.add_argument("--out", default=out, help="the report")
    args = ap.parse_args(argv)

    def go() -> int:
        if est is not None:
            write(Path(args.build), Path(args.out), Path(args.est))
        else:
            write(Path(args.build), Path(args.out))
        print(f"wrote {args.out}")
        return 0
    return guarded(f"murocor {name}", go, errors)


def default_jobs() -> int:
    return os.cpu_count() or 1


def build_folder(path) -> Path:
    """The build folder, made if missing; it must be a folder murocor can write to."""
    build = Path(path)
    if build.exists() and not build.is_dir():
        raise BuildError(f"--build {build}: this is a file, not a folder")
    try:
        build.mkdir(parents=True, exist_ok=True)
        probe = build / f".murocor-write-test.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as exc:
        raise BuildError(f"--build {build}: can't write there ({exc.strerror or exc})")
    return build


def add_run_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--corner", default="tt", help="process corner of the kit's models")
    p.add_argument("--kit", default="ihp-sg13g2", help="process kit under $PDK_ROOT")
    p.add_argument("--jobs", type=positive_int, default=default_jobs(),
                   help="ngspice runs at once, one thread each (default: %(default)s, the "
                   "core count)")
    p.add_argument("--build", default="build", help="folder for run folders, cache and results")


def parser(prog: str, **kw) -> argparse.ArgumentParser:
    return argparse.ArgumentParser(prog=prog, formatter_class=HelpFormatter, **kw)


def _terminate(signum, frame):
    raise KeyboardInterrupt


def guarded(name: str, run, errors: tuple) -> int:
    """Run one command; the project's own errors and an interrupt end in one line on stderr.

    SIGTERM is taken as an interrupt, so a stopped job also stops its ngspice runs."""
    import threading
    from .spice import Interrupted
    main = threading.current_thread() is threading.main_thread()
    before = signal.signal(signal.SIGTERM, _terminate) if main else None
    try:
        return run()
    except (KeyboardInterrupt, Interrupted) as exc:
        more = f": {exc}" if isinstance(exc, Interrupted) else ""
        print(f"{name}: interrupted{more}; decks that finished are cached, so a rerun simulates "
              "only the rest", file=sys.stderr)
        return 130
    except (BuildError, *errors) as exc:
        print(f"{name}: error: {exc}", file=sys.stderr)
        return 1
    finally:
        if main:
            signal.signal(signal.SIGTERM, before)

