from __future__ import annotations

import argparse
import csv
import io
import itertools
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist as nl
from .cmdline import (HelpFormatter, add_run_options, build_folder, default_jobs, guarded,
                      parser, positive_int)
from .files import replace_folder, source_commit
from .kit import Kit, KitError
from .roset import RoSetError, estimation_set, score_sets
from .spice import Deck, MeasureError, Runner, SpiceError, render

PARAMS = ("vth_n", "vth_p", "l_n", "l_p")
SIGMA_G = {"vth_n": 35.0, "vth_p": 35.0, "l_n": 1.0, "l_p": 1.0}   # mV, mV, nm, nm (Sec. IV-A)
SIGMA_R = dict(SIGMA_G)

# trained box
BOX_G_SIGMAS = 3.0
BOX_SIGMA_R_MAX = 2.0         # times the nominal sigma_R

# screening
SCREEN_R_SIGMAS = 4.5         # one device of stage 0, at the box's largest sigma_R
SCREEN_SLOW_MAX = 3.0

# windows, in multiples of the nominal ring's time. The screening window is wider so that a ring
# 3x slower than nominal still completes its periods and is counted.
WINDOW_NOMINAL = 1.3
WINDOW_SCREEN = 4.0

SENS_POINTS = (-1.0, 1.0)                          # sigma_G, one parameter at a time
CHAIN_N, CHAIN_FIRST, CHAIN_M = 9, 2, 4            # delay over stages 2 to 6 of 9
SCALES = {"ci": 21, "paper": 101}
INV = {"wn": 740, "wp": 1120}                      # sg13g2_inv_1 widths, nm
SIZES_FILE = Path(__file__).with_name("ro_sizes.json")


class SensorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    """How a ring deck reads its period: `settle` periods dropped and `count` counted as one
    span at the full-swing node of every stage, or of stage 0 alone."""
    settle: int
    count: int
    every_stage: bool
    start: str = "kick"    # kick: .ic v(n0)=0; running: every node at the nominal ring's state

    @property
    def periods(self) -> int:
        """Periods a deck's window allows for: read at every stage, the latest node's first
        rising crossing comes up to a period after the run starts."""
        return self.settle + self.count + 2


READING = Reading(settle=2, count=3, every_stage=False)
# checked against REFERENCE by python -m murocor.ring_check and not adopted (reports/ring_check.md)
EVERY_STAGE = Reading(settle=1, count=1, every_stage=True)
REFERENCE = Reading(settle=4, count=12, every_stage=False)
RUNNING = Reading(settle=1, count=3, every_stage=False, start="running")
STATE_EDGE = 3    # the nominal ring's state is taken at stage 0's third falling crossing


def _diffusion(w_nm: float) -> dict:
    """Drain area and perimeter as the kit's cells draw them (0.34 um diffusion length)."""
    w = w_nm * 1e-9
    return {"ad": f"{w * 0.34e-6:.4g}", "pd": f"{2 * (w + 0.34e-6):.4g}"}


def _device(wl):
    """A device's w, l (nm) with its drain area and perimeter, or None."""
    return dict(w=wl[0], l=wl[1], **_diffusion(wl[0])) if wl else None


def _load(w_sw, l_sw, w_cap, l_cap) -> dict:
    switch, cap = _diffusion(w_sw), _diffusion(w_cap)
    return {"w_sw": w_sw, "l_sw": l_sw, "w_cap": w_cap, "l_cap": l_cap, "ad": switch["ad"],
            "pd": switch["pd"], "adc": cap["ad"], "pdc": cap["pd"]}


def default_sizes() -> dict:
    """Sizes of the switched loads (nm). ro4/ro5's come from the sizing sweep when it has run."""
    sizes = {"ro2": {"npass": [740, 130], "pullup": [300, 1000]},
             "ro3": {"ppass": [1120, 130], "pulldown": [300, 2000]},
             "ro4": {"nload": [740, 130, 1000, 130], "pload": [1120, 130, 1000, 130]},
             "ro5": {"nload": [740, 130, 1000, 130], "pload": [1120, 130, 1000, 130]}}
    if SIZES_FILE.exists():
        try:
            chosen = json.loads(SIZES_FILE.read_text())["chosen"]
            for ro, given in chosen.items():
                if ro not in sizes:
                    raise ValueError(f"{ro} is not a sized RO type ({', '.join(sizes)})")
                shape = {d: len(x) for d, x in sizes[ro].items()}
                if {d: len(x) for d, x in given.items()} != shape:
                    raise ValueError(f"{ro} is {given}, not of the form {sizes[ro]}")
        except (ValueError, KeyError, TypeError, AttributeError) as exc:
            raise SensorError(f"{SIZES_FILE} is garbled: {exc}")
        sizes.update(chosen)
    return sizes


@dataclass
class RoType:
    name: str
    paper: str
    about: str
    kit_cell: str | None = None
    nload: list | None = None
    pload: list | None = None
    npass: list | None = None
    pullup: list | None = None
    ppass: list | None = None
    pulldown: list | None = None
    candidate_only: bool = False     # screened, never a sensor
    note: str = ""                   # why a candidate is not a sensor, for the report

    def stage_text(self) -> str:
        """The stage's .subckt as drawn (before the writer): the kit's cell or our template."""
        if self.kit_cell:
            return ""
        inv = dict(INV, adn=_diffusion(INV["wn"])["ad"], pdn=_diffusion(INV["wn"])["pd"],
                   adp=_diffusion(INV["wp"])["ad"], pdp=_diffusion(INV["wp"])["pd"])
        return render("ro_stage.subckt.j2", name=f"{self.name}_stage", about=self.about, inv=inv,
                      nload=_load(*self.nload) if self.nload else None,
                      pload=_load(*self.pload) if self.pload else None,
                      npass=_device(self.npass),
                      pullup=_device(self.pullup), ppass=_device(self.ppass),
                      pulldown=_device(self.pulldown))

    def subckt(self, kit: Kit) -> nl.Subckt:
        if self.kit_cell:
            return nl.kit_subckt(kit, self.kit_cell)
        return nl.parse_subckts(self.stage_text())[f"{self.name}_stage"]

    def roles(self, sub: nl.Subckt) -> list:
        """Port roles (in, out, VDD, VSS) in the subckt's port order."""
        if self.kit_cell:
            role = {"A": "in", "Y": "out", "VDD": "VDD", "VSS": "VSS"}
            return [role[p] for p in sub.ports]
        return list(sub.ports)

    def probe(self, k: int, stages: int) -> str:
        """The full-swing node at stage k's inverter output."""
        return f"xs{k}.x" if self.has_pass else f"n{(k + 1) % stages if stages else k + 1}"

    @property
    def has_pass(self) -> bool:
        return bool(self.npass or self.ppass)


def ro_types(sizes: dict | None = None) -> dict:
    sizes = sizes or default_sizes()
    return {
        "ro1": RoType("ro1", "RO#1", "sg13g2_inv_1 as the kit draws it", kit_cell="sg13g2_inv_1"),
        "ro2": RoType("ro2", "RO#2", "an inverter followed by a series NMOS pass device (gate at "
                      "VDD) whose output a weak always-on PMOS restores to VDD",
                      npass=sizes["ro2"]["npass"], pullup=sizes["ro2"]["pullup"]),
        "ro3": RoType("ro3", "RO#3", "an inverter followed by a series PMOS pass device (gate at "
                      "VSS) whose output a weak always-on NMOS restores to VSS",
                      ppass=sizes["ro3"]["ppass"], pulldown=sizes["ro3"]["pulldown"]),
        "ro4": RoType("ro4", "RO#4", "an inverter followed by CMOS-controlled loads, sized for L_n",
                      nload=sizes["ro4"]["nload"], pload=sizes["ro4"]["pload"]),
        "ro5": RoType("ro5", "RO#5", "an inverter followed by CMOS-controlled loads, sized for L_p",
                      nload=sizes["ro5"]["nload"], pload=sizes["ro5"]["pload"]),
        "ro2pass": RoType("ro2pass", "RO#2 (Fig. 10 read literally)", "an inverter followed by a "
                          "series NMOS pass device, gate at VDD",
                          npass=[740, 130], candidate_only=True,
                          note="stops or slows more than 3x in screening at high Vth_n (G at +3 "
                          "sigma_G, or the pass device at +4.5 sigma_R), because the pass device "
                          "leaves its output a threshold below VDD; redesigned as ro2, whose weak "
                          "PMOS restores the pass device's output"),
        "ro2cap": RoType("ro2cap", "RO#2 candidate", "an inverter loaded by an NMOS-switched MOS "
                         "capacitor (switch gate at VDD)", nload=[740, 130, 1000, 500],
                         candidate_only=True,
                         note="passes screening, but the switch loads the rising edge, so the ring "
                         "leans on Vth_p, not Vth_n: k = -1.18 (vth_n), -5.02 (vth_p) % per sigma_G "
                         "at 1.2 V, 21 stages (`make sensors` on the tree before commit cc17804, when "
                         "it was ro2); "
                         "replaced by the restored pass device"),
        "ro3cap": RoType("ro3cap", "RO#3 candidate", "an inverter loaded by a PMOS-switched MOS "
                         "capacitor (switch gate at VSS)", pload=[1120, 130, 1000, 500],
                         candidate_only=True,
                         note="passes screening, but leans on Vth_n, not Vth_p: k = -6.03 "
                         "(vth_n), -1.00 (vth_p) % per sigma_G at 1.2 V, 21 stages (`make sensors` "
                         "on the tree before commit cc17804, when it was ro3); replaced by the "
                         "restored PMOS pass device"),
    }


def offsets_of(params: dict) -> nl.Offsets:
    """Offsets from sigma counts of each parameter."""
    return nl.Offsets(dvth_n_mV=params.get("vth_n", 0.0) * SIGMA_G["vth_n"],
                      dvth_p_mV=params.get("vth_p", 0.0) * SIGMA_G["vth_p"],
                      dl_n_nm=params.get("l_n", 0.0) * SIGMA_G["l_n"],
                      dl_p_nm=params.get("l_p", 0.0) * SIGMA_G["l_p"])


# supplies from the shipped Liberty
def supplies_from_liberty(kit: Kit, vds_max: float = 1.5) -> list:
    """The lowest nom_voltage of the shipped libraries, the typical 1.20 V library's, and the
    highest at or below the lv devices' 1.5 V: [(vdd, file), ...] low to high."""
    files = kit.liberty_files()
    if not files:
        raise SensorError(f"no shipped Liberty (sg13g2_stdcell_*.lib) in {kit.liberty_dir}")
    return pick_supplies([(nominal_voltage(f), f) for f in files], vds_max)


NOM_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", re.M)


def nominal_voltage(path: Path) -> float:
    """nom_voltage from a Liberty file's library header. Parsing a shipped file whole took about
    2 s, and every process that needs the supplies read six, so the cells are skipped. A file
    whose braces don't balance (one cut short) is still refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"Liberty file {path} is missing") from None
    except UnicodeDecodeError as exc:
        raise KitError(f"Liberty file {path} could not be parsed: {exc}") from None
    if text.count("{") != text.count("}") or not text.rstrip().endswith("}"):
        raise KitError(f"Liberty file {path} could not be parsed: its braces don't balance")
    first_cell = text.find("cell (")
    found = NOM_VOLTAGE.findall(text[:first_cell] if first_cell >= 0 else text)
    if len(found) != 1:
        raise SensorError(f"{path} has {'no' if not found else 'more than one'} nom_voltage")
    try:
        return float(found[0])
    except ValueError:
        raise SensorError(f"{path}: nom_voltage {found[0]!r} is not a number") from None


def pick_supplies(found: list, vds_max: float = 1.5) -> list:
    """From [(nom_voltage, file)]: the lowest, the typical 1.20 V library's, and the highest at
    or below vds_max, low to high. Ties go to the file name first in order."""
    typical = [x for x in found if Path(x[1]).name == "sg13g2_stdcell_typ_1p20V_25C.lib"]
    if not typical:
        raise SensorError("the typical 1.20 V library sg13g2_stdcell_typ_1p20V_25C.lib is missing")
    low = min(found, key=lambda x: (x[0], Path(x[1]).name))
    allowed = [x for x in found if x[0] <= vds_max + 1e-9]
    high = min(allowed, key=lambda x: (-x[0], Path(x[1]).name))
    out = sorted({low, typical[0], high}, key=lambda x: x[0])
    if len({v for v, _ in out}) != 3:
        raise SensorError(f"the shipped libraries give fewer than three supplies: {out}")
    return out


def vdd_tag(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


def sensor_name(t: str, vdd: float) -> str:
    return f"{t}@{vdd:.2f}"


# decks
@dataclass
class Bench:
    kit: Kit
    stages: int
    temp: float = 25.0

    def common(self, vdd: float) -> dict:
        return dict(models=self.kit.model_lib_line(), temp=f"{self.temp:g}", vdd=f"{vdd:g}",
                    mid=f"{vdd / 2:g}")

    def chain_deck(self, t: RoType, vdd: float) -> Deck:
        sub = t.subckt(self.kit)
        stage = f"{t.name}_stage"
        stage_netlist = nl.cell_subckt(sub, nl.Offsets(), name=stage)
        first, last = CHAIN_FIRST, CHAIN_FIRST + CHAIN_M

        def probe(k):
            return f"xs{k}.x" if t.has_pass else f"n{k + 1}"

        def direction(k, rising_input):
            # stage k's output falls after a rising input edge when k is even
            up = (k % 2 == 1) == rising_input
            return "RISE" if up else "FALL"

        text = render("chain.sp.j2", **self.common(vdd), stage=stage, netlist=stage_netlist,
                      ports=t.roles(sub), n=CHAIN_N, first=first, last=last, t_edge=0.5,
                      t_back=10.5, step_ps=5, stop_ns=21, probe_first=probe(first),
                      probe_last=probe(last), dir_first=direction(first, True),
                      dir_last=direction(last, True), dir_first_b=direction(first, False),
                      dir_last_b=direction(last, False))
        return Deck(f"chain.{t.name}.{vdd_tag(vdd)}", text)

    def ring_deck(self, t: RoType, vdd: float, name: str, what: str, step_ps: float,
                  period_ns: float, window: float, offsets: nl.Offsets = nl.Offsets(),
                  weak: dict | None = None, per_stage: list | None = None,
                  reading: Reading = READING, state: dict | None = None,
                  state_nodes: list | None = None) -> Deck:
        """A ring with global `offsets`. `weak` = {device: (dvth_mV, dl_nm)} adds offsets to
        stage 0 only; `per_stage` (one such map a stage) gives every stage its own. A reading
        that starts from the running state takes every node's volts from `state`;
        `state_nodes` adds a measure of each node's volts at stage 0's STATE_EDGE falling
        crossing."""
        sub = t.subckt(self.kit)
        stage = f"{t.name}_stage"
        stage_of = [stage] * self.stages
        if per_stage is not None:
            if len(per_stage) != self.stages:
                raise SensorError(f"{name}: offsets for {len(per_stage)} stages, the ring has "
                                  f"{self.stages}")
            stage_of = [f"{t.name}_s{k}" for k in range(self.stages)]
            texts = [nl.flat_subckt(sub, own, draw, offsets) for own, draw in zip(stage_of, per_stage)]
        else:
            texts = [nl.cell_subckt(sub, offsets, name=stage)]
        if weak:
            texts.append(nl.flat_subckt(sub, f"{t.name}_weak", weak, offsets))
            stage_of[0] = f"{t.name}_weak"
        stop = window * reading.periods * period_ns
        probes = [t.probe(k, self.stages) for k in range(self.stages if reading.every_stage else 1)]
        running = reading.start == "running"
        if running:
            missing = [n for n in self.state_nodes(t) if n not in (state or {})]
            if missing:
                raise SensorError(f"{name}: the running state has no volts for "
                                  f"{', '.join(missing[:3])}")
            ics = [f"v({n})={state[n]:.6g}" for n in self.state_nodes(t)]
        else:
            ics = ["v(n0)=0"]
        text = render("ring.sp.j2", **self.common(vdd), sensor=name, stages=self.stages,
                      stage=stage, what=what, probes=probes, settle=reading.settle,
                      count=reading.count, step_ps=f"{step_ps:g}", stop_ns=f"{stop:.6g}",
                      window=f"{window:g}", netlist="\n".join(texts), ports=t.roles(sub),
                      stage_of=stage_of, ics=ics, running=running, state=state_nodes or [],
                      state_edge=STATE_EDGE)
        return Deck(name, text)


    def state_nodes(self, t: RoType) -> list:
        """Every node of a ring that no source drives: the ring's own, then each stage's
        internal nodes."""
        sub = t.subckt(self.kit)
        ports = {p.lower() for p in sub.ports}
        inner = sorted({net.lower() for d in sub.devices for net in (d.drain, d.gate, d.source)}
                       - ports)
        return ([f"n{k}" for k in range(self.stages)]
                + [f"xs{k}.{net}" for k in range(self.stages) for net in inner])


def period_from(m: dict, nodes: int, reading: Reading = READING) -> float:
    """Mean period (s) from a ring deck's measures: the span of each of `nodes` nodes over the
    reading's counted periods. Every node's span must be there, and none else."""
    want = [f"span{k}" for k in range(nodes)]
    if sorted(m) != sorted(want):
        missing = [k for k in want if k not in m]
        raise SensorError(f"ring measures {sorted(m)}: expected span0 to span{nodes - 1}"
                          + (f", {', '.join(missing[:3])} missing" if missing else ""))
    periods = [m[k] / reading.count for k in want]
    bad = [p for p in periods if not p > 0]
    if bad:
        raise SensorError(f"non-positive period {bad[0]}")
    return math.fsum(periods) / nodes


def reading_suffix(reading: Reading) -> str:
    """What a deck's name adds for a reading other than murocor's own."""
    return {READING: "", EVERY_STAGE: ".stages", REFERENCE: ".ref", RUNNING: ".running"}[reading]


def reading_record(reading: Reading = READING) -> dict:
    """The reading as run records state it."""
    record = {"dropped": reading.settle, "counted": reading.count,
              "nodes": "every stage" if reading.every_stage else "stage 0"}
    # records from before the running start read as the kick start they used
    if reading.start == "running":
        record["start"] = "the nominal ring's running state"
    return record


def time_step_ps(stage_delay_ps: float) -> float:
    """At most a tenth of the stage delay, rounded down to 0.1 ps (never below 0.1 ps)."""
    return max(0.1, math.floor(stage_delay_ps) / 10.0)


def central_sensitivity(points: dict) -> tuple[float, float]:
    """(k, c) from dF at -1, 0 and +1 sigma_G: the central difference and the curvature
    (% per sigma_G and per sigma_G^2). A missing level is an error."""
    missing = [x for x in (-1.0, 0.0, 1.0) if x not in points]
    if missing:
        raise SensorError(f"dF at {missing} sigma_G is missing: three levels are needed")
    lo, mid, hi = points[-1.0], points[0.0], points[1.0]
    return (hi - lo) / 2.0, (hi + lo) / 2.0 - mid


def fit_sensitivity(points: dict) -> tuple[float, float]:
    """Least-squares dF = k x + c x^2 through the origin, x in sigma_G; returns (k, c)."""
    xs = np.array(sorted(points), float)
    ys = np.array([points[x] for x in sorted(points)], float)
    A = np.vstack([xs, xs ** 2]).T
    (k, c), *_ = np.linalg.lstsq(A, ys, rcond=None)
    return float(k), float(c)


# studies and the run
SCREEN_FILE = Path(__file__).with_name("ro_screening.json")
SCREEN_STAGES = 21     # screening runs at CI scale: one weak device weighs most in a short ring


def run_key(stages: int, vdds: list, corner: str, types: list, set_size: int) -> str:
    """The run's folder name, from every input that shapes its outputs."""
    return (f"s{stages}-{'_'.join(vdd_tag(v) for v in vdds)}-{corner}-{'_'.join(types)}"
            f"-n{set_size}")


def design_hash(kit: Kit, t: RoType) -> str:
    import hashlib
    return hashlib.sha256(t.subckt(kit).text.encode()).hexdigest()[:16]


class Study:
    """Chains first (stage delays, time steps, predicted periods), then ring decks."""

    def __init__(self, kit: Kit, stages: int, vdds: list, build: Path, jobs, stream, label: str):
        self.kit, self.stages, self.vdds, self.build = kit, stages, list(vdds), Path(build)
        self.stream = stream if stream is not None else sys.stderr
        self.bench = Bench(kit, stages)
        self.runner = Runner(kit, build, jobs, label=label, stream=self.stream)
        self.nominal: dict = {}
        self.states: dict = {}

    def chains(self, types: list) -> None:
        todo = [(t, v) for t in types for v in self.vdds if (t.name, v) not in self.nominal]
        results = self.runner.run([self.bench.chain_deck(t, v) for t, v in todo])
        for (t, v), m in zip(todo, results):
            td_ps = (m["d_a"] + m["d_b"]) / (2 * CHAIN_M) * 1e12
            self.nominal[(t.name, v)] = {"stage_delay_ps": td_ps, "step_ps": time_step_ps(td_ps),
                                         "period_pred_ns": 2 * self.stages * td_ps * 1e-3}

    def deck(self, t: RoType, v: float, tag: str, what: str, window=WINDOW_NOMINAL,
             offsets=nl.Offsets(), weak=None, step=None, per_stage=None,
             reading: Reading = READING, halvings: int = 0) -> Deck:
        """`halvings` runs the deck at its time step halved that many times, under a name of its
        own."""
        nominal = self.nominal[(t.name, v)]
        state = self.running_state(t, v) if reading.start == "running" else None
        step = step or nominal["step_ps"]
        if halvings:
            step /= 2 ** halvings
            tag += f".halved{halvings}"
            what += f", time step halved {halvings} time{'s' if halvings != 1 else ''}"
        return self.bench.ring_deck(t, v, f"ring.{t.name}.{vdd_tag(v)}.s{self.stages}.{tag}", what,
                                    step, nominal["period_pred_ns"], window,
                                    offsets, weak, per_stage, reading, state)

    def running_state(self, t: RoType, v: float) -> dict:
        """Every node's volts in the nominal ring at stage 0's STATE_EDGE falling crossing, from
        one nominal deck at the production step (run once a sensor)."""
        if (t.name, v) not in self.states:
            nominal = self.nominal[(t.name, v)]
            nodes = self.bench.state_nodes(t)
            deck = self.bench.ring_deck(
                t, v, f"ring.{t.name}.{vdd_tag(v)}.s{self.stages}.state", "the running state",
                nominal["step_ps"], nominal["period_pred_ns"], WINDOW_NOMINAL, state_nodes=nodes)
            m = self.runner.run([deck], progress=False)[0]
            self.states[(t.name, v)] = {n: m[f"state{i}"] for i, n in enumerate(nodes)}
        return self.states[(t.name, v)]

    def frequency(self, m: dict, reading: Reading = READING) -> float:
        """Hz, from a ring deck's measures."""
        return 1 / period_from(m, self.stages if reading.every_stage else 1, reading)

    def estimate(self, plan: list) -> float:
        """Core-hours: a ring deck costs about (its stages / a chain's) x (its steps / a chain's)
        chains, from the chains' own seconds in this run (a chain: 21 ns at 5 ps)."""
        seconds = list(self.runner.deck_seconds.values())
        chain_seconds = sum(seconds) / len(seconds) if seconds else 3.0
        total = 0.0
        for _, window, t, v, step in plan:
            nominal = self.nominal[(t.name, v)]
            # autostop ends a ring at its last counted crossing, not at its window
            steps = READING.periods * nominal["period_pred_ns"] * 1e3 / (step or nominal["step_ps"])
            total += chain_seconds * (self.stages / CHAIN_N) * steps / (21e3 / 5.0)
        return total / 3600

    def run_plan(self, plan: list, failures="raise") -> list:
        print(f"[sensors] {len(plan)} ring decks, estimated {self.estimate(plan):.2f} core-hours "
              f"(from this run's chains)", file=self.stream, flush=True)
        return self.runner.run([p[0] for p in plan], failures=failures)


def screen_verdict(f0: float, f: float | None) -> tuple:
    """(slowdown, verdict) of one screening point: a ring with no frequency stops (or is slower
    than its window allows); one slower than SCREEN_SLOW_MAX fails; else ok."""
    if f is None:
        return None, (f"stops, or slows more than {WINDOW_SCREEN:g}x (no {READING.periods} "
                      f"periods in {WINDOW_SCREEN:g}x the nominal time)")
    slow = f0 / f
    return slow, (f"slows {slow:.2f}x" if slow > SCREEN_SLOW_MAX else "ok")


def worst_points(rows: list) -> dict:
    """Each sensor's slowest screening point (a stop counts as infinitely slow); ties go to the
    point name first in order."""
    worst = {}
    for row in sorted(rows, key=lambda r: r["point"]):
        k = row["sensor"]
        s = row["slowdown"] if row["slowdown"] is not None else math.inf
        if k not in worst or s > worst[k][0]:
            worst[k] = (s, row["point"])
    return worst


def pick_sizes(rows: list, share: str) -> dict:
    """The sizes with the greatest share |k_L| / |k| (share = 'share_l_n' or 'share_l_p'); ties
    go to the sizes first in order."""
    return min(rows, key=lambda r: (-r[share], json.dumps(r["sizes"])))["sizes"]


def weak_decks(kit: Kit, study: "Study", t: RoType, v: float, reading: Reading = READING,
               halvings: int = 0) -> list:
    """The screening's weak-device points of one sensor: each device of stage 0 alone at
    +SCREEN_R_SIGMAS sigma_R at the box's largest sigma_R, on Vth and L. [(label, deck)]"""
    out = []
    for d in t.subckt(kit).devices:
        weak = {d.inst: (SCREEN_R_SIGMAS * BOX_SIGMA_R_MAX * SIGMA_R[f"vth_{d.kind}"],
                         SCREEN_R_SIGMAS * BOX_SIGMA_R_MAX * SIGMA_R[f"l_{d.kind}"])}
        label = f"X{d.inst}+{SCREEN_R_SIGMAS:g}R"
        tag = f"screen.{label}" + reading_suffix(reading)
        out.append((label, study.deck(t, v, tag, f"screening: X{d.inst} of stage 0 at "
                                      f"+{SCREEN_R_SIGMAS:g} sigma_R, sigma_R = "
                                      f"{BOX_SIGMA_R_MAX:g} x nominal, on Vth and L",
                                      WINDOW_SCREEN, weak=weak, reading=reading,
                                      halvings=halvings)))
    return out


def screen(kit: Kit, vdds: list, build: Path, jobs, stream=None) -> dict:
    """Every candidate at the trained box's corners (G at +-3 sigma_G, all 16 sign patterns; each
    device of stage 0 alone at +4.5 sigma_R at the box's largest sigma_R, on Vth and L), at each
    supply, at SCREEN_STAGES stages. A point that stops, or slows more than 3x, fails it."""
    study = Study(kit, SCREEN_STAGES, vdds, build, jobs, stream, "sensors screening")
    types = list(ro_types().values())
    study.chains(types)
    plan, meta = [], []
    for t in types:
        for v in vdds:
            plan.append((study.deck(t, v, "nom", "nominal"), WINDOW_NOMINAL, t, v, None))
            meta.append((t, v, "nominal"))
            for signs in itertools.product((-1, 1), repeat=4):
                label = "G" + "".join("+" if x > 0 else "-" for x in signs)
                offsets = offsets_of(dict(zip(PARAMS, (x * BOX_G_SIGMAS for x in signs))))
                plan.append((study.deck(t, v, f"screen.{label}", f"screening at G {label[1:]} 3 "
                                        "sigma_G (vth_n, vth_p, l_n, l_p)", WINDOW_SCREEN,
                                        offsets),
                             WINDOW_SCREEN, t, v, None))
                meta.append((t, v, label))
            for label, deck in weak_decks(kit, study, t, v):
                plan.append((deck, WINDOW_SCREEN, t, v, None))
                meta.append((t, v, label))
    results = study.run_plan(plan, failures="return")
    for r in results:
        if isinstance(r, SpiceError) and not (isinstance(r, MeasureError) and r.only_unmet):
            raise SensorError(f"a screening deck failed, and not because its ring stopped: {r}")
    f0 = {}
    for (t, v, label), r in zip(meta, results):
        if label == "nominal":
            if isinstance(r, SpiceError):
                raise SensorError(f"{t.name} at {v:g} V does not oscillate at nominal: {r}")
            f0[(t.name, v)] = study.frequency(r)
    rows, left_out = [], {}
    for (t, v, label), r in zip(meta, results):
        if label == "nominal":
            continue
        f = None if isinstance(r, SpiceError) else study.frequency(r)
        slow, verdict = screen_verdict(f0[(t.name, v)], f)
        rows.append({"sensor": sensor_name(t.name, v), "point": label,
                     "freq_MHz": None if f is None else round(f / 1e6, 3),
                     "f0_MHz": round(f0[(t.name, v)] / 1e6, 3),
                     "slowdown": None if slow is None else round(slow, 4), "verdict": verdict})
        if verdict != "ok":
            left_out.setdefault(sensor_name(t.name, v), []).append(f"{label}: {verdict}")
    worst = worst_points(rows)
    return {"generated_by": "python -m murocor.sensors --screen (murocor/sensors.py); do not edit",
            "stages": SCREEN_STAGES, "supplies": vdds, "corner": kit.corner,
            "designs": {t.name: design_hash(kit, t) for t in types},
            "reading": reading_record(), "left_out": left_out,
            "worst": {k: {"slowdown": None if math.isinf(s) else s, "point": p}
                      for k, (s, p) in sorted(worst.items())},
            "rows": rows, "decks": len(plan) + len(study.nominal),
            "core_seconds": round(study.runner.stats["seconds_all"], 1)}


def sweep(kit: Kit, vdd: float, build: Path, jobs, stream=None) -> dict:
    """Sizes for ro4 (towards L_n) and ro5 (towards L_p): each candidate's sensitivity vector at
    the typical supply from +-1 sigma_G central differences; the one with the largest share
    |k_L| / |k| is chosen."""
    grid = []
    for wn, ln, wp, lp in itertools.product((300, 1000), (130, 500), (300, 1000), (130, 500)):
        grid.append({"nload": [wn, 130, 1000, ln], "pload": [wp, 130, 1000, lp]})
    types = [RoType(f"sz{i}", "RO#4/5 candidate", f"switched loads {sizes}",
                    nload=sizes["nload"], pload=sizes["pload"]) for i, sizes in enumerate(grid)]
    study = Study(kit, SCREEN_STAGES, [vdd], build, jobs, stream, "sensors sizing sweep")
    study.chains(types)
    plan, meta = [], []
    for t in types:
        plan.append((study.deck(t, vdd, "nom", "nominal"), WINDOW_NOMINAL, t, vdd, None))
        meta.append((t, None, 0))
        for p in PARAMS:
            for x in (-1.0, 1.0):
                plan.append((study.deck(t, vdd, f"sweep.{p}{x:+g}", f"{p} at {x:+g} sigma_G",
                                        offsets=offsets_of({p: x})), WINDOW_NOMINAL, t, vdd, None))
                meta.append((t, p, x))
    results = study.run_plan(plan)
    f = {}
    for (t, p, x), r in zip(meta, results):
        f[(t.name, p, x)] = study.frequency(r)
    rows = []
    for t, sizes in zip(types, grid):
        f0 = f[(t.name, None, 0)]
        k = [100 * (f[(t.name, p, 1.0)] - f[(t.name, p, -1.0)]) / (2 * f0) for p in PARAMS]
        norm = float(np.linalg.norm(k))
        rows.append({"sizes": sizes, "f0_MHz": f0 / 1e6, "k": k,
                     "share_l_n": abs(k[2]) / norm, "share_l_p": abs(k[3]) / norm})
    chosen = {"ro4": pick_sizes(rows, "share_l_n"), "ro5": pick_sizes(rows, "share_l_p")}
    return {"generated_by": "python -m murocor.sensors --sweep (murocor/sensors.py); do not edit",
            "stages": SCREEN_STAGES, "vdd": vdd, "corner": kit.corner,
            "sizes_order": "[switch w, switch l, capacitor w, capacitor l] in nm",
            "chosen": chosen, "rows": rows,
            "decks": len(plan) + len(types),
            "core_seconds": round(study.runner.stats["seconds_all"], 1)}


def load_screening(kit: Kit, types: list, vdds: list) -> dict:
    """The recorded screening; it must cover these designs and supplies, or it is stale."""
    if not SCREEN_FILE.exists():
        raise SensorError(f"{SCREEN_FILE.name} is missing: run `python -m murocor.sensors --screen`")
    try:
        record = json.loads(SCREEN_FILE.read_text())
        designs, left_out = record["designs"], record["left_out"]
        supplies, corner = record["supplies"], record["corner"]
        if not (isinstance(designs, dict) and isinstance(left_out, dict)
                and isinstance(supplies, list)):
            raise TypeError("designs and left_out must be maps, supplies a list")
        if not all(isinstance(v, list) and all(isinstance(x, str) for x in v)
                   for v in left_out.values()):
            raise TypeError("each left-out sensor must have a list of reasons")
    except (ValueError, KeyError, TypeError) as exc:
        raise SensorError(f"{SCREEN_FILE} is garbled: {exc}")
    where = f"the screening in murocor/{SCREEN_FILE.name}"
    if corner != kit.corner:
        raise SensorError(f"{where} was run at corner {corner}; sensors at corner {kit.corner} "
                          "need a screening there first")
    for t in types:
        if designs.get(t.name) != design_hash(kit, t):
            raise SensorError(f"{where} is stale for {t.name} (its "
                              f"design changed): rerun `python -m murocor.sensors --screen`")
    if any(v not in supplies for v in vdds):
        raise SensorError(f"{where} covers supplies {supplies}, not {vdds}")
    return left_out


def check_options(stages: int, set_size: int, types: list | None) -> list:
    """The counts and names of a sensors run; returns its RO types in their own order."""
    if stages < 3 or stages % 2 == 0:
        raise SensorError(f"--stages {stages}: a ring needs an odd number of stages, 3 or more")
    all_types = ro_types()
    sensors = [n for n, t in all_types.items() if not t.candidate_only]
    names = types or sensors
    unknown = [n for n in names if n not in sensors]
    if unknown:
        raise SensorError(f"unknown RO type(s) {unknown}; sensors: {sorted(sensors)}")
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise SensorError(f"--types names {', '.join(repeated)} more than once")
    if set_size < len(PARAMS):
        raise SensorError(f"--set-size {set_size}: {len(PARAMS)} parameters need at least "
                          f"{len(PARAMS)} sensors (the paper, Sec. II)")
    return [all_types[n] for n in sensors if n in names]


def check_request(kit: Kit, stages: int, vdds: list, set_size: int, types: list | None) -> tuple:
    """Every name, count and supply of a sensors run, checked before its first deck. Returns the
    RO types in their own order and the screening's left-out sensors."""
    ring_types = check_options(stages, set_size, types)
    if not vdds or any(not v > 0 for v in vdds) or len(set(vdds)) != len(vdds):
        raise SensorError(f"supplies {vdds}: give distinct positive volts")
    left_out = load_screening(kit, ring_types, vdds)
    kept = [sensor_name(t.name, v) for t in ring_types for v in vdds
            if sensor_name(t.name, v) not in left_out]
    if len(kept) < set_size:
        raise SensorError(f"--set-size {set_size}: the run has only {len(kept)} sensors that "
                          f"passed screening ({', '.join(kept) or 'none'})")
    return ring_types, left_out


def run(kit: Kit, stages: int, vdds: list, build: Path, jobs: int | None, set_size: int = 4,
        types: list | None = None, stream=None, estimate_only: bool = False) -> Path:
    """Sensitivities of every sensor (type at supply) that passed screening, and the set. The
    outputs go to build/sensors/{key}/ together, once every deck has run."""
    stream = stream if stream is not None else sys.stderr
    vdds = sorted(vdds)
    ring_types, left_out = check_request(kit, stages, vdds, set_size, types)
    key = run_key(stages, vdds, kit.corner, [t.name for t in ring_types], set_size)
    out = build / "sensors" / key
    study = Study(kit, stages, vdds, build, jobs, stream, f"sensors {key}")
    study.chains(ring_types)

    # ring decks
    plan, meta = [], []
    typical = sorted(vdds)[len(vdds) // 2]
    for t in ring_types:
        for v in vdds:
            if sensor_name(t.name, v) in left_out:
                continue
            plan.append((study.deck(t, v, "nom", "nominal"), WINDOW_NOMINAL, t, v, None))
            meta.append((t, v, None, 0.0))
            for p in PARAMS:
                for x in SENS_POINTS:
                    plan.append((study.deck(t, v, f"sens.{p}{x:+g}", f"{p} at {x:+g} sigma_G",
                                            offsets=offsets_of({p: x})),
                                 WINDOW_NOMINAL, t, v, None))
                    meta.append((t, v, p, x))
        if sensor_name(t.name, typical) not in left_out:
            plan.append((study.deck(t, typical, "step2ps", "time-step check at 2 ps", step=2.0),
                         WINDOW_NOMINAL, t, typical, 2.0))
            meta.append((t, typical, "step", 2.0))
    print(f"[sensors] {key}: {len(plan) + len(study.nominal)} decks in all", file=stream)
    if estimate_only:
        print(f"[sensors] estimated {study.estimate(plan):.2f} core-hours; stopping "
              "(--estimate-only)", file=stream)
        return out
    # a ring that stops raises here, because it has no frequency
    results = study.run_plan(plan)
    f = {(t.name, v, p, x): study.frequency(r) for (t, v, p, x), r in zip(meta, results)}

    # sensitivity table
    rows, vectors = [], {}
    for t in ring_types:
        for v in vdds:
            name = sensor_name(t.name, v)
            if name in left_out:
                rows.append({"sensor": name, "type": t.name, "paper": t.paper, "vdd": v,
                             "screening": "left out: " + "; ".join(left_out[name][:3])})
                continue
            f0 = f[(t.name, v, None, 0.0)]
            row = {"sensor": name, "type": t.name, "paper": t.paper, "vdd": v,
                   "f0_MHz": round(f0 / 1e6, 4),
                   "stage_delay_ps": round(study.nominal[(t.name, v)]["stage_delay_ps"], 3),
                   "step_ps": study.nominal[(t.name, v)]["step_ps"]}
            vector = []
            for p in PARAMS:
                points = {0.0: 0.0}
                for x in SENS_POINTS:
                    points[x] = 100.0 * (f[(t.name, v, p, x)] / f0 - 1.0)
                k, c = central_sensitivity(points)
                row[f"k_{p}"], row[f"c_{p}"] = round(k, 5), round(c, 5)
                vector.append(k)
            for p in PARAMS:
                for x in SENS_POINTS:
                    row[f"dF_{p}_{x:+g}"] = round(100.0 * (f[(t.name, v, p, x)] / f0 - 1.0), 5)
            row["screening"] = "ok"
            rows.append(row)
            vectors[name] = vector
    fields = []
    for r in rows:
        fields += [k for k in r if k not in fields]
    table = io.StringIO(newline="")
    writer = csv.DictWriter(table, fieldnames=fields)
    writer.writeheader()
    writer.writerows(rows)

    # time-step check
    steps = []
    for t in ring_types:
        if (t.name, typical, "step", 2.0) in f:
            f_own, f_2ps = f[(t.name, typical, None, 0.0)], f[(t.name, typical, "step", 2.0)]
            steps.append({"type": t.name, "vdd": typical,
                          "step_ps": study.nominal[(t.name, typical)]["step_ps"],
                          "f_MHz": round(f_own / 1e6, 4), "f_2ps_MHz": round(f_2ps / 1e6, 4),
                          "diff_pct": round(100 * (f_own / f_2ps - 1), 4)})

    scored = score_sets(list(vectors), vectors, set_size)
    sets = {"estimation": estimation_set(scored), "eq4-best": scored[0], "eq4-worst": scored[-1]}
    roset = {"generated_by": "murocor sensors (murocor/sensors.py)", "key": key,
             "stages": stages, "supplies": vdds, "corner": kit.corner,
             "types": [t.name for t in ring_types], "set_size": set_size,
             "designs": {t.name: design_hash(kit, t) for t in ring_types},
             "params": list(PARAMS), "units": "% frequency per sigma_G",
             "sigma_G": SIGMA_G, "sigma_R": SIGMA_R,
             "trained_box": {"G": {p: [-BOX_G_SIGMAS * SIGMA_G[p], BOX_G_SIGMAS * SIGMA_G[p]]
                                   for p in PARAMS},
                             "sigma_R": {p: [0.0, BOX_SIGMA_R_MAX * SIGMA_R[p]] for p in PARAMS},
                             "units": "mV for vth, nm for l"},
             "sets": sets, "gain_units": "sigma_G of Vth per % of dF",
             "sets_scored": len(scored), "left_out": left_out, "vectors": vectors,
             "nominal_MHz": {r["sensor"]: r["f0_MHz"] for r in rows if "f0_MHz" in r},
             "reading": reading_record(), "levels_sigma_G": [-1.0, 0.0, 1.0],
             "decks": len(plan) + len(study.nominal),
             "core_seconds": round(study.runner.stats["seconds_all"], 1),
             "commit": source_commit()}
    replace_folder(out, {"sensitivity.csv": table.getvalue(),
                         "timestep.json": json.dumps(steps, indent=1) + "\n",
                         "roset.json": json.dumps(roset, indent=1) + "\n"})
    for label, x in sets.items():
        print(f"[sensors] {label} set: {', '.join(x['set'])}: Vth gain {x['vth_gain']:.3g} sigma_G "
              f"per %, RMSE {x['rmse_deg']:.2f} deg, cond(K) {x['cond_K']:.3g}", file=stream)
    print(f"[sensors] wrote {out}/sensitivity.csv, roset.json, timestep.json "
          f"({study.runner.stats['simulated']} decks simulated, {study.runner.stats['hits']} from "
          f"cache, {study.runner.stats['seconds'] / 60:.1f} core-minutes)", file=stream)
    return out


def _supplies(args, kit) -> list:
    if args.vdd_from_liberty and args.vdd:
        raise SensorError("give --vdd-from-liberty or --vdd, not both")
    if args.vdd_from_liberty:
        found = supplies_from_liberty(kit)
        for v, path in found:
            print(f"[sensors] supply {v:g} V from {path}", file=sys.stderr)
        return [v for v, _ in found]
    if args.vdd:
        try:
            return sorted(float(x) for x in args.vdd.split(","))
        except ValueError:
            raise SensorError(f"--vdd {args.vdd!r} is not a comma-separated list of volts")
    raise SensorError("give --vdd-from-liberty or --vdd V1,V2,V3")


ERRORS = (KitError, SensorError, SpiceError, nl.NetlistError, RoSetError)


def main_args(args) -> int:
    def go() -> int:
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        stages = args.stages if args.stages is not None else SCALES[args.scale]
        types = [t.strip() for t in args.types.split(",")] if args.types else None
        check_options(stages, args.set_size, types)
        vdds = _supplies(args, kit)
        check_request(kit, stages, sorted(vdds), args.set_size, types)
        run(kit, stages, vdds, build_folder(args.build), args.jobs, args.set_size, types,
            estimate_only=args.estimate_only)
        return 0
    return guarded("murocor sensors", go, ERRORS)


def add_parser(sub) -> None:
    p = sub.add_parser("sensors", formatter_class=HelpFormatter,
                       help="ring-oscillator sensors, sensitivities and the Eq. (4) set",
                       description="Rings of ro1 to ro5 at three supplies, each one's frequency "
                       "sensitivity to Vth_n, Vth_p, L_n and L_p, and the Eq. (4) set: "
                       "build/sensors/{key}/. Every option is checked before the first deck.")
    p.add_argument("--stages", type=int, default=None, help="odd, 3 or more; default from --scale")
    p.add_argument("--scale", choices=sorted(SCALES), default="paper",
                   help="ci: 21 stages; paper: 101 stages, an overnight run (4.92 core-hours by "
                   "`--stages 101 --vdd-from-liberty --estimate-only`, an estimate that read 1.6x "
                   "low at 21 stages); an explicit --stages wins")
    p.add_argument("--vdd-from-liberty", action="store_true",
                   help="the lowest, the typical and the highest supply at or below 1.5 V of the "
                   "shipped Liberty")
    p.add_argument("--vdd", help="comma-separated supplies, V, instead of --vdd-from-liberty")
    p.add_argument("--types", help="comma-separated RO types (default: ro1 to ro5)")
    p.add_argument("--set-size", type=positive_int, default=4,
                   help="sensors in a set, at least the four parameters")
    p.add_argument("--estimate-only", action="store_true",
                   help="print the deck count and estimated core-hours, then stop")
    add_run_options(p)
    p.set_defaults(func=main_args)


def study_main(argv=None) -> int:
    ap = parser("python -m murocor.sensors", description="The ring design studies, recorded in "
                "murocor/ro_sizes.json and murocor/ro_screening.json.")
    group = ap.add_mutually_exclusive_group(required=True)
    group.add_argument("--sweep", action="store_true", help="the ro4/ro5 sizing sweep")
    group.add_argument("--screen", action="store_true", help="every candidate at the trained "
                       "box's corners, at the corner tt")
    ap.add_argument("--jobs", type=positive_int, default=default_jobs(),
                    help="ngspice runs at once (default: %(default)s, the core count)")
    ap.add_argument("--build", default="build", help="folder for run folders and cache")
    args = ap.parse_args(argv)

    def go() -> int:
        kit = Kit.from_env()
        build = build_folder(args.build)
        vdds = [v for v, _ in supplies_from_liberty(kit)]
        if args.sweep:
            record = sweep(kit, sorted(vdds)[1], build, args.jobs)
            SIZES_FILE.write_text(json.dumps(record, indent=1) + "\n")
            print(f"chosen sizes: {record['chosen']}")
        else:
            record = screen(kit, vdds, build, args.jobs)
            SCREEN_FILE.write_text(json.dumps(record, indent=1) + "\n")
            print(f"left out: {json.dumps(record['left_out'], indent=1)}")
        return 0
    return guarded("murocor sensors study", go, ERRORS)


if __name__ == "__main__":
    sys.exit(study_main())
