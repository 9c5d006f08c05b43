import io
import json
import re
import subprocess
import sys

import pytest

import conftest
from conftest import CELL, NOM_LIB, ROOT
from murocor import corebench as cb

# the grandchild spends CPU time in the kernel and in Python, at least `least` seconds of each
BURN = """
import json, os, resource, sys
least, out = float(sys.argv[1]), sys.argv[2]
zero = os.open("/dev/zero", os.O_RDONLY)
while resource.getrusage(resource.RUSAGE_SELF).ru_stime < least:
    os.read(zero, 1 << 20)
while resource.getrusage(resource.RUSAGE_SELF).ru_utime < least:
    sum(range(10000))
use = resource.getrusage(resource.RUSAGE_SELF)
open(out, "w").write(json.dumps({"user": use.ru_utime, "sys": use.ru_stime}))
"""

STUB = """#!{python}
import sys
out = sys.argv[sys.argv.index("--out") + 1]
text = {text!r}
if text is not None:
    open(out, "w").write(text)
sys.exit({status})
"""

GOOD = json.dumps({"deck": "ring.ro1.1p20.s21.nom", "seconds": 1.25})


def stub(tmp_path, text=GOOD, status=0):
    """A stand-in for the reference step's interpreter: it writes `text` to --out."""
    path = tmp_path / "reference-stub"
    path.write_text(STUB.format(python=sys.executable, text=text, status=status))
    path.chmod(0o755)
    return path


def wrap(tmp_path, command, reference=GOOD, status=0):
    build = tmp_path / "build"
    r = subprocess.run([sys.executable, "-m", "murocor.corebench", "--name", "make check",
                        "--python", str(stub(tmp_path, reference, status)), "--build", str(build),
                        "--", *command], cwd=ROOT, capture_output=True, text=True)
    return r, build / "bench"


def test_the_sum_counts_a_grandchilds_cpu_time(tmp_path):
    burned = tmp_path / "burned.json"
    child = (f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN!r}, '0.5', "
             f"{str(burned)!r}], check=True)")
    r, bench = wrap(tmp_path, [sys.executable, "-c", child])
    assert r.returncode == 0, r.stderr
    use = json.loads(burned.read_text())
    counted = json.loads((bench / "check.json").read_text())["core_seconds"]
    assert counted >= use["user"] + use["sys"], (counted, use)
    line, = r.stdout.splitlines()
    assert re.fullmatch(r"make check: \d+\.\d core-minutes \(user\+sys of every process it "
                        r"started\); reference deck ring\.ro1\.1p20\.s21\.nom: 1\.25 s alone", line)


@pytest.mark.parametrize("status", [0, 3])
def test_the_commands_exit_status_is_passed_on(tmp_path, status):
    r, bench = wrap(tmp_path, ["sh", "-c", f"exit {status}"])
    assert r.returncode == status, r.stderr
    assert json.loads((bench / "check.json").read_text())["status"] == status


def test_a_command_ended_by_a_signal_exits_as_a_shell_would(tmp_path):
    r, _ = wrap(tmp_path, ["sh", "-c", "kill -TERM $$"])
    assert r.returncode == 128 + 15


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{ not json", "is not valid JSON"),
    ('["ring.ro1.1p20.s21.nom", 1.25]', "holds no record"),
    ('{"deck": "ring.ro1.1p20.s21.nom"}', "gives no seconds"),
    ('{"deck": "ring.ro1.1p20.s21.nom", "seconds": "1.25"}', "gives no seconds"),
    ('{"deck": "ring.ro1.1p20.s21.nom", "seconds": 0}', "gives 0 seconds"),
    ('{"seconds": 1.25}', "names no deck"),
], ids=["missing", "garbled", "a-list", "no-seconds", "seconds-as-text", "zero-seconds", "no-deck"])
def test_a_bad_reference_timing_fails_in_one_line(tmp_path, text, message):
    r, _ = wrap(tmp_path, ["true"], reference=text, status=0 if text else 1)
    assert r.returncode == 1
    assert "Traceback" not in r.stderr
    errors = [l for l in r.stderr.splitlines() if "error" in l]
    assert len(errors) == 1 and errors[0].startswith("corebench: error: reference timing")
    assert message in errors[0], errors[0]
    assert "reference deck" not in r.stdout


def test_a_failed_command_keeps_its_status_when_the_timing_is_missing_too(tmp_path):
    r, _ = wrap(tmp_path, ["sh", "-c", "exit 4"], reference=None, status=1)
    assert r.returncode == 4 and "is missing" in r.stderr


def test_an_earlier_timing_does_not_stand_in(tmp_path):
    bench = tmp_path / "build" / "bench"
    bench.mkdir(parents=True)
    (bench / "reference.json").write_text(GOOD)
    r, _ = wrap(tmp_path, ["true"], reference=None, status=1)
    assert r.returncode == 1 and "is missing" in r.stderr


@pytest.mark.parametrize("seconds", [float("nan"), float("inf"), -1.0, True])
def test_seconds_must_be_a_finite_positive_number(tmp_path, seconds):
    path = tmp_path / "reference.json"
    path.write_text(json.dumps({"deck": "d", "seconds": seconds}))
    with pytest.raises(cb.BenchError):
        cb.read_reference(path)


@pytest.mark.spice
def test_the_reference_deck_is_ro1_at_1p20_with_21_stages_outside_the_cache(kit, tmp_path):
    """Timed twice in one build folder: the second run simulates the deck again."""
    build, out = tmp_path / "build", tmp_path / "bench" / "reference.json"
    cb.reference(build, out, io.StringIO())
    reference = cb.reference(build, out, io.StringIO())
    assert json.loads(out.read_text()) == reference
    assert reference["deck"] == "ring.ro1.1p20.s21.nom"
    assert reference["simulated"] == 1 and reference["cache"] is False and reference["jobs"] == 1
    assert reference["seconds"] > 0
    deck = out.with_suffix(".sp").read_text()
    assert len(re.findall(r"^XS\d+ .* ro1_stage$", deck, re.M)) == reference["stages"] == 21
    assert re.search(r"^VDD VDD 0 1\.2$", deck, re.M)
    assert deck.splitlines()[0] == ("* murocor ring.ro1.1p20.s21.nom: 21-stage ring of ro1_stage "
                                    "at 1.2 V, nominal")


# the main job's outputs, as the tests read them
def test_a_missing_garbled_or_listless_output_fails_naming_make_run(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"missing.*`make run`"):
        conftest.main_job_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(pytest.fail.Exception, match=r"not valid JSON.*`make run`"):
        conftest.main_job_json(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(pytest.fail.Exception, match=r"holds no record"):
        conftest.main_job_json(tmp_path / "list.json")


def _char_record(kit, tmp_path, **change):
    from murocor import netlist as nl
    from murocor.files import source_commit
    from murocor.kit import sha256_file
    netlist = nl.write_cell_netlist(kit, CELL, nl.Offsets(), tmp_path / "today.sp",
                                    header=f"die nominal, corner {kit.corner}")
    record = {"netlist_sha256": sha256_file(netlist), "run": {"commit": source_commit()},
              "groups": ["clock", "reset", "pins", "constraints", "recovery", "pulse"]}
    record.update(change)
    path = tmp_path / "main" / "char" / NOM_LIB / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, what", [
    ({}, None),
    ({"netlist_sha256": "0" * 64}, "netlist_sha256"),
    ({"run": {"commit": "0000000"}}, "commit"),
    ({"run": None}, "commit"),
    ({"groups": ["clock", "reset", "pins"]}, "groups"),
    ({"groups": ["pulse", "constraints", "pins", "recovery", "reset", "clock"]}, None),
    ({"groups": None}, "groups"),
], ids=["today", "other-netlist", "other-commit", "no-run", "no-constraints", "groups-reordered",
                    "no-groups"])
def test_a_stale_char_record_fails_naming_what_differs(kit, tmp_path, monkeypatch, change, what):
    path = _char_record(kit, tmp_path, **change)
    monkeypatch.setattr(conftest, "MAIN_BUILD", tmp_path / "main")
    own = tmp_path / "own"
    if what is None:
        assert conftest.main_job_char(kit, own) == path
    else:
        with pytest.raises(pytest.fail.Exception, match=rf"stale: its {what} .*`make run`"):
            conftest.main_job_char(kit, own)
    assert (own / "netlist" / "nom" / f"{CELL}.sp").is_file()


def test_the_char_fixture_writes_outside_the_projects_build(nominal_char):
    for path in nominal_char:
        assert path.is_file() and conftest.MAIN_BUILD not in path.parents, path


def _sensors_run(kit, tmp_path, roset_change=None, csv_text="sensor,k_vth_n\nro1@1.20,-4.0\n"):
    from murocor import sensors as S
    from murocor.files import source_commit
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    types, _ = S.check_request(kit, 21, vdds, 4, None)
    key = S.run_key(21, vdds, kit.corner, [t.name for t in types], 4)
    out = tmp_path / "main" / "sensors" / key
    out.mkdir(parents=True)
    roset = {"key": key, "commit": source_commit(), **(roset_change or {})}
    (out / "roset.json").write_text(json.dumps(roset))
    if csv_text is not None:
        (out / "sensitivity.csv").write_text(csv_text)
    return out


@pytest.mark.parametrize("roset_change, csv_text, what", [
    ({}, "sensor,k_vth_n\nro1@1.20,-4.0\n", None),
    ({"commit": "0000000"}, "sensor,k_vth_n\nro1@1.20,-4.0\n", "stale: its commit"),
    ({"key": "s21-1p20-tt-ro1-n4"}, "sensor,k_vth_n\nro1@1.20,-4.0\n", "stale: its key"),
    ({}, None, "sensitivity.csv is missing"),
], ids=["today", "other-commit", "other-key", "no-table"])
def test_a_stale_or_partial_sensors_run_fails_naming_what_differs(kit, tmp_path, monkeypatch,
                                                                   roset_change, csv_text, what):
    out = _sensors_run(kit, tmp_path, roset_change, csv_text)
    monkeypatch.setattr(conftest, "MAIN_BUILD", tmp_path / "main")
    if what is None:
        assert conftest.main_job_sensors(kit) == (out, {"ro1@1.20": {"sensor": "ro1@1.20",
                                                                      "k_vth_n": "-4.0"}})
    else:
        with pytest.raises(pytest.fail.Exception, match=rf"{what}.*`make run`"):
            conftest.main_job_sensors(kit)
