from __future__ import annotations

import csv
import hashlib
import io
import itertools
import json
import math
from pathlib import Path

import numpy as np

from ..sensors import PARAMS

# a design whose least singular value is below this share of its largest cannot separate its terms
RANK_TOLERANCE = 1e-9
SAMPLE_FIELDS = ["kind", "chip", "sensor", "instance", "freq_MHz", "dF_pct"]
MODEL_FORMAT = "murocor-sensor-model-1"


class ModelError(RuntimeError):
    pass


# terms
def cubic_terms() -> list:
    """Exponents of every monomial of G of total order 0 to 3, in a fixed order: 35."""
    out = []
    for order in range(4):
        for combo in itertools.combinations_with_replacement(range(len(PARAMS)), order):
            out.append(tuple(combo.count(i) for i in range(len(PARAMS))))
    return out


def term_name(exponents: tuple, prefix: str = "G") -> str:
    parts = [f"{prefix}_{p}" + (f"^{e}" if e > 1 else "") for p, e in zip(PARAMS, exponents) if e]
    return "*".join(parts) or "1"


def cubic_columns(u: np.ndarray) -> np.ndarray:
    u = np.atleast_2d(np.asarray(u, float))
    return np.column_stack([np.prod(u ** np.array(e), axis=1) for e in cubic_terms()])


def mean_sigma_terms() -> list:
    return [f"sR_{p}^2" for p in PARAMS]


def mean_sigma_columns(s: np.ndarray) -> np.ndarray:
    return np.atleast_2d(np.asarray(s, float)) ** 2


def sigma_pairs() -> list:
    return list(itertools.combinations(range(len(PARAMS)), 2))


def sigma_terms() -> list:
    return ([f"sR_{p}" for p in PARAMS] + [f"sR_{p}^2" for p in PARAMS]
            + [f"sR_{PARAMS[a]}*sR_{PARAMS[b]}" for a, b in sigma_pairs()])


def sigma_columns(s: np.ndarray) -> np.ndarray:
    s = np.atleast_2d(np.asarray(s, float))
    cross = [s[:, a] * s[:, b] for a, b in sigma_pairs()]
    return np.column_stack([s, s ** 2, *cross])


def check_design(columns: np.ndarray, names: list, what: str) -> None:
    """A design must have at least as many points as terms and separate every term."""
    n, p = columns.shape
    if n < p:
        raise ModelError(f"{what}: {n} points for {p} terms; a fit needs at least as many "
                         "points as terms")
    singular = np.linalg.svd(columns, compute_uv=False)
    if not singular[0] > 0 or singular[-1] < RANK_TOLERANCE * singular[0]:
        _, _, vt = np.linalg.svd(columns)
        mixed = [names[i] for i in np.argsort(-np.abs(vt[-1]))[:2]]
        raise ModelError(f"{what}: the design can't separate {mixed[0]} from {mixed[1]} "
                         f"(singular values {singular[0]:.3g} to {singular[-1]:.3g})")


# the design
DESIGN_SEED = 20
AXIAL_SIGMAS = 3.0


def latin_hypercube_normal(n: int, seed: int, limit: float) -> np.ndarray:
    """n points of N(0, 1) per parameter, one in each of n equal-probability strata, clipped to
    +-limit."""
    from statistics import NormalDist
    rng = np.random.default_rng(seed)
    p = np.empty((n, len(PARAMS)))
    for j in range(len(PARAMS)):
        p[:, j] = (rng.permutation(n) + rng.random(n)) / n
    q = np.vectorize(NormalDist().inv_cdf)(p)
    return np.clip(q, -limit, limit)


def cubic_design(points: int = 70) -> np.ndarray:
    """G points in sigma_G at sigma_R = 0: the centre, each parameter alone at +-3 sigma_G (the
    trained box's faces), and a Latin hypercube of the normal for the rest."""
    fixed = [np.zeros(len(PARAMS))]
    for j in range(len(PARAMS)):
        for sign in (-1.0, 1.0):
            x = np.zeros(len(PARAMS))
            x[j] = sign * AXIAL_SIGMAS
            fixed.append(x)
    rest = latin_hypercube_normal(points - len(fixed), DESIGN_SEED, AXIAL_SIGMAS)
    return np.round(np.vstack([np.array(fixed), rest]), 4)


def training_chips() -> list:
    """(name, sigma_R in units of the nominal one) of every training chip, all at G = 0: each
    parameter alone at two levels, then each pair together."""
    chips = []
    for j, p in enumerate(PARAMS):
        for level in (1.0, 2.0):
            s = [0.0] * len(PARAMS)
            s[j] = level
            chips.append((f"{p} x{level:g}", s))
    for a, b in sigma_pairs():
        s = [0.0] * len(PARAMS)
        s[a] = s[b] = 1.0
        chips.append((f"{PARAMS[a]} and {PARAMS[b]} x1", s))
    return chips


HELD_BACK = [("all four x1", [0.0, 0.0, 0.0, 0.0], [1.0, 1.0, 1.0, 1.0]),
             ("all four x1, G away from 0", [1.0, -1.0, 1.0, -1.0], [1.0, 1.0, 1.0, 1.0])]


def design_record(points: int = 70) -> dict:
    return {"cubic_sigma_G": cubic_design(points).tolist(),
            "training_chips": [{"name": n, "G_sigma_G": [0.0] * len(PARAMS), "sigma_R_nominal": s}
                               for n, s in training_chips()],
            "held_back": [{"name": n, "G_sigma_G": g, "sigma_R_nominal": s}
                          for n, g, s in HELD_BACK]}


def model_key(inputs: dict) -> str:
    """The one key of a model: its scale and set, then a hash of every input that shapes it."""
    text = json.dumps(inputs, sort_keys=True)
    return f"{inputs['scale']}-{inputs['set']}-{hashlib.sha256(text.encode()).hexdigest()[:12]}"


# training files
def write_samples(rows: list) -> str:
    out = io.StringIO(newline="")
    writer = csv.DictWriter(out, fieldnames=SAMPLE_FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


def read_samples(path: Path, inputs: dict) -> dict:
    """{(kind, chip): {sensor: dF array}} from samples.csv. Every point, chip, sensor and
    instance of the design must be there once with a finite dF."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(io.StringIO(path.read_text(), newline="")))
    except FileNotFoundError:
        raise ModelError(f"{path} is missing: run `murocor estimate --train` (`make model`)") from None
    except (UnicodeDecodeError, csv.Error) as exc:
        raise ModelError(f"{path} is garbled ({exc})") from None
    if not rows or list(rows[0]) != SAMPLE_FIELDS:
        raise ModelError(f"{path}: columns {list(rows[0]) if rows else 'none'}, not {SAMPLE_FIELDS}")
    sensors = list(inputs["sensors"])
    design = inputs["design"]
    samples = inputs["samples"]
    want = {("cubic", c): 1 for c in range(len(design["cubic_sigma_G"]))}
    want.update({("training", c + 1): samples for c in range(len(design["training_chips"]))})
    want.update({("held_back", c + 1): samples for c in range(len(design["held_back"]))})
    got: dict = {}
    for n, r in enumerate(rows, 2):
        try:
            key = (r["kind"], int(r["chip"]))
            instance = int(r["instance"])
            value = float(r["dF_pct"])
            if not math.isfinite(value) or not float(r["freq_MHz"]) > 0:
                raise ValueError(f"freq_MHz {r['freq_MHz']}, dF_pct {r['dF_pct']}")
        except (ValueError, TypeError) as exc:
            raise ModelError(f"{path}, line {n}: {exc}") from None
        if key not in want or r["sensor"] not in sensors or not 1 <= instance <= want[key]:
            raise ModelError(f"{path}, line {n}: {r['kind']} {r['chip']}, {r['sensor']} instance "
                             f"{instance} is not in the model's design")
        cell = got.setdefault(key, {}).setdefault(r["sensor"], {})
        if instance in cell:
            raise ModelError(f"{path}, line {n}: {r['kind']} {r['chip']}, {r['sensor']} instance "
                             f"{instance} is repeated")
        cell[instance] = value
    for key, count in want.items():
        for s in sensors:
            have = len(got.get(key, {}).get(s, {}))
            if have != count:
                raise ModelError(f"{path} has {have} of the {count} samples of {key[0]} {key[1]}, "
                                 f"{s}")
    return {k: {s: np.array([v[s][i] for i in sorted(v[s])]) for s in v} for k, v in got.items()}


def chip_stats(values: np.ndarray) -> dict:
    """Sample mean and sigma of one chip's dF with their standard errors (a normal sample)."""
    n = len(values)
    if n < 2:
        raise ModelError(f"a chip of {n} samples has no sample sigma")
    sigma = float(np.std(values, ddof=1))
    return {"n": n, "mean": float(np.mean(values)), "sigma": sigma,
            "se_mean": sigma / math.sqrt(n), "se_sigma": sigma / math.sqrt(2 * (n - 1))}


# fitting
def fit(inputs: dict, samples: dict) -> tuple:
    """(model, fit record) of every sensor from the design's samples."""
    design = inputs["design"]
    u = np.array(design["cubic_sigma_G"], float)
    chips = design["training_chips"]
    s_train = np.array([c["sigma_R_nominal"] for c in chips], float)
    if any(any(g) for g in (c["G_sigma_G"] for c in chips)):
        raise ModelError("training chips away from G = 0 need the sigma_R x G terms, which this "
                         "basis does not have")
    xc = cubic_columns(u)
    check_design(xc, [term_name(e) for e in cubic_terms()], "the cubic's design")
    xg = mean_sigma_columns(s_train)
    check_design(xg, mean_sigma_terms(), "the training chips' design for g")
    xh = sigma_columns(s_train)
    check_design(xh, sigma_terms(), "the training chips' design for h")

    model = {"format": MODEL_FORMAT, "key": model_key(inputs), "inputs": inputs,
             "units": {"G": "sigma_G", "sigma_R": "nominal sigma_R", "coefficients": "% of dF"},
             "terms": {"g_cubic": [term_name(e) for e in cubic_terms()],
                       "g_sigma": mean_sigma_terms(), "h": sigma_terms()},
             "sensors": {}}
    record = {"key": model["key"], "sensors": {}}
    for sensor in inputs["sensors"]:
        y = np.array([samples[("cubic", c)][sensor][0] for c in range(len(u))])
        cubic, *_ = np.linalg.lstsq(xc, y, rcond=None)
        residual = y - xc @ cubic
        dof = len(y) - xc.shape[1]
        cubic_rms = float(math.sqrt(np.sum(residual ** 2) / dof)) if dof > 0 else 0.0
        base = float(cubic_columns(np.zeros(len(PARAMS)))[0] @ cubic)

        stats = [chip_stats(samples[("training", c + 1)][sensor]) for c in range(len(chips))]
        mean = np.array([chip["mean"] for chip in stats]) - base
        se_mean = np.array([chip["se_mean"] for chip in stats])
        weight = 1 / se_mean
        g_sigma, *_ = np.linalg.lstsq(xg * weight[:, None], mean * weight, rcond=None)
        g_cov = np.linalg.inv((xg * weight[:, None] ** 2).T @ xg)
        g_residual = mean - xg @ g_sigma

        sigma = np.array([chip["sigma"] for chip in stats])
        se_sigma = np.array([chip["se_sigma"] for chip in stats])
        h_coef, h_cov = weighted_fit(xh, sigma, se_sigma)
        h_residual = sigma - xh @ h_coef

        model["sensors"][sensor] = {
            "g_cubic": cubic.tolist(), "g_sigma": g_sigma.tolist(), "g_sigma_cov": g_cov.tolist(),
            "h": h_coef.tolist(), "h_cov": h_cov.tolist(), "cubic_rms": cubic_rms}
        record["sensors"][sensor] = {
            "cubic_residuals": residual.tolist(), "cubic_rms": cubic_rms,
            "cubic_max": float(np.max(np.abs(residual))),
            "training_chips": [dict(name=c["name"], **chip, g_residual=float(gr),
                                    h_residual=float(hr))
                               for c, chip, gr, hr in zip(chips, stats, g_residual, h_residual)]}
    return model, record


def weighted_fit(x: np.ndarray, y: np.ndarray, se: np.ndarray) -> tuple:
    """Least squares weighted by 1/se^2: coefficients and their covariance."""
    weight = 1 / se
    coef, *_ = np.linalg.lstsq(x * weight[:, None], y * weight, rcond=None)
    cov = np.linalg.inv((x * weight[:, None] ** 2).T @ x)
    return coef, cov


# evaluating
def predict(model: dict, sensor: str, g_sigma_g, s_nominal) -> dict:
    """Mean and sigma of dF (%) at one point, each with its standard error. The mean's error
    includes the cubic's residual rms."""
    part = model["sensors"][sensor]
    xc = cubic_columns(g_sigma_g)[0]
    xg = mean_sigma_columns(s_nominal)[0]
    xh = sigma_columns(s_nominal)[0]
    mean = float(xc @ np.array(part["g_cubic"]) + xg @ np.array(part["g_sigma"]))
    sigma = float(xh @ np.array(part["h"]))
    se_mean = math.sqrt(float(xg @ np.array(part["g_sigma_cov"]) @ xg) + part["cubic_rms"] ** 2)
    se_sigma = math.sqrt(float(xh @ np.array(part["h_cov"]) @ xh))
    return {"mean": mean, "sigma": sigma, "se_mean": se_mean, "se_sigma": se_sigma}


def score(model: dict, chip: dict, stats: dict) -> list:
    """Each sensor's sample mean and sigma at a chip against the model. A figure is within when
    its residual is at most three standard errors, the chip's and the model's combined."""
    rows = []
    for sensor in model["inputs"]["sensors"]:
        predicted = predict(model, sensor, chip["G_sigma_G"], chip["sigma_R_nominal"])
        measured = stats[sensor]
        for figure in ("mean", "sigma"):
            residual = measured[figure] - predicted[figure]
            se = math.sqrt(measured[f"se_{figure}"] ** 2 + predicted[f"se_{figure}"] ** 2)
            rows.append({"sensor": sensor, "figure": figure, "sample": measured[figure],
                         "model": predicted[figure], "residual": residual, "se": se,
                         "allowed": 3 * se, "within": abs(residual) <= 3 * se})
    return rows


def score_dies(model: dict, dies: list) -> dict:
    """The model against dies of known G and sigma_R, each given as (die, G in sigma_G, sigma_R
    in nominal sigma_R, {sensor: dF values}). Each sensor's sample mean on a die is a figure,
    within when its residual from g is at most three standard errors (as `score` has them).
    The sample sigmas are set beside h with the same allowance, as a share of h, and judged
    nowhere."""
    sensors = list(model["inputs"]["sensors"])
    stats, means, sigmas = [], [], []
    for die, g_sigma_g, s_nominal, samples in dies:
        die_stats = {s: chip_stats(np.asarray(samples[s], float)) for s in sensors}
        stats.append({"die": die, "G_sigma_G": [float(x) for x in g_sigma_g],
                      "sigma_R_nominal": [float(x) for x in s_nominal], "stats": die_stats})
        point = {"G_sigma_G": g_sigma_g, "sigma_R_nominal": s_nominal}
        for row in score(model, point, die_stats):
            row = {"die": die, **row}
            if row.pop("figure") == "mean":
                if not row["allowed"] > 0:
                    raise ModelError(f"die {die}, {row['sensor']}: the mean has no standard "
                                     "error to judge it by")
                row["share_of_allowed"] = abs(row["residual"]) / row["allowed"]
                means.append(row)
            else:
                del row["within"]
                row["allowed_share_of_h"] = row["allowed"] / row["model"] if row["model"] else None
                sigmas.append(row)
    if not means:
        raise ModelError("the check has no die to judge the model on")
    # ties go to the lower die, then the earlier sensor, so the dies' order never matters
    worst = max(means, key=lambda r: (r["share_of_allowed"], -r["die"],
                                      -sensors.index(r["sensor"])))
    return {"dies": stats, "means": means, "sigmas": sigmas,
            "within": sum(r["within"] for r in means), "figures": len(means), "worst": worst}


# files
def differing_inputs(stored, inputs: dict) -> list:
    stored = stored if isinstance(stored, dict) else {}
    now = json.loads(json.dumps(inputs))
    return [k for k in sorted(set(stored) | set(now)) if stored.get(k) != now.get(k)]


def read_record(path: Path, form: str, what: str, missing: str, remedy: str,
                error: type = ModelError) -> dict:
    """A JSON record of one murocor format. A missing, garbled or foreign file raises `error`."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path} is missing: {missing}") from None
    except (ValueError, UnicodeDecodeError) as exc:
        raise error(f"{path} is garbled ({exc}){remedy}") from None
    if not isinstance(record, dict) or record.get("format") != form:
        raise error(f"{path} is not {what}{remedy}")
    return record


def load_any(path: Path) -> dict:
    """A model file, whatever its inputs. Garbled or foreign files are refused."""
    return read_record(path, MODEL_FORMAT, "a murocor sensor model",
                       "the sensor model has not been trained; run `make model`",
                       "; run `make model`")


def load(path: Path, inputs: dict) -> dict:
    """The model trained for these inputs. Any other raises ModelError naming `make model`."""
    key = model_key(inputs)
    if not Path(path).exists():
        raise ModelError(f"{path} is missing: the sensor model for key {key} has not been "
                         "trained; run `make model`")
    model = load_any(path)
    for what in ("scale", "set"):
        found = (model.get("inputs") if isinstance(model.get("inputs"), dict) else {}).get(what)
        if found != inputs[what]:
            raise ModelError(f"{path} is a model of {what} {found!r}, not {inputs[what]!r}: it is "
                             "never read for this run")
    diff = differing_inputs(model.get("inputs"), inputs)
    if model.get("key") != key or diff:
        raise ModelError(f"{path} is stale: it was trained for key {model.get('key')}, the "
                         f"sources give {key} now ({', '.join(diff) or 'key'} differ); run "
                         "`make model`")
    try:
        for sensor in inputs["sensors"]:
            part = model["sensors"][sensor]
            for name, n in (("g_cubic", 35), ("g_sigma", 4), ("h", 14)):
                if len(part[name]) != n or not all(math.isfinite(x) for x in part[name]):
                    raise ValueError(f"{sensor} {name}")
            np.array(part["g_sigma_cov"], float).reshape(4, 4)
            np.array(part["h_cov"], float).reshape(14, 14)
            if not math.isfinite(float(part["cubic_rms"])):
                raise ValueError(f"{sensor} cubic_rms")
            if not float(model["nominal_MHz"][sensor]) > 0:
                raise ValueError(f"{sensor} nominal_MHz")
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"{path} is garbled ({exc}); run `make model`") from None
    return model
