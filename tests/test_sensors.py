"""sensors: supplies from Liberty, a ring's frequency against a driven chain, the signs, a ring
that stops, bad inputs."""
import io
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from murocor import sensors as S
from murocor.kit import Kit, KitError
from murocor.roset import RoSetError
from murocor.spice import SpiceError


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
    sc = k / "libs.ref" / "sg13g2_stdcell"
    sc.mkdir(parents=True)
    os.symlink(kit.cells_spice.parent, sc / "spice")
    (sc / "lib").mkdir()
    for f in kit.liberty_files():
        if f.name == drop:
            continue
        text = f.read_text()
        if f.name == garble:
            text = text[: len(text) // 2]
        (sc / "lib" / f.name).write_text(text)
    return Kit.at(root)


def test_missing_or_garbled_liberty_fails(tmp_path, kit):
    with pytest.raises(KitError, match="could not be parsed"):
        S.supplies_from_liberty(_fake_kit(tmp_path / "g", kit, garble="sg13g2_stdcell_typ_1p50V_25C.lib"))
    with pytest.raises(S.SensorError, match="typ_1p20V"):
        S.supplies_from_liberty(_fake_kit(tmp_path / "d", kit, drop="sg13g2_stdcell_typ_1p20V_25C.lib"))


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
    st = S.Study(kit, 21, [1.2], tmp_path, 4, io.StringIO(), "t")
    t = S.ro_types()["ro1"]
    st.chains([t])
    n = st.nominal[("ro1", 1.2)]
    r = st.run_plan([(st.deck(t, 1.2, "nom", "nominal"), 2.0, t, 1.2, None)])[0]
    period = S.period_from(r) * 1e9
    assert abs(period / n["period_pred_ns"] - 1) < 0.02, (period, n)


@pytest.mark.spice
def test_a_ring_that_stops_raises(kit, tmp_path):
    st = S.Study(kit, 5, [1.08], tmp_path, 2, io.StringIO(), "t")
    t = S.ro_types()["ro2pass"]
    st.chains([t])
    dead = st.deck(t, 1.08, "dead", "every NMOS at +600 mV", offsets=S.nl.Offsets(dvth_n_mV=600))
    with pytest.raises(SpiceError, match="span"):
        st.run_plan([(dead, 2.0, t, 1.08, None)])


@pytest.mark.spice
def test_short_ring_against_the_long_one(kit, tmp_path, monkeypatch):
    """ro2 at 1.20 V, 21 stages, nominal: the ring deck as murocor writes it (2 periods dropped,
    3 counted, the run ending at the last counted crossing) against one with 5 counted that runs
    to the end of its window: within 50 ppm. The long deck also measures the short deck's span,
    which reads the same to the printed digits, so ending the run early moves no figure."""
    st = S.Study(kit, 21, [1.2], tmp_path, 2, io.StringIO(), "t")
    t = S.ro_types()["ro2"]
    st.chains([t])
    short = st.deck(t, 1.2, "short", "nominal")
    monkeypatch.setattr(S, "COUNT", 5)
    long = st.deck(t, 1.2, "long", "nominal")
    monkeypatch.undo()

    assert " autostop\n" in short.text and "RISE=3" in short.text and "RISE=6" in short.text
    assert "RISE=8" in long.text
    spans = [line.replace(" span ", " short_span ") for line in short.text.splitlines()
             if line.startswith(".measure")]
    body, end = long.text.replace(" autostop\n", "\n").rsplit(".end\n", 1)
    long = S.Deck(long.name, body + "\n".join(spans) + "\n.end\n" + end)
    options = [line for line in long.text.splitlines() if line.startswith(".options")]
    assert options == [".options num_threads=1 reltol=1e-4 trtol=1"] and len(long.measures()) == 2
    m_short, m_long = st.runner.run([short, long])

    f_short = 1 / S.period_from(m_short)
    f_long = 5 / m_long["span"]
    seconds = st.runner.deck_seconds
    print(f"\nshort {f_short / 1e6:.5f} MHz, long {f_long / 1e6:.5f} MHz, "
          f"{1e6 * (f_short / f_long - 1):+.1f} ppm; ngspice seconds long / short "
          f"{seconds[long.name]:.2f} / {seconds[short.name]:.2f} = "
          f"{seconds[long.name] / seconds[short.name]:.2f}")
    print(f"short deck span {m_short['span']!r}; long deck over the same crossings "
          f"{m_long['short_span']!r}")
    assert abs(f_short / f_long - 1) < 50e-6
    assert m_short["span"] == m_long["short_span"]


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
            out.append({"span": S.COUNT * period})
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
