import io
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from murocor import sensors as S
from murocor.kit import Kit, KitError
from murocor.roset import RoSetError
from murocor.spice import MeasureError, SpiceError


def test_supplies_from_liberty(kit):
    sup = S.supplies_from_liberty(kit)
    assert [v for v, _ in sup] == [1.08, 1.2, 1.5]
    assert [f.name for _, f in sup] == ["sg13g2_stdcell_slow_1p08V_125C.lib",
                                        "sg13g2_stdcell_typ_1p20V_25C.lib",
                                        "sg13g2_stdcell_typ_1p50V_25C.lib"]


def _fake_kit(tmp_path, kit, garble=None, drop=None):
    """A kit tree whose Liberty folder is a copy that can be garbled or thinned."""
    root = tmp_path / "pdk"
    k = root / kit.name
    (k / "libs.tech").mkdir(parents=True)
    os.symlink(kit.pdk_dir / "libs.tech" / "ngspice", k / "libs.tech" / "ngspice")
    stdcell = k / "libs.ref" / "sg13g2_stdcell"
    stdcell.mkdir(parents=True)
    os.symlink(kit.cells_spice.parent, stdcell / "spice")
    (stdcell / "lib").mkdir()
    for f in kit.liberty_files():
        if f.name == drop:
            continue
        text = f.read_text()
        if f.name == garble:
            text = text[: len(text) // 2]
        (stdcell / "lib" / f.name).write_text(text)
    return Kit.at(root)


def test_missing_or_garbled_liberty_fails(tmp_path, kit):
    with pytest.raises(KitError, match="could not be parsed"):
        S.supplies_from_liberty(_fake_kit(tmp_path / "g", kit, garble="sg13g2_stdcell_typ_1p50V_25C.lib"))
    with pytest.raises(S.SensorError, match="typ_1p20V"):
        S.supplies_from_liberty(_fake_kit(tmp_path / "d", kit, drop="sg13g2_stdcell_typ_1p20V_25C.lib"))


def test_nominal_voltage_against_a_whole_parse(kit):
    from murocor.kit import read_liberty
    path = kit.shipped_liberty_path()
    assert S.nominal_voltage(path) == float(read_liberty(path).get("nom_voltage")) == 1.2


@pytest.mark.parametrize("header, error, message", [
    ("  nom_temperature : 25;", S.SensorError, "has no nom_voltage"),
    ("  nom_voltage : 1.2;\n  nom_voltage : 1.5;", S.SensorError, "more than one nom_voltage"),
    ("  nom_voltage : high;", S.SensorError, "nom_voltage 'high' is not a number"),
    ("  nom_voltage : 1.2; {", KitError, "braces don't balance")])
def test_a_bad_library_header_is_refused(tmp_path, header, error, message):
    path = tmp_path / "nokit.lib"
    path.write_text(f"library (nokit) {{\n{header}\n  cell (x) {{\n    nom_voltage : 9;\n  }}\n}}\n")
    with pytest.raises(error, match=message):
        S.nominal_voltage(path)


def test_a_cell_group_never_gives_the_library_its_voltage(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n  nom_voltage : 1.08;\n  cell (x) {\n    nom_voltage : 9;\n  }\n}\n")
    assert S.nominal_voltage(path) == 1.08


def test_fit_time_step_and_offsets():
    k, c = S.fit_sensitivity({x: 2.5 * x - 0.4 * x * x for x in (-1, -0.5, 0, 0.5, 1)})
    assert (k, c) == (pytest.approx(2.5), pytest.approx(-0.4))
    assert S.time_step_ps(33.3) == 3.3 and S.time_step_ps(0.5) == 0.1
    o = S.offsets_of({"vth_n": 1.0, "l_p": -0.5})
    assert (o.dvth_n_mV, o.dvth_p_mV, o.dl_n_nm, o.dl_p_nm) == (35.0, 0.0, 0.0, -0.5)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "murocor", "sensors", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_even_stages_and_nokit_fail(tmp_path):
    r = _cli("--stages", "20", "--vdd", "1.2", "--build", str(tmp_path))
    assert r.returncode == 1 and "odd" in r.stderr
    r = _cli("--scale", "ci", "--vdd-from-liberty", "--kit", "nokit", "--build", str(tmp_path))
    assert r.returncode == 1 and "nokit" in r.stderr
    r = _cli("--scale", "ci", "--vdd", "1.2,abc", "--build", str(tmp_path))
    assert r.returncode == 1 and "not a comma-separated" in r.stderr


@pytest.mark.spice
def test_ring_frequency_against_a_driven_chain(kit, tmp_path):
    """The ring's period against 2N stage delays of a driven chain of the same stages: a second
    simulation, within 2%."""
    study = S.Study(kit, 21, [1.2], tmp_path, 4, io.StringIO(), "t")
    t = S.ro_types()["ro1"]
    study.chains([t])
    n = study.nominal[("ro1", 1.2)]
    r = study.run_plan([(study.deck(t, 1.2, "nom", "nominal"), 2.0, t, 1.2, None)])[0]
    period = 1e9 / study.frequency(r)
    assert abs(period / n["period_pred_ns"] - 1) < 0.02, (period, n)


@pytest.mark.spice
def test_a_ring_that_stops_raises(kit, tmp_path):
    study = S.Study(kit, 5, [1.08], tmp_path, 2, io.StringIO(), "t")
    t = S.ro_types()["ro2pass"]
    study.chains([t])
    dead = study.deck(t, 1.08, "dead", "every NMOS at +600 mV", offsets=S.nl.Offsets(dvth_n_mV=600))
    with pytest.raises(SpiceError, match="span"):
        study.run_plan([(dead, 2.0, t, 1.08, None)])


@pytest.mark.spice
def test_ring_reading_against_the_reference(kit, tmp_path):
    """ro2 at 1.20 V, 21 stages, nominal: the ring deck as murocor writes it (2 periods dropped
    and 3 counted at stage 0's node, the run ending at the last counted crossing) against the
    reference reading of the same ring (4 dropped and 12 counted): a second simulation, within
    50 ppm."""
    study = S.Study(kit, 21, [1.2], tmp_path, 2, io.StringIO(), "t")
    t = S.ro_types()["ro2"]
    study.chains([t])
    deck = study.deck(t, 1.2, "nom", "nominal")
    reference = study.deck(t, 1.2, "nom.ref", "nominal, reference", reading=S.REFERENCE)

    assert " autostop\n" in deck.text and deck.measures() == ["span0"]
    assert "RISE=3 TARG v(xs0.x) VAL=0.6 RISE=6" in deck.text
    assert reference.measures() == ["span0"] and "RISE=5 TARG v(xs0.x) VAL=0.6 RISE=17" in reference.text
    m, m_ref = study.runner.run([deck, reference])
    f, f_ref = study.frequency(m), study.frequency(m_ref, S.REFERENCE)
    print(f"\nreading {f / 1e6:.5f} MHz, reference {f_ref / 1e6:.5f} MHz, "
          f"{1e6 * (f / f_ref - 1):+.1f} ppm")
    assert abs(f / f_ref - 1) < 50e-6


@pytest.mark.parametrize("order", [1, -1])
def test_stage_averaged_period(order):
    """The period is the mean over every stage's span, whatever order the measures come in; a
    stage whose crossing is missing, or a span of a stage the ring does not have, fails."""
    spans = {"span0": 3.0e-9, "span1": 3.3e-9, "span2": 2.4e-9}
    m = dict(list(spans.items())[::order])
    one = S.Reading(1, 1, True)
    assert S.period_from(m, 3, one) == pytest.approx(2.9e-9, rel=1e-12)
    assert S.period_from({k: 2 * v for k, v in m.items()}, 3, S.Reading(1, 2, True)) == \
        pytest.approx(2.9e-9, rel=1e-12)
    with pytest.raises(S.SensorError, match="span1 missing"):
        S.period_from({k: v for k, v in m.items() if k != "span1"}, 3, one)
    with pytest.raises(S.SensorError, match="expected span0 to span1"):
        S.period_from(m, 2, one)


def test_central_difference_and_curvature_by_hand():
    """dF of +3.1% at +1 sigma_G and -2.5% at -1: k = (3.1 + 2.5) / 2 = 2.8, c = (3.1 - 2.5) / 2 =
    0.3; a missing level fails."""
    k, c = S.central_sensitivity({-1.0: -2.5, 0.0: 0.0, 1.0: 3.1})
    assert (k, c) == (pytest.approx(2.8), pytest.approx(0.3))
    k, c = S.central_sensitivity({-1.0: 3.1, 0.0: 0.0, 1.0: -2.5})
    assert (k, c) == (pytest.approx(-2.8), pytest.approx(0.3))
    with pytest.raises(S.SensorError, match="missing"):
        S.central_sensitivity({-1.0: -2.5, 1.0: 3.1})


@pytest.fixture(scope="session")
def ci_sensors(kit):
    """The CI-scale sensors run, read where `make run` wrote it."""
    from conftest import main_job_sensors
    return main_job_sensors(kit)


@pytest.mark.spice
def test_signs(ci_sensors):
    """+1 sigma on Vth_n or L_n lowers ro1's frequency; the NMOS-loaded ring leans on Vth_n more
    than on Vth_p (a swapped N/P column fails this)."""
    _, rows = ci_sensors
    r1 = rows["ro1@1.20"]
    assert float(r1["dF_vth_n_+1"]) < 0 and float(r1["dF_l_n_+1"]) < 0
    assert float(r1["dF_vth_p_+1"]) < 0
    r2 = rows["ro2@1.20"]
    assert abs(float(r2["k_vth_n"])) > abs(float(r2["k_vth_p"]))


@pytest.mark.parametrize("order", [1, -1])
def test_pick_supplies_in_either_order(order):
    found = [(1.32, "sg13g2_stdcell_fast_1p32V_m40C.lib"), (1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"),
             (1.2, "sg13g2_stdcell_typ_1p20V_25C.lib"), (1.5, "sg13g2_stdcell_typ_1p50V_25C.lib"),
             (1.65, "sg13g2_stdcell_fast_1p65V_m40C.lib"), (1.35, "sg13g2_stdcell_slow_1p35V_125C.lib")]
    got = S.pick_supplies(found[::order])
    assert [v for v, _ in got] == [1.08, 1.2, 1.5]
    # just past the lv devices' 1.5 V: 1.51 is not taken, 1.5 is
    got = S.pick_supplies(found[::order] + [(1.51, "x.lib")])
    assert got[-1][0] == 1.5
    with pytest.raises(S.SensorError, match="typ_1p20V"):
        S.pick_supplies([f for f in found if "typ_1p20V" not in f[1]])


def test_screen_verdict_limits():
    assert S.screen_verdict(300.0, 100.0 / 0.999)[1] == "ok"           # 2.997x
    assert S.screen_verdict(300.0, 99.9)[1].startswith("slows 3.00x")   # 3.003x
    slow, v = S.screen_verdict(300.0, None)
    assert slow is None and v.startswith("stops")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_and_sizes_in_either_order(order):
    rows = [{"sensor": "a", "point": "G++++", "slowdown": 1.2},
            {"sensor": "a", "point": "XN0", "slowdown": 1.5},
            {"sensor": "a", "point": "G----", "slowdown": 0.8},
            {"sensor": "b", "point": "G+---", "slowdown": None},
            {"sensor": "b", "point": "G++++", "slowdown": 9.0}][::order]
    w = S.worst_points(rows)
    assert w["a"] == (1.5, "XN0") and w["b"][1] == "G+---"
    sizes = [{"sizes": {"n": 1}, "share_l_n": 0.1, "share_l_p": 0.3},
             {"sizes": {"n": 2}, "share_l_n": 0.4, "share_l_p": 0.2}][::order]
    assert S.pick_sizes(sizes, "share_l_n") == {"n": 2}
    assert S.pick_sizes(sizes, "share_l_p") == {"n": 1}


@pytest.mark.spice
@pytest.mark.parametrize("ro, param, other", [("ro2", "vth_n", "vth_p"), ("ro3", "vth_p", "vth_n"),
                                              ("ro1", "l_p", "l_n")])
def test_sensitivity_against_a_driven_chain(kit, tmp_path, ci_sensors, ro, param, other):
    """A ring's dF at +1 sigma_G (sensitivity.csv) against the period change of a driven chain of
    the same stages at the same offset, through the same writer: a second simulation, within 10%.
    A factor of 2 fails it, and so does the row's other column named here."""
    _, rows = ci_sensors
    t = S.ro_types()[ro]
    nom = S.Bench(kit, 21).chain_deck(t, 1.2)
    sub = t.subckt(kit)
    plain_net = S.nl.cell_subckt(sub, S.nl.Offsets(), name=f"{ro}_stage")
    shifted_net = S.nl.cell_subckt(sub, S.offsets_of({param: 1.0}), name=f"{ro}_stage")
    assert plain_net in nom.text and shifted_net != plain_net
    shifted = S.Deck(f"chain.{ro}.{param}+1", nom.text.replace(plain_net, shifted_net))
    from murocor.spice import Runner
    m0, m1 = Runner(kit, tmp_path, 2, stream=io.StringIO()).run([nom, shifted])
    df_chain = 100 * ((m0["d_a"] + m0["d_b"]) / (m1["d_a"] + m1["d_b"]) - 1)
    row = rows[f"{ro}@1.20"]
    df_csv = float(row[f"dF_{param}_+1"])
    print(f"{ro} {param}: ring {df_csv:+.3f}%, chain {df_chain:+.3f}%")
    assert abs(df_csv / df_chain - 1) < 0.10, (df_csv, df_chain)
    assert abs(float(row[f"dF_{other}_+1"]) / df_chain - 1) > 0.5, (row[f"dF_{other}_+1"], df_chain)


# a stand-in for ngspice at the level of the study: each sensor's dF is linear in the offsets,
# with a vector of its own, so every set has its own angles
FAKE_K = {"ro1": (-4.0, -3.0, -0.2, -0.3), "ro2": (-12.0, -1.5, -0.1, -0.4),
          "ro3": (-1.2, -11.0, -0.3, -0.1), "ro4": (-6.0, -2.0, -0.9, -0.2),
          "ro5": (-2.5, -6.5, -0.2, -1.0)}


def _fake_study(monkeypatch, calls, fail=None, gain=1.0):
    import re

    def chains(self, types):
        calls.append(("chains", len(types)))
        for t in types:
            for v in self.vdds:
                self.nominal[(t.name, v)] = {"stage_delay_ps": 20.0, "step_ps": 2.0,
                                             "period_pred_ns": 2 * self.stages * 0.02}

    def run_plan(self, plan, failures="raise"):
        calls.append(("rings", len(plan)))
        if fail == "rings":
            raise SpiceError("deck ring.ro1.1p20.s21.nom: ngspice exited 1")
        out = []
        for deck, _, t, v, _ in plan:
            m = re.search(r"sens\.(\w+?)([+-][\d.]+)$", deck.name)
            df = 0.0
            if m:
                # each parameter leans on the supply its own way, so the vectors of one type
                # at three supplies are not parallel
                j = S.PARAMS.index(m.group(1))
                k = FAKE_K[t.name][j] * (1.2 / v) ** (1 + j) * gain
                df = k * float(m.group(2))
            period = self.nominal[(t.name, v)]["period_pred_ns"] * 1e-9 / (1 + df / 100)
            nodes = self.stages if S.READING.every_stage else 1
            out.append({f"span{k}": S.READING.count * period for k in range(nodes)})
        return out
    monkeypatch.setattr(S.Study, "chains", chains)
    monkeypatch.setattr(S.Study, "run_plan", run_plan)


def _files(folder):
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir())}


VDDS = [1.08, 1.2, 1.5]


def test_runs_with_other_inputs_keep_their_own_folders(monkeypatch, tmp_path, kit):
    """A run keyed by its stages, supplies, corner, types and set size: a later run with other
    types or another set size leaves an earlier run's folder as it was, and each folder reads
    back as one run."""
    from murocor import report_sensors as R
    calls = []
    _fake_study(monkeypatch, calls)
    a = S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro1", "ro2"], stream=io.StringIO())
    before = _files(a)
    b = S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro2", "ro1", "ro3"], stream=io.StringIO())
    # a set of all six sensors: exactly as many as passed screening
    c = S.run(kit, 21, VDDS, tmp_path, 1, 6, ["ro1", "ro2"], stream=io.StringIO())
    assert len({a, b, c}) == 3 and _files(a) == before
    assert b.name == "s21-1p08_1p20_1p50-tt-ro1_ro2_ro3-n4"   # the types in their own order
    for folder, types, size in ((a, ["ro1", "ro2"], 4), (b, ["ro1", "ro2", "ro3"], 4),
                                (c, ["ro1", "ro2"], 6)):
        rows, roset, _ = R.read_run(folder)
        assert roset["types"] == types and roset["set_size"] == size
        assert [r["sensor"] for r in rows] == [S.sensor_name(t, v) for t in types for v in VDDS]
        assert all(len(roset["sets"][x]["set"]) == size
                   for x in ("estimation", "eq4-best", "eq4-worst"))
    assert not [p for p in tmp_path.glob("sensors/.*")]
    # a folder renamed after its run no longer reads as that run
    a.rename(a.with_name("s21-1p08_1p20_1p50-tt-ro1_ro2_ro4-n4"))
    with pytest.raises(R.ReportError, match="roset.json was written for 's21-1p08_1p20_1p50-tt-ro1_ro2-n4'"):
        R.read_run(a.with_name("s21-1p08_1p20_1p50-tt-ro1_ro2_ro4-n4"))


def test_a_failed_run_leaves_the_last_good_folder(monkeypatch, tmp_path, kit):
    calls = []
    _fake_study(monkeypatch, calls)
    a = S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro1", "ro2"], stream=io.StringIO())
    before = _files(a)
    # other figures this time, and a failure once the sensitivities are in hand, as a set that
    # can't be scored would fail
    _fake_study(monkeypatch, calls, gain=1.5)

    def no_sets(*args):
        raise RoSetError("a sensitivity vector of length zero has no angle")
    monkeypatch.setattr(S, "score_sets", no_sets)
    with pytest.raises(RoSetError):
        S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro1", "ro2"], stream=io.StringIO())
    assert _files(a) == before
    _fake_study(monkeypatch, calls, fail="rings", gain=1.5)
    with pytest.raises(SpiceError):
        S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro1", "ro2"], stream=io.StringIO())
    assert _files(a) == before


@pytest.mark.parametrize("size, types, message", [
    (4, ["ro1"], "the run has only 3 sensors"), (3, None, "4 parameters need at least 4"),
    (0, None, "4 parameters"), (16, None, "the run has only 15 sensors")])
def test_set_size_is_refused_before_any_deck(monkeypatch, tmp_path, kit, size, types, message):
    calls = []
    _fake_study(monkeypatch, calls)
    with pytest.raises(S.SensorError, match=message):
        S.run(kit, 21, VDDS, tmp_path, 1, size, types, stream=io.StringIO())
    assert calls == [] and not (tmp_path / "sensors").exists()


def test_screening_of_another_corner_is_refused(kit):
    ss = Kit.at(kit.root, corner="ss")
    with pytest.raises(S.SensorError, match="was run at corner tt; sensors at corner ss"):
        S.load_screening(ss, [S.ro_types()["ro1"]], VDDS)
    assert S.load_screening(kit, [S.ro_types()["ro1"]], VDDS) is not None


def _least_gain_set(vectors):
    """The 4-sensor set whose least-squares inverse gives the least Vth error, from numpy's
    pseudo-inverse of every subset."""
    best = None
    for combo in itertools.combinations(sorted(vectors), 4):
        K = np.array([vectors[n] for n in combo], float)
        if np.linalg.matrix_rank(K) < 4:
            continue
        inverse = np.linalg.pinv(K)
        gain = max(np.linalg.norm(inverse[0]), np.linalg.norm(inverse[1]))
        if best is None or gain < best[0]:
            best = (gain, list(combo))
    return best


def test_the_estimation_set_is_the_least_gain_set(monkeypatch, tmp_path, kit):
    """Every type at three supplies: roset.json's estimation set is the least-gain set of its
    own vectors, which here is not the Eq. (4) best set, and fab's `--sets estimation,eq4-best`
    takes the estimation set's sensors, then eq4-best's not already named."""
    _fake_study(monkeypatch, [])
    out = S.run(kit, 21, VDDS, tmp_path, 1, 4, None, stream=io.StringIO())
    roset = json.loads((out / "roset.json").read_text())
    gain, least = _least_gain_set(roset["vectors"])
    sets = {name: roset["sets"][name]["set"] for name in ("estimation", "eq4-best")}
    assert len(roset["vectors"]) == 15 and sets["eq4-best"] != least
    assert sets["estimation"] == least
    assert roset["sets"]["estimation"]["vth_gain"] == pytest.approx(gain)

    from murocor import fab
    inputs = fab.resolve(kit, tmp_path, 21, 1, 1, 11, dict(S.SIGMA_G), dict(S.SIGMA_R), False,
                         ["estimation", "eq4-best"], None)
    extra = [n for n in sets["eq4-best"] if n not in sets["estimation"]]
    assert 0 < len(extra) < 4
    assert list(inputs.sensors) == sets["estimation"] + extra
    assert inputs.sets == sets


def test_roset_records_the_designs_of_its_types(monkeypatch, tmp_path, kit):
    _fake_study(monkeypatch, [])
    out = S.run(kit, 21, VDDS, tmp_path, 1, 4, ["ro1", "ro3"], stream=io.StringIO())
    roset = json.loads((out / "roset.json").read_text())
    types = S.ro_types()
    assert roset["designs"] == {n: S.design_hash(kit, types[n]) for n in ("ro1", "ro3")}
    assert roset["designs"]["ro1"] != roset["designs"]["ro3"]


def _ring_measures(period_s):
    """A ring deck's measures for a ring of this period."""
    return {"span0": S.READING.count * period_s}


FAILED_DECK = "ring.ro3.1p20.s21.screen.G+-+-"


@pytest.mark.parametrize("failure, stopped", [
    (MeasureError(f"deck {FAILED_DECK}: span0: failed", ["span0"], ["span0: failed"]), True),
    (SpiceError(f"deck {FAILED_DECK}: ngspice exited 1"), False),
    (MeasureError(f"deck {FAILED_DECK}: span0: not a number ('x')", [],
                  ["span0: not a number ('x')"]), False),
], ids=["misses-its-crossings", "ngspice-exits-1", "not-a-number"])
def test_screening_counts_only_a_ring_that_misses_its_crossings(monkeypatch, tmp_path, kit,
                                                                failure, stopped):
    """Every screening deck runs at its nominal period but one, which fails: a ring that misses
    its crossings is left out as a stop; a deck that fails otherwise is an error naming it."""
    _fake_study(monkeypatch, [])

    def run_plan(self, plan, failures="raise"):
        assert failures == "return"
        return [failure if deck.name == FAILED_DECK
                else _ring_measures(self.nominal[(t.name, v)]["period_pred_ns"] * 1e-9)
                for deck, _, t, v, _ in plan]
    monkeypatch.setattr(S.Study, "run_plan", run_plan)
    if not stopped:
        with pytest.raises(S.SensorError, match=re.escape(f"deck {FAILED_DECK}: ")):
            S.screen(kit, [1.2], tmp_path, 1, io.StringIO())
        return
    screening = S.screen(kit, [1.2], tmp_path, 1, io.StringIO())
    assert list(screening["left_out"]) == ["ro3@1.20"]
    assert screening["left_out"]["ro3@1.20"] == ["G+-+-: " + S.screen_verdict(1.0, None)[1]]
    assert screening["worst"]["ro3@1.20"] == {"slowdown": None, "point": "G+-+-"}


def test_a_running_start_sets_every_undriven_node(kit):
    """ro2's stage has one node of its own (x, the inverter's output before the pass devices):
    21 ring nodes and 21 inner ones; the gate sources' nodes follow their sources and are left
    out. A missing node's volts refuse the deck; a kick start keeps its one .ic."""
    bench = S.Bench(kit, 21)
    t = S.ro_types()["ro2"]
    nodes = bench.state_nodes(t)
    assert nodes[:21] == [f"n{k}" for k in range(21)] and len(nodes) == 42
    assert "xs0.x" in nodes and not any(n.endswith("_g") for n in nodes)
    state = {n: 0.01 * i for i, n in enumerate(nodes)}
    deck = bench.ring_deck(t, 1.2, "run", "w", 13.0, 5.0, 1.3, reading=S.RUNNING, state=state)
    ics = [line for line in deck.text.splitlines() if line.startswith(".ic ")]
    assert ics[0] == ".ic v(n0)=0" and ics[-1] == ".ic v(xs20.x)=0.41" and len(ics) == 42
    assert "RISE=2 TARG v(xs0.x) VAL=0.6 RISE=5" in deck.text
    with pytest.raises(S.SensorError, match=r"running state has no volts for xs20\.x"):
        bench.ring_deck(t, 1.2, "run", "w", 13.0, 5.0, 1.3, reading=S.RUNNING,
                        state={n: v for n, v in state.items() if n != "xs20.x"})
    kick = bench.ring_deck(t, 1.2, "kick", "w", 13.0, 5.0, 1.3)
    assert [line for line in kick.text.splitlines() if line.startswith(".ic ")] == [".ic v(n0)=0"]
    assert "running state" not in kick.text


def test_the_state_deck_measures_every_node_at_one_falling_crossing(kit):
    bench = S.Bench(kit, 21)
    t = S.ro_types()["ro1"]
    nodes = bench.state_nodes(t)
    assert nodes == [f"n{k}" for k in range(21)]
    deck = bench.ring_deck(t, 1.08, "state", "w", 3.3, 5.0, 1.3, state_nodes=nodes)
    assert sorted(deck.measures()) == sorted(["span0"] + [f"state{i}" for i in range(21)])
    assert ".measure tran state20 FIND v(n20) WHEN v(n1)=0.54 FALL=3" in deck.text


def test_a_reading_record_names_only_a_running_start():
    assert S.reading_record(S.READING) == {"dropped": 2, "counted": 3, "nodes": "stage 0"}
    assert S.reading_record(S.RUNNING) == {"dropped": 1, "counted": 3, "nodes": "stage 0",
                                           "start": "the nominal ring's running state"}
    assert S.reading_record(S.EVERY_STAGE)["nodes"] == "every stage"
