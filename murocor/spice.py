from __future__ import annotations

import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .kit import Kit, ngspice_version

DECK_DIR = Path(__file__).with_name("decks")
# a deck still running after this long is killed and counted as failed, never given a value
DECK_TIMEOUT_S = 3600


class SpiceError(RuntimeError):
    """A deck failed: ngspice's exit, or a measure that failed, is missing or is not a number."""


class MeasureError(SpiceError):
    """ngspice ran to its end but measures failed, are missing or are not numbers. `failed`
    names the measures whose condition was never met (a ring that stopped, for one)."""

    def __init__(self, text: str, failed: list, problems: list):
        super().__init__(text)
        self.failed = list(failed)
        self.problems = list(problems)

    @property
    def only_unmet(self) -> bool:
        """Every problem is a measure whose condition was never met."""
        return bool(self.problems) and len(self.failed) == len(self.problems)


class Interrupted(RuntimeError):
    """The batch was stopped (Ctrl-C or SIGTERM). Decks that were running are not failed decks:
    they are neither cached nor kept in build/failed/."""


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECK_DIR)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def render(template: str, **ctx) -> str:
    """Render murocor/decks/<template> with StrictUndefined (a missing value is an error)."""
    return _env.get_template(template).render(**ctx)


@dataclass
class Deck:
    name: str      # unique within a batch; names the deck in errors and in build/failed/
    text: str

    def measures(self) -> list[str]:
        """The names of every .measure/.meas the deck declares, lower case, in order."""
        names = []
        for line in self.text.splitlines():
            m = re.match(r"\s*\.meas(?:ure)?\s+\w+\s+(\S+)", line, re.I)
            if m:
                names.append(m.group(1).lower())
        if len(set(names)) != len(names):
            dup = sorted({n for n in names if names.count(n) > 1})
            raise SpiceError(f"deck {self.name}: measure names repeat: {', '.join(dup)}")
        return names


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)['\"]?", re.I)


def included_files(text: str, search: list[Path], seen: set | None = None) -> list[Path]:
    """Every file a deck includes, recursively, resolved as ngspice would: the path as written,
    then each folder of the kit's sourcepath. An include that can't be found is an error."""
    seen = set() if seen is None else seen
    out = []
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if not m:
            continue
        name = m.group(1)
        if line.lstrip().lower().startswith(".lib") and len(line.split()) < 3:
            continue  # a `.lib section` header inside a library, not an include
        p = Path(name)
        candidates = [p] if p.is_absolute() else [*(d / p for d in search)]
        found = next((c for c in candidates if c.is_file()), None)
        if found is None:
            raise SpiceError(f"included file {name} is not found (looked in: "
                             + ", ".join(str(d) for d in search) + ")")
        found = found.resolve()
        if found in seen:
            continue
        seen.add(found)
        out.append(found)
        out.extend(included_files(found.read_text(errors="replace"), [found.parent, *search], seen))
    return out


def cache_key(kit: Kit, deck: Deck) -> str:
    """sha256 of the expanded deck: text, included files' bytes, .spiceinit, OSDI, ngspice."""
    h = hashlib.sha256()
    h.update(b"murocor-cache-1\0")
    h.update(ngspice_version().encode() + b"\0")
    h.update(deck.text.encode() + b"\0")
    for f in [kit.spiceinit, *kit.osdi_files()]:
        h.update(str(f.name).encode() + b"\0" + f.read_bytes() + b"\0")
    try:
        included = included_files(deck.text, kit.sourcepath())
    except SpiceError as exc:
        raise SpiceError(f"deck {deck.name}: {exc}") from None
    for f in included:
        h.update(str(f).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_measures(deck: Deck, log: str) -> dict:
    """Read every declared measure from ngspice's batch output. Raises SpiceError naming the deck
    for a measure that failed, is missing or whose value is not a number."""
    wanted = deck.measures()
    failed = set()
    for m in re.finditer(r"^\s*(?:Error:\s*)?\.?meas(?:ure)?\s+(?:\w+\s+)?(\S+).*?failed!?\s*$",
                         log, re.I | re.M):
        failed.add(m.group(1).lower())
    for m in re.finditer(r"^\s*Error:\s*measure\s+(\S+)\s", log, re.I | re.M):
        failed.add(m.group(1).lower())
    out, problems, unmet = {}, [], []
    for name in wanted:
        if name in failed:
            problems.append(f"{name}: failed")
            unmet.append(name)
            continue
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*)$", log, re.I | re.M)
        if not lines:
            problems.append(f"{name}: missing")
            continue
        if len(lines) > 1:
            problems.append(f"{name}: printed {len(lines)} times")
            continue
        m = re.match(rf"({_NUMBER})(?:\s|$)", lines[0].strip())
        if not m:
            problems.append(f"{name}: not a number ({lines[0].strip()[:40]!r})")
            continue
        v = float(m.group(1))
        if not math.isfinite(v):
            problems.append(f"{name}: not finite ({v})")
            continue
        out[name] = v
    if problems:
        raise MeasureError(f"deck {deck.name}: " + "; ".join(problems), unmet, problems)
    return out


class Runner:
    """Runs batches of decks on `jobs` workers, one run folder a worker, through the cache."""

    def __init__(self, kit: Kit, build: Path, jobs: int | None = None, label: str = "spice",
                 use_cache: bool = True, stream=None):
        self.kit = kit
        self.build = Path(build)
        if jobs is None:
            jobs = os.cpu_count() or 1
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise SpiceError(f"jobs {jobs!r}: give a count of 1 or more")
        self.jobs = jobs
        self.label = label
        self.use_cache = use_cache
        self.stream = stream if stream is not None else sys.stderr
        # seconds_all adds the seconds the cache recorded for the decks it served, so a report can
        # give a run's whole cost
        self.stats = {"decks": 0, "hits": 0, "simulated": 0, "failed": 0, "seconds": 0.0,
                      "seconds_all": 0.0}
        self.deck_seconds: dict = {}   # ngspice seconds of each deck simulated (not cache hits)
        self.recorded_seconds: dict = {}   # the same, with the seconds the cache recorded for hits
        self._stop = threading.Event()
        self._running: set = set()
        self._running_lock = threading.Lock()

    # cache
    def _cache_path(self, key: str) -> Path:
        return self.build / "cache" / key[:2] / f"{key}.json"

    def _cache_get(self, key: str):
        p = self._cache_path(key)
        if not (self.use_cache and p.exists()):
            return None
        try:
            entry = json.loads(p.read_text())
            return entry["measures"], float(entry["seconds"])
        except (ValueError, KeyError, TypeError):
            return None  # a torn or foreign file is simply not a hit; it is rewritten

    def _cache_put(self, key: str, deck: Deck, measures: dict, seconds: float) -> None:
        p = self._cache_path(key)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_name(f"{p.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(json.dumps({"deck": deck.name, "measures": measures, "seconds": seconds}))
        tmp.replace(p)

    # one deck
    def _failed_folder(self, deck: Deck) -> Path:
        return self.build / "failed" / re.sub(r"[^\w.-]", "_", deck.name)

    def _simulate(self, deck: Deck, folder: Path):
        """(measures, seconds), or None when the batch was stopped while the deck ran."""
        if folder.exists():
            shutil.rmtree(folder)
        self.kit.prepare_run_folder(folder)
        (folder / "deck.sp").write_text(deck.text)
        start = time.monotonic()
        # own session, so Ctrl-C in a terminal reaches murocor alone and murocor stops its decks
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.kit.env(),
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, start_new_session=True)
        with self._running_lock:
            self._running.add(proc)
        try:
            if self._stop.is_set():
                proc.kill()
            try:
                out, err = proc.communicate(timeout=DECK_TIMEOUT_S)
                log, code = out + "\n" + err, proc.returncode
            except subprocess.TimeoutExpired:
                proc.kill()
                out, err = proc.communicate()
                log, code = f"{out}\n{err}\ntimed out", -1
        finally:
            with self._running_lock:
                self._running.discard(proc)
        seconds = time.monotonic() - start
        if code != 0 and self._stop.is_set():
            return None
        (folder / "deck.log").write_text(log)
        keep = self._failed_folder(deck)
        try:
            if code != 0:
                errors = [line for line in log.splitlines() if "rror" in line]
                raise SpiceError(f"deck {deck.name}: ngspice exited {code}: "
                                 + " | ".join(errors)[:400])
            measures = parse_measures(deck, log)
        except SpiceError:
            if keep.exists():
                shutil.rmtree(keep)
            shutil.copytree(folder, keep)
            raise
        if keep.exists():
            shutil.rmtree(keep)
        return measures, seconds

    def _stop_all(self) -> None:
        self._stop.set()
        with self._running_lock:
            for proc in self._running:
                if proc.poll() is None:
                    proc.kill()

    # a batch
    def run(self, decks: list[Deck], failures: str = "raise", progress: bool = True) -> list:
        """Measures of every deck, in order. Every deck is tried; then, if any failed, one
        SpiceError lists them (the good ones are cached, so a rerun simulates only the rest).
        With failures="return", a failed deck's place holds its SpiceError instead (never a
        number, never cached): for studies that count failures, such as a ring that stops.
        progress=False leaves the progress lines to the caller (a search of many short rounds)."""
        if failures not in ("raise", "return"):
            raise ValueError(f"failures={failures!r}")
        names = [d.name for d in decks]
        if len(set(names)) != len(names):
            repeated = sorted({x for x in names if names.count(x) > 1})
            raise SpiceError(f"deck names repeat within one batch: {', '.join(repeated[:5])}")
        folders = {}
        for d in decks:
            other = folders.setdefault(self._failed_folder(d).name, d.name)
            if other != d.name:
                raise SpiceError(f"decks {other} and {d.name} would share the failed-deck folder "
                                 f"{self._failed_folder(d)}")
        for d in decks:
            d.measures()  # a deck with repeated measure names fails before anything runs
        n = len(decks)
        results: list = [None] * n
        errors: list = []
        # run folders of this batch alone, because other commands may share the build folder
        (self.build / "run").mkdir(parents=True, exist_ok=True)
        batch = Path(tempfile.mkdtemp(prefix=f"p{os.getpid()}.", dir=self.build / "run"))
        free: queue.Queue = queue.Queue()
        for w in range(self.jobs):
            free.put(batch / f"w{w:02d}")
        lock = threading.Lock()
        done = {"n": 0, "failed": 0, "hits": 0, "next": 0.05}
        interrupted: list = []
        self._stop.clear()
        started = time.monotonic()

        def report_progress():
            if not progress:
                return
            share = done["n"] / n
            if share + 1e-12 >= done["next"] or done["n"] == n:
                while done["next"] <= share + 1e-12:
                    done["next"] += 0.05
                rate = done["n"] / max(time.monotonic() - started, 1e-9)
                print(f"[{self.label}] {done['n']}/{n} decks ({100 * share:.0f}%), "
                      f"{done['failed']} failed, {done['hits']} from cache, {rate:.2f} decks/s",
                      file=self.stream, flush=True)

        def one(i: int):
            deck = decks[i]
            key = cache_key(self.kit, deck)
            hit = self._cache_get(key)
            if hit is not None:
                # a cached entry must still hold every measure the deck declares
                measures, seconds = hit
                if set(measures) == set(deck.measures()):
                    with lock:
                        results[i] = measures
                        self.stats["seconds_all"] += seconds
                        self.recorded_seconds[deck.name] = round(seconds, 3)
                        done["n"] += 1
                        done["hits"] += 1
                        report_progress()
                    return
            if self._stop.is_set():
                return
            folder = free.get()
            try:
                got = self._simulate(deck, folder)
                if got is None:
                    interrupted.append(deck.name)
                    return
                measures, seconds = got
                self._cache_put(key, deck, measures, seconds)
                with lock:
                    results[i] = measures
                    self.stats["simulated"] += 1
                    self.stats["seconds"] += seconds
                    self.stats["seconds_all"] += seconds
                    self.deck_seconds[deck.name] = round(seconds, 3)
                    self.recorded_seconds[deck.name] = round(seconds, 3)
            except SpiceError as exc:
                with lock:
                    errors.append(str(exc))
                    results[i] = exc
                    done["failed"] += 1
            finally:
                free.put(folder)
                if deck.name not in interrupted:
                    with lock:
                        done["n"] += 1
                        if not self._stop.is_set():
                            report_progress()

        if n:
            pool = ThreadPoolExecutor(max_workers=self.jobs)
            futures = []
            try:
                futures += [pool.submit(one, i) for i in range(n)]
                for f in futures:
                    f.result()
            except BaseException as exc:
                self._stop_all()
                pool.shutdown(wait=True, cancel_futures=True)
                shutil.rmtree(batch, ignore_errors=True)
                self.stats["decks"] += done["n"]
                self.stats["hits"] += done["hits"]
                if isinstance(exc, KeyboardInterrupt):
                    raise Interrupted(f"{done['n']} of {n} decks of this batch were done, "
                                      f"{len(interrupted)} stopped") from None
                raise
            pool.shutdown()
        shutil.rmtree(batch, ignore_errors=True)
        self.stats["decks"] += n
        self.stats["hits"] += done["hits"]
        self.stats["failed"] += done["failed"]
        if errors and failures == "raise":
            more = f" (and {len(errors) - 5} more)" if len(errors) > 5 else ""
            raise SpiceError(f"{len(errors)} of {n} decks failed; kept in {self.build / 'failed'}: "
                             + " || ".join(errors[:5]) + more)
        return results
