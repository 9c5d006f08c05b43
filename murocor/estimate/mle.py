from __future__ import annotations

import math

import numpy as np
from scipy import __version__ as scipy_version
from scipy.optimize import minimize

from ..sensors import PARAMS
from .model import ModelError, cubic_terms

# The ring reading resolves 50 ppm of frequency (0.005 % of dF). This floor is added to h in
# quadrature to keep the likelihood finite and smooth at sigma_R = 0.
RESOLUTION_PCT = 0.005

# Convergence is judged by the log-likelihood a Newton step would still gain along the curved
# directions, not by the gradient. At sigma_R = 0 the resolution floor makes the curvature so steep
# that die 11 of the global-only campaign stopped with a gradient of 8.5e-4 only 3e-11 sigma_G from
# its optimum. Along flat directions and at a bound the projected gradient is held to
# GRADIENT_LIMIT a sample (log-likelihood per sigma_G or per nominal sigma_R).
MAX_ITERATIONS = 2000
GAIN_LIMIT = 1e-6
GRADIENT_LIMIT = 1e-5
# SciPy's L-BFGS-B can end ABNORMAL at the optimum itself, when its line search finds no step that
# lowers the likelihood within rounding (SciPy 1.17.1 on dies 13 and 28 of the global-only
# campaign, Newton gains of 1e-19 and less). Such a stop counts as SciPy's success, and the Newton
# gain and the projected gradient judge the point.
LINE_SEARCH_STOP = "ABNORMAL"
# a curvature below this share of the largest leaves a direction the data can't place
FLAT_TOLERANCE = 1e-9
# sigma_R of each start, in shares of nominal
START_SIGMA_R = (0.5, 1.0, 1.5)
NAMES = [f"G_{p}" for p in PARAMS] + [f"sigma_R_{p}" for p in PARAMS]

_EXPONENTS = np.array(cubic_terms(), float)
_PAIRS = [(a, b) for a in range(len(PARAMS)) for b in range(a + 1, len(PARAMS))]
_FIRST, _SECOND = (np.array(side) for side in zip(*_PAIRS))
# d/dG_j of a cubic monomial is its exponent of G_j times the monomial with that exponent lowered
_FACTOR = _EXPONENTS.T.copy()
_LOWERED = np.repeat(_EXPONENTS[None], len(PARAMS), axis=0)
for _j in range(len(PARAMS)):
    _LOWERED[_j, :, _j] = np.maximum(_EXPONENTS[:, _j] - 1, 0)


class Data:
    """One die's dF on the sensors of a set, as each sensor's count, mean and sum of squares."""

    def __init__(self, samples: dict, sensors: list):
        self.sensors = list(sensors)
        counts, means, squares = [], [], []
        for s in self.sensors:
            x = np.asarray(samples.get(s, []), float)
            if len(x) < 1 or not np.all(np.isfinite(x)):
                raise ModelError(f"{s}: no finite dF to estimate from")
            counts.append(len(x))
            means.append(float(np.mean(x)))
            squares.append(float(np.sum((x - np.mean(x)) ** 2)))
        self.count = np.array(counts, float)
        self.mean = np.array(means)
        self.squares = np.array(squares)


class Likelihood:
    """Eq. (13) and its gradient over x = (G in sigma_G, sigma_R in nominal sigma_R)."""

    def __init__(self, model: dict, data: Data, resolution: float = RESOLUTION_PCT):
        try:
            parts = [model["sensors"][s] for s in data.sensors]
        except KeyError as exc:
            raise ModelError(f"the sensor model has no sensor {exc.args[0]}") from None
        self.cubic = np.array([p["g_cubic"] for p in parts], float)
        self.g_sigma = np.array([p["g_sigma"] for p in parts], float)
        self.h = np.array([p["h"] for p in parts], float)
        self.data = data
        self.floor = resolution ** 2

    def parts(self, x: np.ndarray) -> tuple:
        g, s = x[:4], x[4:]
        powers = np.prod(g ** _EXPONENTS, axis=1)
        mu = self.cubic @ powers + self.g_sigma @ s ** 2
        terms = np.concatenate([s, s ** 2, s[_FIRST] * s[_SECOND]])
        h = self.h @ terms
        return mu, h, h ** 2 + self.floor

    def value(self, x) -> float:
        x = np.asarray(x, float)
        mu, _, var = self.parts(x)
        n, m, q = self.data.count, self.data.mean, self.data.squares
        return float(-0.5 * math.log(2 * math.pi) * n.sum()
                     - 0.5 * np.sum(n * np.log(var))
                     - 0.5 * np.sum((q + n * (m - mu) ** 2) / var))

    def gradient(self, x) -> np.ndarray:
        x = np.asarray(x, float)
        g, s = x[:4], x[4:]
        mu, h, var = self.parts(x)
        n, m, q = self.data.count, self.data.mean, self.data.squares
        d_mu = n * (m - mu) / var
        d_var = -0.5 * n / var + 0.5 * (q + n * (m - mu) ** 2) / var ** 2

        d_powers = _FACTOR * np.prod(g ** _LOWERED, axis=2)
        d_terms = np.zeros((4, 14))
        d_terms[:, :4] = np.eye(4)
        d_terms[:, 4:8] = np.diag(2 * s)
        pair = np.arange(len(_PAIRS))
        d_terms[_FIRST, 8 + pair] = s[_SECOND]
        d_terms[_SECOND, 8 + pair] = s[_FIRST]
        grad_g = (self.cubic @ d_powers.T).T @ d_mu
        grad_s = (2 * s[:, None] * self.g_sigma.T) @ d_mu + (d_terms @ self.h.T) @ (2 * h * d_var)
        return np.concatenate([grad_g, grad_s])


def box_of(model: dict) -> list:
    """L-BFGS-B bounds in sigma_G and nominal sigma_R from the model's trained box."""
    try:
        box, inputs = model["trained_box"], model["inputs"]
        bounds = [tuple(v / inputs["sigma_G"][p] for v in box["G"][p]) for p in PARAMS]
        bounds += [tuple(v / inputs["sigma_R"][p] for v in box["sigma_R"][p]) for p in PARAMS]
    except (KeyError, TypeError, ZeroDivisionError) as exc:
        raise ModelError(f"the sensor model has no trained box ({exc})") from None
    if any(not lo < hi for lo, hi in bounds):
        raise ModelError(f"the sensor model's trained box is empty on some parameter ({bounds})")
    return bounds


def starts(inverse_g, bounds: list) -> list:
    out = []
    for g in (np.asarray(inverse_g, float), np.zeros(4)):
        for share in START_SIGMA_R:
            x = np.concatenate([g, np.full(4, share)])
            out.append(np.clip(x, [b[0] for b in bounds], [b[1] for b in bounds]))
    return out


def projected_gradient(grad: np.ndarray, x: np.ndarray, bounds: list) -> np.ndarray:
    """The gradient of the log-likelihood with the parts that push out of the box at a bound
    taken away, as L-BFGS-B judges it."""
    p = grad.copy()
    for i, (lo, hi) in enumerate(bounds):
        if x[i] <= lo and p[i] < 0 or x[i] >= hi and p[i] > 0:
            p[i] = 0.0
    return p


def on_bounds(x: np.ndarray, bounds: list) -> list:
    out = []
    for name, v, (lo, hi) in zip(NAMES, x, bounds):
        if v <= lo + 1e-6:
            out.append(f"{name} on its lower bound")
        elif v >= hi - 1e-6:
            out.append(f"{name} on its upper bound")
    return out


def curvature(likelihood: Likelihood, x: np.ndarray, free: list,
              step: float = 1e-5) -> np.ndarray:
    """The negative Hessian of the log-likelihood over the free parameters, by central
    differences of the gradient."""
    hessian = np.empty((len(free), len(free)))
    for col, i in enumerate(free):
        up, down = x.copy(), x.copy()
        up[i] += step
        down[i] -= step
        hessian[:, col] = -(likelihood.gradient(up)[free]
                            - likelihood.gradient(down)[free]) / (2 * step)
    return (hessian + hessian.T) / 2


def at_optimum(likelihood: Likelihood, x: np.ndarray, bounds: list, grad: np.ndarray) -> dict:
    """From the curvature at x over the parameters inside the box: the flags of a flat
    likelihood, the standard errors (None on a bound or where the likelihood is flat), the
    log-likelihood a Newton step would still gain along the curved directions, and the largest
    projected gradient left along flat directions and at the bounds."""
    free = [i for i, (lo, hi) in enumerate(bounds) if lo + 1e-6 < x[i] < hi - 1e-6]
    fixed = [i for i in range(len(x)) if i not in free]
    out = {"flags": [], "se": [None] * len(x), "gain": 0.0,
           "rest": float(np.max(np.abs(grad[fixed]), initial=0.0))}
    if not free:
        return out
    info = curvature(likelihood, x, free)
    values, vectors = np.linalg.eigh(info)
    top = max(float(values[-1]), 0.0)
    curved = values > FLAT_TOLERANCE * top
    along = vectors.T @ grad[free]
    out["gain"] = float(0.5 * np.sum(along[curved] ** 2 / values[curved]))
    out["rest"] = max(out["rest"], float(np.max(np.abs(along[~curved]), initial=0.0)))
    if not curved.all():
        k = int(np.argmin(curved))
        worst = int(np.argmax(np.abs(vectors[:, k])))
        out["flags"].append(f"flat likelihood along {NAMES[free[worst]]} (curvature "
                            f"{values[k]:.3g} against {top:.3g})")
        return out
    cov = np.linalg.inv(info)
    for col, i in enumerate(free):
        out["se"][i] = float(math.sqrt(cov[col, col]))
    return out


def estimate(model: dict, data: Data, inverse_g, start_list: list | None = None) -> dict:
    """G and sigma_R of one die. Every start runs to its own optimum and the highest likelihood
    wins, ties going to the smaller parameters, so the order of the starts does not matter."""
    likelihood = Likelihood(model, data)
    bounds = box_of(model)
    tried = []
    for x0 in (start_list if start_list is not None else starts(inverse_g, bounds)):
        result = minimize(lambda x: -likelihood.value(x), np.asarray(x0, float),
                          jac=lambda x: -likelihood.gradient(x), method="L-BFGS-B", bounds=bounds,
                          options={"maxiter": MAX_ITERATIONS, "ftol": 1e-15, "gtol": 1e-8})
        x = np.clip(result.x, [b[0] for b in bounds], [b[1] for b in bounds])
        tried.append((likelihood.value(x), x, result))
    if not tried:
        raise ModelError("mle was given no start")

    best_value = max(t[0] for t in tried)
    tolerance = 1e-9 * max(1.0, abs(best_value))
    value, x, result = min((t for t in tried if t[0] >= best_value - tolerance),
                           key=lambda t: tuple(np.round(t[1], 6)))
    grad = projected_gradient(likelihood.gradient(x), x, bounds)
    gradient_norm = float(np.max(np.abs(grad)))
    flags = on_bounds(x, bounds)
    optimum = at_optimum(likelihood, x, bounds, grad)
    flags += optimum["flags"]
    spread = max(float(np.max(np.abs(t[1] - x))) for t in tried
                 if t[0] >= best_value - 1e-6 * max(1.0, abs(best_value)))
    if spread > 1e-3:
        flags.append(f"starts within 1e-6 of the best likelihood end {spread:.3g} apart")
    limit = GRADIENT_LIMIT * float(data.count.sum())
    stopped = bool(result.success) or str(result.message).startswith(LINE_SEARCH_STOP)
    converged = bool(stopped and optimum["gain"] <= GAIN_LIMIT and optimum["rest"] <= limit)
    return {"x": x, "log_likelihood": value, "converged": converged,
            "scipy": {"success": bool(result.success), "message": str(result.message),
                      "iterations": int(result.nit), "evaluations": int(result.nfev),
                      "version": scipy_version},
            "gradient_norm": gradient_norm, "newton_gain": optimum["gain"],
            "flat_gradient": optimum["rest"], "gradient_limit": limit, "flags": flags,
            "se": optimum["se"], "starts": len(tried), "bounds": bounds}
