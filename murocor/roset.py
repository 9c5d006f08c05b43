"""Choosing the RO set: Eq. (4) of the paper (Sec. II-B), the RMSE of the pairwise angles between
sensitivity vectors from 90 degrees, over every subset of a given size."""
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


def score_sets(names: list, vectors: dict, size: int) -> list:
    """Every subset of `size` sensors, scored; sorted best first. Ties are broken by the sensors'
    names, so the order the candidates come in does not matter."""
    names = sorted(names)
    if size > len(names):
        raise RoSetError(f"set size {size} is larger than the {len(names)} sensors")
    out = []
    for combo in itertools.combinations(names, size):
        r, ang = rmse_deg([vectors[c] for c in combo])
        K = np.array([vectors[c] for c in combo], float)
        cond = float(np.linalg.cond(K)) if K.shape[0] == K.shape[1] else float(np.linalg.cond(K.T @ K)) ** 0.5
        out.append({"set": list(combo), "rmse_deg": r, "cond_K": cond,
                    "angles_deg": {f"{combo[i]}|{combo[j]}": a for (i, j), a in ang.items()}})
    out.sort(key=lambda s: (s["rmse_deg"], s["set"]))
    return out
