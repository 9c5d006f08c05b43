from __future__ import annotations

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

# `make check` runs the wrapper on the system Python so that the venv's creation is counted.
# Top-level imports must therefore need nothing outside the standard library.
from .cmdline import parser
from .files import write_atomic

REFERENCE_TYPE = "ro1"
REFERENCE_STAGES = 21
REFERENCE_VDD = 1.2


class BenchError(RuntimeError):
    """The reference timing can't be read."""


def core_seconds() -> float:
    """User plus system CPU seconds of this process and every child it has waited for.
    getrusage counts only waited-for descendants, so a process left running by its parent, or
    reparented to init after its parent ended, is not counted."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        use = resource.getrusage(who)
        total += use.ru_utime + use.ru_stime
    return total


def exit_status(returncode: int) -> int:
    """A shell's exit status for a child's return code (128 + N for signal N)."""
    return 128 - returncode if returncode < 0 else returncode


def read_reference(path: Path) -> dict:
    """The reference step's JSON: the deck's name and its seconds, a finite positive number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"reference timing {path} is missing")
    try:
        timing = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise BenchError(f"reference timing {path} is not valid JSON ({exc})") from None
    if not isinstance(timing, dict):
        raise BenchError(f"reference timing {path} holds no record")
    if not isinstance(timing.get("deck"), str) or not timing["deck"]:
        raise BenchError(f"reference timing {path} names no deck")
    seconds = timing.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise BenchError(f"reference timing {path} gives no seconds ({seconds!r})")
    if not (math.isfinite(seconds) and seconds > 0):
        raise BenchError(f"reference timing {path} gives {seconds!r} seconds")
    return timing


def wrap(name: str, command: list, python: str, build: Path) -> int:
    bench = Path(build) / "bench"
    reference_json = bench / "reference.json"
    started = time.monotonic()
    try:
        process = subprocess.Popen(command)
    except OSError as exc:
        print(f"corebench: error: can't start {command[0]}: {exc.strerror or exc}", file=sys.stderr)
        return 127
    try:
        status = exit_status(process.wait())
    except KeyboardInterrupt:
        # wait for make, which stops on the same Ctrl-C, so that its CPU time is counted
        process.wait()
        return 130
    wall = time.monotonic() - started
    cpu = core_seconds()

    # reference deck, alone and last
    # an earlier run's timing is removed so that it cannot stand in for a failed step
    bench.mkdir(parents=True, exist_ok=True)
    if reference_json.exists():
        reference_json.unlink()
    step = [python, "-m", "murocor.corebench", "reference", "--build", str(build),
            "--out", str(reference_json)]
    try:
        how = f"the reference step exited {exit_status(subprocess.run(step).returncode)}"
    except KeyboardInterrupt:
        return 130
    except OSError as exc:
        how = f"{python} could not be started: {exc.strerror or exc}"
    try:
        reference, problem = read_reference(reference_json), None
    except BenchError as exc:
        reference, problem = None, f"{exc} ({how})"

    line = f"{name}: {cpu / 60:.1f} core-minutes (user+sys of every process it started)"
    if reference is not None:
        line += f"; reference deck {reference['deck']}: {reference['seconds']:.2f} s alone"
    print(line, flush=True)
    record = {"command": name, "argv": command, "status": status, "wall_seconds": round(wall, 1),
              "core_seconds": round(cpu, 3), "core_minutes": round(cpu / 60, 2),
              "reference": reference, "reference_error": problem}
    write_atomic(bench / "check.json", json.dumps(record, indent=1) + "\n")
    if problem is not None:
        print(f"corebench: error: {problem}", file=sys.stderr)
        return status or 1
    return status


def reference(build: Path, out: Path, stream=None) -> dict:
    """Time the nominal ro1 ring at 1.20 V, 21 stages, on one job outside the cache; its chain
    comes through the cache like any sensors run. Writes `out` and the deck beside it (.sp)."""
    from .kit import Kit, ngspice_version
    from .sensors import Study, ro_types
    from .spice import Runner
    stream = stream if stream is not None else sys.stderr
    kit = Kit.from_env()
    ring = ro_types()[REFERENCE_TYPE]
    study = Study(kit, REFERENCE_STAGES, [REFERENCE_VDD], build, 1, stream, "reference chain")
    study.chains([ring])
    deck = study.deck(ring, REFERENCE_VDD, "nom", "nominal")

    runner = Runner(kit, build, jobs=1, use_cache=False, label="reference", stream=stream)
    measures, = runner.run([deck])
    record = {"deck": deck.name, "seconds": runner.deck_seconds[deck.name],
              "stages": len(re.findall(r"^XS\d+ ", deck.text, re.M)), "vdd": REFERENCE_VDD,
              "period_ns": 1e9 / study.frequency(measures), "jobs": runner.jobs,
              "cache": runner.use_cache,
              "simulated": runner.stats["simulated"], "ngspice": ngspice_version(),
              "host_cores": os.cpu_count()}
    out = Path(out)
    write_atomic(out.with_suffix(".sp"), deck.text)
    write_atomic(out, json.dumps(record, indent=1) + "\n")
    return record


def reference_main(argv) -> int:
    from .cmdline import build_folder, guarded
    from .kit import KitError
    from .sensors import SensorError
    from .spice import SpiceError
    ap = parser("python -m murocor.corebench reference",
                description="Time the reference deck alone, outside the cache")
    ap.add_argument("--build", default="build", help="folder for run folders and cache")
    ap.add_argument("--out", default="build/bench/reference.json", help="the timing's JSON")
    args = ap.parse_args(argv)

    def go() -> int:
        timing = reference(build_folder(args.build), Path(args.out))
        print(f"[reference] {timing['deck']}: {timing['seconds']:.2f} s; wrote {args.out}")
        return 0
    return guarded("murocor corebench reference", go, (SpiceError, KitError, SensorError))


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["reference"]:
        return reference_main(argv[1:])
    ap = parser("python -m murocor.corebench",
                description="Run a command, then the reference deck; print the command's "
                "core-minutes and the deck's seconds")
    ap.add_argument("--name", default="command", help="the command's name in the printed line")
    ap.add_argument("--python", default=".venv/bin/python",
                    help="the interpreter of the reference step")
    ap.add_argument("--build", default="build", help="the build folder (bench/ is written there)")
    if "--" not in argv:
        ap.error("give the command after --")
    split = argv.index("--")
    args = ap.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        ap.error("no command after --")
    return wrap(args.name, command, args.python, Path(args.build))


if __name__ == "__main__":
    sys.exit(main())
