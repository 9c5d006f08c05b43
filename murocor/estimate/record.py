from __future__ import annotations

import math
from pathlib import Path

from ..kit import sha256_file
from ..netlist import PARAMS as KEYS
from .model import ModelError, read_record

METHODS = ("mle", "inverse")
FORMAT = "murocor-estimate-1"
REQUIRED = ("format", "die", "method", "set", "sensors", "campaign", "G", "log_likelihood",
            "converged", "flags", "fab")


class EstimateError(ModelError):
    pass


def path_of(est: Path, campaign: str, set_name: str, method: str, die: int, main: bool) -> Path:
    """est/die{k}.json for the main campaign's mle on the estimation set, est/die{k}.inverse.json
    for its inverse, est/{campaign}/{set}/{method}/die{k}.json for everything else."""
    est = Path(est)
    if main and set_name == "estimation":
        return est / (f"die{die}.json" if method == "mle" else f"die{die}.{method}.json")
    return est / campaign / set_name / method / f"die{die}.json"


def fab_files(die_json: Path) -> dict:
    die_json = Path(die_json)
    table = die_json.with_name(die_json.name.replace(".json", ".csv"))
    return {"file": str(die_json), "sha256": sha256_file(die_json),
            "csv": str(table), "csv_sha256": sha256_file(table)}


def read(path: Path) -> dict:
    """An estimate file, refused when it is garbled or when either fab file it was made from
    has changed or gone since."""
    path = Path(path)
    estimate = read_record(path, FORMAT, "a murocor estimate file",
                           "run `murocor estimate --method mle` (`make estimate`)", "",
                           EstimateError)
    missing = [k for k in REQUIRED if k not in estimate]
    if missing:
        raise EstimateError(f"{path} lacks {', '.join(missing)}")
    try:
        if estimate["method"] not in METHODS:
            raise ValueError(f"method {estimate['method']!r}")
        if not isinstance(estimate["converged"], bool):
            raise ValueError("converged is not true or false")
        for k in KEYS:
            if not math.isfinite(float(estimate["G"][k])):
                raise ValueError(f"G {k} is not a number")
            if estimate["method"] == "mle" and not math.isfinite(float(estimate["sigma_R"][k])):
                raise ValueError(f"sigma_R {k} is not a number")
        fab = estimate["fab"]
        pairs = [(fab["file"], fab["sha256"]), (fab["csv"], fab["csv_sha256"])]
    except (KeyError, TypeError, ValueError) as exc:
        raise EstimateError(f"{path} is garbled ({exc})") from None
    for name, recorded in pairs:
        try:
            now = sha256_file(Path(name))
        except FileNotFoundError:
            raise EstimateError(f"{path} was made from {name}, which is gone: run `murocor fab` "
                                "and `murocor estimate` again") from None
        if now != recorded:
            raise EstimateError(f"{path} was made from {name} with sha256 {recorded[:12]}..., "
                                f"which has {now[:12]}... now: run `murocor estimate` again")
    return estimate
