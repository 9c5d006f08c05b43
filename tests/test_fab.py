import csv
import io
import json
import math
import os
import random
import re
import shutil
import threading
from pathlib import Path

import numpy as np
import pytest

from murocor import cli, fab
from murocor import netlist as nl
from murocor import sensors as S
from murocor.spice import Interrupted, Runner

SENSORS = ["ro1@1.20", "ro2@1.20"]
SMALL = ["--stages", "3", "--chips", "2", "--instances", "3", "--sensors", ",".join(SENSORS)]


def _inputs(kit, build, **change):
    args = dict(stages=3, chips=2, instances=3, seed=11, sigma_g=dict(S.SIGMA_G),
                sigma_r=dict(S.SIGMA_R), global_only=False, set_names=None, sensors=SENSORS)
    args.update(change)
    return fab.resolve(kit, Path(build), **args)


def _campaign(kit, build, jobs=3, **change):
    return fab.Campaign(kit, _inputs(kit, build, **change), Path(build), jobs, io.StringIO())


@pytest.fixture(scope="module")
def chains(kit, tmp_path_factory):
    """A cache holding the driven chains of ro1 and ro2 at 1.20 and 1.50 V (the same decks at
    any ring length)."""
    build = tmp_path_factory.mktemp("chains")
    types = S.ro_types()
    S.Study(kit, 3, [1.2, 1.5], build, 4, io.StringIO(), "chains").chains(
        [types["ro1"], types["ro2"]])
    return build / "cache"


def _build(tmp_path, chains, name="build"):
    build = tmp_path / name
    shutil.copytree(chains, build / "cache")
    return build


def _files(folder):
    return {p.name: (p.read_bytes(), p.stat().st_mtime_ns) for p in sorted(Path(folder).iterdir())}


def _without(record, *keys):
    return {k: v for k, v in record.items() if k not in keys}


@pytest.fixture(scope="module")
def reference(kit, chains, tmp_path_factory):
    """The small campaign (3 stages, 2 dies, 3 instances of ro1@1.20 and ro2@1.20) on one job."""
    build = _build(tmp_path_factory.mktemp("reference"), chains)
    c = _campaign(kit, build, jobs=1)
    folder = c.run()
    assert c.study.runner.stats["simulated"] == 2 + 12
    return build, folder


# draws
def test_offsets_whatever_the_call_order(kit):
    devices = {n: fab.devices_of(kit, t) for n, t in S.ro_types().items() if not t.candidate_only}
    keys = [(die, ro, i) for die in (1, 2, 3) for ro in sorted(devices) for i in range(1, 6)]

    def draw(key):
        die, ro, i = key
        return fab.offsets(11, die, ro, i, 5, devices[ro], S.SIGMA_R)
    in_order = {k: draw(k) for k in keys}
    for n in range(4):
        shuffled = random.Random(n).sample(keys, len(keys))
        got = {}
        for k in shuffled:
            fab.global_offsets(11, k[0], S.SIGMA_G)
            got[k] = draw(k)
        assert got == in_order


def test_dies_and_instances_draw_apart(kit):
    g1, g2 = (fab.global_offsets(11, d, S.SIGMA_G).as_dict() for d in (1, 2))
    assert all(g1[p] != g2[p] for p in g1)
    assert fab.global_offsets(12, 1, S.SIGMA_G).as_dict() != g1
    devices = fab.devices_of(kit, S.ro_types()["ro2"])

    def values(seed, die, ro, i):
        return [v for stage in fab.offsets(seed, die, ro, i, 3, devices, S.SIGMA_R)
                for pair in stage.values() for v in pair]
    base = values(11, 1, "ro2", 1)
    for other in (values(11, 2, "ro2", 1), values(11, 1, "ro2", 2), values(11, 1, "ro3", 1),
                  values(12, 1, "ro2", 1)):
        assert all(a != b for a, b in zip(base, other))


def _within_three_se(x, mean, sigma):
    """Sample mean within 3 standard errors of `mean`, sample sigma within 3 of `sigma`."""
    n = len(x)
    m, s = float(np.mean(x)), float(np.std(x, ddof=1))
    assert abs(m - mean) < 3 * sigma / math.sqrt(n), (m, mean, n)
    assert abs(s - sigma) < 3 * sigma / math.sqrt(2 * n), (s, sigma, n)


def test_random_offsets_have_sigma_r(kit, tmp_path):
    """10100 draws a parameter (101 stages, two devices of each kind, 50 instances): 3 standard
    errors of sigma are 2.1% of it, so mV read as V, or sigma_G (20 mV, 2 nm here) in place of
    sigma_R (35 mV, 1 nm), fails."""
    c = _campaign(kit, tmp_path, stages=101, sigma_g={"vth_n": 20.0, "vth_p": 20.0,
                                                        "l_n": 2.0, "l_p": 2.0})
    draws = {p: [] for p in S.PARAMS}
    kinds = dict(fab.devices_of(kit, c.types["ro2"]))
    for i in range(1, 51):
        for stage in c.instance_offsets(1, "ro2", i):
            for device, (dvth, dl) in stage.items():
                draws[f"vth_{kinds[device]}"].append(dvth)
                draws[f"l_{kinds[device]}"].append(dl)
    assert {p: len(x) for p, x in draws.items()} == {p: 10100 for p in S.PARAMS}
    for p, x in draws.items():
        _within_three_se(x, 0.0, 35.0 if p.startswith("vth") else 1.0)


def test_random_offsets_keep_each_parameter_apart(kit):
    """A sigma_R of its own for each parameter: a swapped kind or parameter fails."""
    devices = fab.devices_of(kit, S.ro_types()["ro2"])
    sigma_r = {"vth_n": 20.0, "vth_p": 30.0, "l_n": 0.5, "l_p": 1.5}
    draws = {p: [] for p in S.PARAMS}
    for i in range(1, 51):
        for stage in fab.offsets(11, 1, "ro2", i, 101, devices, sigma_r):
            for name, kind in devices:
                draws[f"vth_{kind}"].append(stage[name][0])
                draws[f"l_{kind}"].append(stage[name][1])
    for p, x in draws.items():
        _within_three_se(x, 0.0, sigma_r[p])


def test_global_offsets_have_sigma_g():
    """10000 dies, a sigma_G of its own for each parameter; sigma_G 0 gives G exactly 0."""
    sigma_g = {"vth_n": 35.0, "vth_p": 20.0, "l_n": 1.0, "l_p": 2.0}
    dies = [fab.global_offsets(11, d, sigma_g).as_dict() for d in range(1, 10001)]
    for p, key in zip(S.PARAMS, nl.PARAMS):
        _within_three_se([g[key] for g in dies], 0.0, sigma_g[p])
    zero = {p: 0.0 for p in S.PARAMS}
    assert all(fab.global_offsets(11, d, zero) == nl.Offsets() for d in range(1, 21))


# decks
def _deck_draws(text):
    """{stage: {device: (dvth_mV, l_nm)}} from the flat stages of a ring deck."""
    out, stage = {}, None
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == ".ends":
            stage = None
        elif f and f[0] == ".subckt":
            m = re.fullmatch(r"ro\d+_s(\d+)", f[1])
            stage = int(m.group(1)) if m else None
            if stage is not None:
                out[stage], vt = {}, {}
        elif stage is not None and f and re.fullmatch(r"V\w+_vt", f[0]):
            vt[f[0][1:-3]] = float(f[-1]) * 1e3
        elif stage is not None and f and f[0].startswith("X"):
            l_nm = next(float(x[2:-1]) for x in f if x.startswith("l=") and x.endswith("n"))
            out[stage][f[0][1:]] = (vt[f[0][1:]], l_nm)
    return out


@pytest.mark.spice
def test_an_instance_has_its_draws_at_every_supply(kit, chains, tmp_path):
    """ro2@1.20 and ro2@1.50: instance i carries the same per-transistor offsets at both supplies
    (read back from the decks), G plus its draws to the printed digits, and instance i+1 and
    die 2 other ones."""
    build = _build(tmp_path, chains)
    c = _campaign(kit, build, sensors=["ro2@1.20", "ro2@1.50", "ro1@1.20"])
    c.study.chains([c.types["ro1"], c.types["ro2"]])
    assert c.study.runner.stats["simulated"] == 0
    decks = {(die, sensor, insts[0]): _deck_draws(d.text) for d, die, sensor, insts in c.plan()}
    assert len(decks) == 2 * 3 * 3
    nominal_l = {d.inst: nl.spice_number(d.param("l")) * 1e9
                 for d in c.types["ro2"].subckt(kit).devices}
    kinds = dict(fab.devices_of(kit, c.types["ro2"]))
    for die in (1, 2):
        g = fab.global_offsets(11, die, S.SIGMA_G)
        for i in (1, 2, 3):
            low, high = decks[(die, "ro2@1.20", i)], decks[(die, "ro2@1.50", i)]
            assert len(low) == 3 and low == high
            for k, stage in enumerate(c.instance_offsets(die, "ro2", i)):
                for device, (dvth, dl) in stage.items():
                    kind = kinds[device]
                    assert low[k][device][0] == pytest.approx(g.vth_mV(kind) + dvth, abs=1e-4)
                    assert low[k][device][1] == pytest.approx(
                        nominal_l[device] + g.l_nm(kind) + dl, abs=0.006)
        for i in (1, 2):
            here, there = decks[(die, "ro2@1.20", i)], decks[(die, "ro2@1.20", i + 1)]
            assert all(here[k][d][0] != there[k][d][0] for k in here for d in here[k])
            assert decks[(die, "ro1@1.20", i)][0]["N0"] != here[0]["N0"]
    assert decks[(1, "ro2@1.20", 1)] != decks[(2, "ro2@1.20", 1)]


# campaigns
def _die(folder, k):
    return json.loads((folder / f"die{k}.json").read_text()), (folder / f"die{k}.csv").read_bytes()


@pytest.mark.spice
def test_the_job_count_changes_nothing(kit, chains, reference, tmp_path, capsys):
    """The command on 3 jobs in a build folder of its own gives the one-job campaign's die CSVs
    byte for byte and its die JSON but for the commit; the two dies differ."""
    ref_build, ref = reference
    build = _build(tmp_path, chains)
    assert cli.main(["fab", *SMALL, "--jobs", "3", "--build", str(build)]) == 0
    err = capsys.readouterr().err
    assert "14 decks simulated, 2 from cache" in err
    folder = build / "fab" / ref.name
    assert sorted(p.name for p in folder.iterdir()) == sorted(p.name for p in ref.iterdir()) == [
        "campaign.json", "die1.csv", "die1.json", "die2.csv", "die2.json"]
    for k in (1, 2):
        (die, table), (ref_die, ref_table) = _die(folder, k), _die(ref, k)
        assert table == ref_table and _without(die, "commit") == _without(ref_die, "commit")
    assert (_without(json.loads((folder / "campaign.json").read_text()), "commit", "core_seconds")
            == _without(json.loads((ref / "campaign.json").read_text()), "commit", "core_seconds"))

    (one, table1), (two, table2) = _die(ref, 1), _die(ref, 2)
    assert one["truth"]["G"] == fab.global_offsets(11, 1, S.SIGMA_G).as_dict()
    assert all(one["truth"]["G"][p] != two["truth"]["G"][p] for p in one["truth"]["G"])
    freqs = [[r["freq_MHz"] for r in csv.DictReader(io.StringIO(t.decode()))]
             for t in (table1, table2)]
    assert all(a != b for a, b in zip(*freqs)) and len(freqs[0]) == 6


@pytest.mark.spice
def test_decks_finishing_last_to_first_change_nothing(kit, chains, reference, tmp_path,
                                                      monkeypatch):
    """Every deck of a batch is handed to a worker of its own (12 jobs); ngspice runs one deck at
    a time, and a deck is handed back to the runner only once every later deck of its batch has
    been, so each batch finishes from its last deck to its first."""
    _, ref = reference
    batches, finished = [], []
    turn, one_at_a_time = threading.Condition(), threading.Lock()
    run, simulate = Runner.run, Runner._simulate

    def recording(self, decks, failures="raise"):
        batches.append([d.name for d in decks])
        return run(self, decks, failures)

    def last_to_first(self, deck, folder):
        with one_at_a_time:
            got = simulate(self, deck, folder)
        batch = batches[-1]
        later = set(batch[batch.index(deck.name) + 1:])
        with turn:
            assert turn.wait_for(lambda: later <= set(finished), timeout=300), deck.name
            finished.append(deck.name)
            turn.notify_all()
        return got
    monkeypatch.setattr(Runner, "run", recording)
    monkeypatch.setattr(Runner, "_simulate", last_to_first)
    build = _build(tmp_path, chains)
    folder = _campaign(kit, build, jobs=12).run()
    assert len(batches) == 3 and len(batches[2]) == 12
    assert finished == batches[1][::-1] + batches[2][::-1]
    for k in (1, 2):
        (die, table), (ref_die, ref_table) = _die(folder, k), _die(ref, k)
        assert table == ref_table and _without(die, "commit") == _without(ref_die, "commit")


@pytest.mark.spice
def test_global_only_leaves_the_main_campaign_alone(kit, reference, tmp_path):
    ref_build, ref = reference
    build = tmp_path / "build"
    shutil.copytree(ref_build, build)
    main = build / "fab" / ref.name
    before = _files(main)

    c = _campaign(kit, build, global_only=True, sigma_r={p: 0.0 for p in S.PARAMS})
    folder = c.run()
    assert folder != main and folder.name.endswith(f"-g-{c.inputs.digest()}")
    assert _files(main) == before
    assert sorted(p.name for p in (build / "fab").iterdir()) == sorted([main.name, folder.name])
    # one deck a die for each sensor; the chains and the nominal rings, the same decks as the
    # main campaign's, come from the cache
    assert c.study.runner.stats["simulated"] == 2 * 2

    for k in (1, 2):
        die, rows = fab.read_die(folder / f"die{k}.json")
        assert die["global_only"] is True and die["decks_per_sensor"] == 1
        assert die["truth"]["sigma_R"] == {p: 0.0 for p in nl.PARAMS}
        assert die["truth"]["G"] == json.loads((main / f"die{k}.json").read_text())["truth"]["G"]
        for sensor in SENSORS:
            mine = [r for r in rows if r["sensor"] == sensor]
            assert [r["instance"] for r in mine] == ["1", "2", "3"]
            assert len({(r["freq_MHz"], r["status"]) for r in mine}) == 1


def _other_inputs(folder, inputs):
    folder.mkdir(parents=True)
    (folder / "campaign.json").write_text(json.dumps({"inputs": {**inputs.as_dict(), "seed": 12}}))


@pytest.mark.parametrize("case,message", [
    (_other_inputs, r"holds a campaign of other inputs \(seed differ\)"),
    (lambda folder, inputs: folder.mkdir(parents=True), "has no campaign.json"),
    (lambda folder, inputs: (folder.mkdir(parents=True),
                             (folder / "campaign.json").write_text('{"inputs": {"stages"')),
     r"campaign\.json is garbled"),
    (lambda folder, inputs: (folder.mkdir(parents=True),
                             (folder / "campaign.json").write_text('{"campaign": "x"}')),
     r"campaign\.json is garbled"),
], ids=["other-inputs", "no-campaign-json", "cut-short", "no-inputs"])
def test_a_folder_of_other_inputs_is_refused(kit, tmp_path, case, message):
    c = _campaign(kit, tmp_path / "build")
    case(c.folder, c.inputs)
    before = _files(c.folder)
    with pytest.raises(fab.FabError, match=message) as e:
        c.run()
    assert str(c.folder) in str(e.value)
    assert _files(c.folder) == before
    assert c.study.runner.stats["decks"] == 0
    assert not (tmp_path / "build" / "cache").exists() and not list(tmp_path.rglob("deck.sp"))


# die files
def _rewrite_csv(folder, change):
    path = folder / "die1.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def _rewrite_json(folder, change):
    path = folder / "die1.json"
    die = json.loads(path.read_text())
    change(die)
    path.write_text(json.dumps(die))


def _row(n, **change):
    """Change fields of CSV line n (1 is the header)."""
    def edit(lines):
        row = dict(zip(fab.CSV_FIELDS, lines[n - 1].rstrip("\n").split(",")))
        row.update(change)
        lines[n - 1] = ",".join(row[f] for f in fab.CSV_FIELDS) + "\n"
        return lines
    return edit


GARBLED = {
    "json-cut-short": (lambda f: (f / "die1.json").write_text((f / "die1.json").read_text()[:200]),
                       "die1.json", "is garbled"),
    "json-key-missing": (lambda f: _rewrite_json(f, lambda r: r.pop("stopped_count")),
                         "die1.json", "lacks stopped_count"),
    "json-missing": (lambda f: (f / "die1.json").unlink(), "die1.json", "is missing"),
    "csv-missing": (lambda f: (f / "die1.csv").unlink(), "die1.csv", "is missing"),
    "csv-empty": (lambda f: (f / "die1.csv").write_text(""), "die1.csv", "columns none"),
    "csv-columns": (lambda f: _rewrite_csv(f, lambda l: ["sensor,instance,freq_MHz,status\n"]
                                           + l[1:]), "die1.csv", "columns"),
    "row-missing": (lambda f: _rewrite_csv(f, lambda l: l[:3] + l[4:]), "die1.csv",
                    "lacks 1 of the die's samples"),
    "row-repeated": (lambda f: _rewrite_csv(f, lambda l: l + [l[3]]), "die1.csv",
                     "line 8: ro1@1.20 instance 3 is repeated"),
    "row-of-no-sensor": (lambda f: _rewrite_csv(f, _row(2, sensor="ro3@1.20")), "die1.csv",
                         "line 2: ro3@1.20 instance 1 is not in the die's record"),
    "row-short": (lambda f: _rewrite_csv(f, lambda l: l[:1] + ["ro1@1.20,1\n"] + l[2:]),
                  "die1.csv", "line 2: status None"),
    "instance-word": (lambda f: _rewrite_csv(f, _row(3, instance="two")), "die1.csv", "line 3"),
    "freq-word": (lambda f: _rewrite_csv(f, _row(2, freq_MHz="fast")), "die1.csv", "line 2"),
    "freq-nan": (lambda f: _rewrite_csv(f, _row(2, freq_MHz="nan")), "die1.csv", "line 2"),
    "freq-zero": (lambda f: _rewrite_csv(f, _row(2, freq_MHz="0")), "die1.csv", "line 2"),
    "freq-empty": (lambda f: _rewrite_csv(f, _row(2, freq_MHz="")), "die1.csv", "line 2"),
    "status-unknown": (lambda f: _rewrite_csv(f, _row(4, status="slow")), "die1.csv",
                       "line 4: status 'slow'"),
    "stopped-with-frequency": (lambda f: _rewrite_csv(f, _row(5, status="stopped")), "die1.csv",
                               "line 5: a stopped instance has a frequency"),
    "stopped-not-counted": (lambda f: _rewrite_csv(f, _row(5, status="stopped", freq_MHz="",
                                                           dF_pct="")),
                            "die1.csv", "has 1 stopped instances, die1.json says 0"),
    "count-without-rows": (lambda f: _rewrite_json(f, lambda r: r.update(stopped_count=1)),
                           "die1.csv", "has 0 stopped instances, die1.json says 1"),
    "instances-word": (lambda f: _rewrite_json(f, lambda r: r.update(instances="3")), "die1.json",
                       "is garbled (die, instances and stopped_count must be counts"),
    "count-word": (lambda f: _rewrite_json(f, lambda r: r.update(stopped_count="0")), "die1.json",
                   "is garbled (die, instances and stopped_count must be counts"),
    "die-word": (lambda f: _rewrite_json(f, lambda r: r.update(die="x")), "die1.json",
                 "is garbled (die, instances and stopped_count must be counts"),
    "more-instances": (lambda f: _rewrite_json(f, lambda r: r.update(instances=4)), "die1.csv",
                       "lacks 2 of the die's samples"),
}


@pytest.mark.spice
def test_a_die_file_reads_back(reference):
    die, rows = fab.read_die(reference[1] / "die1.json")
    assert die["die"] == 1 and die["stopped_count"] == 0 and len(rows) == 6
    assert all(r["status"] == "ok" and float(r["freq_MHz"]) > 0 for r in rows)


@pytest.mark.spice
@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_die_file_fails(reference, tmp_path, case):
    garble, name, message = GARBLED[case]
    folder = tmp_path / reference[1].name
    shutil.copytree(reference[1], folder)
    garble(folder)
    with pytest.raises(fab.FabError) as e:
        fab.read_die(folder / "die1.json")
    assert str(folder / name) in str(e.value) and message in str(e.value), str(e.value)


@pytest.mark.spice
def test_a_die_file_of_another_number_fails(reference, tmp_path):
    folder = tmp_path / reference[1].name
    shutil.copytree(reference[1], folder)
    _rewrite_json(folder, lambda r: r.update(die=2))
    with pytest.raises(fab.FabError, match="die1.json"):
        fab.read_die(folder / "die1.json")


# stops and reruns
@pytest.mark.spice
def test_a_rerun_simulates_only_what_is_missing(kit, chains, reference, tmp_path, monkeypatch):
    """Interrupted at its 8th simulated deck (2 nominal decks and 5 samples done), then run
    again: 7 decks simulated, 9 from the cache, and the one-job campaign's files."""
    build = _build(tmp_path, chains)
    simulate, calls = Runner._simulate, []

    def stop_at_eight(self, deck, folder):
        calls.append(deck.name)
        if len(calls) == 8:
            raise KeyboardInterrupt
        return simulate(self, deck, folder)
    monkeypatch.setattr(Runner, "_simulate", stop_at_eight)
    first = _campaign(kit, build, jobs=1)
    with pytest.raises(Interrupted):
        first.run()
    monkeypatch.undo()
    assert first.study.runner.stats["simulated"] == 7 and not first.folder.exists()
    assert len(list((build / "cache").rglob("*.json"))) == 4 + 7

    again = _campaign(kit, build, jobs=3)
    again.run()
    stats = again.study.runner.stats
    assert (stats["simulated"], stats["hits"], stats["decks"]) == (7, 9, 16)
    for k in (1, 2):
        assert _die(again.folder, k)[1] == _die(reference[1], k)[1]


@pytest.mark.spice
def test_an_instance_that_stops_is_counted(kit, chains, reference, tmp_path, monkeypatch):
    """Instance 2 of die 1 gets a window 0.2 times the nominal ring's time, too short for its
    counted crossings; every other deck keeps its own."""
    deck = S.Study.deck

    def short(self, t, v, tag, what, window=S.WINDOW_NOMINAL, **kw):
        window = 0.2 if tag.endswith(".die1.i2") else window
        return deck(self, t, v, tag, what, window=window, **kw)
    monkeypatch.setattr(S.Study, "deck", short)
    build = _build(tmp_path, chains)
    folder = _campaign(kit, build).run()

    die, rows = fab.read_die(folder / "die1.json")
    assert die["stopped"] == {s: [2] for s in SENSORS} and die["stopped_count"] == 2
    ref_rows = fab.read_die(reference[1] / "die1.json")[1]
    assert len(rows) == len(ref_rows) == 6
    for r, ref_row in zip(rows, ref_rows):
        if r["instance"] == "2":
            assert (r["freq_MHz"], r["dF_pct"], r["status"]) == ("", "", "stopped")
        else:
            assert r == ref_row
    assert _die(folder, 2)[1] == _die(reference[1], 2)[1]
    assert fab.read_die(folder / "die2.json")[0]["stopped_count"] == 0


@pytest.mark.spice
def test_a_deck_that_fails_otherwise_is_an_error(kit, chains, tmp_path, monkeypatch):
    """An ngspice on PATH that exits 1 on die 1's instance 3 and runs the real one otherwise."""
    real = shutil.which("ngspice")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!/bin/sh\nif grep -q '\\.die1\\.i3:' deck.sp 2>/dev/null; then\n"
                    f"  echo 'Error: no such device' >&2\n  exit 1\nfi\nexec {real} \"$@\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    build = _build(tmp_path, chains)
    c = _campaign(kit, build)
    with pytest.raises(fab.FabError, match=r"not because its ring stopped: .*die1\.i3: ngspice "
                                           r"exited 1"):
        c.run()
    assert not c.folder.exists()


# global-only decks
def _stub_chains(campaign):
    """The chains' nominal figures without ngspice: a deck is written, never run."""
    for sensor in campaign.inputs.sensors:
        t, v = fab.parse_sensor(sensor)
        campaign.study.nominal[(t, v)] = {"stage_delay_ps": 20.0, "step_ps": 2.0,
                                          "period_pred_ns": 2 * campaign.inputs.stages * 0.02}


def _stage_values(text, stage):
    """{device: (dvth_mV, l_nm)} of the .subckt `stage` in a deck."""
    out, vt, inside = {}, {}, False
    for line in text.splitlines():
        f = line.split()
        if f[:2] == [".subckt", stage]:
            inside = True
        elif inside and f and f[0] == ".ends":
            break
        elif inside and f and re.fullmatch(r"V\w+_vt", f[0]):
            vt[f[0][1:-3]] = float(f[-1]) * 1e3
        elif inside and f and f[0].startswith("X"):
            l_nm = next(float(x[2:-1]) for x in f if x.startswith("l=") and x.endswith("n"))
            out[f[0][1:]] = (vt[f[0][1:]], l_nm)
    return out


def test_a_global_only_deck_carries_its_dies_g(kit, tmp_path):
    """One deck a sensor a die, standing for every instance; every device of its stage carries
    the die's G, read back from the deck's gate sources and lengths, for two dies."""
    c = _campaign(kit, tmp_path, global_only=True, sigma_r={p: 0.0 for p in S.PARAMS})
    _stub_chains(c)
    plan = c.plan()
    assert [(die, sensor, insts) for _, die, sensor, insts in plan] == [
        (die, sensor, [1, 2, 3]) for die in (1, 2) for sensor in SENSORS]
    g1, g2 = (fab.global_offsets(11, die, S.SIGMA_G) for die in (1, 2))
    assert all(abs(a) > 1e-3 and a != b for a, b in zip(g1.as_dict().values(),
                                                        g2.as_dict().values()))
    for deck, die, sensor, _ in plan:
        ro = fab.parse_sensor(sensor)[0]
        g = g1 if die == 1 else g2
        devices = c.types[ro].subckt(kit).devices
        got = _stage_values(deck.text, f"{ro}_stage")
        assert sorted(got) == sorted(d.inst for d in devices), deck.name
        for d in devices:
            nominal_l = nl.spice_number(d.param("l")) * 1e9
            assert got[d.inst][0] == pytest.approx(g.vth_mV(d.kind), abs=1e-4), (deck.name, d.inst)
            assert got[d.inst][1] == pytest.approx(nominal_l + g.l_nm(d.kind), abs=0.006), (
                deck.name, d.inst)


# --sets from a sensors run
SET_SIZE = 4


def _roset_path(kit, build, stages=3):
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    types = [n for n, t in S.ro_types().items() if not t.candidate_only]
    return Path(build) / "sensors" / S.run_key(stages, vdds, kit.corner, types, SET_SIZE) / "roset.json"


def _designs(kit):
    return {n: S.design_hash(kit, t) for n, t in S.ro_types().items() if not t.candidate_only}


def _write_roset(kit, build, sets, designs):
    """A roset.json as `murocor sensors` writes it, with only what fab reads: its key, its sets
    and the designs it was made on (None: no record)."""
    path = _roset_path(kit, build)
    record = {"key": path.parent.name,
              "sets": {name: {"set": list(names), "vth_gain": 0.1} for name, names in sets.items()}}
    if designs is not None:
        record["designs"] = designs
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


SETS = {"estimation": ["ro1@1.08", "ro2@1.20", "ro3@1.50", "ro4@1.20"],
        "eq4-best": ["ro3@1.50", "ro5@1.08", "ro1@1.08", "ro2@1.50"],
        "eq4-worst": ["ro2@1.08", "ro2@1.20", "ro2@1.50", "ro4@1.50"]}


@pytest.mark.parametrize("chosen, sensors", [
    (["estimation", "eq4-best"], SETS["estimation"] + ["ro5@1.08", "ro2@1.50"]),
    (["eq4-best", "estimation"], SETS["eq4-best"] + ["ro2@1.20", "ro4@1.20"]),
    (["eq4-worst", "estimation"], SETS["eq4-worst"] + ["ro1@1.08", "ro3@1.50", "ro4@1.20"]),
], ids=["estimation-first", "eq4-best-first", "eq4-worst-first"])
def test_sets_resolve_to_their_union_in_order(kit, tmp_path, chosen, sensors):
    _write_roset(kit, tmp_path, SETS, _designs(kit))
    inputs = _inputs(kit, tmp_path, sensors=None, set_names=chosen)
    assert list(inputs.sensors) == sensors
    assert inputs.sets == {name: SETS[name] for name in chosen}
    assert inputs.supplies == tuple(sorted({float(s.split("@")[1]) for s in sensors}))


@pytest.mark.parametrize("designs, message", [
    ("ro3", "was made on other designs of ro3: rerun `murocor sensors --stages 3 "
            "--vdd-from-liberty --set-size 4`"),
    ("ro5", "was made on other designs of ro5: rerun `murocor sensors --stages 3 "),
    ("gone", "has no record of the ring designs (an older murocor): rerun `murocor sensors "),
    ("a-list", "is garbled or from an older murocor (designs is not a map)"),
], ids=["ro3-changed", "ro5-changed", "no-record", "a-list"])
def test_a_roset_of_other_designs_is_refused(kit, tmp_path, designs, message):
    now = _designs(kit)
    record = {"gone": None, "a-list": list(now.values())}.get(designs, dict(now))
    if designs in now:
        record[designs] = "0" * 16
    path = _write_roset(kit, tmp_path, SETS, record)
    with pytest.raises(fab.FabError) as e:
        _inputs(kit, tmp_path, sensors=None, set_names=["eq4-best"])
    assert str(e.value).startswith(f"{path} ") and message in str(e.value), str(e.value)
    assert "\n" not in str(e.value)


def _screening_leaving_out(tmp_path, monkeypatch, sensor):
    record = json.loads(S.SCREEN_FILE.read_text())
    record["left_out"][sensor] = ["G+-+-: slows 3.20x"]
    path = tmp_path / "ro_screening.json"
    path.write_text(json.dumps(record))
    monkeypatch.setattr(S, "SCREEN_FILE", path)


def test_a_set_naming_a_sensor_left_out_by_screening_is_refused(kit, tmp_path, monkeypatch):
    """ro5@1.08, in eq4-best only, failed a screening newer than the sensors run: --sets
    refuses eq4-best as --sensors refuses the sensor, and takes the estimation set."""
    path = _write_roset(kit, tmp_path, SETS, _designs(kit))
    _screening_leaving_out(tmp_path, monkeypatch, "ro5@1.08")
    for chosen in (["eq4-best"], ["estimation", "eq4-best"]):
        with pytest.raises(fab.FabError, match=re.escape(
                f"--sets {','.join(chosen)} ({path}): ro5@1.08 failed screening (G+-+-: slows "
                "3.20x)")):
            _inputs(kit, tmp_path, sensors=None, set_names=chosen)
    with pytest.raises(fab.FabError, match=re.escape("--sensors: ro5@1.08 failed screening")):
        _inputs(kit, tmp_path, sensors=["ro1@1.08", "ro5@1.08"])
    inputs = _inputs(kit, tmp_path, sensors=None, set_names=["estimation"])
    assert list(inputs.sensors) == SETS["estimation"]


def test_sets_check_the_screenings_designs(kit, tmp_path, monkeypatch):
    """A screening made on another ro4 is stale for --sets as for --sensors."""
    _write_roset(kit, tmp_path, SETS, _designs(kit))
    record = json.loads(S.SCREEN_FILE.read_text())
    record["designs"]["ro4"] = "0" * 16
    path = tmp_path / "ro_screening.json"
    path.write_text(json.dumps(record))
    monkeypatch.setattr(S, "SCREEN_FILE", path)
    with pytest.raises(S.SensorError, match=r"is stale for ro4 \(its design changed\)"):
        _inputs(kit, tmp_path, sensors=None, set_names=["estimation"])
    assert list(_inputs(kit, tmp_path, sensors=None, set_names=["eq4-best"]).sensors) == \
        SETS["eq4-best"]
