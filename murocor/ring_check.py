from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fab
from . import sensors as S
from .cmdline import build_folder, default_jobs, guarded, parser, positive_int
from .estimate import inverse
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


def sets_of(vectors: dict, size: int = 4) -> dict:
    scored = score_sets(list(vectors), vectors, size)
    return {"estimation": estimation_set(scored)["set"], "eq4-best": scored[0]["set"],
            "eq4-worst": scored[-1]["set"]}


READINGS = {"today": S.READING, "stages": S.EVERY_STAGE, "running": S.RUNNING,
            "ref": S.REFERENCE}
CANDIDATES = ("stages", "running")    # in the order they would be adopted
CANDIDATE_NAMES = {"stages": "the every-stage reading", "running": "the running start"}
HALVINGS = 3             # of the production step, at most, for the converged reference
CONVERGED_PPM = 10.0     # one more halving moves the reference's dF by less than this
STEP_MARGIN_PPM = 10.0   # a new reading may lie this much farther from it than murocor's


@dataclass
class Item:
    """One deck of the check under every reading and step: make(reading, halvings) -> Deck."""
    part: str
    sensor: str
    deck: str
    make: object

    @property
    def key(self) -> tuple:
        return (self.part, self.sensor, self.deck)


def converged_at(track: list) -> int | None:
    """The halvings of a deck's converged reference, from its dF at the production step and at
    each halving so far (track[j] at the step halved j times): the first j whose dF lies under
    CONVERGED_PPM from the dF at one halving fewer, or None."""
    for j in range(1, len(track)):
        if ppm(track[j], track[j - 1]) < CONVERGED_PPM:
            return j
    return None


def step_within(error_new: float, error_today: float) -> bool:
    """At the production step, a new reading lies no farther from the converged reference than
    murocor's reading plus STEP_MARGIN_PPM."""
    return error_new <= error_today + STEP_MARGIN_PPM


def effect_on_g(gain: dict, chosen: list, sensor: str, df_error: float) -> dict | None:
    """The change of the four G estimates (mV, mV, nm, nm) when one sensor's dF is off by
    `df_error` % and the others are not, through the linear inverse of the set's gain (k in %
    per sigma_G), the estimator's own Eq. (3); None for a sensor outside the set."""
    if sensor not in chosen:
        return None
    error = np.zeros(len(chosen))
    error[chosen.index(sensor)] = df_error
    moved = inverse.linear(np.array([gain[s] for s in chosen], float), error)
    return {p: float(moved[i] * S.SIGMA_G[p]) for i, p in enumerate(S.PARAMS)}


class Measured:
    """Frequencies of the check's decks by (item, reading, halvings), with their nominal rings,
    run a batch at a time through one runner; core-seconds by reading and halvings."""

    def __init__(self, runner, frequency, nominal: dict, stream):
        self.runner, self.frequency, self.nominal, self.stream = runner, frequency, nominal, stream
        self.freq: dict = {}
        self.seconds: dict = {}
        self.decks = 0

    def run(self, wanted: list, label: str) -> None:
        todo = []
        for item, reading, halvings in wanted:
            for it in (self.nominal[item.sensor], item):
                key = (it.key, reading, halvings)
                if key not in self.freq and (it, reading, halvings) not in todo:
                    todo.append((it, reading, halvings))
        if not todo:
            return
        decks = [it.make(READINGS[reading], halvings) for it, reading, halvings in todo]
        print(f"[ring check] {label}: {len(decks)} decks", file=self.stream, flush=True)
        results = self.runner.run(decks)
        for (it, reading, halvings), deck, m in zip(todo, decks, results):
            self.freq[(it.key, reading, halvings)] = self.frequency(m, READINGS[reading])
            seconds = self.runner.recorded_seconds.get(deck.name)
            if seconds is not None:
                tag = f"{reading}/{halvings}"
                self.seconds[tag] = self.seconds.get(tag, 0.0) + seconds
        self.decks += len(decks)

    def df(self, item: Item, reading: str, halvings: int = 0) -> float:
        nominal = self.nominal[item.sensor].key
        return 100.0 * (self.freq[(item.key, reading, halvings)]
                        / self.freq[(nominal, reading, halvings)] - 1.0)


def run(kit: Kit, build: Path, jobs: int, stream=None) -> dict:
    stream = stream if stream is not None else sys.stderr
    commit = source_commit()
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    types, left_out = S.check_request(kit, STAGES, vdds, 4, None)
    study = S.Study(kit, STAGES, vdds, build, jobs, stream, "ring check")
    study.chains(types)
    steps = {S.sensor_name(t.name, v): study.nominal[(t.name, v)]["step_ps"]
             for t in types for v in vdds}

    # sensor and screening decks
    sensors = [(t, v) for t in types for v in vdds if S.sensor_name(t.name, v) not in left_out]
    nominal, items = {}, []
    for t, v in sensors:
        name = S.sensor_name(t.name, v)
        nominal[name] = Item("nominal", name, "nominal", lambda r, j, t=t, v=v: study.deck(
            t, v, "nom" + S.reading_suffix(r), "nominal", reading=r, halvings=j))
        for p in S.PARAMS:
            for x in FOUR_LEVELS:
                items.append(Item("sensors", name, f"{p} {x:+g} sigma_G",
                                  lambda r, j, t=t, v=v, p=p, x=x: study.deck(
                                      t, v, f"sens.{p}{x:+g}" + S.reading_suffix(r),
                                      f"{p} at {x:+g} sigma_G", offsets=S.offsets_of({p: x}),
                                      reading=r, halvings=j)))
    by_type = {t.name: t for t in types}
    for ro in WEAK_TYPES:
        name = S.sensor_name(ro, WEAK_VDD)
        if name in left_out or ro not in by_type:
            raise CheckError(f"{name} is not a sensor of this run")
        for index, (label, _) in enumerate(S.weak_decks(kit, study, by_type[ro], WEAK_VDD)):
            items.append(Item("screening", name, label, lambda r, j, ro=ro, index=index:
                              S.weak_decks(kit, study, by_type[ro], WEAK_VDD, r, j)[index][1]))
    measured = Measured(study.runner, study.frequency, nominal, stream)
    measured.run([(it, r, 0) for it in items for r in READINGS],
                 "sensor and screening decks, four readings at the production step")

    # sensitivities and sets from the production step
    rows, k_rows, vectors = [], [], {"k3": {}, "k4": {}, "ref4": {}}
    for t, v in sensors:
        name = S.sensor_name(t.name, v)
        rows.append({"part": "nominal", "sensor": name, "deck": "nominal",
                     **{f"f0_{r}_MHz": measured.freq[(nominal[name].key, r, 0)] / 1e6
                        for r in READINGS}})
        for p in S.PARAMS:
            mine = {it.deck.split()[1]: it for it in items
                    if it.part == "sensors" and it.sensor == name and it.deck.startswith(p + " ")}
            points = {r: {0.0: 0.0, **{float(x): measured.df(it, r) for x, it in mine.items()}}
                      for r in READINGS}
            k4, c4 = S.fit_sensitivity(points["today"])
            k3, c3 = S.central_sensitivity({x: points["today"][x] for x in (-1.0, 0.0, 1.0)})
            vectors["k4"].setdefault(name, []).append(k4)
            vectors["k3"].setdefault(name, []).append(k3)
            vectors["ref4"].setdefault(name, []).append(S.fit_sensitivity(points["ref"])[0])
            k_rows.append({"sensor": name, "param": p, "k4": k4, "k3": k3, "c4": c4, "c3": c3,
                           "within": k_within(k3, k4)})
    sets = {k: sets_of(vec) for k, vec in vectors.items()}
    chosen = sets["k3"]["estimation"]

    # die 1's samples of the estimation set
    inputs = fab.resolve(kit, build, STAGES, MAIN["chips"], MAIN["instances"], MAIN["seed"],
                         S.SIGMA_G, S.SIGMA_R, False, None, chosen)
    campaign = fab.Campaign(kit, inputs, build, jobs, stream)
    campaign.study.nominal.update(study.nominal)
    campaign.study.states.update(study.states)
    die = MAIN["die"]
    samples = []
    for sensor in inputs.sensors:
        ro, _ = fab.parse_sensor(sensor)
        for i in range(1, inputs.instances + 1):
            offsets = campaign.instance_offsets(die, ro, i)
            samples.append(Item("fab", sensor, f"die {die} instance {i}",
                                lambda r, j, sensor=sensor, i=i, offsets=offsets:
                                campaign.sample_deck(sensor, die, i, offsets, reading=r,
                                                     halvings=j)))
    measured.run([(it, r, 0) for it in samples for r in READINGS],
                 f"samples of die {die} ({', '.join(chosen)}), four readings at the production "
                 "step")
    sensor_items = [it for it in items if it.part == "sensors"]
    screening_items = [it for it in items if it.part == "screening"]
    gated = sensor_items + samples + screening_items

    # the reference at a converged step
    track = {it.key: [measured.df(it, "ref")] for it in gated}
    halved = {}
    waiting = list(gated)
    for j in range(1, HALVINGS + 1):
        measured.run([(it, "ref", j) for it in waiting],
                     f"reference at the step halved {j} time{'s' if j != 1 else ''}")
        still = []
        for it in waiting:
            track[it.key].append(measured.df(it, "ref", j))
            found = converged_at(track[it.key])
            if found is None:
                still.append(it)
            else:
                halved[it.key] = found
        waiting = still
        if not waiting:
            break
    measured.run([(it, c, halved[it.key]) for it in gated if it.key in halved
                  for c in CANDIDATES], "the candidate readings at each deck's converged step")

    # judged deck by deck
    gain = vectors["k3"]
    for it in gated:
        moves = [ppm(b, a) for a, b in zip(track[it.key], track[it.key][1:])]
        row = {"part": it.part, "sensor": it.sensor, "deck": it.deck,
               "step_ps": steps[it.sensor], "moves_ppm": moves,
               **{f"df_{r}": measured.df(it, r) for r in READINGS}}
        j = halved.get(it.key)
        if j is None:
            row.update(converged=False)
            rows.append(row)
            continue
        conv = track[it.key][j]
        row.update(converged=True, halvings=j, converged_step_ps=steps[it.sensor] / 2 ** j,
                   df_converged=conv)
        row["error_today_ppm"] = ppm(row["df_today"], conv)
        for c in CANDIDATES:
            row[f"df_{c}_converged"] = measured.df(it, c, j)
            row[f"window_{c}_ppm"] = ppm(row[f"df_{c}_converged"], conv)
            row[f"error_{c}_ppm"] = ppm(row[f"df_{c}"], conv)
            row[f"excess_{c}_ppm"] = row[f"error_{c}_ppm"] - row["error_today_ppm"]
            row[f"window_{c}_within"] = row[f"window_{c}_ppm"] <= LIMIT_PPM
            row[f"step_{c}_within"] = step_within(row[f"error_{c}_ppm"], row["error_today_ppm"])
        row["step_error_ppm"] = ppm(row["df_ref"], conv)
        row["step_error_G"] = effect_on_g(gain, chosen, it.sensor, row["df_ref"] - conv)
        rows.append(row)

    judged = [r for r in rows if r["part"] != "nominal"]
    unconverged = [r for r in judged if not r["converged"]]
    kept = {c: (not unconverged and all(r[f"window_{c}_within"] for r in judged)
                and all(r[f"step_{c}_within"] for r in judged)) for c in CANDIDATES}
    return {"generated_by": "python -m murocor.ring_check (murocor/ring_check.py)",
            "commit": commit, "stages": STAGES, "supplies": vdds,
            "readings": {r: S.reading_record(x) for r, x in READINGS.items()},
            "limit_ppm": LIMIT_PPM, "converged_ppm": CONVERGED_PPM, "halvings": HALVINGS,
            "step_margin_ppm": STEP_MARGIN_PPM, "steps_ps": steps,
            "rows": rows, "k_rows": k_rows, "sets": sets,
            "estimation_set_sampled": chosen,
            "unconverged": [f"{r['sensor']} {r['deck']}" for r in unconverged],
            "kept": kept, "adopted": next((c for c in CANDIDATES if kept[c]), None),
            "three_levels_kept": (all(r["within"] for r in k_rows)
                                  and sets["k3"] == sets["k4"]),
            "decks": measured.decks,
            "core_seconds": {k: round(v, 1) for k, v in sorted(measured.seconds.items())}}


def _table(header: list, body: list) -> list:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(str(c) for c in r) + " |" for r in body])


def _reading(check: dict, name: str) -> str:
    r = check["readings"][name]
    return f"{r['dropped']} dropped and {r['counted']} counted at the node of {r['nodes']}"


def largest(rows: list, field: str) -> dict:
    """The row with the greatest `field`; ties go to the first deck name in order."""
    if not rows:
        raise CheckError("no rows to pick the largest from")
    return max(sorted(rows, key=lambda r: r["deck"]), key=lambda r: r[field])


def _effect(row: dict) -> str:
    g = row.get("step_error_G")
    if g is None:
        return "not in the set"
    return ", ".join(f"{g[p]:+.3f}" for p in S.PARAMS)


def report(check: dict) -> str:
    judged = [r for r in check["rows"] if r["part"] != "nominal"]
    done = [r for r in judged if r["converged"]]
    core = check["core_seconds"]
    limit, margin = check["limit_ppm"], check["step_margin_ppm"]
    out = ["# Ring decks: the reading and the three-level sensitivities, checked", "",
           f"Generated by `{check['generated_by'].split(' (')[0]}` at commit {check['commit']} "
           f"({check['decks']} decks, {check['stages']} stages, supplies "
           f"{', '.join(f'{v:g}' for v in check['supplies'])} V); do not edit.", "",
           f"Each of the {len(judged)} decks below ran with its nominal ring in four readings at "
           f"the production step: as murocor reads it ({_reading(check, 'today')}), read at every "
           f"stage ({_reading(check, 'stages')}, the periods averaged over the nodes), from the "
           f"running state ({_reading(check, 'running')}, every node of the ring starting at its "
           "volts in the nominal ring, taken when stage 0's node falls through VDD/2 for the "
           f"third time) and with the reference ({_reading(check, 'ref')}). The reference then ran "
           f"at the step halved until one more halving moved dF by under "
           f"{check['converged_ppm']:g} ppm of frequency, at most {check['halvings']} halvings; "
           "the finer step of that pair is the deck's converged step, and both candidate "
           "readings ran there too. dF is taken from each reading's own nominal ring at the same "
           "step.", "",
           "Two conditions hold the errors of the window and of the step apart. The window: at "
           f"the converged step a candidate lies within {limit:g} ppm of the reference. The step: "
           "at the production step it lies no farther from the converged reference than "
           f"murocor's reading plus {margin:g} ppm. A candidate replaces murocor's reading only "
           "when both hold on every deck, the every-stage reading first.", ""]
    if check["unconverged"]:
        out += [f"{len(check['unconverged'])} decks did not converge in "
                f"{check['halvings']} halvings: {', '.join(check['unconverged'])}. No candidate "
                "can be judged on them.", ""]
    for c in CANDIDATES:
        name = CANDIDATE_NAMES[c]
        out += [f"## {name[0].upper() + name[1:]}", ""]
        body = []
        for part, what in (("sensors", "16 offset decks"), ("fab", "20 instances of die 1"),
                           ("screening", "weak-device points")):
            for sensor in dict.fromkeys(r["sensor"] for r in judged if r["part"] == part):
                mine = [r for r in done if r["part"] == part and r["sensor"] == sensor]
                cells = [part, sensor, f"{len(mine)} ({what})"]
                if not mine:
                    body.append(cells + ["not converged"] + [""] * 4)
                    continue
                cells.append(", ".join(f"{x:g}" for x in sorted({r["converged_step_ps"]
                                                                  for r in mine})))
                row = largest(mine, f"window_{c}_ppm")
                cells += [f"{row[f'window_{c}_ppm']:.1f}", row["deck"]]
                row = largest(mine, f"excess_{c}_ppm")
                cells += [f"{row[f'excess_{c}_ppm']:+.1f}", row["deck"]]
                body.append(cells)
        out += _table(["part", "sensor", "decks", "converged step ps", "window: largest ppm",
                       "at", "step: largest excess ppm", "at"], body)
        out += ["", f"The step's excess is {name}'s distance from the converged reference less "
                "murocor's, both at the production step.", ""]
        if done:
            window = largest(done, f"window_{c}_ppm")
            over = [r for r in done if not r[f"window_{c}_within"]]
            excess = largest(done, f"excess_{c}_ppm")
            beyond = [r for r in done if not r[f"step_{c}_within"]]
            out += [f"The window: the largest difference is {window[f'window_{c}_ppm']:.1f} ppm "
                    f"({window['sensor']}, {window['deck']}), and {len(over)} of {len(done)} "
                    f"decks lie beyond {limit:g} ppm. The step: the largest excess is "
                    f"{excess[f'excess_{c}_ppm']:+.1f} ppm ({excess['sensor']}, "
                    f"{excess['deck']}), and {len(beyond)} of {len(done)} decks lie beyond "
                    f"{margin:g} ppm.", ""]
        out += [f"{name[0].upper() + name[1:]} is "
                + ("kept." if check["kept"][c] else "not kept."), ""]
    adopted = check["adopted"]
    out += ["Murocor's reading " + ("stays as it is." if adopted is None else
                                    f"is replaced by {CANDIDATE_NAMES[adopted]}."), ""]
    out += ["## The production step's own error", "",
            "The reference at the production step against the converged reference, deck by deck, "
            "and what that error alone would move in the four G estimates (mV, mV, nm, nm of "
            "vth_n, vth_p, l_n, l_p) through the linear inverse of the estimation set's "
            f"three-level gain ({', '.join(check['estimation_set_sampled'])}).", ""]
    if done:
        worst_step = largest(done, "step_error_ppm")
        over = [r for r in done if r["step_error_ppm"] > limit]
        out += [f"The largest is {worst_step['step_error_ppm']:.1f} ppm ({worst_step['sensor']}, "
                f"{worst_step['deck']}), and {len(over)} of {len(done)} decks lie beyond "
                f"{limit:g} ppm.", ""]
    out += _table(["part", "sensor", "deck", "step ps", "converged step ps",
                   "reference moves per halving ppm", "own error ppm", "effect on G"],
                  [[r["part"], r["sensor"], r["deck"], f"{r['step_ps']:g}",
                    f"{r['converged_step_ps']:g}" if r["converged"] else "not converged",
                    ", ".join(f"{m:.1f}" for m in r["moves_ppm"]),
                    f"{r['step_error_ppm']:.1f}" if r["converged"] else "",
                    _effect(r) if r["converged"] else ""] for r in judged])
    out += ["", "## Nominal rings", "",
            "Nominal frequencies (MHz) at the production step and their change from the "
            "reference's there (ppm):", ""]
    body = []
    shown = ("today", *CANDIDATES)
    for r in check["rows"]:
        if r["part"] == "nominal":
            body.append([r["sensor"], *(f"{r[f'f0_{x}_MHz']:.4f}" for x in shown),
                         f"{r['f0_ref_MHz']:.4f}",
                         *(f"{1e6 * (r[f'f0_{x}_MHz'] / r['f0_ref_MHz'] - 1):+.1f}"
                           for x in shown)])
    out += _table(["sensor", "murocor's", "every stage", "running start", "reference",
                   "murocor's ppm", "every stage ppm", "running start ppm"], body)
    out += ["", "CPU of ngspice by reading and halvings of the step (core-minutes): "
            + ", ".join(f"{k} {v / 60:.1f}" for k, v in core.items()) + ".", ""]
    out += ["## k from three levels against four", "",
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
        print(f"wrote {args.out}; "
              + ", ".join(f"{CANDIDATE_NAMES[c]} {'kept' if check['kept'][c] else 'not kept'}"
                          for c in CANDIDATES) + ", three levels "
              f"{'kept' if check['three_levels_kept'] else 'not kept'}")
        if check["unconverged"]:
            raise CheckError(f"{len(check['unconverged'])} decks did not converge in "
                             f"{HALVINGS} halvings of the step: "
                             + ", ".join(check["unconverged"]))
        return 0
    return guarded("murocor ring_check", go, (CheckError, KitError, S.SensorError, SpiceError,
                                              fab.FabError, RoSetError))


if __name__ == "__main__":
    sys.exit(main())
