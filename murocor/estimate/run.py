from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from .. import fab
from .. import netlist as nl
from .. import sensors as S
from ..cmdline import (HelpFormatter, add_run_options, build_folder, guarded, non_negative_int,
                       positive_int)
from ..files import source_commit, write_atomic
from ..kit import Kit, KitError, sha256_file
from ..roset import RoSetError
from ..spice import SpiceError
from . import inverse as I
from . import mle
from . import model as M
from . import record as R
from . import train as T

ERRORS = (KitError, M.ModelError, fab.FabError, S.SensorError, SpiceError, nl.NetlistError,
          RoSetError)

# campaigns of `make run`, by their --campaign word
FAB_SEED = 11
CAMPAIGNS = {"main": {"chips": 3, "global_only": False},
             "global-only": {"chips": 31, "global_only": True}}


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


# campaigns
def campaign_shape(scale: str, word: str) -> dict:
    shape = CAMPAIGNS[word]
    sigma_r = {p: 0.0 for p in S.PARAMS} if shape["global_only"] else dict(S.SIGMA_R)
    return {"stages": fab.SCALES[scale]["stages"], "instances": fab.SCALES[scale]["instances"],
            "seed": FAB_SEED, "chips": shape["chips"], "global_only": shape["global_only"],
            "sigma_g": dict(S.SIGMA_G), "sigma_r": sigma_r}


def find_campaign(build: Path, scale: str, corner: str, campaign: str, sensors: list) -> Path:
    """The folder of a campaign named by --campaign: a folder name under build/fab, or `main` or
    `global-only` for the campaign of that shape that `make run` makes. Campaigns of one shape
    share their draws, so the one with the fewest sensors that holds the whole set is taken."""
    fabs = Path(build) / "fab"
    if campaign not in CAMPAIGNS:
        folder = fabs / campaign
        if not (folder / "campaign.json").is_file():
            raise R.EstimateError(f"--campaign {campaign}: {folder}/campaign.json is missing; give "
                                  f"{', '.join(CAMPAIGNS)} or a campaign under {fabs}")
        return folder
    want = campaign_shape(scale, campaign)
    found, unread = [], []
    for path in sorted(fabs.glob("*/campaign.json")):
        try:
            inputs = json.loads(path.read_text())["inputs"]
            same = all(inputs[k] == v for k, v in want.items()) and inputs["corner"] == corner
            holds = set(sensors) <= set(inputs["sensors"])
        except (ValueError, KeyError, TypeError, UnicodeDecodeError):
            unread.append(str(path))
            continue
        if same and holds:
            found.append((len(inputs["sensors"]), path.parent.name, path.parent))
    if not found:
        flags = (f"--chips {want['chips']} --seed {FAB_SEED} --scale {scale}"
                 + (" --global-only" if want["global_only"] else ""))
        raise R.EstimateError(f"no {campaign} campaign under {fabs} holds {', '.join(sensors)}: "
                              f"run `murocor fab {flags}` first"
                              + (f" ({', '.join(unread)} can't be read)" if unread else ""))
    return min(found)[2]


def is_main(build: Path, scale: str, corner: str, folder: Path, sensors: list) -> bool:
    """Whether a campaign is the one whose estimates go to the top of est/: the main campaign at
    CI scale, which `make run` makes and char reads. Paper scale keeps to its own folders, so it
    never overwrites them."""
    if scale != "ci":
        return False
    try:
        return folder == find_campaign(build, scale, corner, "main", sensors)
    except R.EstimateError:
        return False


def campaign_dies(folder: Path, sensors: list) -> list:
    """(die number, die record, {sensor: dF of the instances that ran}, stopped count, fab file)
    of every die of a campaign."""
    try:
        inputs = json.loads((folder / "campaign.json").read_text())["inputs"]
        chips = int(inputs["chips"])
    except (ValueError, KeyError, TypeError) as exc:
        raise R.EstimateError(f"{folder}/campaign.json is garbled ({exc})") from None
    out = []
    for die in range(1, chips + 1):
        path = folder / f"die{die}.json"
        die_record, rows = fab.read_die(path)
        missing = [s for s in sensors if s not in die_record["sensors"]]
        if missing:
            raise R.EstimateError(f"{path} has no samples of {', '.join(missing)}")
        samples = {s: [float(r["dF_pct"]) for r in rows if r["sensor"] == s and r["status"] == "ok"]
                   for s in sensors}
        stopped = sum(1 for r in rows if r["sensor"] in sensors and r["status"] == "stopped")
        out.append((die, die_record, samples, stopped, path))
    return out


# the committed model's check
def main_dies(build: Path, corner: str, inputs: dict, model: dict) -> tuple:
    """(folder, dies) of the main campaign that `make run` makes at the model's scale, each die
    as (die, G in sigma_G, sigma_R in nominal sigma_R, {sensor: dF of every instance}, die file).
    A die of another campaign or other inputs, without its truth, with a stopped instance or run
    on other nominal rings than the model's is refused."""
    sensors = list(inputs["sensors"])
    shape = campaign_shape(inputs["scale"], "main")
    folder = find_campaign(build, inputs["scale"], corner, "main", sensors)
    want = {"sensors": sorted(sensors), "instances": shape["instances"], "stages": inputs["stages"]}
    dies = []
    for die in range(1, shape["chips"] + 1):
        path = folder / f"die{die}.json"
        record, rows = fab.read_die(path)
        if record["campaign"] != folder.name:
            raise R.EstimateError(f"{path} is a die of campaign {record['campaign']}, not of "
                                  f"{folder.name}, whose dies the model's check reads")
        have = {"sensors": sorted(record["sensors"]), "instances": record["instances"],
                "stages": record["stages"]}
        differ = [f"{k} {have[k]}, not {want[k]}" for k in want if have[k] != want[k]]
        if differ:
            raise R.EstimateError(f"{path} is not a die of the model's inputs "
                                  f"({'; '.join(differ)}): it is of another campaign than "
                                  f"{folder.name}")
        try:
            truth = record["truth"]
            g = [float(truth["G"][k]) / S.SIGMA_G[p] for k, p in zip(nl.PARAMS, S.PARAMS)]
            s = [float(truth["sigma_R"][k]) / S.SIGMA_R[p] for k, p in zip(nl.PARAMS, S.PARAMS)]
            if not all(math.isfinite(x) for x in g + s):
                raise ValueError("not a finite number")
        except (KeyError, TypeError, ValueError) as exc:
            raise R.EstimateError(f"{path} has no truth of G and sigma_R ({exc}), so the model "
                                  "can't be checked on it") from None
        nominal = record["nominal_MHz"] if isinstance(record["nominal_MHz"], dict) else {}
        other = [x for x in sensors if nominal.get(x) != model["nominal_MHz"][x]]
        if other:
            raise R.EstimateError(f"{path}: the nominal rings of {', '.join(other)} ran at other "
                                  "frequencies than the sensor model's, so their dF can't be "
                                  "compared; run `murocor fab` again or `make model`")
        table = path.with_name(f"die{die}.csv")
        samples = {x: [] for x in sensors}
        for line, r in enumerate(rows, 2):
            if r["status"] != "ok":
                raise R.EstimateError(f"{table}, line {line}: {r['sensor']} instance "
                                      f"{r['instance']} is {r['status']}, and the model's check "
                                      "needs the dF of every instance")
            samples[r["sensor"]].append(float(r["dF_pct"]))
        dies.append((die, g, s, samples, path))
    return folder, dies


def check_record(corner: str, inputs: dict, models: Path, build: Path) -> dict:
    """The check record of the committed model against the main campaign's dies. It runs no
    deck."""
    path, model = committed_model(models, inputs)
    folder, dies = main_dies(build, corner, inputs, model)
    result = M.score_dies(model, [die[:4] for die in dies])
    for entry, die in zip(result["dies"], dies):
        entry["fab"] = R.fab_files(die[4])
    return {"generated_by": "murocor estimate --check-model (murocor/estimate/run.py)",
            "key": model["key"], "model": str(path), "campaign": folder.name,
            "scale": inputs["scale"], **result, "commit": source_commit()}


def check_model(kit: Kit, inputs: dict, models: Path, build: Path, stream=None,
                out: Path | None = None) -> int:
    """Write the check record (build/model/{key}/check.json unless `out` is given), print it,
    and fail on every sample mean outside its allowance."""
    stream = stream if stream is not None else sys.stderr
    record = check_record(kit.corner, inputs, models, build)
    out = Path(out) if out is not None else Path(build) / "model" / record["key"] / "check.json"
    write_atomic(out, json.dumps(record, indent=1) + "\n")
    print_check(record, stream)
    worst = record["worst"]
    print(f"[estimate] {record['within']} of {record['figures']} figures within three standard "
          f"errors (the die's and the model's); the closest, die {worst['die']} {worst['sensor']}, "
          f"at {worst['share_of_allowed']:.2f} of its allowance; no deck run; wrote {out}",
          file=stream)
    misses = [r for r in record["means"] if not r["within"]]
    if misses:
        raise M.ModelError(
            f"the main campaign {record['campaign']} misses the committed model {record['model']} "
            f"on {len(misses)} of {record['figures']} figures: "
            + "; ".join(f"die {r['die']} {r['sensor']} mean, residual {r['residual']:+.4f} %, "
                        f"allowed {r['allowed']:.4f} %" for r in misses)
            + ". Each die's sample mean must lie within three standard errors of g at its true G "
            "and sigma_R (reference manual, \"Sensor model\")")
    return 0


def print_check(record: dict, stream) -> None:
    count = len(record["dies"])
    instances = record["dies"][0]["stats"][record["means"][0]["sensor"]]["n"]
    print(f"[estimate] the committed model {record['model']} against the main campaign "
          f"{record['campaign']} ({count} dies, {instances} instances a sensor), each die at its "
          "true G and sigma_R:", file=stream)
    print(f"{'die':>3}  {'sensor':<10} {'sample %':>9} {'g %':>9} {'residual':>9} "
          f"{'allowed':>8}", file=stream)
    for r in record["means"]:
        print(f"{r['die']:>3}  {r['sensor']:<10} {r['sample']:>9.4f} {r['model']:>9.4f} "
              f"{r['residual']:>+9.4f} {r['allowed']:>8.4f}{'' if r['within'] else '  MISS'}",
              file=stream)
    print("[estimate] the sample sigmas beside h with three standard errors, not judged:",
          file=stream)
    print(f"{'die':>3}  {'sensor':<10} {'sample %':>9} {'h %':>9} {'residual':>9} "
          f"{'allowed':>8} {'of h':>6}", file=stream)
    for r in record["sigmas"]:
        share = "-" if r["allowed_share_of_h"] is None else f"{100 * r['allowed_share_of_h']:.0f}%"
        print(f"{r['die']:>3}  {r['sensor']:<10} {r['sample']:>9.4f} {r['model']:>9.4f} "
              f"{r['residual']:>+9.4f} {r['allowed']:>8.4f} {share:>6}", file=stream)


# the estimators
def to_units(x_sigma, sigmas: dict) -> dict:
    return {key: float(v) * sigmas[p] for key, p, v in zip(nl.PARAMS, S.PARAMS, x_sigma)}


def estimate_campaign(kit: Kit, build: Path, est: Path, models: Path, scale: str, set_name: str,
                      seed: int, set_size: int, method: str, campaign: str, stream=None) -> list:
    """Estimate every die of a campaign by one method on one set, and write each die's file."""
    stream = stream if stream is not None else sys.stderr
    stages = fab.SCALES[scale]["stages"]
    sets, roset_path = fab.roset_of(build, kit, stages, set_size)
    sensors = list(sets[set_name])
    table = roset_path.with_name("sensitivity.csv")
    K, _ = I.read_sensitivities(table, sensors)
    folder = find_campaign(build, scale, kit.corner, campaign, sensors)
    main = is_main(build, scale, kit.corner, folder, sensors)
    stored = json.loads((folder / "campaign.json").read_text())["inputs"]
    if stored["stages"] != stages or stored["corner"] != kit.corner:
        raise R.EstimateError(f"{folder} is a campaign of {stored['stages']} stages at corner "
                              f"{stored['corner']}, not {stages} at {kit.corner} (--scale {scale})")
    model = model_path = None
    if method == "mle":
        inputs = T.model_inputs(kit, build, scale, set_name, seed, set_size)
        if scale == "ci" and set_name == "estimation":
            model_path, model = committed_model(models, inputs)
        else:
            model_path = Path(build) / "model" / M.model_key(inputs) / "model.json"
            model = M.load(model_path, inputs)
    dies = campaign_dies(folder, sensors)
    print(f"[estimate] {method} on the {set_name} set ({', '.join(sensors)}), campaign "
          f"{folder.name}: {len(dies)} dies", file=stream)
    for die, die_record, samples, stopped, die_path in dies:
        nominal = die_record["nominal_MHz"] if isinstance(die_record["nominal_MHz"], dict) else {}
        differ = [s for s in sensors
                  if model is not None and nominal.get(s) != model["nominal_MHz"][s]]
        if differ:
            raise R.EstimateError(f"{die_path}: the nominal rings of {', '.join(differ)} ran at "
                                  "other frequencies than the sensor model's, so their dF can't "
                                  "be compared; run `murocor fab` again or `make model`")

    # estimate every die before writing any file, to leave est/ untouched on a refusal
    results, commit = [], source_commit()
    for die, _, samples, stopped, die_path in dies:
        data = mle.Data(samples, sensors)
        start = I.linear(K, data.mean)
        out = {"format": R.FORMAT, "die": die, "method": method, "set": set_name,
               "sensors": sensors, "campaign": folder.name, "scale": scale,
               "samples": {s: len(samples[s]) for s in sensors}, "stopped_left_out": stopped}
        if method == "inverse":
            out.update(G=to_units(start, S.SIGMA_G), G_sigma_G=start.tolist(),
                       log_likelihood=None, converged=True, flags=[],
                       sensitivity={"file": str(table), "sha256": sha256_file(table)})
        else:
            fit = mle.estimate(model, data, start)
            x = fit["x"]
            se = [None if v is None else v * (S.SIGMA_G if i < 4 else S.SIGMA_R)[S.PARAMS[i % 4]]
                  for i, v in enumerate(fit["se"])]
            out.update(G=to_units(x[:4], S.SIGMA_G), sigma_R=to_units(x[4:], S.SIGMA_R),
                       G_sigma_G=x[:4].tolist(), sigma_R_nominal=x[4:].tolist(),
                       standard_error={"G": dict(zip(nl.PARAMS, se[:4])),
                                       "sigma_R": dict(zip(nl.PARAMS, se[4:]))},
                       log_likelihood=fit["log_likelihood"], converged=fit["converged"],
                       gradient_norm=fit["gradient_norm"], newton_gain=fit["newton_gain"],
                       flat_gradient=fit["flat_gradient"], gradient_limit=fit["gradient_limit"],
                       flags=fit["flags"],
                       scipy=fit["scipy"], starts=fit["starts"],
                       model={"key": model["key"], "file": str(model_path)},
                       resolution_pct=mle.RESOLUTION_PCT)
        if stopped:
            out["flags"] = out["flags"] + [f"{stopped} stopped instance(s) left out"]
        out["fab"] = R.fab_files(die_path)
        out["generated_by"] = f"murocor estimate --method {method} (murocor/estimate/run.py)"
        out["commit"] = commit
        results.append((R.path_of(est, folder.name, set_name, method, die, main), out))

    for path, out in results:
        write_atomic(path, json.dumps(out, indent=1) + "\n")
        print(f"[estimate] die {out['die']}: G " + ", ".join(f"{k} {v:+.2f}" for k, v in out["G"].items())
              + ("" if method == "inverse" else "; sigma_R " + ", ".join(
                  f"{v:.2f}" for v in out["sigma_R"].values())
                 + f"; log-likelihood {out['log_likelihood']:.3f}"
                 + ("" if out["converged"] else "; NOT CONVERGED"))
              + "".join(f"; {f}" for f in out["flags"]) + f" -> {path}", file=stream)
    return [path for path, _ in results]


def word_list(what: str, allowed: tuple | None = None):
    """An option of comma-separated words, each named once and, where given, one of `allowed`."""
    def parse(text: str) -> list:
        words = [w.strip() for w in text.split(",")]
        if not all(words):
            raise argparse.ArgumentTypeError(f"{text!r} names an empty {what}")
        wrong = [w for w in words if allowed is not None and w not in allowed]
        if wrong:
            raise argparse.ArgumentTypeError(f"{wrong[0]!r} is not a {what}; give "
                                             f"{', '.join(allowed)} or several, comma-separated")
        twice = sorted({w for w in words if words.count(w) > 1})
        if twice:
            raise argparse.ArgumentTypeError(f"{text}: {twice[0]} is named more than once")
        return words
    return parse


def main_args(args) -> int:
    def go() -> int:
        actions = [a for a in ("train", "check_model") if getattr(args, a)]
        if args.method and actions:
            raise M.ModelError("give --method alone, or --train or --check-model")
        if not args.method and len(actions) != 1:
            raise M.ModelError("give one of --train, --check-model or --method")
        if args.set not in fab.SET_NAMES:
            raise M.ModelError(f"--set {args.set!r}: give one of {', '.join(fab.SET_NAMES)}")
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        build = build_folder(args.build)
        if args.method:
            for campaign in args.campaign:
                for method in args.method:
                    estimate_campaign(kit, build, Path(args.est), Path(args.models), args.scale,
                                      args.set, args.seed, args.set_size, method, campaign)
            return 0
        inputs = T.model_inputs(kit, build, args.scale, args.set, args.seed, args.set_size)
        if args.train:
            committed = args.scale == "ci" and args.set == "estimation"
            T.train(kit, inputs, build, args.jobs, Path(args.models) if committed else None)
            return 0
        return check_model(kit, inputs, Path(args.models), build)
    return guarded("murocor estimate", go, ERRORS)


def add_parser(sub) -> None:
    p = sub.add_parser("estimate", formatter_class=HelpFormatter,
                       help="the sensor models g and h (--train, --check-model) and each die's "
                       "G and sigma_R (--method)",
                       description="The sensor models of the paper's Eqs. (6) to (9): g, the mean "
                       "of a sensor's dF (a cubic in G plus sigma_R^2 terms), and h, its sigma "
                       "(second order in sigma_R, zero at sigma_R = 0). --train simulates the "
                       "design and writes build/model/{key}/ (model.json, fit.json, samples.csv), "
                       "and for the CI-scale model of the estimation set also models/{key}.json. "
                       "--check-model holds the committed model against the dies of the main "
                       "fab campaign at their true G and sigma_R, running no deck, and fails when "
                       "a sensor's sample mean on a die is more than three standard errors from "
                       "g; the sample sigmas are printed beside h and not judged. Only --train "
                       "trains: a missing or stale model is an error that names `make model`. "
                       "--method estimates every die of a fab campaign on one set and writes one "
                       "file a die under --est.")
    p.add_argument("--train", action="store_true", help="simulate the design and fit the models")
    p.add_argument("--check-model", action="store_true",
                   help="hold the committed model against the main campaign's dies (run "
                   "`murocor fab` for it first)")
    p.add_argument("--method", type=word_list("method", R.METHODS),
                   help="estimate each die of a campaign: mle maximises the likelihood of Eq. "
                   "(13) over G and sigma_R, inverse is Eq. (3); mle,inverse runs both")
    p.add_argument("--campaign", type=word_list("campaign"), default=["main"],
                   help="the fab campaign: main (3 dies at sigma_R nominal) or global-only (31 "
                   "dies at sigma_R = 0), as `make run` makes them at seed 11, or a campaign "
                   "folder's name under build/fab; a comma-separated list runs each (default: "
                   "main)")
    p.add_argument("--est", default="est",
                   help="the folder of estimate files: est/die{k}.json holds the main "
                   "campaign's mle on the estimation set")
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
