"""Thin job control for ngspice (the plan, section "Runner").

- Decks are jinja2 templates in murocor/decks/*.sp.j2; every one says `.options num_threads=1`.
- `jobs` workers, one run folder each (build/run/w{NN}/), one `ngspice -b` a deck.
- Every `.measure` a deck declares must come back as a number: a failed, missing or non-numeric
  measure raises SpiceError naming the deck; the deck and its log are kept in build/failed/.
  No run gets a default value and no failed deck is cached.
- Cache (build/cache/): keyed by the expanded deck: its text, the bytes of every file it includes
  (netlists, model libraries, recursively), the .spiceinit and the OSDI models it loads, and the
  ngspice version (design review L5). Entries are written to a temporary file and renamed, so a
  stopped command started again reruns only what is missing.
- Progress: one stderr line each 5% of a batch's decks (done, failed, cache hits, decks a second).
"""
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
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .kit import Kit, ngspice_version

DECK_DIR = Path(__file__).with_name("decks")
# A deck still running after this long is stopped and counted as failed: a safety net only, it
# never turns into a value.
DECK_TIMEOUT_S = 3600


class SpiceError(RuntimeError):
    """A deck failed: ngspice's exit, or a measure that failed, is missing or is not a number."""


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
        cands = [p] if p.is_absolute() else [*(d / p for d in search)]
        found = next((c for c in cands if c.is_file()), None)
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
    for f in included_files(deck.text, kit.sourcepath()):
        h.update(str(f).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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
    out, problems = {}, []
    for name in wanted:
        if name in failed:
            problems.append(f"{name}: failed")
            continue
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*)$", log, re.I | re.M)
        if not lines:
            problems.append(f"{name}: missing")
            continue
        if len(lines) > 1:
            problems.append(f"{name}: printed {len(lines)} times")
            continue
        m = re.match(rf"({_NUM})(?:\s|$)", lines[0].strip())
        if not m:
            problems.append(f"{name}: not a number ({lines[0].strip()[:40]!r})")
            continue
        v = float(m.group(1))
        if not math.isfinite(v):
            problems.append(f"{name}: not finite ({v})")
            continue
        out[name] = v
    if problems:
        raise SpiceError(f"deck {deck.name}: " + "; ".join(problems))
    return out


class Runner:
    """Runs batches of decks on `jobs` workers, one run folder a worker, through the cache."""

    def __init__(self, kit: Kit, build: Path, jobs: int | None = None, label: str = "spice",
                 use_cache: bool = True, stream=None):
        self.kit = kit
        self.build = Path(build)
        self.jobs = max(1, int(jobs or os.cpu_count() or 1))
        self.label = label
        self.use_cache = use_cache
        self.stream = stream if stream is not None else sys.stderr
        # seconds: ngspice seconds of the decks simulated now; seconds_all adds the seconds the
        # cache recorded for the decks it served, so a report can give a run's whole cost
        self.stats = {"decks": 0, "hits": 0, "simulated": 0, "failed": 0, "seconds": 0.0,
                      "seconds_all": 0.0}
        self.deck_seconds: dict = {}   # ngspice seconds of each deck simulated (not cache hits)

    # -- cache --------------------------------------------------------------------------------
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

    # -- one deck -----------------------------------------------------------------------------
    def _simulate(self, deck: Deck, folder: Path) -> tuple[dict, float]:
        if folder.exists():
            shutil.rmtree(folder)
        self.kit.prepare_run_folder(folder)
        (folder / "deck.sp").write_text(deck.text)
        t0 = time.monotonic()
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.kit.env(),
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=DECK_TIMEOUT_S)
            log, code = proc.stdout + "\n" + proc.stderr, proc.returncode
        except subprocess.TimeoutExpired as exc:
            log, code = f"{exc.stdout or ''}\n{exc.stderr or ''}\ntimed out", -1
        seconds = time.monotonic() - t0
        (folder / "deck.log").write_text(log)
        try:
            if code != 0:
                raise SpiceError(f"deck {deck.name}: ngspice exited {code}: "
                                 + " | ".join(l for l in log.splitlines() if "rror" in l)[:400])
            return parse_measures(deck, log), seconds
        except SpiceError:
            keep = self.build / "failed" / re.sub(r"[^\w.-]", "_", deck.name)
            if keep.exists():
                shutil.rmtree(keep)
            shutil.copytree(folder, keep)
            raise

    # -- a batch ------------------------------------------------------------------------------
    def run(self, decks: list[Deck], failures: str = "raise") -> list:
        """Measures of every deck, in order. Every deck is tried; then, if any failed, one
        SpiceError lists them (the good ones are cached, so a rerun simulates only the rest).
        With failures="return", a failed deck's place holds its SpiceError instead (never a
        number, never cached): for studies that count failures, such as a ring that stops."""
        if failures not in ("raise", "return"):
            raise ValueError(f"failures={failures!r}")
        names = [d.name for d in decks]
        if len(set(names)) != len(names):
            raise SpiceError("deck names repeat within one batch")
        for d in decks:
            d.measures()  # a deck with repeated measure names fails before anything runs
        n = len(decks)
        results: list = [None] * n
        errors: list = []
        free: queue.Queue = queue.Queue()
        for w in range(self.jobs):
            free.put(self.build / "run" / f"w{w:02d}")
        lock = threading.Lock()
        done = {"n": 0, "failed": 0, "hits": 0, "next": 0.05}
        t_start = time.monotonic()

        def report_progress():
            frac = done["n"] / n
            if frac + 1e-12 >= done["next"] or done["n"] == n:
                while done["next"] <= frac + 1e-12:
                    done["next"] += 0.05
                rate = done["n"] / max(time.monotonic() - t_start, 1e-9)
                print(f"[{self.label}] {done['n']}/{n} decks ({100 * frac:.0f}%), "
                      f"{done['failed']} failed, {done['hits']} from cache, {rate:.2f} decks/s",
                      file=self.stream, flush=True)

        def one(i: int):
            deck = decks[i]
            key = cache_key(self.kit, deck)
            hit = self._cache_get(key)
            if hit is not None:
                # a cached entry must still hold every measure the deck declares
                measures, secs = hit
                if set(measures) == set(deck.measures()):
                    with lock:
                        results[i] = measures
                        self.stats["seconds_all"] += secs
                        done["n"] += 1
                        done["hits"] += 1
                        report_progress()
                    return
            folder = free.get()
            try:
                meas, secs = self._simulate(deck, folder)
                self._cache_put(key, deck, meas, secs)
                with lock:
                    results[i] = meas
                    self.stats["simulated"] += 1
                    self.stats["seconds"] += secs
                    self.stats["seconds_all"] += secs
                    self.deck_seconds[deck.name] = round(secs, 3)
            except SpiceError as exc:
                with lock:
                    errors.append(str(exc))
                    results[i] = exc
                    done["failed"] += 1
            finally:
                free.put(folder)
                with lock:
                    done["n"] += 1
                    report_progress()

        if n:
            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                list(pool.map(one, range(n)))
        self.stats["decks"] += n
        self.stats["hits"] += done["hits"]
        self.stats["failed"] += done["failed"]
        if errors and failures == "raise":
            more = f" (and {len(errors) - 5} more)" if len(errors) > 5 else ""
            raise SpiceError(f"{len(errors)} of {n} decks failed; kept in {self.build / 'failed'}: "
                             + " || ".join(errors[:5]) + more)
        return results
