from __future__ import annotations

import csv
import hashlib
import io
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import netlist as nl
from . import sensors as S
from .cmdline import (HelpFormatter, add_run_options, build_folder, guarded,
                      non_negative_int, non_negative_number, positive_int)
from .files import replace_folder, source_commit
from .kit import Kit, KitError
from .roset import RoSetError
from .spice import MeasureError, SpiceError

STREAM_GLOBAL, STREAM_INSTANCE = 1, 2
# sensor-model chips, for training and held back for scoring
STREAM_TRAINING, STREAM_HELD_BACK = 3, 5
SCALES = {"ci": {"stages": 21, "instances": 20, "samples": 50},
          "paper": {"stages": 101, "instances": 100, "samples": 500}}
SET_NAMES = ("estimation", "eq4-best", "eq4-worst")
# sample window. Autostop ends a ring at its last counted crossing, so only a ring too slow for
# this window runs the whole of it, and that ring is counted as stopped.
WINDOW = S.WINDOW_SCREEN
CSV_FIELDS = ["sensor", "instance", "freq_MHz", "dF_pct", "status"]


class FabError(RuntimeError):
    pass


# draws
def ro_number(ro: str) -> int:
    m = re.fullmatch(r"ro(\d+)", ro)
    if not m:
        raise FabError(f"{ro!r} is not an RO type of the form ro<number>")
    return int(m.group(1))


def normals(seed: int, stream: int, die: int, ro: int, instance: int, shape) -> np.ndarray:
    """Standard normal draws from SeedSequence([seed, stream, die, ro, instance])."""
    rng = np.random.default_rng(np.random.SeedSequence([seed, stream, die, ro, instance]))
    return rng.standard_normal(shape)


def global_offsets(seed: int, die: int, sigma_g: dict) -> nl.Offsets:
    """G of die `die`: one draw a parameter, scaled by sigma_G (mV, nm)."""
    z = normals(seed, STREAM_GLOBAL, die, 0, 0, len(S.PARAMS))
    return nl.Offsets(*(float(x) * sigma_g[p] for x, p in zip(z, S.PARAMS)))


def offsets(seed: int, die: int, ro: str, instance: int, stages: int, devices: list,
            sigma_r: dict, stream: int = STREAM_INSTANCE) -> list:
    """The random offsets of one instance: for each stage, {device: (dvth_mV, dl_nm)}, devices
    in the kit's order as (name, 'n' or 'p'). The same at every supply, whatever the job count or
    the order in which decks finish."""
    z = normals(seed, stream, die, ro_number(ro), instance, (stages, len(devices), 2))
    out = []
    for k in range(stages):
        out.append({name: (float(z[k, j, 0]) * sigma_r[f"vth_{kind}"],
                           float(z[k, j, 1]) * sigma_r[f"l_{kind}"])
                    for j, (name, kind) in enumerate(devices)})
    return out


def devices_of(kit: Kit, t: S.RoType) -> list:
    return [(d.inst, d.kind) for d in t.subckt(kit).devices]


# campaigns
@dataclass(frozen=True)
class Inputs:
    """Every resolved input of a campaign; the folder's name carries a hash of them."""
    stages: int
    sensors: tuple
    supplies: tuple
    corner: str
    sigma_g: dict
    sigma_r: dict
    instances: int
    seed: int
    chips: int
    global_only: bool
    sets: dict

    def as_dict(self) -> dict:
        d = asdict(self)
        d["sensors"], d["supplies"] = list(self.sensors), list(self.supplies)
        return d

    def digest(self) -> str:
        text = json.dumps(self.as_dict(), sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()[:6]

    @property
    def name(self) -> str:
        sigma_r_vth = self.sigma_r["vth_n"]
        flags = "-g" if self.global_only else ""
        return (f"c{self.chips}-i{self.instances}-s{self.seed}-r{sigma_r_vth:g}{flags}-"
                f"{self.digest()}")


def parse_sensor(name: str) -> tuple:
    """'ro2@1.20' -> ('ro2', 1.2); the type must be a sensor type."""
    m = re.fullmatch(r"(ro\w+)@(\d+(?:\.\d*)?)", name.strip())
    types = {n for n, t in S.ro_types().items() if not t.candidate_only}
    if not m:
        raise FabError(f"sensor {name!r} is not of the form <RO type>@<volts>, e.g. ro2@1.20")
    if m.group(1) not in types:
        raise FabError(f"sensor {name!r}: {m.group(1)} is not a sensor type ({', '.join(sorted(types))})")
    v = float(m.group(2))
    if not v > 0:
        raise FabError(f"sensor {name!r}: the supply must be above 0 V")
    return m.group(1), v


def roset_of(build: Path, kit: Kit, stages: int, set_size: int) -> tuple:
    """({set name: sensors}, roset.json's path) of the sensors run at these stages, the shipped
    Liberty's supplies, every RO type and this set size."""
    vdds = [v for v, _ in S.supplies_from_liberty(kit)]
    all_types = S.ro_types()
    types = [n for n, t in all_types.items() if not t.candidate_only]
    key = S.run_key(stages, sorted(vdds), kit.corner, types, set_size)
    path = build / "sensors" / key / "roset.json"
    command = f"murocor sensors --stages {stages} --vdd-from-liberty --set-size {set_size}"
    if not path.exists():
        raise FabError(f"{path} is missing: run `{command}` first")
    try:
        record = json.loads(path.read_text())
        sets = {n: list(record["sets"][n]["set"]) for n in SET_NAMES}
        if record["key"] != key:
            raise ValueError(f"written for {record['key']!r}")
        designs = record.get("designs")
        if designs is not None and not isinstance(designs, dict):
            raise TypeError("designs is not a map")
    except (ValueError, KeyError, TypeError) as exc:
        raise FabError(f"{path} is garbled or from an older murocor ({exc}); rerun "
                       f"`{command}`") from None
    if designs is None:
        raise FabError(f"{path} has no record of the ring designs (an older murocor): rerun "
                       f"`{command}`")
    changed = [n for n in types if designs.get(n) != S.design_hash(kit, all_types[n])]
    if changed:
        raise FabError(f"{path} was made on other designs of {', '.join(changed)}: rerun "
                       f"`{command}`")
    return sets, path


def check_screening(kit: Kit, names: list, what: str) -> None:
    """Every sensor named must have passed the recorded screening, which must cover its design
    and supply."""
    parsed = [parse_sensor(n) for n in names]
    types = S.ro_types()
    left_out = S.load_screening(kit, [types[t] for t in sorted({t for t, _ in parsed})],
                                sorted({v for _, v in parsed}))
    refused = [n for n in names if n in left_out]
    if refused:
        raise FabError(f"{what}: {', '.join(refused)} failed screening "
                       f"({'; '.join(left_out[refused[0]][:2])})")


def resolve(kit: Kit, build: Path, stages: int, chips: int, instances: int, seed: int,
            sigma_g: dict, sigma_r: dict, global_only: bool, set_names: list | None,
            sensors: list | None, set_size: int = 4) -> Inputs:
    """The campaign's inputs, every one checked before the first deck."""
    if stages < 3 or stages % 2 == 0:
        raise FabError(f"--stages {stages}: a ring needs an odd number of stages, 3 or more")
    for what, n in (("--chips", chips), ("--instances", instances)):
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise FabError(f"{what} {n!r}: give a count of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise FabError(f"--seed {seed!r}: give a whole number, 0 or more")
    for what, d in (("sigma_G", sigma_g), ("sigma_R", sigma_r)):
        if set(d) != set(S.PARAMS):
            raise FabError(f"{what} must give {', '.join(S.PARAMS)}")
        for p, v in d.items():
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise FabError(f"{what} of {p} is {v!r}: give a finite value, 0 or more")
    if global_only and any(sigma_r[p] for p in S.PARAMS):
        raise FabError("--global-only sets sigma_R to 0: leave out --sigma-r-vth and --sigma-r-l")
    if not global_only and not any(sigma_r[p] for p in S.PARAMS):
        raise FabError("sigma_R is 0 on every parameter: give --global-only, which simulates one "
                       "deck a sensor instead of one an instance")
    if sensors and set_names:
        raise FabError("give --sets or --sensors, not both")
    if sensors:
        parsed = [parse_sensor(x) for x in sensors]
        names = [S.sensor_name(t, v) for t, v in parsed]
        repeated = sorted({x for x in names if names.count(x) > 1})
        if repeated:
            raise FabError(f"--sensors names {', '.join(repeated)} more than once")
        check_screening(kit, names, "--sensors")
        sets = {"sensors": names}
    else:
        chosen = set_names or ["estimation"]
        unknown = [x for x in chosen if x not in SET_NAMES]
        if unknown:
            raise FabError(f"unknown set(s) {', '.join(unknown)}; sets: {', '.join(SET_NAMES)}")
        found, path = roset_of(build, kit, stages, set_size)
        sets = {x: found[x] for x in chosen}
        names = []
        for x in chosen:
            names += [n for n in sets[x] if n not in names]
        check_screening(kit, names, f"--sets {','.join(chosen)} ({path})")
    supplies = sorted({parse_sensor(n)[1] for n in names})
    return Inputs(stages=stages, sensors=tuple(names), supplies=tuple(supplies), corner=kit.corner,
                  sigma_g=dict(sigma_g), sigma_r=dict(sigma_r), instances=instances, seed=seed,
                  chips=chips, global_only=global_only, sets=sets)


def check_folder(folder: Path, inputs: Inputs) -> None:
    """A campaign folder that exists must hold these inputs."""
    if not folder.exists():
        return
    stored_file = folder / "campaign.json"
    try:
        stored = json.loads(stored_file.read_text())["inputs"]
    except FileNotFoundError:
        raise FabError(f"{folder} exists but has no campaign.json: it is not a campaign this "
                       "murocor wrote; remove it to run the campaign") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise FabError(f"{stored_file} is garbled ({exc}); remove {folder} to run the campaign") from None
    now = json.loads(json.dumps(inputs.as_dict()))
    if stored != now:
        diff = [k for k in sorted(set(stored) | set(now)) if stored.get(k) != now.get(k)]
        raise FabError(f"{folder} holds a campaign of other inputs ({', '.join(diff)} differ): "
                       f"it is never overwritten; remove it or change a flag")


# running
class Campaign:
    def __init__(self, kit: Kit, inputs: Inputs, build: Path, jobs, stream=None):
        self.kit, self.inputs, self.build = kit, inputs, Path(build)
        self.stream = stream if stream is not None else sys.stderr
        self.folder = self.build / "fab" / inputs.name
        self.types = S.ro_types()
        self.study = S.Study(kit, inputs.stages, list(inputs.supplies), build, jobs, self.stream,
                             f"fab {inputs.name}")

    def sample_deck(self, sensor: str, die: int, instance: int | None, per_stage=None,
                    offsets: nl.Offsets | None = None, reading: S.Reading = S.READING,
                    halvings: int = 0):
        """One sample, or with instance None the die's one deck of a global-only campaign."""
        t, v = parse_sensor(sensor)
        g = offsets if offsets is not None else global_offsets(self.inputs.seed, die,
                                                               self.inputs.sigma_g)
        # named by its draw, not its campaign, so campaigns that share draws share cached decks
        tag = (f"fab.s{self.inputs.seed}.die{die}."
               + ("all" if instance is None else f"i{instance}")
               + S.reading_suffix(reading))
        what = (f"die {die}, G ({g.dvth_n_mV:.4g} mV, {g.dvth_p_mV:.4g} mV, {g.dl_n_nm:.4g} nm, "
                f"{g.dl_p_nm:.4g} nm)"
                + (", every instance (sigma_R = 0)" if instance is None else f", instance {instance}"))
        return self.study.deck(self.types[t], v, tag, what, window=WINDOW, offsets=g,
                               per_stage=per_stage, reading=reading, halvings=halvings)

    def instance_offsets(self, die: int, ro: str, instance: int) -> list:
        return offsets(self.inputs.seed, die, ro, instance, self.inputs.stages,
                       devices_of(self.kit, self.types[ro]), self.inputs.sigma_r)

    def plan(self) -> list:
        """(deck, die, sensor, instances it stands for) of every sample, die by die."""
        out = []
        for die in range(1, self.inputs.chips + 1):
            for sensor in self.inputs.sensors:
                t, _ = parse_sensor(sensor)
                if self.inputs.global_only:
                    out.append((self.sample_deck(sensor, die, None), die, sensor,
                                list(range(1, self.inputs.instances + 1))))
                    continue
                for i in range(1, self.inputs.instances + 1):
                    out.append((self.sample_deck(sensor, die, i, self.instance_offsets(die, t, i)),
                                die, sensor, [i]))
        return out

    def nominal_decks(self) -> list:
        return [self.sample_deck(s, 0, None, offsets=nl.Offsets()) for s in self.inputs.sensors]

    def estimate_core_hours(self, plan: list, nominal_decks: list) -> float:
        """From the seconds of each sensor's nominal deck in this run (or recorded by the cache)."""
        seconds = {s: self.study.runner.recorded_seconds[d.name]
                   for s, d in zip(self.inputs.sensors, nominal_decks)}
        return sum(seconds[sensor] for _, _, sensor, _ in plan) / 3600

    def run(self, estimate_only: bool = False) -> Path:
        inputs, stream = self.inputs, self.stream
        check_folder(self.folder, inputs)
        self.study.chains([self.types[t] for t in sorted({parse_sensor(s)[0] for s in inputs.sensors})])
        nominal_decks = self.nominal_decks()
        nominal = {}
        for s, m in zip(inputs.sensors, self.study.runner.run(nominal_decks)):
            nominal[s] = self.study.frequency(m)
        plan = self.plan()
        print(f"[fab] {inputs.name}: {len(plan)} sample decks ({inputs.chips} "
              f"{'die' if inputs.chips == 1 else 'dies'}, "
              f"{len(inputs.sensors)} sensors, "
              + ("one deck a sensor a die, sigma_R = 0" if inputs.global_only else
                 f"{inputs.instances} instances") + f"), estimated "
              f"{self.estimate_core_hours(plan, nominal_decks):.2f} core-hours", file=stream,
              flush=True)
        if estimate_only:
            print("[fab] stopping (--estimate-only)", file=stream)
            return self.folder
        results = self.study.runner.run([p[0] for p in plan], failures="return")
        for r in results:
            if isinstance(r, SpiceError) and not (isinstance(r, MeasureError) and r.only_unmet):
                raise FabError(f"a sample deck failed, and not because its ring stopped: {r}")
        files = {"campaign.json": json.dumps(self.campaign_record(nominal), indent=1) + "\n"}
        for die in range(1, inputs.chips + 1):
            rows, stopped = [], {}
            for (deck, d, sensor, instances), r in zip(plan, results):
                if d != die:
                    continue
                for i in instances:
                    if isinstance(r, SpiceError):
                        stopped.setdefault(sensor, []).append(i)
                        rows.append({"sensor": sensor, "instance": i, "freq_MHz": "",
                                     "dF_pct": "", "status": "stopped"})
                        continue
                    f = self.study.frequency(r)
                    rows.append({"sensor": sensor, "instance": i, "freq_MHz": f"{f / 1e6:.6f}",
                                 "dF_pct": f"{100 * (f / nominal[sensor] - 1):.6f}", "status": "ok"})
            table = io.StringIO(newline="")
            writer = csv.DictWriter(table, fieldnames=CSV_FIELDS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
            files[f"die{die}.csv"] = table.getvalue()
            files[f"die{die}.json"] = json.dumps(self.die_record(die, nominal, stopped), indent=1) + "\n"
            g = global_offsets(inputs.seed, die, inputs.sigma_g)
            count = sum(len(v) for v in stopped.values())
            print(f"[fab] die {die}: G " + ", ".join(f"{k} {v:+.2f}" for k, v in g.as_dict().items())
                  + (f"; {count} stopped instance(s)" if count else ""), file=stream)
        replace_folder(self.folder, files)
        stats = self.study.runner.stats
        print(f"[fab] wrote {self.folder}/ ({stats['simulated']} decks simulated, {stats['hits']} "
              f"from cache, {stats['seconds'] / 60:.1f} core-minutes; "
              f"{stats['seconds_all'] / 60:.1f} with the cache's recorded seconds)", file=stream)
        return self.folder

    def campaign_record(self, nominal: dict) -> dict:
        stats = self.study.runner.stats
        return {"generated_by": "murocor fab (murocor/fab.py)", "campaign": self.inputs.name,
                "inputs": self.inputs.as_dict(), "hash": self.inputs.digest(),
                "nominal_MHz": {s: round(f / 1e6, 6) for s, f in nominal.items()},
                "decks": stats["decks"], "core_seconds": round(stats["seconds_all"], 1),
                "commit": source_commit()}

    def die_record(self, die: int, nominal: dict, stopped: dict) -> dict:
        inputs = self.inputs
        g = global_offsets(inputs.seed, die, inputs.sigma_g)
        sigma_r = dict(zip(nl.PARAMS, (inputs.sigma_r[p] for p in S.PARAMS)))
        return {"campaign": inputs.name, "die": die, "seed": inputs.seed,
                "streams": {"global": STREAM_GLOBAL, "instances": STREAM_INSTANCE},
                "truth": {"G": g.as_dict(), "sigma_R": sigma_r},
                "stages": inputs.stages, "sets": inputs.sets, "sensors": list(inputs.sensors),
                "instances": inputs.instances, "global_only": inputs.global_only,
                "decks_per_sensor": 1 if inputs.global_only else inputs.instances,
                "nominal_MHz": {s: round(f / 1e6, 6) for s, f in nominal.items()},
                "stopped": stopped, "stopped_count": sum(len(v) for v in stopped.values()),
                "csv": f"die{die}.csv", "commit": source_commit()}


# reading a die back
DIE_KEYS = ("campaign", "die", "seed", "truth", "stages", "sets", "sensors", "instances",
            "global_only", "nominal_MHz", "stopped", "stopped_count")


def read_die(path) -> tuple:
    """(record, rows) of build/fab/{campaign}/die{k}.json and its CSV. Every instance of every
    sensor must have a row: a number, or 'stopped' with no number."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        missing = [k for k in DIE_KEYS if k not in record]
        if missing:
            raise KeyError(", ".join(missing))
        counts = (record["die"], record["instances"], record["stopped_count"])
        if not (all(isinstance(n, int) and not isinstance(n, bool) for n in counts)
                and isinstance(record["sensors"], list)):
            raise TypeError("die, instances and stopped_count must be counts and sensors a list")
        if path.name != f"die{record['die']}.json":
            raise ValueError(f"it says die {record['die']}")
        table = path.with_name(f"die{record['die']}.csv")
        rows = list(csv.DictReader(io.StringIO(table.read_text(), newline="")))
    except FileNotFoundError as exc:
        raise FabError(f"{exc.filename} is missing: run `murocor fab` for its campaign") from None
    except (ValueError, TypeError) as exc:
        raise FabError(f"{path} is garbled ({exc})") from None
    except KeyError as exc:
        raise FabError(f"{path} lacks {exc.args[0]}: garbled or from an older murocor") from None
    if not rows or list(rows[0]) != CSV_FIELDS:
        raise FabError(f"{table}: columns {list(rows[0]) if rows else 'none'}, not {CSV_FIELDS}")
    want = {(s, i) for s in record["sensors"] for i in range(1, record["instances"] + 1)}
    seen, stopped = set(), 0
    for line_no, r in enumerate(rows, 2):
        try:
            key = (r["sensor"], int(r["instance"]))
            if r["status"] == "ok":
                values = float(r["freq_MHz"]), float(r["dF_pct"])
                if not all(math.isfinite(x) for x in values) or not values[0] > 0:
                    raise ValueError(f"freq_MHz {r['freq_MHz']}, dF_pct {r['dF_pct']}")
            elif r["status"] == "stopped":
                if r["freq_MHz"] or r["dF_pct"]:
                    raise ValueError("a stopped instance has a frequency")
                stopped += 1
            else:
                raise ValueError(f"status {r['status']!r}")
        except (ValueError, TypeError) as exc:
            raise FabError(f"{table}, line {line_no}: {exc}") from None
        if key in seen or key not in want:
            raise FabError(f"{table}, line {line_no}: {key[0]} instance {key[1]} is "
                           + ("repeated" if key in seen else "not in the die's record"))
        seen.add(key)
    if seen != want:
        raise FabError(f"{table} lacks {len(want - seen)} of the die's samples")
    if stopped != record["stopped_count"]:
        raise FabError(f"{table} has {stopped} stopped instances, {path.name} says "
                       f"{record['stopped_count']}")
    return record, rows


# command
ERRORS = (KitError, FabError, S.SensorError, SpiceError, nl.NetlistError, RoSetError)


def main_args(args) -> int:
    def go() -> int:
        scale = SCALES[args.scale]
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        sigma_g = {"vth_n": args.sigma_g_vth, "vth_p": args.sigma_g_vth,
                   "l_n": args.sigma_g_l, "l_p": args.sigma_g_l}
        if args.global_only and (args.sigma_r_vth is not None or args.sigma_r_l is not None):
            raise FabError("--global-only sets sigma_R to 0: leave out --sigma-r-vth and --sigma-r-l")
        r_vth = 0.0 if args.global_only else (S.SIGMA_R["vth_n"] if args.sigma_r_vth is None
                                              else args.sigma_r_vth)
        r_l = 0.0 if args.global_only else (S.SIGMA_R["l_n"] if args.sigma_r_l is None
                                            else args.sigma_r_l)
        sigma_r = {"vth_n": r_vth, "vth_p": r_vth, "l_n": r_l, "l_p": r_l}
        split = (lambda text: [x.strip() for x in text.split(",") if x.strip()] if text else None)
        build = build_folder(args.build)
        inputs = resolve(kit, build,
                         args.stages if args.stages is not None else scale["stages"],
                         args.chips, args.instances if args.instances is not None else scale["instances"],
                         args.seed, sigma_g, sigma_r, args.global_only, split(args.sets),
                         split(args.sensors), args.set_size)
        Campaign(kit, inputs, build, args.jobs).run(estimate_only=args.estimate_only)
        return 0
    return guarded("murocor fab", go, ERRORS)


def add_parser(sub) -> None:
    p = sub.add_parser("fab", formatter_class=HelpFormatter,
                       help="virtual dies: global and per-transistor offsets, one deck a sample",
                       description="Virtual dies 1..chips, each with one global offset G (stream "
                       "1) and per-transistor random offsets a ring instance (stream 2), every "
                       "sample one ring deck: build/fab/{campaign}/die{k}.json and die{k}.csv. "
                       "The campaign's name carries its flags and a hash of every resolved input; "
                       "a folder of other inputs is refused. Every option is checked before the "
                       "first deck, and the deck count with its estimated core-hours is printed "
                       "before the samples run.")
    p.add_argument("--chips", type=positive_int, default=3, help="dies, numbered from 1")
    p.add_argument("--instances", type=positive_int, default=None,
                   help="ring instances a sensor type a die (default from --scale: ci 20, paper 100)")
    p.add_argument("--seed", type=non_negative_int, default=11, help="the campaign's seed")
    p.add_argument("--scale", choices=sorted(SCALES), default="paper",
                   help="ci: 21 stages, 20 instances; paper: 101 stages, 100 instances; an "
                   "explicit --stages or --instances wins")
    p.add_argument("--stages", type=int, default=None, help="odd, 3 or more; default from --scale")
    p.add_argument("--sets", help="comma-separated sets of the sensors run's roset.json whose "
                   f"sensors are simulated ({', '.join(SET_NAMES)}; default: estimation)")
    p.add_argument("--sensors", help="an explicit comma-separated sensor list instead of --sets, "
                   "e.g. ro1@1.08,ro2@1.08 for the paper's Fig. 1")
    p.add_argument("--set-size", type=positive_int, default=4,
                   help="the set size of the sensors run whose sets --sets names")
    p.add_argument("--global-only", action="store_true",
                   help="sigma_R = 0: one deck a sensor a die, given to every instance")
    p.add_argument("--sigma-g-vth", type=non_negative_number, default=S.SIGMA_G["vth_n"],
                   help="sigma_G of Vth_n and Vth_p, mV")
    p.add_argument("--sigma-g-l", type=non_negative_number, default=S.SIGMA_G["l_n"],
                   help="sigma_G of L_n and L_p, nm")
    p.add_argument("--sigma-r-vth", type=non_negative_number, default=None,
                   help=f"sigma_R of Vth_n and Vth_p, mV (default {S.SIGMA_R['vth_n']:g})")
    p.add_argument("--sigma-r-l", type=non_negative_number, default=None,
                   help=f"sigma_R of L_n and L_p, nm (default {S.SIGMA_R['l_n']:g})")
    p.add_argument("--estimate-only", action="store_true",
                   help="run the nominal decks, print the deck count and estimated core-hours, "
                   "then stop")
    add_run_options(p)
    p.set_defaults(func=main_args)
