from __future__ import annotations

import csv
import io
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..sensors import PARAMS
from .model import ModelError


def read_sensitivities(path: Path, sensors: list) -> tuple:
    """(K, C) from the sensors run's sensitivity.csv, a row for each of `sensors` and a column
    for each of PARAMS. K holds the slopes in % per sigma_G, C the curvatures in % per
    sigma_G^2."""
    path = Path(path)
    try:
        rows = {r["sensor"]: r for r in csv.DictReader(io.StringIO(path.read_text(), newline=""))}
    except FileNotFoundError:
        raise ModelError(f"{path} is missing: run `murocor sensors` first") from None
    except (UnicodeDecodeError, csv.Error, KeyError) as exc:
        raise ModelError(f"{path} is garbled ({exc})") from None
    slopes, curvatures = [], []
    for sensor in sensors:
        row = rows.get(sensor)
        if row is None:
            raise ModelError(f"{path} has no row for {sensor}")
        try:
            k = [float(row[f"k_{p}"]) for p in PARAMS]
            c = [float(row[f"c_{p}"]) for p in PARAMS]
        except (KeyError, TypeError, ValueError) as exc:
            raise ModelError(f"{path}, {sensor}: no sensitivity of {exc} (screened out, or "
                             "garbled)") from None
        if not all(math.isfinite(x) for x in k + c):
            raise ModelError(f"{path}, {sensor}: a sensitivity is not a finite number")
        slopes.append(k)
        curvatures.append(c)
    return np.array(slopes), np.array(curvatures)


def linear(K: np.ndarray, mean_df: np.ndarray) -> np.ndarray:
    """G in sigma_G from Eq. (3), by least squares where there are more sensors than
    parameters."""
    K = np.asarray(K, float)
    if K.shape[0] < K.shape[1] or np.linalg.matrix_rank(K) < K.shape[1]:
        raise ModelError(f"a set of {K.shape[0]} sensors whose sensitivities have rank "
                         f"{np.linalg.matrix_rank(K)} can't tell {K.shape[1]} parameters apart")
    return np.linalg.pinv(K) @ np.asarray(mean_df, float)


def curved(K: np.ndarray, C: np.ndarray, mean_df: np.ndarray) -> np.ndarray:
    """G in sigma_G with each sensor's diagonal curvature (dF = K G + C G^2), started from the
    linear estimate. It is reported beside the other estimates and never written to an estimate
    file."""
    start = linear(K, mean_df)
    fit = least_squares(lambda g: K @ g + C @ g ** 2 - mean_df, start,
                        jac=lambda g: K + 2 * C * g, xtol=1e-12, ftol=1e-12, max_nfev=200)
    if not fit.success:
        raise ModelError(f"the curved inverse did not converge ({fit.message})")
    return fit.x
