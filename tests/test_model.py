import json
import math
import shutil

import numpy as np
import pytest

from murocor import fab
from murocor import sensors as S
from murocor.estimate import model as M
from murocor.estimate import run as R
from murocor.estimate import train as T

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
def test_training_and_check_chips_never_share_a_draw_with_dies():
    devices = [("N0", "n"), ("P0", "p")]
    sigma = dict(S.SIGMA_R)

    def draw(stream, chip):
        return fab.offsets(11, chip, "ro2", 1, 5, devices, sigma, stream=stream)
    die = draw(fab.STREAM_INSTANCE, 1)
    train = draw(fab.STREAM_TRAINING, 1)
    held = draw(fab.STREAM_HELD_BACK, 1)
    check = draw(fab.STREAM_HELD_BACK, len(M.HELD_BACK) + 1)
    values = [tuple(v for stage in d for dev in stage.values() for v in dev)
              for d in (die, train, held, check)]
    assert len(set(values)) == 4
    assert die == fab.offsets(11, 1, "ro2", 1, 5, devices, sigma)


# the report
def _model_folder(kit, inputs, tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(M.write_samples(synthetic_rows(inputs)))
    samples = M.read_samples(path, inputs)
    model, record = M.fit(inputs, samples)
    record.update(held_back=T.held_back_scores(model, inputs, samples),
                  training={"decks": 3480, "core_seconds": 600.0, "commit": "abc1234"})
    folder = tmp_path / "model" / model["key"]
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(json.dumps(record))
    spec = dict(zip(("name", "G_sigma_G", "sigma_R_nominal"), M.CHECK_CHIP))
    stats = record["held_back"][0]["stats"]
    scores = M.score(model, spec, stats)
    check = {"key": model["key"], "chip": 3, "stream": 5, "seed": 11, **spec, "stats": stats,
             "scores": scores, "within": sum(r["within"] for r in scores),
             "figures": len(scores), "decks": 204, "core_seconds": 120.0, "commit": "abc1234"}
    (folder / "check.json").write_text(json.dumps(check))
    return folder


def test_the_report_gives_the_design_residuals_and_runs(kit, inputs, tmp_path):
    from murocor import report_estimate
    folder = _model_folder(kit, inputs, tmp_path)
    text = "\n".join(report_estimate.model_lines(tmp_path, kit))
    assert f"build/model/{folder.name}/fit.json" in text
    assert text.count("| 1: all four x1 | ") == 8 and text.count("| 3: all four x1 | ") == 8
    assert "8 of its 8 figures were within" in text
    assert "3480 ring decks, 10.0 core-minutes" in text and "204 ring decks, 2.0 core-minutes" in text
    assert "| vth_n x1 | " in text and "| l_n and l_p x1 | " in text


def test_the_report_refuses_missing_or_other_runs(kit, inputs, tmp_path):
    from murocor import report_estimate
    from murocor.report_sensors import ReportError
    folder = _model_folder(kit, inputs, tmp_path)
    check = json.loads((folder / "check.json").read_text())
    (folder / "check.json").write_text(json.dumps(dict(check, key="ci-estimation-000000000000")))
    with pytest.raises(ReportError, match="check.json is of key ci-estimation-000000000000.*make estimate"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "fit.json").unlink()
    with pytest.raises(ReportError, match="fit.json is missing: run `make model`"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")
    (folder / "fit.json").write_text("{")
    with pytest.raises(ReportError, match="fit.json is garbled"):
        report_estimate.write(tmp_path, tmp_path / "estimate.md")


@pytest.mark.parametrize("shift, misses", [(0.999, 0), (1.001, 4)])
def test_the_check_fails_on_a_miss_and_keeps_its_record(kit, inputs, tmp_path, monkeypatch,
                                                         shift, misses):
    model, _ = fitted(inputs, tmp_path)
    _saved(model, tmp_path / "models")
    scores = _scored(model, inputs, shift, 0)

    def check_chip(kit, inputs, model, build, jobs, stream):
        return {"key": model["key"], "chip": 3, "stream": 5, "name": "all four x1",
                "scores": scores, "within": sum(r["within"] for r in scores), "figures": 8}
    monkeypatch.setattr(T, "check_chip", check_chip)
    if misses:
        with pytest.raises(M.ModelError, match=r"misses the committed model .* on 4 of 8 figures "
                           r"\(ro2@1.20 mean, ro2@1.50 mean, ro3@1.08 mean, ro5@1.08 mean\)"):
            R.check_model(kit, inputs, tmp_path / "models", tmp_path, 1)
    else:
        assert R.check_model(kit, inputs, tmp_path / "models", tmp_path, 1) == 0
    check = json.loads((tmp_path / "model" / model["key"] / "check.json").read_text())
    assert check["figures"] - check["within"] == misses


def test_one_figure_past_its_limit_fails_the_check(kit, inputs, tmp_path, monkeypatch):
    model, _ = fitted(inputs, tmp_path)
    _saved(model, tmp_path / "models")
    scores = _scored(model, inputs, 0, 0)
    scores[5] = M.score(model, {"name": "x", "G_sigma_G": [0, 0, 0, 0],
                                "sigma_R_nominal": [1, 1, 1, 1]},
                        {s: {"mean": 0.0, "sigma": 0.0, "se_mean": 0.1, "se_sigma": 0.05}
                         for s in inputs["sensors"]})[5]
    assert not scores[5]["within"] and sum(not r["within"] for r in scores) == 1

    def check_chip(kit, inputs, model, build, jobs, stream):
        return {"key": model["key"], "chip": 3, "stream": 5, "name": "all four x1",
                "scores": scores, "within": 7, "figures": 8}
    monkeypatch.setattr(T, "check_chip", check_chip)
    with pytest.raises(M.ModelError, match=r"on 1 of 8 figures \(ro3@1.08 sigma\)"):
        R.check_model(kit, inputs, tmp_path / "models", tmp_path, 1)
