from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from ..cmdline import guarded
from ..files import write_atomic
from . import record as R

BAR_MV = 3.5
PARAMETERS = ("dvth_n_mV", "dvth_p_mV")
ROW = "plan:gate:estimate-bar"


def figure(errors) -> dict:
    """Mean absolute error and its standard error over dies, and where it stands: met, marginal
    (within two standard errors of the bar, either side), or missed."""
    absolute = np.abs(np.asarray(errors, float))
    if len(absolute) < 2 or not np.all(np.isfinite(absolute)):
        raise R.EstimateError("the bar needs the finite errors of two or more dies, "
                              f"not {len(absolute)}")
    mean = float(np.mean(absolute))
    se = float(np.std(absolute, ddof=1) / math.sqrt(len(absolute)))
    return {"mae_mV": mean, "se_mV": se, "dies": len(absolute), "met": mean < BAR_MV,
            "marginal": abs(mean - BAR_MV) <= 2 * se}


def judge(folder: Path, chips: int) -> dict:
    """Every die's mle estimate of one campaign against its truth."""
    rows, unconverged = [], []
    for die in range(1, chips + 1):
        estimate = R.read(Path(folder) / f"die{die}.json")
        if estimate["method"] != "mle" or estimate["die"] != die:
            raise R.EstimateError(f"{folder}/die{die}.json holds {estimate['method']} of die "
                                  f"{estimate['die']}")
        truth = json.loads(Path(estimate["fab"]["file"]).read_text())["truth"]["G"]
        rows.append({"die": die, **{p: estimate["G"][p] - truth[p] for p in PARAMETERS}})
        if not estimate["converged"]:
            unconverged.append(die)
    out = {"bar_mV": BAR_MV, "folder": str(folder), "unconverged": unconverged, "dies": rows,
           "figures": {p: figure([r[p] for r in rows]) for p in PARAMETERS}}
    out["met"] = not unconverged and all(f["met"] for f in out["figures"].values())
    return out


def pending_has(pending: Path) -> bool:
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise R.EstimateError(f"{pending} is missing") from None
    return any(line.split()[:1] == [ROW] for line in lines)


def verdict(result: dict, listed: bool) -> tuple:
    """(exit status, message): a miss passes only while it stands on the list, and a row that
    stands while the bar is met is stale."""
    if not result["met"] and not listed:
        return 1, f"the estimate bar is missed and {ROW} is not on signoff/pending"
    if result["met"] and listed:
        return 1, f"the estimate bar is met, so the row {ROW} on signoff/pending is stale"
    return 0, "met" if result["met"] else f"missed, listed as {ROW}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m murocor.estimate.bar",
                                 description="The estimate bar on the global-only campaign's mle "
                                 "estimates.")
    ap.add_argument("--build", default="build")
    ap.add_argument("--est", default="est")
    ap.add_argument("--scale", choices=("ci", "paper"), default="ci")
    ap.add_argument("--pending", default="signoff/pending")
    args = ap.parse_args(argv)

    def go() -> int:
        from ..kit import Kit
        from .run import CAMPAIGNS, find_campaign
        from .train import SET_SIZE
        from .. import fab
        kit = Kit.from_env()
        sets, _ = fab.roset_of(Path(args.build), kit, fab.SCALES[args.scale]["stages"],
                               SET_SIZE)
        campaign = find_campaign(Path(args.build), args.scale, kit.corner, "global-only",
                                 sets["estimation"])
        folder = Path(args.est) / campaign.name / "estimation" / "mle"
        result = judge(folder, CAMPAIGNS["global-only"]["chips"])
        write_atomic(Path(args.build) / "estimate" / "bar.json",
                     json.dumps(result, indent=1) + "\n")
        print(f"== the estimate bar: mle on {campaign.name}, {len(result['dies'])} dies, mean "
              f"absolute error of G under {BAR_MV} mV ==")
        for p, f in result["figures"].items():
            print(f"{p}: {f['mae_mV']:.2f} mV (standard error {f['se_mV']:.2f}), "
                  + ("met" if f["met"] else "MISSED") + (", marginal" if f["marginal"] else ""))
        if result["unconverged"]:
            print(f"not converged: die {', '.join(map(str, result['unconverged']))}")
        status, message = verdict(result, pending_has(Path(args.pending)))
        print(f"estimate bar: {message}", file=sys.stderr if status else sys.stdout)
        return status
    return guarded("estimate bar", go, (R.EstimateError, RuntimeError))


if __name__ == "__main__":
    sys.exit(main())
