import csv
import io
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from murocor import fab
from murocor import netlist as nl
from murocor import sensors as S
from murocor.estimate import model as M
from murocor.estimate import run as R
from murocor.estimate import train as T
from murocor.spice import Runner

SET = ["ro2@1.20", "ro2@1.50", "ro3@1.08", "ro5@1.08"]


def fake_roset(kit, build, stages=21, sensors=SET):
    types = {n: t for n, t in S.ro_types().items() if not t.candidate_only}
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    key = S.run_key(stages, vdds, kit.corner, list(types), 4)
    folder = build / "sensors" / key
    folder.mkdir(parents=True)
    record = {"key": key, "sets": {n: {"set": list(sensors)} for n in fab.SET_NAMES},
              "designs": {n: S.design_hash(kit, t) for n, t in types.items()}}
    (folder / "roset.json").write_text(json.dumps(record))


@pytest.fixture
def inputs(kit, tmp_path):
    fake_roset(kit, tmp_path)
    return T.model_inputs(kit, tmp_path, "ci", "estimation", 11)


# a made-up truth of every sensor, in % of dF
def truth(sensor_index):
    rng = np.random.default_rng(100 + sensor_index)
    cubic = rng.normal(0, 1, 35)
    cubic[0] = 0.0
    g_sigma = rng.normal(-0.5, 0.2, 4)
    h = np.concatenate([rng.uniform(0.5, 2, 4), rng.normal(0, 0.05, 4), rng.normal(-0.2, 0.05, 6)])
    return cubic, g_sigma, h


def standard_draws(n, seed):
    """n values of sample mean 0 and sample sigma 1 exactly"""
    z = np.random.default_rng(seed).standard_normal(n)
    z -= z.mean()
    return z / z.std(ddof=1)


def synthetic_rows(inputs, break_cubic=None):
    design = inputs["design"]
    rows = []
    for j, sensor in enumerate(inputs["sensors"]):
        cubic, g_sigma, h = truth(j)
        for c, u in enumerate(design["cubic_sigma_G"]):
            y = float(M.cubic_columns(u)[0] @ cubic)
            rows.append({"kind": "cubic", "chip": c, "sensor": sensor, "instance": 1,
                         "freq_MHz": "100", "dF_pct": repr(y)})
        for kind, chips in (("training", design["training_chips"]),
                            ("held_back", design["held_back"])):
            for c, spec in enumerate(chips, 1):
                s = spec["sigma_R_nominal"]
                mean = (float(M.cubic_columns(spec["G_sigma_G"])[0] @ cubic)
                        + float(M.mean_sigma_columns(s)[0] @ g_sigma))
                sigma = float(M.sigma_columns(s)[0] @ h)
                z = standard_draws(inputs["samples"], 1000 * j + c)
                for i, x in enumerate(mean + sigma * z, 1):
                    rows.append({"kind": kind, "chip": c, "sensor": sensor, "instance": i,
                                 "freq_MHz": "100", "dF_pct": repr(float(x))})
    return rows


def fitted(inputs, tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(M.write_samples(synthetic_rows(inputs)))
    model, record = M.fit(inputs, M.read_samples(path, inputs))
    model["nominal_MHz"] = {s: 100.0 for s in inputs["sensors"]}
    return model, record


# terms and designs
def test_the_bases_have_the_papers_orders():
    assert len(M.cubic_terms()) == 35 and max(sum(e) for e in M.cubic_terms()) == 3
    assert len(set(M.cubic_terms())) == 35
    assert len(M.sigma_terms()) == 14 and len(M.mean_sigma_terms()) == 4
    assert M.sigma_columns(np.zeros(4)).tolist() == [[0.0] * 14]


def test_the_cubic_design_fills_the_box():
    u = M.cubic_design()
    assert u.shape == (70, 4) and not u[0].any()
    assert np.abs(u).max() == 3.0
    for j in range(4):
        assert sorted(u[:, j])[0] == -3.0 and sorted(u[:, j])[-1] == 3.0
        assert len(set(u[:, j])) > 60
    M.check_design(M.cubic_columns(u), [M.term_name(e) for e in M.cubic_terms()], "cubic")


def test_a_design_of_fewer_points_than_terms_is_refused():
    u = M.cubic_design()[:34]
    with pytest.raises(M.ModelError, match="34 points for 35 terms"):
        M.check_design(M.cubic_columns(u), [M.term_name(e) for e in M.cubic_terms()], "cubic")
    M.check_design(M.cubic_columns(M.cubic_design()[:35]),
                   [M.term_name(e) for e in M.cubic_terms()], "cubic")


def test_a_design_that_cannot_separate_two_terms_is_refused():
    chips = np.array([s for _, s in M.training_chips()])
    chips[:, 3] = chips[:, 2]          # l_p always with l_n
    with pytest.raises(M.ModelError, match=r"can't separate \S*l_[np]\S* from \S*l_[np]"):
        M.check_design(M.sigma_columns(chips), M.sigma_terms(), "h")
    one_level = np.array([s for _, s in M.training_chips()])
    one_level[one_level == 2.0] = 1.0  # one level a parameter: sigma_R_x and its square alike
    with pytest.raises(M.ModelError, match="can't separate"):
        M.check_design(M.sigma_columns(one_level), M.sigma_terms(), "h")
    M.check_design(M.sigma_columns(np.array([s for _, s in M.training_chips()])), M.sigma_terms(), "h")


def test_training_chips_away_from_g_zero_are_refused(inputs, tmp_path):
    inputs["design"]["training_chips"][0]["G_sigma_G"] = [1.0, 0.0, 0.0, 0.0]
    with pytest.raises(M.ModelError, match="away from G = 0"):
        M.fit(inputs, {})


# the fit
def test_the_fit_recovers_a_known_model_from_its_own_design(inputs, tmp_path):
    model, record = fitted(inputs, tmp_path)
    for j, sensor in enumerate(inputs["sensors"]):
        cubic, g_sigma, h = truth(j)
        m = model["sensors"][sensor]
        assert np.allclose(m["g_cubic"], cubic, atol=1e-9)
        assert np.allclose(m["g_sigma"], g_sigma, atol=1e-9)
        assert np.allclose(m["h"], h, atol=1e-9)
        assert record["sensors"][sensor]["cubic_rms"] < 1e-9
    point = [0.5, -1.2, 2.0, 0.3]
    p = M.predict(model, inputs["sensors"][1], point, [1, 1, 1, 1])
    cubic, g_sigma, h = truth(1)
    assert p["mean"] == pytest.approx(float(M.cubic_columns(point)[0] @ cubic) + g_sigma.sum())
    assert p["sigma"] == pytest.approx(float(h.sum()))


def test_h_is_zero_at_sigma_r_zero(inputs, tmp_path):
    model, _ = fitted(inputs, tmp_path)
    for sensor in inputs["sensors"]:
        p = M.predict(model, sensor, [1.0, -2.0, 0.5, 0.0], [0, 0, 0, 0])
        assert p["sigma"] == 0.0 and p["se_sigma"] == 0.0


def test_the_models_standard_error_at_a_training_chip_is_that_chips(inputs, tmp_path):
    # h has as many terms as chips, so it passes through each chip and carries its error alone
    model, record = fitted(inputs, tmp_path)
    sensor = inputs["sensors"][2]
    for spec, chip in zip(inputs["design"]["training_chips"], record["sensors"][sensor]["training_chips"]):
        p = M.predict(model, sensor, [0, 0, 0, 0], spec["sigma_R_nominal"])
        assert p["sigma"] == pytest.approx(chip["sigma"])
        assert p["se_sigma"] == pytest.approx(chip["se_sigma"], rel=1e-6)
    assert chip["se_sigma"] == pytest.approx(chip["sigma"] / math.sqrt(2 * 49))


def test_chip_statistics_by_hand():
    stats = M.chip_stats(np.array([1.0, 2.0, 3.0, 4.0]))
    sigma = math.sqrt(5 / 3)
    assert stats == pytest.approx({"n": 4, "mean": 2.5, "sigma": sigma, "se_mean": sigma / 2,
                                   "se_sigma": sigma / math.sqrt(6)})
    with pytest.raises(M.ModelError, match="no sample sigma"):
        M.chip_stats(np.array([1.0]))


# the check's limit
def _scored(model, inputs, shift_mean, shift_sigma):
    spec = {"name": "x", "G_sigma_G": [0, 0, 0, 0], "sigma_R_nominal": [1, 1, 1, 1]}
    stats = {}
    for s in inputs["sensors"]:
        p = M.predict(model, s, spec["G_sigma_G"], spec["sigma_R_nominal"])
        stats[s] = {"mean": 0.0, "sigma": 1.0, "se_mean": 0.1, "se_sigma": 0.05}
        se_mean = math.sqrt(0.1 ** 2 + p["se_mean"] ** 2)
        se_sigma = math.sqrt(0.05 ** 2 + p["se_sigma"] ** 2)
        stats[s]["mean"] = p["mean"] + shift_mean * 3 * se_mean
        stats[s]["sigma"] = p["sigma"] + shift_sigma * 3 * se_sigma
    return M.score(model, spec, stats)


@pytest.mark.parametrize("shift", [0.999, -0.999])
def test_a_figure_just_inside_three_standard_errors_is_within(inputs, tmp_path, shift):
    model, _ = fitted(inputs, tmp_path)
    rows = _scored(model, inputs, shift, shift)
    assert len(rows) == 8 and all(r["within"] for r in rows)


@pytest.mark.parametrize("mean, sigma", [(1.001, 0), (-1.001, 0), (0, 1.001), (0, -1.001)])
def test_a_figure_just_past_three_standard_errors_is_a_miss(inputs, tmp_path, mean, sigma):
    model, _ = fitted(inputs, tmp_path)
    rows = _scored(model, inputs, mean, sigma)
    missed = {r["figure"] for r in rows if not r["within"]}
    assert missed == {"mean" if mean else "sigma"}
    assert sum(not r["within"] for r in rows) == 4


# training files
def _write(tmp_path, rows, header=None):
    path = tmp_path / "samples.csv"
    text = M.write_samples(rows)
    if header:
        text = header + text[text.index("\n"):]
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, change, message", [
    ("a repeated sample", lambda rows: rows + [rows[-1]], "is repeated"),
    ("a missing sample", lambda rows: rows[:-1], "has 49 of the 50 samples of held_back 2"),
    ("a missing cubic point", lambda rows: rows[1:], "has 0 of the 1 samples of cubic 0"),
    ("a dF that is no number", lambda rows: rows[:5] + [dict(rows[5], dF_pct="x")] + rows[6:],
     "line 7: could not convert"),
    ("a dF that is nan", lambda rows: rows[:5] + [dict(rows[5], dF_pct="nan")] + rows[6:],
     "line 7: freq_MHz 100, dF_pct nan"),
    ("a frequency of zero", lambda rows: [dict(rows[0], freq_MHz="0")] + rows[1:], "line 2"),
    ("a sensor outside the set", lambda rows: [dict(rows[0], sensor="ro1@1.08")] + rows[1:],
     "ro1@1.08 instance 1 is not in the model's design"),
    ("a chip outside the design", lambda rows: [dict(rows[0], kind="training", chip=15)] + rows[1:],
     "training 15"),
])
def test_a_garbled_training_file_is_refused(inputs, tmp_path, case, change, message):
    path = _write(tmp_path, change(synthetic_rows(inputs)))
    with pytest.raises(M.ModelError, match=message):
        M.read_samples(path, inputs)


def test_a_missing_or_foreign_training_file_is_refused(inputs, tmp_path):
    with pytest.raises(M.ModelError, match="samples.csv is missing: run `murocor estimate --train`"):
        M.read_samples(tmp_path / "samples.csv", inputs)
    path = _write(tmp_path, synthetic_rows(inputs), header="kind,chip,sensor,instance,dF_pct,freq_MHz")
    with pytest.raises(M.ModelError, match="columns"):
        M.read_samples(path, inputs)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(M.ModelError, match="columns none"):
        M.read_samples(tmp_path / "empty.csv", inputs)


# the key
def test_the_key_changes_with_each_input(inputs):
    key = M.model_key(inputs)
    assert key.startswith("ci-estimation-")
    for name, value in inputs.items():
        changed = json.loads(json.dumps(inputs))
        if isinstance(value, dict):
            first = sorted(value)[0]
            changed[name][first] = "other"
        elif isinstance(value, list):
            changed[name] = value[:-1]
        else:
            changed[name] = "other"
        assert M.model_key(changed) != key, name


def test_the_key_follows_a_one_byte_change_to_a_ring_template(kit, tmp_path, monkeypatch):
    fake_roset(kit, tmp_path)
    key = M.model_key(T.model_inputs(kit, tmp_path, "ci", "estimation", 11))
    copy = tmp_path / "decks"
    shutil.copytree(T.DECKS, copy)
    ring = copy / "ring.sp.j2"
    ring.write_bytes(ring.read_bytes().replace(b"ring of", b"ring  of", 1))
    monkeypatch.setattr(T, "DECKS", copy)
    assert M.model_key(T.model_inputs(kit, tmp_path, "ci", "estimation", 11)) != key


def _one_l_from_its_vth(original):
    """fab.offsets with one device's L taken from its Vth's normal draw."""
    def offsets(*args, **kwargs):
        out = original(*args, **kwargs)
        (name, (dvth, _)), = list(out[0].items())[:1]
        out[0][name] = (dvth, dvth / S.SIGMA_R["vth_n"] * S.SIGMA_R["l_n"])
        return out
    return offsets


@pytest.mark.parametrize("change", ["none", "draw", "writer"])
def test_the_key_follows_how_offsets_are_drawn_and_written(kit, tmp_path, monkeypatch, change):
    """The nominal decks and the templates are the same in all three cases; only the offset
    decks differ."""
    fake_roset(kit, tmp_path)
    inputs = T.model_inputs(kit, tmp_path, "ci", "estimation", 11)
    assert sorted(inputs["offset_decks"]) == sorted({fab.parse_sensor(x)[0]
                                                     for x in inputs["sensors"]})
    if change == "draw":
        monkeypatch.setattr(fab, "offsets", _one_l_from_its_vth(fab.offsets))
    elif change == "writer":
        monkeypatch.setattr(nl, "_format", lambda x: f"{x:.8g}")
    again = T.model_inputs(kit, tmp_path, "ci", "estimation", 11)
    assert {k: v for k, v in again.items() if k != "offset_decks"} == \
        {k: v for k, v in inputs.items() if k != "offset_decks"}
    if change == "none":
        assert M.model_key(again) == M.model_key(inputs)
    else:
        assert all(again["offset_decks"][t] != inputs["offset_decks"][t]
                   for t in inputs["offset_decks"])
        assert M.model_key(again) != M.model_key(inputs)


def test_the_key_offsets_are_away_from_zero():
    assert all(abs(x) >= 0.5 for x in T.KEY_G_SIGMA_G)
    assert len(set(T.KEY_G_SIGMA_G)) == len(T.KEY_G_SIGMA_G) == len(S.PARAMS)


@pytest.mark.parametrize("change", [dict(seed=12), dict(scale="paper"), dict(set_name="eq4-best"),
                                    dict(points=71)])
def test_the_key_follows_the_command_line_and_design(kit, tmp_path, change):
    fake_roset(kit, tmp_path)
    fake_roset(kit, tmp_path, stages=101)
    base = dict(scale="ci", set_name="estimation", seed=11)
    key = M.model_key(T.model_inputs(kit, tmp_path, **base))
    assert M.model_key(T.model_inputs(kit, tmp_path, **{**base, **change})) != key


def test_the_key_follows_the_set_and_the_stage_netlists(kit, tmp_path, monkeypatch):
    fake_roset(kit, tmp_path)
    key = M.model_key(T.model_inputs(kit, tmp_path, "ci", "estimation", 11))
    other = tmp_path / "other"
    fake_roset(kit, other, sensors=["ro2@1.20", "ro2@1.50", "ro3@1.08", "ro4@1.08"])
    assert M.model_key(T.model_inputs(kit, other, "ci", "estimation", 11)) != key
    monkeypatch.setattr(S, "design_hash", lambda kit, t: "0" * 16)
    with pytest.raises(fab.FabError, match="made on other designs"):
        T.model_inputs(kit, tmp_path, "ci", "estimation", 11)


# reading a model
def _saved(model, folder, name=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name or model['key']}.json"
    path.write_text(json.dumps(model))
    return path


def test_a_model_reads_back(inputs, tmp_path):
    model, _ = fitted(inputs, tmp_path)
    path = _saved(model, tmp_path / "models")
    found, read = R.committed_model(tmp_path / "models", inputs)
    assert found == path and read["sensors"] == json.loads(json.dumps(model["sensors"]))


@pytest.mark.parametrize("what, value", [("scale", "paper"), ("set", "eq4-best")])
def test_a_model_of_another_scale_or_set_is_never_read(inputs, tmp_path, what, value):
    model, _ = fitted(inputs, tmp_path)
    other = dict(inputs, **{what: value})
    path = _saved(dict(model, inputs=other, key=M.model_key(other)), tmp_path / "models",
                  name=M.model_key(inputs))
    with pytest.raises(M.ModelError, match=f"a model of {what} '{value}'.*never read"):
        M.load(path, inputs)


def test_a_committed_model_with_a_stale_key_is_refused(inputs, tmp_path):
    model, _ = fitted(inputs, tmp_path)
    older = json.loads(json.dumps(inputs))
    older["templates"]["ring.sp.j2"] = "0" * 64
    _saved(dict(model, inputs=older, key=M.model_key(older)), tmp_path / "models")
    with pytest.raises(M.ModelError, match=r"is stale: .*\(templates differ\); run `make model`"):
        R.committed_model(tmp_path / "models", inputs)
    # and under the current key's name
    path = _saved(dict(model, inputs=older, key=M.model_key(older)), tmp_path / "named",
                  name=M.model_key(inputs))
    with pytest.raises(M.ModelError, match="stale.*make model"):
        M.load(path, inputs)


def test_a_missing_model_names_make_model(inputs, tmp_path):
    with pytest.raises(M.ModelError, match="has not been trained; run `make model`"):
        R.committed_model(tmp_path / "models", inputs)


@pytest.mark.parametrize("case, change", [
    ("not JSON", lambda text: text[:100]),
    ("another format", lambda text: text.replace(M.MODEL_FORMAT, "other")),
    ("a short cubic", lambda text: json.dumps(_edit(text, "g_cubic", lambda v: v[:-1]))),
    ("a nan in h", lambda text: json.dumps(_edit(text, "h", lambda v: [float("nan")] + v[1:]))),
    ("a covariance of the wrong size", lambda text: json.dumps(_edit(text, "h_cov", lambda v: v[:-1]))),
])
def test_a_garbled_model_is_refused(inputs, tmp_path, case, change):
    model, _ = fitted(inputs, tmp_path)
    path = _saved(model, tmp_path / "models")
    path.write_text(change(path.read_text()))
    with pytest.raises(M.ModelError, match="make model"):
        M.load(path, inputs)


def _edit(text, field, change):
    model = json.loads(text)
    sensor = next(iter(model["sensors"]))
    model["sensors"][sensor][field] = change(model["sensors"][sensor][field])
    return model


# draws
def test_training_and_held_back_chips_never_share_a_draw_with_dies():
    devices = [("N0", "n"), ("P0", "p")]
    sigma = dict(S.SIGMA_R)

    def draw(stream, chip):
        return fab.offsets(11, chip, "ro2", 1, 5, devices, sigma, stream=stream)
    die = draw(fab.STREAM_INSTANCE, 1)
    train = draw(fab.STREAM_TRAINING, 1)
    held = draw(fab.STREAM_HELD_BACK, 1)
    values = [tuple(v for stage in d for dev in stage.values() for v in dev)
              for d in (die, train, held)]
    assert len(set(values)) == 3
    assert die == fab.offsets(11, 1, "ro2", 1, 5, devices, sigma)


# fab files
def campaign_inputs(sensors, chips=3, global_only=False, corner="tt"):
    supplies = sorted({fab.parse_sensor(s)[1] for s in sensors})
    sigma_r = {p: 0.0 for p in S.PARAMS} if global_only else dict(S.SIGMA_R)
    return fab.Inputs(stages=21, sensors=tuple(sensors), supplies=tuple(supplies), corner=corner,
                      sigma_g=dict(S.SIGMA_G), sigma_r=sigma_r, instances=20, seed=11,
                      chips=chips, global_only=global_only, sets={"estimation": list(sensors)})


def write_campaign(build, name, inputs):
    folder = build / "fab" / name
    folder.mkdir(parents=True)
    (folder / "campaign.json").write_text(json.dumps({"inputs": inputs.as_dict()}))
    return folder


def write_die(folder, die, g_sigma_g, df, nominal, stopped=(), campaign="c"):
    """die{k}.json and die{k}.csv of fab's form; `df` holds every instance's dF of each sensor."""
    sensors = list(df)
    instances = len(df[sensors[0]])
    rows, stopped_map = [], {}
    for s in sensors:
        for i, v in enumerate(df[s], 1):
            if (s, i) in stopped:
                stopped_map.setdefault(s, []).append(i)
                rows.append({"sensor": s, "instance": i, "freq_MHz": "", "dF_pct": "",
                             "status": "stopped"})
            else:
                rows.append({"sensor": s, "instance": i,
                             "freq_MHz": f"{nominal[s] * (1 + v / 100):.6f}",
                             "dF_pct": f"{v:.6f}", "status": "ok"})
    table = io.StringIO(newline="")
    w = csv.DictWriter(table, fieldnames=fab.CSV_FIELDS, lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"die{die}.csv").write_text(table.getvalue())
    die_record = {"campaign": campaign, "die": die, "seed": 11,
                  "truth": {"G": R.to_units(g_sigma_g, S.SIGMA_G),
                            "sigma_R": R.to_units([1, 1, 1, 1], S.SIGMA_R)},
                  "stages": 21, "sets": {"estimation": sensors}, "sensors": sensors,
                  "instances": instances, "global_only": False, "nominal_MHz": dict(nominal),
                  "stopped": stopped_map, "stopped_count": len(stopped), "csv": f"die{die}.csv"}
    path = folder / f"die{die}.json"
    path.write_text(json.dumps(die_record, indent=1) + "\n")
    return path


# the check on the main campaign's dies
MAIN_G = {1: [-0.3, 0.7, 0.1, 0.0], 2: [0.0, 0.1, -1.5, -1.4], 3: [0.4, -0.6, 0.35, -0.85]}


def shifted_samples(model, sensor, g, shift, seed, instances=20):
    """dF of `instances` instances whose sample sigma is h and whose sample mean lies `shift`
    allowances from g (the allowance being three standard errors, the sample's and the
    model's)."""
    p = M.predict(model, sensor, g, [1, 1, 1, 1])
    se = math.hypot(p["sigma"] / math.sqrt(instances), p["se_mean"])
    return p["mean"] + shift * 3 * se + p["sigma"] * standard_draws(instances, seed)


def main_campaign(build, model, shifts=None):
    """The CI main campaign of 3 dies at MAIN_G, each sensor's sample mean shifted from g by
    shifts[(die, sensor)] allowances."""
    inputs = campaign_inputs(SET)
    folder = write_campaign(build, inputs.name, inputs)
    for die, g in MAIN_G.items():
        df = {s: shifted_samples(model, s, g, (shifts or {}).get((die, s), 0.0),
                                 10 * die + j).tolist()
              for j, s in enumerate(SET)}
        write_die(folder, die, g, df, model["nominal_MHz"], campaign=inputs.name)
    return folder


def committed(inputs, tmp_path):
    model, record = fitted(inputs, tmp_path)
    _saved(model, tmp_path / "models")
    return model, record


def run_check(kit, inputs, tmp_path, stream=None):
    return R.check_model(kit, inputs, tmp_path / "models", tmp_path,
                         stream if stream is not None else io.StringIO())


def written_check(model, tmp_path):
    return json.loads((tmp_path / "model" / model["key"] / "check.json").read_text())


@pytest.mark.parametrize("shift", [0.999, -0.999, 1.001, -1.001])
def test_one_mean_just_past_its_allowance_fails_the_check(kit, inputs, tmp_path, monkeypatch,
                                                          shift):
    model, _ = committed(inputs, tmp_path)
    main_campaign(tmp_path, model, {(2, "ro3@1.08"): shift})

    def no_deck(*args, **kwargs):
        raise AssertionError("the model's check ran a deck")
    monkeypatch.setattr(Runner, "run", no_deck)
    printed = io.StringIO()
    if abs(shift) > 1:
        with pytest.raises(M.ModelError, match=r"misses the committed model \S+ on 1 of 12 "
                           r"figures: die 2 ro3@1\.08 mean, residual [+-]\d\.\d{4} %, allowed "
                           r"\d\.\d{4} %\. Each die's sample mean"):
            run_check(kit, inputs, tmp_path, printed)
    else:
        assert run_check(kit, inputs, tmp_path, printed) == 0
    record = written_check(model, tmp_path)
    assert record["figures"] == 12 and record["within"] == (11 if abs(shift) > 1 else 12)
    worst = record["worst"]
    assert (worst["die"], worst["sensor"]) == (2, "ro3@1.08")
    assert worst["share_of_allowed"] == pytest.approx(abs(shift), abs=1e-5)
    assert math.copysign(1, worst["residual"]) == math.copysign(1, shift)
    assert f"{12 - (abs(shift) > 1)} of 12 figures within" in printed.getvalue()


def test_every_missed_mean_is_named(kit, inputs, tmp_path):
    model, _ = committed(inputs, tmp_path)
    main_campaign(tmp_path, model, {(3, "ro5@1.08"): -1.5, (1, "ro2@1.20"): 2.0})
    with pytest.raises(M.ModelError, match=r"on 2 of 12 figures: die 1 ro2@1\.20 mean, residual "
                       r"\+\d\.\d{4} %, allowed \d\.\d{4} %; die 3 ro5@1\.08 mean, residual "
                       r"-\d\.\d{4} %, allowed"):
        run_check(kit, inputs, tmp_path)
    worst = written_check(model, tmp_path)["worst"]
    assert (worst["die"], worst["sensor"]) == (1, "ro2@1.20")


@pytest.mark.parametrize("larger", [1, 3])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_mean_is_found_in_either_order_of_dies(inputs, tmp_path, larger, reverse):
    model, _ = fitted(inputs, tmp_path)
    shifts = {(1, "ro2@1.50"): 0.9 if larger == 1 else 0.8,
              (3, "ro5@1.08"): 0.9 if larger == 3 else 0.8}
    dies = [(die, g, [1, 1, 1, 1],
             {s: shifted_samples(model, s, g, shifts.get((die, s), 0.0), 10 * die + j)
              for j, s in enumerate(SET)})
            for die, g in MAIN_G.items()]
    result = M.score_dies(model, dies[::-1] if reverse else dies)
    worst = result["worst"]
    assert (worst["die"], worst["sensor"]) == ((3, "ro5@1.08") if larger == 3 else (1, "ro2@1.50"))
    assert worst["share_of_allowed"] == pytest.approx(0.9)
    assert result["within"] == result["figures"] == 12


def test_the_sigmas_are_set_beside_h_and_never_judged(kit, inputs, tmp_path):
    model, _ = committed(inputs, tmp_path)
    folder = main_campaign(tmp_path, model)
    # every sigma of die 1 four times h: outside its allowance, and still no miss
    df = {s: (4 * shifted_samples(model, s, MAIN_G[1], 0.0, 10 + j)
              - 3 * M.predict(model, s, MAIN_G[1], [1, 1, 1, 1])["mean"]).tolist()
          for j, s in enumerate(SET)}
    write_die(folder, 1, MAIN_G[1], df, model["nominal_MHz"], campaign=folder.name)
    printed = io.StringIO()
    assert run_check(kit, inputs, tmp_path, printed) == 0
    record = written_check(model, tmp_path)
    assert len(record["sigmas"]) == 12 and all("within" not in r for r in record["sigmas"])
    for r in record["sigmas"]:
        h = M.predict(model, r["sensor"], MAIN_G[r["die"]], [1, 1, 1, 1])["sigma"]
        assert r["model"] == pytest.approx(h)
        assert r["sample"] == pytest.approx(4 * h if r["die"] == 1 else h, rel=1e-5)
        assert abs(r["residual"]) > r["allowed"] if r["die"] == 1 else abs(r["residual"]) < 1e-5
        assert r["allowed_share_of_h"] == pytest.approx(r["allowed"] / h)
    assert "not judged" in printed.getvalue()


def _die_json(folder, die, change):
    path = folder / f"die{die}.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def _csv_line(folder, die, line, change):
    path = folder / f"die{die}.csv"
    lines = path.read_text().splitlines(keepends=True)
    lines[line - 1:line] = change(lines[line - 1])
    path.write_text("".join(lines))


def _other_dies(folder, model, instances=20, sensors=SET):
    df = {s: shifted_samples(model, SET[0], MAIN_G[2], 0.0, 3, instances).tolist() for s in sensors}
    nominal = {s: model["nominal_MHz"].get(s, 100.0) for s in sensors}
    write_die(folder, 2, MAIN_G[2], df, nominal, campaign=folder.name)


@pytest.mark.parametrize("case, change, message", [
    ("another campaign's die",
     lambda folder, model: _die_json(folder, 2,
                                     lambda r: r.update(campaign="c3-i20-s11-r35-000000")),
     r"die2\.json is a die of campaign c3-i20-s11-r35-000000, not of c3-"),
    ("other sensors",
     lambda folder, model: _other_dies(folder, model, sensors=SET[:3] + ["ro1@1.20"]),
     r"die2\.json is not a die of the model's inputs \(sensors \['ro1@1\.20', .*\], not \[.*\]\)"),
    ("other instances", lambda folder, model: _other_dies(folder, model, instances=19),
     r"die2\.json is not a die of the model's inputs \(instances 19, not 20\)"),
    ("other stages", lambda folder, model: _die_json(folder, 2, lambda r: r.update(stages=23)),
     r"die2\.json is not a die of the model's inputs \(stages 23, not 21\)"),
    ("no truth", lambda folder, model: _die_json(folder, 2, lambda r: r.pop("truth")),
     r"die2\.json lacks truth"),
    ("a truth without G of L_p",
     lambda folder, model: _die_json(folder, 2, lambda r: r["truth"]["G"].pop("dl_p_nm")),
     r"die2\.json has no truth of G and sigma_R \('dl_p_nm'\)"),
    ("a truth that is no number",
     lambda folder, model: _die_json(folder, 2,
                                     lambda r: r["truth"]["sigma_R"].update(dl_n_nm="x")),
     r"die2\.json has no truth of G and sigma_R"),
    ("other nominal rings",
     lambda folder, model: _die_json(folder, 2,
                                     lambda r: r["nominal_MHz"].update({"ro5@1.08": 100.000001})),
     r"die2\.json: the nominal rings of ro5@1\.08 ran at other frequencies than the sensor model's"),
    ("a stopped instance",
     lambda folder, model: write_die(folder, 2, MAIN_G[2], {s: [0.1] * 20 for s in SET},
                                     model["nominal_MHz"], stopped={("ro3@1.08", 7)},
                                     campaign=folder.name),
     r"die2\.csv, line 48: ro3@1\.08 instance 7 is stopped, and the model's check needs the dF of "
     r"every instance"),
    ("a missing instance", lambda folder, model: _csv_line(folder, 2, 30, lambda line: []),
     r"die2\.csv lacks 1 of the die's samples"),
    ("a dF that is no number",
     lambda folder, model: _csv_line(folder, 2, 30, lambda line: [line.replace(",ok", "x,ok")]),
     r"die2\.csv, line 30: could not convert"),
    ("another status",
     lambda folder, model: _csv_line(folder, 2, 30, lambda line: [line.replace(",ok", ",late")]),
     r"die2\.csv, line 30: status 'late'"),
    ("no die CSV", lambda folder, model: (folder / "die2.csv").unlink(),
     r"die2\.csv is missing: run `murocor fab`"),
])
def test_a_die_the_check_cannot_use_is_refused(kit, inputs, tmp_path, case, change, message):
    model, _ = committed(inputs, tmp_path)
    change(main_campaign(tmp_path, model), model)
    with pytest.raises((M.ModelError, fab.FabError), match=message):
        run_check(kit, inputs, tmp_path)
    assert not (tmp_path / "model").exists()


def test_the_check_fails_without_the_main_campaign(kit, inputs, tmp_path):
    model, _ = committed(inputs, tmp_path)
    write_campaign(tmp_path, "five-dies", campaign_inputs(SET, chips=5))
    with pytest.raises(M.ModelError, match=r"no main campaign under \S+ holds ro2@1\.20, "
                       r"ro2@1\.50, ro3@1\.08, ro5@1\.08: run `murocor fab --chips 3 --seed 11 "
                       r"--scale ci` first"):
        run_check(kit, inputs, tmp_path)


def test_the_check_refuses_a_model_of_another_key(kit, inputs, tmp_path):
    model, _ = committed(inputs, tmp_path)
    main_campaign(tmp_path, model)
    path = tmp_path / "models" / f"{model['key']}.json"
    path.rename(path.with_name("ci-estimation-000000000000.json"))
    with pytest.raises(M.ModelError, match="ci-estimation-000000000000.json is stale"):
        run_check(kit, inputs, tmp_path)


# the report
def _model_folder(kit, inputs, tmp_path):
    model, record = committed(inputs, tmp_path)
    path = tmp_path / "samples.csv"
    samples = M.read_samples(path, inputs)
    record.update(held_back=T.held_back_scores(model, inputs, samples),
                  training={"decks": 3480, "core_seconds": 600.0, "commit": "abc1234"})
    folder = tmp_path / "model" / model["key"]
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(json.dumps(record))
    main_campaign(tmp_path, model, {(2, "ro3@1.08"): 0.5})
    assert run_check(kit, inputs, tmp_path) == 0
    return folder


def test_the_report_gives_the_design_residuals_and_runs(kit, inputs, tmp_path):
    from murocor import report_estimate
    folder = _model_folder(kit, inputs, tmp_path)
    campaign = campaign_inputs(SET).name
    text = "\n".join(report_estimate.model_lines(tmp_path, kit))
    assert f"build/model/{folder.name}/fit.json" in text
    assert text.count("| 1: all four x1 | ") == 8 and text.count("| 2: all four x1, G away") == 8
    assert f"the 3 dies of the main fab campaign ({campaign})" in text
    assert "12 of the 12 figures were within" in text
    assert text.count("| 2 | ro3@1.08 | ") == 2 and text.count("| 3 | ro5@1.08 | ") == 2
    assert "The figure nearest its limit is ro3@1.08 on die 2, at 50% of its allowance." in text
    assert "| 1 | -0.30 | 0.70 | 0.10 | 0.00 | 1.00 | 1.00 | 1.00 | 1.00 |" in text
    assert "3480 ring decks, 10.0 core-minutes" in text
    assert f"no ring deck; it read the 3 dies of campaign {campaign}." in text
    assert "| vth_n x1 | " in text and "| l_n and l_p x1 | " in text


def test_the_report_refuses_missing_or_other_runs(kit, inputs, tmp_path):
    from murocor import report_estimate
    from murocor.report_sensors import ReportError
    folder = _model_folder(kit, inputs, tmp_path)
    check = json.loads((folder / "check.json").read_text())
    (folder / "check.json").write_text(json.dumps(dict(check, key="ci-estimation-000000000000")))
    with pytest.raises(ReportError, match="check.json is of key ci-estimation-000000000000.*make estimate"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "check.json").write_text(json.dumps({k: v for k, v in check.items() if k != "worst"}))
    with pytest.raises(ReportError, match=r"check.json lacks worst \(an older murocor\)"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "check.json").write_text(json.dumps(dict(check, campaign="c3-i20-s11-r35-000000")))
    with pytest.raises(ReportError, match="judged campaign c3-i20-s11-r35-000000, the main "
                       "campaign is c3-"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "check.json").write_text(json.dumps(check))
    die_csv = Path(check["dies"][1]["fab"]["csv"])
    die_csv.write_text(die_csv.read_text() + "\n")
    with pytest.raises(ReportError, match=r"judged \S+die2\.csv, which has changed or gone since"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "fit.json").unlink()
    with pytest.raises(ReportError, match="fit.json is missing: run `make model`"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "fit.json").write_text("{")
    with pytest.raises(ReportError, match="fit.json is garbled"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
