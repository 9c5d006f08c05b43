import csv
import io
import json
import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import fsolve

from conftest import MAIN_BUILD, ROOT, main_job_file, main_job_json
from murocor import fab
from murocor import netlist as nl
from murocor import sensors as S
from murocor.estimate import bar, inverse, mle, record, run
from murocor.estimate import model as M
from murocor.kit import sha256_file
from test_model import SET, campaign_inputs, fake_roset, write_campaign, write_die

KNOWN_K = np.array([[-2.0, 0.4, -0.6, 0.2],
                    [0.3, -1.8, 0.2, -0.5],
                    [-0.5, -0.4, -1.5, 0.3],
                    [0.2, -0.6, 0.4, 1.6]])
KNOWN_G = np.array([0.7, -1.1, 0.4, -0.3])
EXTRA = ["ro1@1.20", "ro4@1.08"]
# the synthetic die of the mle tests, in sigma_G and nominal sigma_R
TRUE_G = np.array([0.6, -0.9, 0.4, -0.5])
TRUE_S = np.array([1.0, 0.8, 1.2, 0.9])
SAMPLES = 4000


def committed_model():
    paths = sorted((ROOT / "models").glob("ci-estimation-*.json"))
    assert len(paths) == 1, f"models/ holds {len(paths)} CI estimation models"
    return paths[0], json.loads(paths[0].read_text())


# sensitivity files
def write_sensitivities(path, K, C=None, sensors=None):
    K = np.asarray(K, float)
    C = np.zeros_like(K) if C is None else np.asarray(C, float)
    sensors = sensors or (SET + EXTRA)[:len(K)]
    fields = ["sensor"] + [f"k_{p}" for p in S.PARAMS] + [f"c_{p}" for p in S.PARAMS]
    out = io.StringIO(newline="")
    w = csv.DictWriter(out, fieldnames=fields, lineterminator="\n")
    w.writeheader()
    for sensor, k, c in zip(sensors, K, C):
        w.writerow({"sensor": sensor, **{f"k_{p}": repr(float(v)) for p, v in zip(S.PARAMS, k)},
                    **{f"c_{p}": repr(float(v)) for p, v in zip(S.PARAMS, c)}})
    path.write_text(out.getvalue())
    return path


def test_inverse_recovers_a_known_g_from_the_sensitivity_file(tmp_path):
    mean_df = KNOWN_K @ KNOWN_G
    path = write_sensitivities(tmp_path / "sensitivity.csv", KNOWN_K)
    K, _ = inverse.read_sensitivities(path, SET)
    found = inverse.linear(K, mean_df)
    assert np.allclose(found, KNOWN_G, atol=1e-9), \
        f"inverse missed the known G: {found} against {KNOWN_G}"

    swapped = write_sensitivities(tmp_path / "swapped.csv", KNOWN_K[:, [1, 0, 2, 3]])
    K, _ = inverse.read_sensitivities(swapped, SET)
    assert not np.allclose(inverse.linear(K, mean_df), KNOWN_G, atol=0.1)


def test_more_sensors_than_parameters_is_least_squares(tmp_path):
    K6 = np.vstack([KNOWN_K, [[0.9, 0.8, -0.5, 0.6], [-1.0, 0.4, 0.9, -0.7]]])
    sensors = SET + EXTRA
    # the file's rows in another order than the set's
    path = write_sensitivities(tmp_path / "sensitivity.csv", K6[::-1], sensors=sensors[::-1])
    K, C = inverse.read_sensitivities(path, sensors)
    assert K.shape == (6, 4) and np.array_equal(K, K6) and not C.any()

    mean_df = K6 @ KNOWN_G + np.array([0.03, -0.02, 0.01, 0.04, -0.05, 0.02])
    expect = np.linalg.solve(K6.T @ K6, K6.T @ mean_df)
    assert np.allclose(inverse.linear(K, mean_df), expect, atol=1e-12)
    assert not np.allclose(expect, KNOWN_G, atol=1e-3)


def test_a_set_that_cannot_tell_the_parameters_apart_is_refused():
    same = KNOWN_K.copy()
    same[:, 3] = same[:, 2]
    with pytest.raises(M.ModelError, match="4 sensors whose sensitivities have rank 3 can't tell "
                       "4 parameters apart"):
        inverse.linear(same, np.ones(4))
    with pytest.raises(M.ModelError, match="a set of 3 sensors"):
        inverse.linear(KNOWN_K[:3], np.ones(3))


def test_the_curved_inverse_recovers_g_from_its_own_curvature():
    C = np.array([[0.1, -0.05, 0.02, 0.0], [0.0, 0.08, -0.03, 0.01],
                  [0.04, 0.0, 0.06, -0.02], [-0.01, 0.03, 0.0, 0.05]])
    mean_df = KNOWN_K @ KNOWN_G + C @ KNOWN_G ** 2
    assert np.allclose(inverse.curved(KNOWN_K, C, mean_df), KNOWN_G, atol=1e-9)
    assert not np.allclose(inverse.linear(KNOWN_K, mean_df), KNOWN_G, atol=1e-3)


@pytest.mark.parametrize("case, change, message", [
    ("a sensor missing", lambda text: text.replace("ro5@1.08", "ro4@1.08"), "has no row for ro5@1.08"),
    ("a value that is no number", lambda text: text.replace("-0.6,", "x,", 1),
     "ro2@1.20: no sensitivity of could not convert"),
    ("a screened-out sensor", lambda text: text.replace("-0.6,", ",", 1), "ro2@1.20: no sensitivity"),
    ("a value that is nan", lambda text: text.replace("-0.6,", "nan,", 1), "not a finite number"),
    ("a column missing", lambda text: text.replace("k_l_p", "k_l_q", 1), "no sensitivity of 'k_l_p'"),
])
def test_a_garbled_sensitivity_file_is_refused(tmp_path, case, change, message):
    path = write_sensitivities(tmp_path / "sensitivity.csv", KNOWN_K)
    path.write_text(change(path.read_text()))
    with pytest.raises(M.ModelError, match=message):
        inverse.read_sensitivities(path, SET)


def test_a_missing_sensitivity_file_names_the_sensors_run(tmp_path):
    with pytest.raises(M.ModelError, match="sensitivity.csv is missing: run `murocor sensors` first"):
        inverse.read_sensitivities(tmp_path / "sensitivity.csv", SET)


def test_the_inverse_of_one_die_matches_a_direct_solve():
    _, model = committed_model()
    sensors = model["inputs"]["sensors"]
    K = np.array([model["sensors"][s]["g_cubic"][1:5] for s in sensors])
    mean_df = np.array([-3.2, -2.9, 1.4, 0.3])
    assert np.allclose(inverse.linear(K, mean_df), np.linalg.solve(K, mean_df), atol=1e-12)


# the likelihood
def test_the_likelihood_is_the_sum_of_every_samples_log_density():
    _, model = committed_model()
    sensors = model["inputs"]["sensors"]
    rng = np.random.default_rng(7)
    samples = {s: rng.normal(-1.0, 1.5, 3 + i) for i, s in enumerate(sensors)}
    x = np.array([0.4, -0.7, 1.1, -0.2, 0.9, 1.3, 0.6, 1.1])

    direct = 0.0
    for s in sensors:
        p = M.predict(model, s, x[:4], x[4:])
        var = p["sigma"] ** 2 + 0.005 ** 2
        for v in samples[s]:
            direct += -0.5 * math.log(2 * math.pi * var) - (v - p["mean"]) ** 2 / (2 * var)
    value = mle.Likelihood(model, mle.Data(samples, sensors)).value(x)
    assert value == pytest.approx(direct, abs=1e-9)


@pytest.mark.parametrize("x", [[0.4, -0.7, 1.1, -0.2, 0.9, 1.3, 0.6, 1.1],
                               [-1.5, 2.0, 0.3, 0.8, 0.2, 1.9, 1.4, 0.05]])
def test_the_gradient_matches_central_differences(x):
    _, model = committed_model()
    sensors = model["inputs"]["sensors"]
    rng = np.random.default_rng(8)
    like = mle.Likelihood(model, mle.Data({s: rng.normal(-1.0, 1.5, 10) for s in sensors}, sensors))
    x = np.array(x)
    step = 1e-6
    numeric = np.array([(like.value(x + e) - like.value(x - e)) / (2 * step)
                        for e in np.eye(8) * step])
    assert np.allclose(like.gradient(x), numeric, rtol=1e-6, atol=1e-6 * np.abs(numeric).max())


# a synthetic, well-identified sensor model
def synthetic_model(sensors=6, seed=3, unseen=None):
    """Mostly linear g and h with small higher terms. Every term of parameter `unseen` is zero,
    so no sensor sees it."""
    rng = np.random.default_rng(seed)
    exponents = M.cubic_terms()
    pairs = M.sigma_pairs()
    parts = {}
    for i in range(sensors):
        cubic = np.concatenate([[0.0], rng.uniform(-2, 2, 4), rng.normal(0, 0.05, 10),
                                rng.normal(0, 0.01, 20)])
        g_sigma = rng.normal(-0.1, 0.05, 4)
        h = np.concatenate([rng.uniform(0.2, 1.5, 4), rng.normal(0, 0.02, 10)])
        if unseen is not None:
            cubic[[n for n, e in enumerate(exponents) if e[unseen]]] = 0.0
            g_sigma[unseen] = 0.0
            crossed = [8 + n for n, pair in enumerate(pairs) if unseen in pair]
            h[[unseen, 4 + unseen] + crossed] = 0.0
        parts[f"s{i + 1}"] = {"g_cubic": cubic.tolist(), "g_sigma": g_sigma.tolist(),
                              "g_sigma_cov": np.zeros((4, 4)).tolist(), "h": h.tolist(),
                              "h_cov": np.zeros((14, 14)).tolist(), "cubic_rms": 0.0}
    return {"sensors": parts,
            "trained_box": {"G": {p: [-3 * S.SIGMA_G[p], 3 * S.SIGMA_G[p]] for p in S.PARAMS},
                            "sigma_R": {p: [0.0, 2 * S.SIGMA_R[p]] for p in S.PARAMS}},
            "inputs": {"sigma_G": dict(S.SIGMA_G), "sigma_R": dict(S.SIGMA_R)}}


def draw(model, g, s, count=SAMPLES, seed=5):
    rng = np.random.default_rng(seed)
    out = {}
    for sensor in model["sensors"]:
        p = M.predict(model, sensor, g, s)
        out[sensor] = rng.normal(p["mean"], p["sigma"], count)
    return mle.Data(out, list(model["sensors"]))


def linear_start(model, data):
    K = np.array([model["sensors"][s]["g_cubic"][1:5] for s in data.sensors])
    return inverse.linear(K, data.mean)


def test_mle_recovers_sigma_r_of_known_data():
    # allowed: three of estimate's own standard errors, each under 0.1 of sigma_G or nominal sigma_R
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S)
    fit = mle.estimate(model, data, linear_start(model, data))
    x, se = fit["x"], fit["se"]

    missed = [mle.NAMES[i] for i in range(4, 8)
              if se[i] is None or abs(x[i] - TRUE_S[i - 4]) > 3 * se[i]]
    assert not missed, (f"mle missed the known sigma_R on {', '.join(missed)}: {x[4:]} against "
                        f"{TRUE_S}, standard errors {se[4:]}, flags {fit['flags']}")
    missed = [mle.NAMES[i] for i in range(4) if abs(x[i] - TRUE_G[i]) > 3 * se[i]]
    assert not missed, f"mle missed the known G on {', '.join(missed)}: {x[:4]} against {TRUE_G}"
    assert max(se) < 0.1
    assert fit["converged"] and fit["flags"] == []


# starts
def test_the_standard_errors_match_the_spread_over_dies():
    # 20 dies: a sample sigma of 20 has a relative error of about 16%, so 0.6 to 1.5 is over 2.5 of it
    model = synthetic_model()
    found, errors = [], []
    for seed in range(20):
        data = draw(model, TRUE_G, TRUE_S, count=200, seed=100 + seed)
        fit = mle.estimate(model, data, linear_start(model, data))
        found.append(fit["x"])
        errors.append(fit["se"])
    ratio = np.std(found, axis=0, ddof=1) / np.median(np.array(errors, float), axis=0)
    assert np.all((ratio > 0.6) & (ratio < 1.5)), ratio


def test_another_order_of_starts_gives_the_same_optimum():
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    starts = mle.starts(linear_start(model, data), mle.box_of(model))
    forward = mle.estimate(model, data, None, start_list=starts)
    backward = mle.estimate(model, data, None, start_list=starts[::-1])
    assert forward["starts"] == backward["starts"] == 6
    assert np.max(np.abs(forward["x"] - backward["x"])) < 1e-6
    assert forward["log_likelihood"] == pytest.approx(backward["log_likelihood"], abs=1e-9)


def canned(monkeypatch, success=True, moved=None, message="canned"):
    """mle.minimize ends every start where it began, or at `moved`."""
    def minimize(fun, x0, **options):
        x = np.array(x0 if moved is None else moved, float)
        return SimpleNamespace(x=x, success=success, message=message, nit=1, nfev=1)
    monkeypatch.setattr(mle, "minimize", minimize)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_likeliest_start_wins_in_either_order(monkeypatch, reverse):
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    canned(monkeypatch)
    truth = np.concatenate([TRUE_G, TRUE_S])
    far = np.concatenate([-TRUE_G, TRUE_S * 1.5])
    starts = [truth, far][::-1] if reverse else [truth, far]
    fit = mle.estimate(model, data, None, start_list=starts)
    like = mle.Likelihood(model, data)
    assert like.value(truth) > like.value(far)
    assert np.array_equal(fit["x"], truth) and fit["log_likelihood"] == like.value(truth)


@pytest.mark.parametrize("reverse", [False, True])
def test_equally_likely_starts_go_to_the_smaller_parameters(monkeypatch, reverse):
    model = synthetic_model(unseen=3)
    data = draw(model, TRUE_G, TRUE_S, count=500)
    canned(monkeypatch)
    low = np.concatenate([TRUE_G, TRUE_S])
    high = low.copy()
    high[3] += 0.5
    fit = mle.estimate(model, data, None, start_list=[high, low] if reverse else [low, high])
    assert np.array_equal(fit["x"], low)


def test_no_start_is_refused():
    model = synthetic_model()
    with pytest.raises(M.ModelError, match="no start"):
        mle.estimate(model, draw(model, TRUE_G, TRUE_S, count=10), None, start_list=[])


# flags and convergence
def test_a_parameter_no_sensor_sees_is_flagged_flat():
    model = synthetic_model(unseen=3)
    data = draw(model, TRUE_G, TRUE_S, count=500)
    fit = mle.estimate(model, data, np.zeros(4))
    flat = [f for f in fit["flags"] if f.startswith("flat likelihood along")]
    assert len(flat) == 1 and "l_p" in flat[0]
    assert fit["se"] == [None] * 8


@pytest.mark.parametrize("vth_n, flagged", [(4.5, True), (2.5, False)])
def test_a_die_outside_the_box_is_flagged_on_its_bound(vth_n, flagged):
    model = synthetic_model()
    g = TRUE_G.copy()
    g[0] = vth_n
    data = draw(model, g, TRUE_S, count=500)
    fit = mle.estimate(model, data, linear_start(model, data))
    if flagged:
        assert fit["x"][0] == 3.0 and fit["se"][0] is None
        assert [f for f in fit["flags"] if f.startswith("G_")] == ["G_vth_n on its upper bound"]
    else:
        assert fit["x"][0] < 3.0 and fit["se"][0] is not None
        assert fit["flags"] == []


def test_an_unconverged_scipy_result_is_not_converged(monkeypatch):
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    best = mle.estimate(model, data, linear_start(model, data))
    assert best["converged"] and best["scipy"]["success"]
    canned(monkeypatch, success=False, moved=best["x"])
    fit = mle.estimate(model, data, linear_start(model, data))
    assert fit["gradient_norm"] <= fit["gradient_limit"]
    assert not fit["converged"] and not fit["scipy"]["success"]


def test_a_line_search_stop_at_the_optimum_converges(monkeypatch):
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    best = mle.estimate(model, data, linear_start(model, data))
    canned(monkeypatch, success=False, moved=best["x"], message="ABNORMAL: ")
    fit = mle.estimate(model, data, linear_start(model, data))
    assert fit["converged"] and fit["newton_gain"] <= mle.GAIN_LIMIT


@pytest.mark.parametrize("success, message", [(True, "canned"), (False, "ABNORMAL: ")])
@pytest.mark.parametrize("share, converged", [(1.001, True), (0.999, False)])
def test_converged_follows_the_newton_gain_limit(monkeypatch, share, converged, success, message):
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    x = np.concatenate([TRUE_G + 0.01, TRUE_S])
    bounds = mle.box_of(model)
    like = mle.Likelihood(model, data)
    grad = mle.projected_gradient(like.gradient(x), x, bounds)
    gain = mle.at_optimum(like, x, bounds, grad)["gain"]
    canned(monkeypatch, success=success, moved=x, message=message)
    monkeypatch.setattr(mle, "GAIN_LIMIT", gain * share)
    fit = mle.estimate(model, data, TRUE_G)
    assert fit["newton_gain"] == gain and fit["flat_gradient"] == 0.0
    assert fit["scipy"]["success"] is success and fit["scipy"]["message"] == message
    assert fit["converged"] is converged


def test_the_newton_gain_by_hand():
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    x = np.concatenate([TRUE_G + 0.01, TRUE_S])
    bounds = mle.box_of(model)
    like = mle.Likelihood(model, data)
    grad = like.gradient(x)
    info = mle.curvature(like, x, list(range(8)))
    gain = mle.at_optimum(like, x, bounds, grad)["gain"]
    assert gain == pytest.approx(0.5 * grad @ np.linalg.solve(info, grad), rel=1e-9)


@pytest.mark.parametrize("share, converged", [(1.001, True), (0.999, False)])
def test_converged_follows_the_gradient_limit_at_a_bound(monkeypatch, share, converged):
    model = synthetic_model()
    data = draw(model, TRUE_G, TRUE_S, count=500)
    bounds = mle.box_of(model)
    x = np.concatenate([TRUE_G, TRUE_S])
    x[4] = bounds[4][0]
    like = mle.Likelihood(model, data)
    grad = mle.projected_gradient(like.gradient(x), x, bounds)
    assert grad[4] > 0
    canned(monkeypatch, moved=x)
    monkeypatch.setattr(mle, "GAIN_LIMIT", math.inf)
    monkeypatch.setattr(mle, "GRADIENT_LIMIT", grad[4] * share / data.count.sum())
    fit = mle.estimate(model, data, TRUE_G)
    assert fit["flat_gradient"] == grad[4] and fit["converged"] is converged


def test_the_projected_gradient_drops_only_what_pushes_out_of_the_box():
    bounds = [(-3.0, 3.0)] * 4 + [(0.0, 2.0)] * 4
    x = np.array([-3.0, 3.0, -3.0, 3.0, 0.0, 2.0, 1.0, 0.0])
    grad = np.array([-1.0, 1.0, 1.0, -1.0, -1.0, 1.0, -1.0, 1.0])
    assert mle.projected_gradient(grad, x, bounds).tolist() == [0, 0, 1, -1, 0, 0, -1, 1]


# fab files and estimate files
def flat_die(folder, die, g_sigma_g=(0.0, 0.0, 0.0, 0.0)):
    return write_die(folder, die, g_sigma_g, {s: [0.1, -0.2, 0.3] for s in SET},
                     {s: 100.0 for s in SET})


def write_estimate(path, die_json, die, G, method="mle", converged=True):
    estimate = {"format": record.FORMAT, "die": die, "method": method, "set": "estimation",
                "sensors": SET, "campaign": "c", "G": G, "sigma_R": dict.fromkeys(nl.PARAMS, 1.0),
                "log_likelihood": -10.0, "converged": converged, "flags": [],
                "fab": record.fab_files(die_json)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(estimate))
    return path


def test_an_estimate_file_reads_back(tmp_path):
    die_json = flat_die(tmp_path / "fab", 1)
    path = write_estimate(tmp_path / "est" / "die1.json", die_json, 1, dict.fromkeys(nl.PARAMS, 2.0))
    estimate = record.read(path)
    assert estimate["fab"]["sha256"] == sha256_file(die_json)
    assert estimate["fab"]["csv_sha256"] == sha256_file(tmp_path / "fab" / "die1.csv")


@pytest.mark.parametrize("case, change, message", [
    ("missing", lambda path, fab_dir: path.unlink(),
     r"die1.json is missing: run `murocor estimate --method mle` \(`make estimate`\)"),
    ("garbled", lambda path, fab_dir: path.write_text(path.read_text()[:40]), "die1.json is garbled"),
    ("foreign", lambda path, fab_dir: path.write_text(json.dumps({"format": "other"})),
     "is not a murocor estimate file"),
    ("a list", lambda path, fab_dir: path.write_text("[]"), "is not a murocor estimate file"),
    ("lacking fab", lambda path, fab_dir: path.write_text(
        json.dumps({k: v for k, v in json.loads(path.read_text()).items() if k != "fab"})),
     "lacks fab"),
    ("G not a number", lambda path, fab_dir: path.write_text(
        path.read_text().replace('"dvth_p_mV": 2.0', '"dvth_p_mV": NaN', 1)),
     "garbled .*G dvth_p_mV is not a number"),
    ("die json changed", lambda path, fab_dir: (fab_dir / "die1.json").write_text(
        (fab_dir / "die1.json").read_text() + " "),
     r"was made from \S*die1.json with sha256 \w{12}\.\.\., which has \w{12}\.\.\. now: run "
     "`murocor estimate` again"),
    ("die csv changed", lambda path, fab_dir: (fab_dir / "die1.csv").write_text(
        (fab_dir / "die1.csv").read_text().replace("0.100000", "0.100001")),
     r"was made from \S*die1.csv with sha256"),
    ("die csv gone", lambda path, fab_dir: (fab_dir / "die1.csv").unlink(),
     r"was made from \S*die1.csv, which is gone: run `murocor fab`"),
])
def test_a_bad_or_stale_estimate_file_is_refused(tmp_path, case, change, message):
    die_json = flat_die(tmp_path / "fab", 1)
    path = write_estimate(tmp_path / "est" / "die1.json", die_json, 1, dict.fromkeys(nl.PARAMS, 2.0))
    change(path, tmp_path / "fab")
    with pytest.raises(record.EstimateError, match=message):
        record.read(path)


def test_path_of_gives_its_three_forms(tmp_path):
    est = tmp_path / "est"
    assert record.path_of(est, "c3", "estimation", "mle", 2, True) == est / "die2.json"
    assert record.path_of(est, "c3", "estimation", "inverse", 2, True) == est / "die2.inverse.json"
    assert record.path_of(est, "c3", "eq4-best", "mle", 2, True) == est / "c3/eq4-best/mle/die2.json"
    assert (record.path_of(est, "c3", "estimation", "inverse", 2, False)
            == est / "c3/estimation/inverse/die2.json")


# the bar
def pair(mean, se):
    """Two errors of this mean and standard error."""
    return [mean - se, mean + se]


@pytest.mark.parametrize("mean, met, marginal", [
    (3.5 + 2 * 0.5 * 0.999, False, True),
    (3.5 + 2 * 0.5 * 1.001, False, False),
    (3.5 - 2 * 0.5 * 0.999, True, True),
    (3.5 - 2 * 0.5 * 1.001, True, False),
    (4.5, False, True),
    (2.5, True, True),
    (3.499, True, True),
    (3.5, False, True),
])
def test_the_bar_figure_is_met_below_and_marginal_within_two_standard_errors(mean, met, marginal):
    f = bar.figure(pair(mean, 0.5))
    assert f["mae_mV"] == pytest.approx(mean) and f["se_mV"] == pytest.approx(0.5)
    assert f["met"] is met and f["marginal"] is marginal


def test_the_bar_figure_needs_two_finite_errors():
    with pytest.raises(record.EstimateError, match="two or more dies, not 1"):
        bar.figure([1.0])
    with pytest.raises(record.EstimateError, match="finite"):
        bar.figure([1.0, float("nan")])


@pytest.mark.parametrize("met, listed, status, words", [
    (True, False, 0, "met"),
    (True, True, 1, "is stale"),
    (False, True, 0, "missed, listed as plan:gate:estimate-bar"),
    (False, False, 1, "is missed and plan:gate:estimate-bar is not on signoff/pending"),
])
def test_the_verdict_of_each_case(met, listed, status, words):
    found, message = bar.verdict({"met": met}, listed)
    assert found == status and words in message


def test_pending_has_the_row_or_not(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:gate:other  a reason\nplan:gate:estimate-bar  missed on the CI scale\n")
    assert bar.pending_has(pending)
    pending.write_text("plan:gate:other  a reason\nplan:gate:estimate-bar-x  another\n"
                       "  # plan:gate:estimate-bar\n")
    assert not bar.pending_has(pending)
    with pytest.raises(record.EstimateError, match="nothing is missing"):
        bar.pending_has(tmp_path / "nothing")


def test_the_bar_refuses_an_unknown_scale(capsys):
    with pytest.raises(SystemExit) as stop:
        bar.main(["--scale", "huge"])
    assert stop.value.code == 2 and "invalid choice: 'huge'" in capsys.readouterr().err


def tiny_campaign(tmp_path, converged=(True, True), method="mle"):
    """Two dies whose Vth_n errors are +2 and -3 mV and Vth_p errors -1 and +4 mV."""
    truths = [(10.0, -5.0), (-20.0, 15.0)]
    found = [(12.0, -6.0), (-23.0, 19.0)]
    folder = tmp_path / "est"
    for die, ((tn, tp), (fn, fp), ok) in enumerate(zip(truths, found, converged), 1):
        g = [tn / S.SIGMA_G["vth_n"], tp / S.SIGMA_G["vth_p"], 0.0, 0.0]
        die_json = flat_die(tmp_path / "fab", die, g)
        G = {"dvth_n_mV": fn, "dvth_p_mV": fp, "dl_n_nm": 0.0, "dl_p_nm": 0.0}
        write_estimate(folder / f"die{die}.json", die_json, die, G, method=method, converged=ok)
    return folder


def test_judge_a_tiny_campaign(tmp_path):
    result = bar.judge(tiny_campaign(tmp_path), 2)
    assert [r["die"] for r in result["dies"]] == [1, 2]
    assert result["dies"][0]["dvth_n_mV"] == pytest.approx(2.0)
    assert result["dies"][1]["dvth_p_mV"] == pytest.approx(4.0)
    n, p = result["figures"]["dvth_n_mV"], result["figures"]["dvth_p_mV"]
    assert n["mae_mV"] == pytest.approx(2.5) and n["se_mV"] == pytest.approx(0.5)
    assert p["mae_mV"] == pytest.approx(2.5) and p["se_mV"] == pytest.approx(1.5)
    assert result["met"] and result["unconverged"] == []


def test_judge_fails_an_unconverged_die_and_refuses_an_inverse(tmp_path):
    result = bar.judge(tiny_campaign(tmp_path, converged=(True, False)), 2)
    assert result["unconverged"] == [2] and not result["met"]
    with pytest.raises(record.EstimateError, match="die1.json holds inverse of die 1"):
        bar.judge(tiny_campaign(tmp_path / "other", method="inverse"), 2)


# campaigns
@pytest.mark.parametrize("wide, narrow", [("a-wide", "b-narrow"), ("b-wide", "a-narrow")])
def test_find_campaign_takes_the_fewest_sensors_of_the_right_shape(tmp_path, wide, narrow):
    write_campaign(tmp_path, wide, campaign_inputs(SET + EXTRA + ["ro3@1.50"]))
    want = write_campaign(tmp_path, narrow, campaign_inputs(SET + EXTRA[:1]))
    write_campaign(tmp_path, "0-global-only", campaign_inputs(SET, chips=31, global_only=True))
    write_campaign(tmp_path, "0-other-corner", campaign_inputs(SET, corner="ff"))
    write_campaign(tmp_path, "0-short", campaign_inputs(SET[:3]))
    write_campaign(tmp_path, "0-seven-dies", campaign_inputs(SET, chips=7))
    (tmp_path / "fab" / "0-garbled").mkdir()
    (tmp_path / "fab" / "0-garbled" / "campaign.json").write_text("{")
    assert run.find_campaign(tmp_path, "ci", "tt", "main", SET) == want
    assert run.find_campaign(tmp_path, "ci", "tt", "global-only", SET).name == "0-global-only"


@pytest.mark.parametrize("word, flags", [
    ("main", "--chips 3 --seed 11 --scale ci`"),
    ("global-only", "--chips 31 --seed 11 --scale ci --global-only`"),
])
def test_find_campaign_refuses_when_none_holds_the_set(tmp_path, word, flags):
    write_campaign(tmp_path, "short", campaign_inputs(SET[:3]))
    write_campaign(tmp_path, "short-g", campaign_inputs(SET[:3], chips=31, global_only=True))
    with pytest.raises(record.EstimateError, match=f"no {word} campaign under .* holds "
                       f"{', '.join(SET)}: run `murocor fab {flags} first"):
        run.find_campaign(tmp_path, "ci", "tt", word, SET)


def test_an_unreadable_campaign_is_named_when_none_holds_the_set(tmp_path):
    folder = write_campaign(tmp_path, "cut", campaign_inputs(SET))
    (folder / "campaign.json").write_text('{"inputs": {"stages": 21')
    with pytest.raises(record.EstimateError, match=r"run `murocor fab .*` first \(.*cut/campaign"
                       r"\.json can't be read\)"):
        run.find_campaign(tmp_path, "ci", "tt", "main", SET)


def test_a_named_campaign_must_have_its_record(tmp_path):
    folder = write_campaign(tmp_path, "mine", campaign_inputs(SET, chips=2))
    assert run.find_campaign(tmp_path, "ci", "tt", "mine", SET) == folder
    with pytest.raises(record.EstimateError, match="--campaign yours: .*campaign.json is missing"):
        run.find_campaign(tmp_path, "ci", "tt", "yours", SET)


# the command's work
DIE_G = {1: [0.4137, -0.6211, 0.2719, -0.3307], 2: [-0.8123, 0.5471, -0.1931, 0.7713]}


def tmp_build(kit, tmp_path, chips=2):
    """A CI build of the sensors run, its sensitivities from the committed model's own linear and
    square terms, the model in a models folder, and a campaign of `chips` dies at sigma_R nominal."""
    model_path, model = committed_model()
    build = tmp_path / "build"
    fake_roset(kit, build)
    _, roset = fab.roset_of(build, kit, 21, 4)
    exponents = M.cubic_terms()
    square = [exponents.index(tuple(2 * (i == j) for i in range(4))) for j in range(4)]
    parts = [model["sensors"][s] for s in SET]
    write_sensitivities(roset.with_name("sensitivity.csv"), [p["g_cubic"][1:5] for p in parts],
                        [[p["g_cubic"][k] for k in square] for p in parts])
    (tmp_path / "models").mkdir()
    shutil.copyfile(model_path, tmp_path / "models" / model_path.name)

    inputs = campaign_inputs(SET, chips=chips)
    folder = write_campaign(build, inputs.name, inputs)
    rng = np.random.default_rng(9)
    for die in range(1, chips + 1):
        g = DIE_G.get(die, [0.1 * die, -0.1, 0.0, 0.1])
        df = {}
        for s in SET:
            p = M.predict(model, s, g, [1, 1, 1, 1])
            df[s] = rng.normal(p["mean"], p["sigma"], 20).tolist()
        stopped = {("ro3@1.08", 20)} if die == 2 else set()
        write_die(folder, die, g, df, model["nominal_MHz"], stopped=stopped, campaign=inputs.name)
    return build, folder, model


@pytest.mark.parametrize("method", ["inverse", "mle"])
def test_estimate_campaign_writes_each_dies_file(kit, tmp_path, method):
    build, folder, model = tmp_build(kit, tmp_path)
    est = tmp_path / "est"
    written = run.estimate_campaign(kit, build, est, tmp_path / "models", "ci", "estimation", 11, 4,
                                    method, folder.name, stream=io.StringIO())
    assert written == [record.path_of(est, folder.name, "estimation", method, die, False)
                       for die in (1, 2)]
    assert sorted(p.relative_to(est).as_posix() for p in est.rglob("*.json")) == \
        [f"{folder.name}/estimation/{method}/die{die}.json" for die in (1, 2)]
    for die, path in enumerate(written, 1):
        text = path.read_text()
        estimate = record.read(path)
        assert estimate["method"] == method and estimate["die"] == die and estimate["sensors"] == SET
        assert "truth" not in text
        truth = json.loads((folder / f"die{die}.json").read_text())["truth"]["G"]
        assert not any(repr(v) in text for v in truth.values())
        assert estimate["fab"] == {"file": str(folder / f"die{die}.json"),
                                   "sha256": sha256_file(folder / f"die{die}.json"),
                                   "csv": str(folder / f"die{die}.csv"),
                                   "csv_sha256": sha256_file(folder / f"die{die}.csv")}
        if method == "mle":
            assert set(estimate["sigma_R"]) == set(nl.PARAMS) and isinstance(estimate["converged"], bool)
            assert estimate["model"]["key"] == model["key"]
    second = json.loads(written[1].read_text())
    assert second["samples"]["ro3@1.08"] == 19 and second["stopped_left_out"] == 1
    assert "1 stopped instance(s) left out" in second["flags"]


def test_the_main_campaigns_estimates_go_to_the_top_of_est(kit, tmp_path):
    build, folder, _ = tmp_build(kit, tmp_path, chips=3)
    est = tmp_path / "est"
    written = run.estimate_campaign(kit, build, est, tmp_path / "models", "ci", "estimation", 11, 4,
                                    "inverse", "main", stream=io.StringIO())
    assert written == [est / f"die{die}.inverse.json" for die in (1, 2, 3)]
    assert record.read(written[0])["campaign"] == folder.name


def test_only_the_ci_main_campaign_is_main(tmp_path):
    ci = write_campaign(tmp_path, "ci-main", campaign_inputs(SET))
    paper_inputs = campaign_inputs(SET)
    paper_inputs = fab.Inputs(**{**paper_inputs.__dict__, "stages": 101, "instances": 100})
    paper = write_campaign(tmp_path, "paper-main", paper_inputs)
    other = write_campaign(tmp_path, "ci-five-dies", campaign_inputs(SET, chips=5))
    assert run.is_main(tmp_path, "ci", "tt", ci, SET)
    assert run.find_campaign(tmp_path, "paper", "tt", "main", SET) == paper
    assert not run.is_main(tmp_path, "paper", "tt", paper, SET)
    assert not run.is_main(tmp_path, "ci", "tt", other, SET)


def test_a_die_whose_nominal_rings_differ_from_the_models_is_refused(kit, tmp_path):
    build, folder, model = tmp_build(kit, tmp_path)
    path = folder / "die2.json"
    die = json.loads(path.read_text())
    die["nominal_MHz"]["ro5@1.08"] = model["nominal_MHz"]["ro5@1.08"] + 1e-6
    path.write_text(json.dumps(die))
    with pytest.raises(record.EstimateError, match="die2.json: the nominal rings of ro5@1.08 ran "
                       "at other frequencies than the sensor model's"):
        run.estimate_campaign(kit, build, tmp_path / "est", tmp_path / "models", "ci", "estimation",
                              11, 4, "mle", folder.name, stream=io.StringIO())


def test_a_die_that_cannot_be_estimated_writes_no_file(kit, tmp_path):
    build, folder, model = tmp_build(kit, tmp_path)
    die = json.loads((folder / "die2.json").read_text())
    df = {s: [0.1] * 20 for s in SET}
    write_die(folder, 2, [0.2, -0.1, 0.0, 0.1], df, model["nominal_MHz"],
              stopped={("ro5@1.08", i) for i in range(1, 21)}, campaign=die["campaign"])
    est = tmp_path / "est"
    with pytest.raises(M.ModelError, match="ro5@1.08: no finite dF to estimate from"):
        run.estimate_campaign(kit, build, est, tmp_path / "models", "ci", "estimation", 11, 4,
                              "inverse", folder.name, stream=io.StringIO())
    assert not est.exists()


def test_at_sigma_r_zero_mle_solves_the_mean_model():
    # the paper's Eq. (5): with no spread between instances, G makes every sensor's g equal its dF
    _, model = committed_model()
    sensors = list(model["sensors"])
    shift = np.array([0.05, -0.03, 0.02, -0.04])
    df = [M.predict(model, s, TRUE_G, [0, 0, 0, 0])["mean"] + d for s, d in zip(sensors, shift)]
    data = mle.Data({s: [v] * 20 for s, v in zip(sensors, df)}, sensors)
    fit = mle.estimate(model, data, np.zeros(4))

    def residual(g):
        powers = [np.prod(np.asarray(g) ** np.array(e)) for e in M.cubic_terms()]
        return [np.dot(model["sensors"][s]["g_cubic"], powers) - v for s, v in zip(sensors, df)]
    solved = fsolve(residual, TRUE_G, xtol=1e-13)
    assert np.max(np.abs(residual(solved))) < 1e-10
    assert np.max(np.abs(fit["x"][:4] - solved)) < 1e-6, (fit["x"][:4], solved)
    assert np.all(fit["x"][4:] == 0.0) and fit["converged"]


# the model's check on the main campaign of `make run`
MAIN_CAMPAIGN = "c3-i20-s11-r35-23f494"
# sigma_G and nominal sigma_R: 35 mV on Vth, 1 nm on L
SIGMA_MV_NM = {"vth_n": 35.0, "vth_p": 35.0, "l_n": 1.0, "l_p": 1.0}
TRUTH_KEYS = {"vth_n": "dvth_n_mV", "vth_p": "dvth_p_mV", "l_n": "dl_n_nm", "l_p": "dl_p_nm"}


def term_value(name, values, prefix):
    """A term of the model by its name, as `G_vth_n^2*G_l_p` or `sR_vth_n*sR_l_p`."""
    if name == "1":
        return 1.0
    out = 1.0
    for factor in name.split("*"):
        base, _, power = factor.partition("^")
        out *= values[base.removeprefix(prefix)] ** int(power or 1)
    return out


def quadratic_form(x, matrix):
    return sum(x[i] * matrix[i][j] * x[j] for i in range(len(x)) for j in range(len(x)))


def main_model_check(kit):
    from murocor.estimate import train as T
    inputs = T.model_inputs(kit, MAIN_BUILD, "ci", "estimation", 11)
    return inputs, run.check_record(kit.corner, inputs, ROOT / "models", MAIN_BUILD)


def test_one_die_of_the_check_by_hand(kit):
    _, check = main_model_check(kit)
    assert check["campaign"] == MAIN_CAMPAIGN and check["figures"] == 12
    folder = MAIN_BUILD / "fab" / MAIN_CAMPAIGN
    die, sensor = 2, "ro3@1.08"
    with open(main_job_file(folder / f"die{die}.csv"), newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["sensor"] == sensor]
    assert len(rows) == 20 and all(r["status"] == "ok" for r in rows)
    values = [float(r["dF_pct"]) for r in rows]
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    truth = main_job_json(folder / f"die{die}.json")["truth"]
    g_point = {p: truth["G"][k] / SIGMA_MV_NM[p] for p, k in TRUTH_KEYS.items()}
    s_point = {p: truth["sigma_R"][k] / SIGMA_MV_NM[p] for p, k in TRUTH_KEYS.items()}

    # the committed model, each term evaluated from its own name
    _, model = committed_model()
    part, terms = model["sensors"][sensor], model["terms"]
    cubic = sum(c * term_value(name, g_point, "G_")
                for name, c in zip(terms["g_cubic"], part["g_cubic"]))
    square = [term_value(name, s_point, "sR_") for name in terms["g_sigma"]]
    g = cubic + sum(c * x for c, x in zip(part["g_sigma"], square))
    g_se = math.sqrt(quadratic_form(square, part["g_sigma_cov"]) + part["cubic_rms"] ** 2)
    h_columns = [term_value(name, s_point, "sR_") for name in terms["h"]]
    h = sum(c * x for c, x in zip(part["h"], h_columns))
    h_se = math.sqrt(quadratic_form(h_columns, part["h_cov"]))
    mean_allowed = 3 * math.sqrt(sigma ** 2 / n + g_se ** 2)
    sigma_allowed = 3 * math.sqrt(sigma ** 2 / (2 * (n - 1)) + h_se ** 2)

    figure, = [r for r in check["means"] if (r["die"], r["sensor"]) == (die, sensor)]
    assert figure["sample"] == pytest.approx(mean, rel=1e-12)
    assert figure["model"] == pytest.approx(g, rel=1e-9)
    assert figure["allowed"] == pytest.approx(mean_allowed, rel=1e-9)
    assert figure["within"] == (abs(mean - g) <= mean_allowed)
    beside, = [r for r in check["sigmas"] if (r["die"], r["sensor"]) == (die, sensor)]
    assert beside["sample"] == pytest.approx(sigma, rel=1e-12)
    assert beside["model"] == pytest.approx(h, rel=1e-9)
    assert beside["allowed"] == pytest.approx(sigma_allowed, rel=1e-9)
    assert beside["allowed_share_of_h"] == pytest.approx(sigma_allowed / h, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="the model's check judges the sample means alone; the "
                   "sample sigmas are printed beside h and claim nothing, and at 20 instances "
                   "their allowance is of the order of h, so one sensor's h doubled passes "
                   "(signoff/pending: plan:estimate:check-sigmas)")
def test_the_check_catches_one_sensors_h_doubled(kit, tmp_path):
    inputs, _ = main_model_check(kit)
    path, model = run.committed_model(ROOT / "models", inputs)
    part = model["sensors"]["ro2@1.20"]
    part["h"] = [2 * c for c in part["h"]]
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / path.name).write_text(json.dumps(model))
    with pytest.raises(M.ModelError, match=r"ro2@1\.20 sigma"):
        run.check_model(kit, inputs, tmp_path / "models", MAIN_BUILD, stream=io.StringIO(),
                        out=tmp_path / "check.json")
