from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from . import fab
from . import sensors as S
from .cmdline import build_folder, default_jobs, guarded, parser, positive_int
from .files import source_commit, write_atomic
from .kit import Kit, KitError
from .roset import RoSetError, estimation_set, score_sets
from .spice import SpiceError

STAGES = 21
LIMIT_PPM = 50.0
K_REL, K_ABS = 0.02, 0.01
FOUR_LEVELS = (-1.0, -0.5, 0.5, 1.0)
WEAK_TYPES, WEAK_VDD = ("ro4", "ro5"), 1.08
MAIN = {"chips": 3, "instances": 20, "seed": 11, "die": 1}


class CheckError(RuntimeError):
    pass


def ppm(df_new: float, df_ref: float) -> float:
    """A dF difference (both in %) in ppm of frequency."""
    return 1e4 * abs(df_new - df_ref)


def k_within(k3: float, k4: float) -> bool:
    return abs(k3 - k4) <= max(K_REL * abs(k4), K_ABS)


def within_limit(rows: list, reading: str) -> bool:
    """Every row's dF in `reading` lies within LIMIT_PPM of the reference's."""
    if not rows:
        raise CheckError("no decks to judge")
    return all(r[f"ppm_{reading}"] <= LIMIT_PPM for r in rows)


def sets_of(vectors: dict, size: int = 4) -> dict:
    scored = score_sets(list(vectors), vectors, size)
    return {"estimation": estimation_set(scored)["set"], "eq4-best": scored[0]["set"],
            "eq4-worst": scored[-1]["set"]}


def worst(rows: list, reading: str) -> dict:
    """The row whose dF in `reading` lies furthest from the reference's; ties go to the first
    deck name in order."""
    if not rows:
        raise CheckError("no rows to pick the worst from")
    return max(sorted(rows, key=lambda r: r["deck"]), key=lambda r: r[f"ppm_{reading}"])


READINGS = {"today": S.READING, "stages": S.EVERY_STAGE, "ref": S.REFERENCE}
COMPARED = ("today", "stages")


def run(kit: Kit, build: Path, jobs: int, stream=None) -> dict:
    stream = stream if stream is not None else sys.stderr
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    types, left_out = S.check_request(kit, STAGES, vdds, 4, None)
    study = S.Study(kit, STAGES, vdds, build, jobs, stream, "ring check")
    study.chains(types)
    decks, meta = [], []

    def add(key, make):
        for name, reading in READINGS.items():
            decks.append(make(reading))
            meta.append((key, name, reading))

    sensors = [(t, v) for t in types for v in vdds if S.sensor_name(t.name, v) not in left_out]
    for t, v in sensors:
        name = S.sensor_name(t.name, v)
        add((name, "nom"), lambda r, t=t, v=v: study.deck(t, v, "nom" + S.reading_suffix(r),
                                                          "nominal", reading=r))
        for p in S.PARAMS:
            for x in FOUR_LEVELS:
                add((name, f"{p}{x:+g}"), lambda r, t=t, v=v, p=p, x=x: study.deck(
                    t, v, f"sens.{p}{x:+g}" + S.reading_suffix(r), f"{p} at {x:+g} sigma_G",
                    offsets=S.offsets_of({p: x}), reading=r))
    by_type = {t.name: t for t in types}
    for ro in WEAK_TYPES:
        name = S.sensor_name(ro, WEAK_VDD)
        if name in left_out or ro not in by_type:
            raise CheckError(f"{name} is not a sensor of this run")
        for reading_name, reading in READINGS.items():
            for label, deck in S.weak_decks(kit, study, by_type[ro], WEAK_VDD, reading):
                decks.append(deck)
                meta.append(((name, f"weak.{label}"), reading_name, reading))
    print(f"[ring check] {len(decks)} sensor and screening decks", file=stream, flush=True)
    results = study.runner.run(decks)
    freq = {(key, name): study.frequency(m, r) for (key, name, r), m in zip(meta, results)}

    def df(key, name, nominal_key):
        return 100.0 * (freq[(key, name)] / freq[(nominal_key, name)] - 1.0)

    def compared(row: dict, figures: dict) -> dict:
        for name in COMPARED:
            row[f"df_{name}"] = figures[name]
            row[f"ppm_{name}"] = ppm(figures[name], figures["ref"])
        row["df_ref"] = figures["ref"]
        return row

    rows, k_rows, vectors = [], [], {"k3": {}, "k4": {}, "ref4": {}}
    for t, v in sensors:
        name = S.sensor_name(t.name, v)
        nominal = (name, "nom")
        rows.append({"part": "nominal", "sensor": name, "deck": "nominal",
                     **{f"f0_{r}_MHz": freq[(nominal, r)] / 1e6 for r in READINGS}})
        for p in S.PARAMS:
            points = {r: {0.0: 0.0} for r in READINGS}
            for x in FOUR_LEVELS:
                key = (name, f"{p}{x:+g}")
                for r in points:
                    points[r][x] = df(key, r, nominal)
                rows.append(compared({"part": "sensors", "sensor": name,
                                      "deck": f"{p} {x:+g} sigma_G"},
                                     {r: points[r][x] for r in READINGS}))
            k4, c4 = S.fit_sensitivity(points["today"])
            k3, c3 = S.central_sensitivity({x: points["today"][x] for x in (-1.0, 0.0, 1.0)})
            vectors["k4"].setdefault(name, []).append(k4)
            vectors["k3"].setdefault(name, []).append(k3)
            vectors["ref4"].setdefault(name, []).append(S.fit_sensitivity(points["ref"])[0])
            k_rows.append({"sensor": name, "param": p, "k4": k4, "k3": k3, "c4": c4, "c3": c3,
                           "within": k_within(k3, k4)})
    for ro in WEAK_TYPES:
        name = S.sensor_name(ro, WEAK_VDD)
        for label, _ in S.weak_decks(kit, study, by_type[ro], WEAK_VDD):
            key = (name, f"weak.{label}")
            rows.append(compared({"part": "screening", "sensor": name, "deck": label},
                                 {r: df(key, r, (name, "nom")) for r in READINGS}))

    sets = {k: sets_of(vec) for k, vec in vectors.items()}
    chosen = sets["k3"]["estimation"]
    inputs = fab.resolve(kit, build, STAGES, MAIN["chips"], MAIN["instances"], MAIN["seed"],
                         S.SIGMA_G, S.SIGMA_R, False, None, chosen)
    campaign = fab.Campaign(kit, inputs, build, jobs, stream)
    campaign.study.nominal.update(study.nominal)
    sample_decks, sample_meta = [], []
    die = MAIN["die"]
    for sensor in inputs.sensors:
        ro, _ = fab.parse_sensor(sensor)
        for i in range(1, inputs.instances + 1):
            offsets = campaign.instance_offsets(die, ro, i)
            for name, reading in READINGS.items():
                sample_decks.append(campaign.sample_deck(sensor, die, i, offsets,
                                                         reading=reading))
                sample_meta.append((sensor, i, name, reading))
    print(f"[ring check] {len(sample_decks)} sample decks of die {die} ({', '.join(chosen)})",
          file=stream, flush=True)
    sample_results = campaign.study.runner.run(sample_decks)
    got = {}
    for (sensor, i, name, reading), m in zip(sample_meta, sample_results):
        got[(sensor, i, name)] = campaign.study.frequency(m, reading)
    for sensor in inputs.sensors:
        for i in range(1, inputs.instances + 1):
            rows.append(compared({"part": "fab", "sensor": sensor, "deck": f"die {die} instance {i}"},
                                 {r: 100.0 * (got[(sensor, i, r)] / freq[((sensor, "nom"), r)] - 1.0)
                                  for r in READINGS}))

    gated = [r for r in rows if r["part"] != "nominal"]
    half = half_step(study, sensors, [r for r in gated if r["part"] == "sensors"
                                      and r["ppm_stages"] > LIMIT_PPM])
    seconds = {r: [] for r in READINGS}
    for runner, deck_list, meta_list in ((study.runner, decks, meta),
                                         (campaign.study.runner, sample_decks, sample_meta)):
        for deck, deck_meta in zip(deck_list, meta_list):
            recorded = runner.recorded_seconds.get(deck.name)
            if recorded is not None:
                seconds[deck_meta[-2]].append(recorded)
    return {"generated_by": "python -m murocor.ring_check (murocor/ring_check.py)",
            "commit": source_commit(), "stages": STAGES, "supplies": vdds,
            "readings": {r: S.reading_record(x) for r, x in READINGS.items()},
            "limit_ppm": LIMIT_PPM, "rows": rows, "k_rows": k_rows, "sets": sets,
            "half_step": half,
            "estimation_set_sampled": chosen,
            "every_stage_kept": within_limit(gated, "stages"),
            "three_levels_kept": (all(r["within"] for r in k_rows)
                                  and sets["k3"] == sets["k4"]),
            "decks": len(decks) + len(sample_decks),
            "core_seconds": {k: round(math.fsum(v), 1) for k, v in seconds.items()}}


def half_step(study: S.Study, sensors: list, misses: list) -> list:
    """Each sensor deck that the every-stage reading misses, run again with its nominal ring at
    half the time step, every-stage and reference alike: a second simulation of the pair."""
    out = []
    by_name = {S.sensor_name(t.name, v): (t, v) for t, v in sensors}
    for row in misses:
        t, v = by_name[row["sensor"]]
        p, x = row["deck"].split()[:2]
        step = study.nominal[(t.name, v)]["step_ps"] / 2
        decks = []
        for reading in (S.EVERY_STAGE, S.REFERENCE):
            suffix = f".half{S.reading_suffix(reading)}"
            decks += [study.deck(t, v, "nom" + suffix, "nominal at half step", step=step,
                                 reading=reading),
                      study.deck(t, v, f"sens.{p}{x}{suffix}", f"{p} at {x} sigma_G, half step",
                                 offsets=S.offsets_of({p: float(x)}), step=step, reading=reading)]
        results = study.runner.run(decks)
        readings = (S.EVERY_STAGE,) * 2 + (S.REFERENCE,) * 2
        f = [study.frequency(m, r) for m, r in zip(results, readings)]
        stages, ref = 100 * (f[1] / f[0] - 1), 100 * (f[3] / f[2] - 1)
        out.append({"sensor": row["sensor"], "deck": row["deck"], "step_ps": step,
                    "df_stages": stages, "df_ref": ref, "ppm": ppm(stages, ref),
                    "df_stages_full": row["df_stages"], "df_ref_full": row["df_ref"]})
    return out


def _table(header: list, body: list) -> list:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(str(c) for c in r) + " |" for r in body])


def _reading(check: dict, name: str) -> str:
    r = check["readings"][name]
    return f"{r['dropped']} dropped and {r['counted']} counted at the node of {r['nodes']}"


def report(check: dict) -> str:
    gated = [r for r in check["rows"] if r["part"] != "nominal"]
    core = check["core_seconds"]
    out = ["# Ring decks: the reading and the three-level sensitivities, checked", "",
           f"Generated by `{check['generated_by'].split(' (')[0]}` at commit {check['commit']} "
           f"({check['decks']} decks, {check['stages']} stages, supplies "
           f"{', '.join(f'{v:g}' for v in check['supplies'])} V); do not edit.", "",
           f"Each deck ran three times: as murocor reads it ({_reading(check, 'today')}), read at "
           f"every stage ({_reading(check, 'stages')}, the periods averaged over the nodes) and "
           f"with the reference ({_reading(check, 'ref')}). dF is taken from each reading's own "
           f"nominal ring. The every-stage reading may replace murocor's only when every dF lies "
           f"within {check['limit_ppm']:g} ppm of frequency of the reference's. CPU of ngspice: "
           f"{core['today'] / 60:.1f} core-minutes as murocor reads, "
           f"{core['stages'] / 60:.1f} read at every stage, {core['ref'] / 60:.1f} with the "
           "reference.", ""]
    body = []
    for part, what in (("sensors", "16 offset decks"), ("fab", "20 instances of die 1"),
                       ("screening", "weak-device points")):
        for sensor in dict.fromkeys(r["sensor"] for r in gated if r["part"] == part):
            mine = [r for r in gated if r["part"] == part and r["sensor"] == sensor]
            cells = [part, sensor, f"{len(mine)} ({what})"]
            for name in COMPARED:
                row = worst(mine, name)
                cells += [f"{row[f'ppm_{name}']:.1f}", row["deck"]]
            body.append(cells)
    out += _table(["part", "sensor", "decks", "murocor's reading: largest dF change ppm", "at",
                   "every stage: largest dF change ppm", "at"], body)
    out += [""]
    for name, label in (("today", "As murocor reads"), ("stages", "Read at every stage")):
        row = worst(gated, name)
        over = [r for r in gated if r[f"ppm_{name}"] > check["limit_ppm"]]
        out.append(f"{label}, the largest dF change over all {len(gated)} decks is "
                   f"{row[f'ppm_{name}']:.1f} ppm ({row['sensor']}, {row['deck']}), and "
                   + (f"{len(over)} decks lie" if len(over) != 1 else "1 deck lies")
                   + f" beyond {check['limit_ppm']:g} ppm.")
    out += ["", "The every-stage reading is " + ("kept." if check["every_stage_kept"] else
                                                "not kept."), ""]
    if check["half_step"]:
        out += ["Each sensor deck the every-stage reading misses was run again, with its "
                "nominal ring, at half the time step in both readings:", ""]
        out += _table(["sensor", "deck", "half step ps", "dF every stage %", "dF reference %",
                       "change ppm", "at the deck's own step: every stage %, reference %"],
                      [[h["sensor"], h["deck"], f"{h['step_ps']:g}", f"{h['df_stages']:.5f}",
                        f"{h['df_ref']:.5f}", f"{h['ppm']:.1f}",
                        f"{h['df_stages_full']:.5f}, {h['df_ref_full']:.5f}"]
                       for h in check["half_step"]])
        out += [""]
    body = []
    for r in check["rows"]:
        if r["part"] == "nominal":
            body.append([r["sensor"], f"{r['f0_today_MHz']:.4f}", f"{r['f0_stages_MHz']:.4f}",
                         f"{r['f0_ref_MHz']:.4f}",
                         f"{1e6 * (r['f0_today_MHz'] / r['f0_ref_MHz'] - 1):+.1f}",
                         f"{1e6 * (r['f0_stages_MHz'] / r['f0_ref_MHz'] - 1):+.1f}"])
    out += ["Nominal frequencies (MHz) and their change from the reference (ppm):", ""]
    out += _table(["sensor", "murocor's", "every stage", "reference", "murocor's ppm",
                   "every stage ppm"], body)
    out += ["", "## k from three levels against four", "",
            f"From the decks as murocor reads them; k in % per sigma_G, c in % per sigma_G^2; "
            f"limit {K_REL:.0%} of the four-level k or {K_ABS:g} % per sigma_G, whichever is "
            "larger.", ""]
    body = []
    for r in check["k_rows"]:
        body.append([r["sensor"], r["param"], f"{r['k4']:.4f}", f"{r['k3']:.4f}",
                     f"{r['k3'] - r['k4']:+.4f}", f"{r['c4']:.4f}", f"{r['c3']:.4f}",
                     "yes" if r["within"] else "no"])
    out += _table(["sensor", "parameter", "k, four levels", "k, three levels", "difference",
                   "c, four", "c, three", "within"], body)
    out += ["", "Sets from each table, and from the reference reading's four-level fit:", ""]
    out += _table(["set", "four levels", "three levels", "reference, four levels"],
                  [[n, ", ".join(check["sets"]["k4"][n]), ", ".join(check["sets"]["k3"][n]),
                    ", ".join(check["sets"]["ref4"][n])] for n in check["sets"]["k4"]])
    out += ["", "Three levels are " + ("kept." if check["three_levels_kept"] else "not kept."), ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = parser("python -m murocor.ring_check",
                description="Check the ring decks' reading and the three-level sensitivities "
                "against a reference reading, and write the report")
    ap.add_argument("--jobs", type=positive_int, default=default_jobs(),
                    help="ngspice runs at once (default: %(default)s, the core count)")
    ap.add_argument("--build", default="build", help="folder for run folders and cache")
    ap.add_argument("--out", default="reports/ring_check.md", help="the report")
    args = ap.parse_args(argv)

    def go() -> int:
        build = build_folder(args.build)
        check = run(Kit.from_env(), build, args.jobs)
        write_atomic(build / "ring_check" / "check.json", json.dumps(check, indent=1) + "\n")
        write_atomic(Path(args.out), report(check) + "\n")
        print(f"wrote {args.out}; every-stage reading "
              f"{'kept' if check['every_stage_kept'] else 'not kept'}, three levels "
              f"{'kept' if check['three_levels_kept'] else 'not kept'}")
        return 0
    return guarded("murocor ring_check", go, (CheckError, KitError, S.SensorError, SpiceError,
                                              fab.FabError, RoSetError))


if __name__ == "__main__":
    sys.exit(main())
