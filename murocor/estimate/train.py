from __future__ import annotations

import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from .. import fab
from .. import netlist as nl
from .. import sensors as S
from ..files import replace_folder, source_commit, write_atomic
from ..kit import Kit, ngspice_version
from ..spice import SpiceError, included_files
from . import model as M

DECKS = Path(S.__file__).with_name("decks")
DECK_TEMPLATES = ("ring.sp.j2", "chain.sp.j2", "ro_stage.subckt.j2")
CUBIC_POINTS = 70
KEY_G_SIGMA_G = (0.7, -1.3, 0.9, -0.6)   # the key's offset decks
SET_SIZE = 4


def template_hashes() -> dict:
    return {name: hashlib.sha256((DECKS / name).read_bytes()).hexdigest() for name in DECK_TEMPLATES}


def simulator_files(kit: Kit, stages: int, types: list, vdd: float) -> dict:
    """sha256 of the .spiceinit, the OSDI models and every file a ring deck includes."""
    bench = S.Bench(kit, stages)
    files = [kit.spiceinit, *kit.osdi_files()]
    for t in types:
        deck = bench.ring_deck(t, vdd, "key", "key", 1.0, 1.0, 1.0)
        files += [f for f in included_files(deck.text, kit.sourcepath()) if f not in files]
    return {f.name: hashlib.sha256(f.read_bytes()).hexdigest() for f in files}


def offset_deck_hashes(kit: Kit, stages: int, types: list, vdd: float, seed: int) -> dict:
    """sha256 of one ring deck of each type with fixed non-zero global offsets and per-transistor
    offsets drawn as a training chip's first instance draws them, so that a change in how offsets
    are drawn or written into a deck moves the key."""
    bench = S.Bench(kit, stages)
    g = offsets_in(KEY_G_SIGMA_G)
    out = {}
    for t in types:
        draw = fab.offsets(seed, 1, t.name, 1, stages, fab.devices_of(kit, t), dict(S.SIGMA_R),
                           stream=fab.STREAM_TRAINING)
        deck = bench.ring_deck(t, vdd, "key", "key", 1.0, 1.0, 1.0, offsets=g, per_stage=draw)
        out[t.name] = hashlib.sha256(deck.text.encode()).hexdigest()
    return out


def model_inputs(kit: Kit, build: Path, scale: str, set_name: str, seed: int,
                 set_size: int = SET_SIZE, points: int = CUBIC_POINTS) -> dict:
    """Every input that shapes a model; its key is a hash of them."""
    if scale not in fab.SCALES:
        raise M.ModelError(f"--scale {scale!r}: give one of {', '.join(sorted(fab.SCALES))}")
    if set_name not in fab.SET_NAMES:
        raise M.ModelError(f"--set {set_name!r}: give one of {', '.join(fab.SET_NAMES)}")
    stages, samples = fab.SCALES[scale]["stages"], fab.SCALES[scale]["samples"]
    sets, path = fab.roset_of(build, kit, stages, set_size)
    sensors = list(sets[set_name])
    fab.check_screening(kit, sensors, f"set {set_name} ({path})")
    all_types = S.ro_types()
    names = sorted({fab.parse_sensor(s)[0] for s in sensors})
    supplies = sorted({fab.parse_sensor(s)[1] for s in sensors})
    return {"scale": scale, "set": set_name, "stages": stages, "samples": samples,
            "sensors": sensors, "supplies": supplies, "kit": kit.name, "corner": kit.corner,
            "sigma_G": dict(S.SIGMA_G), "sigma_R": dict(S.SIGMA_R), "seed": seed,
            "streams": {"training": fab.STREAM_TRAINING, "held_back": fab.STREAM_HELD_BACK},
            "design": M.design_record(points), "reading": S.reading_record(),
            "window": fab.WINDOW, "templates": template_hashes(),
            "stage_netlists": {n: S.design_hash(kit, all_types[n]) for n in names},
            "simulator": ngspice_version(),
            "simulator_files": simulator_files(kit, stages, [all_types[n] for n in names],
                                               supplies[0]),
            "offset_decks": offset_deck_hashes(kit, stages, [all_types[n] for n in names],
                                               supplies[0], seed)}


def offsets_in(g_sigma_g) -> nl.Offsets:
    return S.offsets_of(dict(zip(S.PARAMS, map(float, g_sigma_g))))


class Decks:
    """The ring decks of the cubic points and of training and held-back chips."""

    def __init__(self, kit: Kit, inputs: dict, build: Path, jobs, stream=None):
        self.kit, self.inputs = kit, inputs
        self.stream = stream if stream is not None else sys.stderr
        self.key = M.model_key(inputs)
        self.types = S.ro_types()
        self.study = S.Study(kit, inputs["stages"], inputs["supplies"], build, jobs, self.stream,
                             f"model {self.key}")
        self.study.chains([self.types[t] for t in sorted({fab.parse_sensor(s)[0]
                                                           for s in inputs["sensors"]})])

    def cubic(self, index: int, sensor: str):
        u = self.inputs["design"]["cubic_sigma_G"][index]
        t, v = fab.parse_sensor(sensor)
        g = offsets_in(u)
        what = (f"sensor model, cubic point {index}: G ({g.dvth_n_mV:.4g} mV, {g.dvth_p_mV:.4g} "
                f"mV, {g.dl_n_nm:.4g} nm, {g.dl_p_nm:.4g} nm), sigma_R = 0")
        return self.study.deck(self.types[t], v, f"model.g{index:02d}", what, window=fab.WINDOW,
                               offsets=g)

    def sample(self, stream: int, chip: int, spec: dict, sensor: str, instance: int):
        t, v = fab.parse_sensor(sensor)
        sigma_r = {p: x * S.SIGMA_R[p] for p, x in zip(S.PARAMS, spec["sigma_R_nominal"])}
        seed, stages = self.inputs["seed"], self.inputs["stages"]
        draw = fab.offsets(seed, chip, t, instance, stages, fab.devices_of(self.kit, self.types[t]),
                           sigma_r, stream=stream)
        g = offsets_in(spec["G_sigma_G"])
        what = (f"sensor model, stream {stream} chip {chip} ({spec['name']}): G "
                f"({g.dvth_n_mV:.4g} mV, {g.dvth_p_mV:.4g} mV, {g.dl_n_nm:.4g} nm, "
                f"{g.dl_p_nm:.4g} nm), sigma_R ("
                + ", ".join(f"{sigma_r[p]:.4g}" for p in S.PARAMS) + f"), instance {instance}")
        return self.study.deck(self.types[t], v, f"model.s{seed}.r{stream}.chip{chip}.i{instance}",
                               what, window=fab.WINDOW, offsets=g, per_stage=draw)

    def chip_plan(self, kind: str, stream: int, chip: int, spec: dict) -> list:
        return [(self.sample(stream, chip, spec, sensor, i), kind, chip, sensor, i)
                for sensor in self.inputs["sensors"]
                for i in range(1, self.inputs["samples"] + 1)]

    def nominal_plan(self) -> list:
        if any(self.inputs["design"]["cubic_sigma_G"][0]):
            raise M.ModelError("the cubic design must start at G = 0, the sensors' nominal point")
        return [(self.cubic(0, s), "cubic", 0, s, 1) for s in self.inputs["sensors"]]

    def training_plan(self) -> list:
        design = self.inputs["design"]
        plan = self.nominal_plan()
        for c in range(1, len(design["cubic_sigma_G"])):
            plan += [(self.cubic(c, s), "cubic", c, s, 1) for s in self.inputs["sensors"]]
        for c, spec in enumerate(design["training_chips"], 1):
            plan += self.chip_plan("training", fab.STREAM_TRAINING, c, spec)
        for c, spec in enumerate(design["held_back"], 1):
            plan += self.chip_plan("held_back", fab.STREAM_HELD_BACK, c, spec)
        return plan

    def announce(self, plan: list, what: str) -> None:
        est = self.study.estimate([(d, fab.WINDOW, self.types[fab.parse_sensor(s)[0]],
                                    fab.parse_sensor(s)[1], None) for d, _, _, s, _ in plan])
        print(f"[estimate] {self.key}: {what}, {len(plan)} ring decks, estimated {est:.2f} "
              "core-hours (from this run's chains; a flat sample deck takes longer)",
              file=self.stream, flush=True)

    def run(self, plan: list, nominal: dict | None = None) -> list:
        """Rows of samples.csv for every deck, with dF against `nominal` (Hz) or else against
        the list's cubic point 0. A ring that stops raises ModelError, because the fit needs every
        sample."""
        results = self.study.runner.run([p[0] for p in plan], failures="return")
        bad = [(p, r) for p, r in zip(plan, results) if isinstance(r, SpiceError)]
        if bad:
            (deck, kind, chip, sensor, i), err = bad[0]
            raise M.ModelError(f"{len(bad)} of {len(plan)} decks have no frequency, first "
                               f"{deck.name} ({kind} {chip}, {sensor}): {err}. A model needs "
                               "every sample of its design")
        freq = {}
        for (deck, kind, chip, sensor, i), m in zip(plan, results):
            freq[(kind, chip, sensor, i)] = self.study.frequency(m)
        if nominal is None:
            nominal = {s: freq[("cubic", 0, s, 1)] for s in self.inputs["sensors"]}
        return [{"kind": kind, "chip": chip, "sensor": sensor, "instance": i,
                 "freq_MHz": f"{f / 1e6:.6f}", "dF_pct": f"{100 * (f / nominal[sensor] - 1):.6f}"}
                for (kind, chip, sensor, i), f in freq.items()]


def train(kit: Kit, inputs: dict, build: Path, jobs, models: Path | None, stream=None) -> Path:
    """Simulate the design, fit g and h, and write build/model/{key}/ (and models/{key}.json)."""
    stream = stream if stream is not None else sys.stderr
    decks = Decks(kit, inputs, build, jobs, stream)
    plan = decks.training_plan()
    decks.announce(plan, f"{len(inputs['design']['cubic_sigma_G'])} cubic points, "
                   f"{len(inputs['design']['training_chips'])} training and "
                   f"{len(inputs['design']['held_back'])} held-back chips of "
                   f"{inputs['samples']} samples")
    rows = decks.run(plan)
    folder = Path(build) / "model" / decks.key
    table = M.write_samples(rows)
    write_atomic(folder / "samples.csv", table)
    samples = M.read_samples(folder / "samples.csv", inputs)
    model, record = M.fit(inputs, samples)
    nominal = {r["sensor"]: float(r["freq_MHz"]) for r in rows
               if r["kind"] == "cubic" and r["chip"] == 0}
    model["nominal_MHz"] = nominal
    model["trained_box"] = trained_box(inputs)
    runner_stats = decks.study.runner.stats
    model["training"] = {"decks": len(plan), "core_seconds": round(runner_stats["seconds_all"], 1),
                         "commit": source_commit()}
    model["generated_by"] = "murocor estimate --train (murocor/estimate/train.py)"
    record.update(generated_by=model["generated_by"], inputs=inputs,
                  trained_box=model["trained_box"], terms=model["terms"],
                  held_back=held_back_scores(model, inputs, samples), training=model["training"],
                  nominal_MHz=nominal)
    text = json.dumps(model, indent=1) + "\n"
    replace_folder(folder, {"samples.csv": table, "model.json": text,
                            "fit.json": json.dumps(record, indent=1) + "\n"})
    print(f"[estimate] wrote {folder}/model.json, fit.json, samples.csv "
          f"({runner_stats['simulated']} decks simulated, {runner_stats['hits']} from cache, "
          f"{runner_stats['seconds'] / 60:.1f} core-minutes; "
          f"{runner_stats['seconds_all'] / 60:.1f} with the cache's recorded seconds)", file=stream)
    if models is not None:
        models.mkdir(parents=True, exist_ok=True)
        prefix = f"{inputs['scale']}-{inputs['set']}-"
        for old in models.glob(f"{prefix}*.json"):
            if old.name != f"{decks.key}.json":
                old.unlink()
                print(f"[estimate] removed the stale model {old}", file=stream)
        write_atomic(models / f"{decks.key}.json", text)
        print(f"[estimate] wrote {models / (decks.key + '.json')}", file=stream)
    for h in record["held_back"]:
        misses = [r for r in h["scores"] if not r["within"]]
        print(f"[estimate] held-back chip {h['chip']} ({h['name']}): {len(h['scores']) - len(misses)} "
              f"of {len(h['scores'])} figures within three standard errors", file=stream)
    return folder


def trained_box(inputs: dict) -> dict:
    u = np.array(inputs["design"]["cubic_sigma_G"])
    s = np.array([c["sigma_R_nominal"] for c in inputs["design"]["training_chips"]])
    return {"G": {p: [float(u[:, j].min()) * inputs["sigma_G"][p],
                      float(u[:, j].max()) * inputs["sigma_G"][p]] for j, p in enumerate(M.PARAMS)},
            "sigma_R": {p: [0.0, float(s[:, j].max()) * inputs["sigma_R"][p]]
                        for j, p in enumerate(M.PARAMS)},
            "units": "mV for vth, nm for l"}


def held_back_scores(model: dict, inputs: dict, samples: dict) -> list:
    out = []
    for c, spec in enumerate(inputs["design"]["held_back"], 1):
        stats = {s: M.chip_stats(samples[("held_back", c)][s]) for s in inputs["sensors"]}
        out.append({"chip": c, "stream": fab.STREAM_HELD_BACK, **spec, "stats": stats,
                    "scores": M.score(model, spec, stats)})
    return out


def check_nominal(decks: Decks, model: dict) -> dict:
    """The nominal rings' frequencies (Hz), which must be those the model was trained at."""
    rows = decks.run(decks.nominal_plan())
    for r in rows:
        if float(r["freq_MHz"]) != model["nominal_MHz"][r["sensor"]]:
            raise M.ModelError(f"{r['sensor']}: the nominal ring runs at {r['freq_MHz']} MHz now, "
                               f"the model was trained at {model['nominal_MHz'][r['sensor']]} MHz; "
                               "run `make model`")
    return {r["sensor"]: float(r["freq_MHz"]) * 1e6 for r in rows}
