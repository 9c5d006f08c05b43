from __future__ import annotations

import itertools
import math

import numpy as np


class RoSetError(ValueError):
    pass


def angle_deg(a, b) -> float:
    """The angle between two sensitivity vectors, 0 to 180 degrees."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    na, nb = np.linalg.norm(a), np.linalg.norm(b)
    if na == 0 or nb == 0:
        raise RoSetError("a sensitivity vector of length zero has no angle")
    c = float(np.dot(a, b) / (na * nb))
    return math.degrees(math.acos(max(-1.0, min(1.0, c))))


def rmse_deg(vectors: list) -> tuple[float, dict]:
    """Eq. (4): sqrt(sum over pairs (angle - 90)^2 / nC2), and the pairwise angles."""
    n = len(vectors)
    if n < 2:
        raise RoSetError("a set needs at least two sensors")
    angles = {(i, j): angle_deg(vectors[i], vectors[j]) for i, j in itertools.combinations(range(n), 2)}
    return math.sqrt(sum((a - 90.0) ** 2 for a in angles.values()) / math.comb(n, 2)), angles


def vth_gain(K) -> float:
    """Vth error per unit of sensor error: the larger of the 2-norms of the vth_n and vth_p rows
    of K+, in sigma_G per % of dF (K: one row a sensor, columns vth_n, vth_p, l_n, l_p in % per
    sigma_G). A K that can't tell every parameter apart has no inverse, so its gain is infinite."""
    try:
        K = np.asarray(K, float)
    except (ValueError, TypeError) as exc:
        raise RoSetError(f"sensitivities are not a table of numbers ({exc})") from None
    if K.ndim != 2 or K.shape[0] < 1 or K.shape[1] < 2 or not np.all(np.isfinite(K)):
        raise RoSetError(f"sensitivities of shape {K.shape}: give finite rows of vth_n, vth_p, ...")
    if np.linalg.matrix_rank(K) < K.shape[1]:
        return math.inf
    inverse = np.linalg.pinv(K)
    return float(max(np.linalg.norm(inverse[0]), np.linalg.norm(inverse[1])))


def score_sets(names: list, vectors: dict, size: int) -> list:
    """Every subset of `size` sensors, scored by Eq. (4) and by its Vth error gain; sorted by
    Eq. (4), best first. Ties are broken by the sensors' names, so the order the candidates come
    in does not matter."""
    names = sorted(names)
    if size > len(names):
        raise RoSetError(f"set size {size} is larger than the {len(names)} sensors")
    lengths = {len(vectors[n]) for n in names}
    if len(lengths) > 1:
        raise RoSetError(f"sensitivity vectors of {sorted(lengths)} parameters: every sensor needs "
                         "the same parameters")
    out = []
    for combo in itertools.combinations(names, size):
        rmse, angles = rmse_deg([vectors[c] for c in combo])
        K = np.array([vectors[c] for c in combo], float)
        if K.shape[0] == K.shape[1]:
            cond = float(np.linalg.cond(K))
        else:
            cond = float(np.linalg.cond(K.T @ K)) ** 0.5
        out.append({"set": list(combo), "rmse_deg": rmse, "cond_K": cond, "vth_gain": vth_gain(K),
                    "angles_deg": {f"{combo[i]}|{combo[j]}": a for (i, j), a in angles.items()}})
    out.sort(key=lambda s: (s["rmse_deg"], s["set"]))
    return out


def estimation_set(scored: list) -> dict:
    """The set of least Vth error gain; ties go to the set whose names come first."""
    if not scored:
        raise RoSetError("no sets were scored")
    best = min(scored, key=lambda s: (s["vth_gain"], s["set"]))
    if math.isinf(best["vth_gain"]):
        raise RoSetError("no set of these sensors tells every parameter apart")
    return best
