import io
import re
from pathlib import Path

import pytest

from murocor import spice
from murocor.spice import Deck, Runner, SpiceError, parse_measures

TINY = """* tiny RC, {tag}
.options num_threads=1
.include {net}
V1 a 0 PWL(0 0 1n 0 1.1n 1)
X1 a b rc
.tran 10p 5n
.measure tran t50 TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL={val} RISE=1
.end
"""
RC = ".subckt rc a b\nR1 a b 1k\nC1 b 0 {c}p\n.ends\n"


def _deck(tmp_path, tag="t", val=0.5, c=1):
    net = tmp_path / "rc.sp"
    if not net.exists() or c is not None:
        net.write_text(RC.format(c=c))
    return Deck(f"tiny_{tag}", TINY.format(tag=tag, net=net, val=val))


@pytest.mark.spice
def test_measure_and_rc_by_hand(kit, tmp_path):
    """A 1k/1pF RC driven by a 100 ps ramp: 50% to 50% close to RC ln 2 less half the ramp's
    shift (hand calculation: about 0.69 ns)."""
    m = Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run([_deck(tmp_path)])[0]
    assert 0.6e-9 < m["t50"] < 0.75e-9


@pytest.mark.spice
def test_failed_measure_raises_naming_the_deck(kit, tmp_path):
    # the output never reaches 2 V: ngspice reports the measure failed
    with pytest.raises(SpiceError, match=r"tiny_fail.*t50: failed"):
        Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run([_deck(tmp_path, "fail", val=2)])
    assert (tmp_path / "failed" / "tiny_fail" / "deck.log").exists()
    # and nothing was cached for it
    assert not list((tmp_path / "cache").rglob("*.json"))


@pytest.mark.spice
def test_ngspice_error_raises(kit, tmp_path):
    bad = Deck("broken", "* broken\n.options num_threads=1\nR1 a\n.tran 1n 2n\n"
               ".measure tran x FIND v(a) AT=1n\n.end\n")
    with pytest.raises(SpiceError, match="broken"):
        Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run([bad])


def test_missing_and_garbled_measures_raise():
    d = Deck("d1", "* x\n.measure tran a FIND v(x) AT=1n\n.measure tran b FIND v(x) AT=2n\n")
    assert parse_measures(d, "a = 1.5e-09\nb = -2\n") == {"a": 1.5e-9, "b": -2.0}
    with pytest.raises(SpiceError, match=r"d1: .*b: missing"):
        parse_measures(d, "a = 1.5e-09\n")
    with pytest.raises(SpiceError, match=r"d1: .*a: not a number"):
        parse_measures(d, "a = abc\nb = 1\n")
    with pytest.raises(SpiceError, match=r"a: not finite"):
        parse_measures(d, "a = 1e999\nb = 1\n")
    with pytest.raises(SpiceError, match=r"b: failed"):
        parse_measures(d, "a = 1\nError: measure  b  trig(TARG) : out of interval\n"
                          " .measure tran b trig v(x) val=2 rise=1 failed!\n")
    with pytest.raises(SpiceError, match="repeat"):
        Deck("d2", ".measure tran a X\n.meas tran A Y\n").measures()


@pytest.mark.spice
def test_rerun_hits_cache_and_changed_include_misses(kit, tmp_path):
    r1 = Runner(kit, tmp_path, jobs=1, stream=io.StringIO())
    first = r1.run([_deck(tmp_path, c=1)])[0]
    r2 = Runner(kit, tmp_path, jobs=1, stream=io.StringIO())
    again = r2.run([_deck(tmp_path, c=1)])[0]
    assert (r2.stats["hits"], r2.stats["simulated"]) == (1, 0) and again == first
    # same deck text, but the netlist behind its .include changes: a miss, and a new figure
    r3 = Runner(kit, tmp_path, jobs=1, stream=io.StringIO())
    changed = r3.run([_deck(tmp_path, c=2)])[0]
    assert (r3.stats["hits"], r3.stats["simulated"]) == (0, 1)
    assert changed["t50"] > 1.5 * first["t50"]


def test_included_files_are_resolved_or_fail(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "b.sp").write_text("R1 1 0 1\n")
    got = spice.included_files(".include a.sp\n.lib a.sp sect\n", [tmp_path])
    assert [p.name for p in got] == ["a.sp", "b.sp"]
    with pytest.raises(SpiceError, match="not found"):
        spice.included_files(".include nothere.sp\n", [tmp_path])


@pytest.mark.spice
def test_progress_every_five_percent(kit, tmp_path):
    decks = [_deck(tmp_path, tag=f"p{k}", c=None) for k in range(40)]
    (tmp_path / "rc.sp").write_text(RC.format(c=1))
    err = io.StringIO()
    Runner(kit, tmp_path, jobs=4, stream=err).run(decks)
    lines = [l for l in err.getvalue().splitlines() if l.startswith("[spice]")]
    assert len(lines) == 20, lines
    assert lines[-1].startswith("[spice] 40/40 decks (100%), 0 failed")


def test_every_template_runs_one_thread():
    for t in Path(spice.DECK_DIR).glob("*.sp.j2"):
        text = t.read_text()
        assert re.search(r"^\.options num_threads=1\b", text, re.M), t.name


def test_jobs_must_be_a_count(kit, tmp_path):
    for bad in (0, -1, 1.5, "2", True):
        with pytest.raises(SpiceError, match="give a count of 1 or more"):
            Runner(kit, tmp_path, jobs=bad, stream=io.StringIO())
    assert Runner(kit, tmp_path, jobs=1).jobs == 1
    assert Runner(kit, tmp_path, jobs=None).jobs == (__import__("os").cpu_count() or 1)


@pytest.mark.spice
def test_a_deck_that_passes_removes_its_failed_copy(kit, tmp_path):
    with pytest.raises(SpiceError):
        Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run([_deck(tmp_path, "t", val=2)])
    assert (tmp_path / "failed" / "tiny_t" / "deck.log").exists()
    Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run([_deck(tmp_path, "t", val=0.5)])
    assert not (tmp_path / "failed" / "tiny_t").exists()


@pytest.mark.spice
def test_batches_have_their_own_run_folders(kit, tmp_path):
    """Run folders belong to one batch and are gone after it, so two commands sharing a build
    folder never simulate in each other's folders."""
    (tmp_path / "run" / "w00").mkdir(parents=True)
    (tmp_path / "run" / "w00" / "deck.sp").write_text("another command's deck\n")
    (tmp_path / "rc.sp").write_text(RC.format(c=1))
    r = Runner(kit, tmp_path, jobs=2, stream=io.StringIO())
    r.run([_deck(tmp_path, f"b{k}", c=None) for k in range(3)])
    assert r.stats["simulated"] == 3
    assert sorted(p.name for p in (tmp_path / "run").iterdir()) == ["w00"]
    assert (tmp_path / "run" / "w00" / "deck.sp").read_text() == "another command's deck\n"


def _ngspice_under(folder: Path) -> list:
    out = []
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit():
            continue
        try:
            if (proc / "comm").read_text().strip() == "ngspice" and \
                    str(folder) in str((proc / "cwd").resolve()):
                out.append(proc.name)
        except OSError:
            pass
    return out


@pytest.mark.spice
@pytest.mark.parametrize("signum", ["SIGINT", "SIGTERM"])
def test_ctrl_c_stops_char_cleanly(tmp_path, signum):
    """SIGINT (Ctrl-C) or SIGTERM while char's first decks run: one line and exit 130, no
    traceback; the running decks are stopped, neither cached nor kept as failed, and their run
    folders are removed."""
    import signal
    import subprocess
    import sys
    import time
    from conftest import CELL, ROOT

    def default_sigint():
        # a job started in the background by a shell without job control inherits SIGINT
        # ignored, and Python then never raises KeyboardInterrupt; a terminal's child does not
        signal.signal(signal.SIGINT, signal.SIG_DFL)
    build = tmp_path / "build"
    p = subprocess.Popen([sys.executable, "-m", "murocor", "char", "--die", "nominal", "--cells",
                          CELL, "--groups", "delay", "--jobs", "2", "--build", str(build)],
                         cwd=ROOT, stderr=subprocess.PIPE, text=True, preexec_fn=default_sigint)
    try:
        for _ in range(600):
            if _ngspice_under(build):
                break
            time.sleep(0.1)
        assert _ngspice_under(build), "no deck started"
        time.sleep(1.0)
        p.send_signal(getattr(signal, signum))
        _, err = p.communicate(timeout=120)
    finally:
        if p.poll() is None:
            p.terminate()
            p.wait(timeout=60)
    assert p.returncode == 130, err
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1].startswith("murocor char: interrupted: 0 of 16 decks")
    time.sleep(0.5)
    assert not _ngspice_under(build)
    assert not (build / "failed").exists() or not any((build / "failed").iterdir())
    assert not list((build / "cache").rglob("*.json")) if (build / "cache").exists() else True
    assert not any((build / "run").iterdir())
