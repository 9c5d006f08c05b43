"""`murocor estimate`: the sensor models (`--train`, `--check-model`); the estimators come with
`--method`."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import fab
from .. import netlist as nl
from .. import sensors as S
from ..cmdline import (HelpFormatter, add_run_options, build_folder, guarded, non_negative_int,
                       positive_int)
from ..files import write_atomic
from ..kit import Kit, KitError
from ..roset import RoSetError
from ..spice import SpiceError
from . import model as M
from . import train as T

ERRORS = (KitError, M.ModelError, fab.FabError, S.SensorError, SpiceError, nl.NetlistError,
          RoSetError)


def committed_model(models: Path, inputs: dict) -> tuple:
    """(path, model) of the committed model of these inputs. A model of the same scale and set
    under another key is stale."""
    key = M.model_key(inputs)
    path = Path(models) / f"{key}.json"
    if not path.exists():
        others = sorted(Path(models).glob(f"{inputs['scale']}-{inputs['set']}-*.json"))
        if others:
            stored = M.load_any(others[0])
            diff = M.differing_inputs(stored.get("inputs"), inputs)
            raise M.ModelError(f"{others[0]} is stale: it was trained for key "
                               f"{stored.get('key', others[0].stem)}, the sources give {key} now "
                               f"({', '.join(diff) or 'key'} differ); run `make model`")
    return path, M.load(path, inputs)


def check_model(kit: Kit, inputs: dict, models: Path, build: Path, jobs, stream=None) -> int:
    stream = stream if stream is not None else sys.stderr
    path, model = committed_model(models, inputs)
    result = T.check_chip(kit, inputs, model, build, jobs, stream)
    result["model"] = str(path)
    out = Path(build) / "model" / result["key"] / "check.json"
    write_atomic(out, json.dumps(result, indent=1) + "\n")
    print(f"[estimate] check chip {result['chip']} (stream {result['stream']}, {result['name']}) "
          f"against {path}:", file=stream)
    T.print_scores(result["scores"], stream)
    print(f"[estimate] {result['within']} of {result['figures']} figures within three standard "
          f"errors (the chip's and the model's); wrote {out}", file=stream)
    misses = [f"{r['sensor']} {r['figure']}" for r in result["scores"] if not r["within"]]
    if misses:
        raise M.ModelError(f"the check chip misses the committed model {path} on "
                           f"{len(misses)} of {result['figures']} figures ({', '.join(misses)}), each more "
                           "than three standard errors from it (reports/estimate.md, \"The check "
                           "chip\")")
    return 0


def main_args(args) -> int:
    def go() -> int:
        actions = [a for a in ("train", "check_model") if getattr(args, a)]
        if args.method and actions:
            raise M.ModelError("give --method alone, or --train or --check-model")
        if args.method:
            print(f"murocor estimate --method {args.method}: not built yet; the estimators come "
                  "with issue 21 and stand on signoff/pending", file=sys.stderr)
            return 2
        if len(actions) != 1:
            raise M.ModelError("give one of --train, --check-model or --method")
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        build = build_folder(args.build)
        inputs = T.model_inputs(kit, build, args.scale, args.set, args.seed, args.set_size)
        if args.train:
            committed = args.scale == "ci" and args.set == "estimation"
            T.train(kit, inputs, build, args.jobs, Path(args.models) if committed else None)
            return 0
        return check_model(kit, inputs, Path(args.models), build, args.jobs)
    return guarded("murocor estimate", go, ERRORS)


def add_parser(sub) -> None:
    p = sub.add_parser("estimate", formatter_class=HelpFormatter,
                       help="the sensor models g and h (--train, --check-model); the estimators "
                       "(--method) come later",
                       description="The sensor models of the paper's Eqs. (6) to (9): g, the mean "
                       "of a sensor's dF (a cubic in G plus sigma_R^2 terms), and h, its sigma "
                       "(second order in sigma_R, zero at sigma_R = 0). --train simulates the "
                       "design and writes build/model/{key}/ (model.json, fit.json, samples.csv), "
                       "and for the CI-scale model of the estimation set also models/{key}.json. "
                       "--check-model simulates one chip on draws of its own (stream 5) against "
                       "the committed model and fails when a sensor's sample mean or sigma is "
                       "more than three standard errors from it. Only --train trains: a missing "
                       "or stale model is an error that names `make model`.")
    p.add_argument("--train", action="store_true", help="simulate the design and fit the models")
    p.add_argument("--check-model", action="store_true",
                   help="simulate the check chip against the committed model")
    p.add_argument("--method", choices=["mle", "inverse"],
                   help="estimate each die of a campaign (not built yet; exits 2)")
    p.add_argument("--scale", choices=sorted(fab.SCALES), default="paper",
                   help="ci: 21 stages, 50 samples a chip; paper: 101 stages, 500 samples")
    p.add_argument("--set", default="estimation",
                   help=f"the set of the sensors run's roset.json ({', '.join(fab.SET_NAMES)})")
    p.add_argument("--set-size", type=positive_int, default=T.SET_SIZE,
                   help="the set size of the sensors run")
    p.add_argument("--seed", type=non_negative_int, default=11,
                   help="the seed of the training and held-back chips' draws")
    p.add_argument("--models", default="models",
                   help="the folder of committed models (CI scale, estimation set)")
    add_run_options(p)
    p.set_defaults(func=main_args)
