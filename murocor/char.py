"""`murocor char`: measure a cell's timing, pin capacitance and leakage with ngspice.

Measuring and writing are apart (the plan, section "4. char"): this module simulates and writes
build/char/{lib}/{cell}.json with every measured point; murocor.liberty writes the Liberty from it.

Conventions, from the shipped library's header: delays from the input's to the output's 50% point
(input_threshold_pct_*, output_threshold_pct_*); transitions between 20% and 80% of the swing
(slew_lower/upper_threshold_pct_*, slew_derate_from_library 1); an input slew s is a straight ramp
whose 20-80% time is s, so the whole ramp takes s / 0.6.
"""
from __future__ import annotations

import hashlib
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import netlist as nl
from .files import source_commit, write_atomic
from .kit import Kit, KitError, cell_group, sha256_file, unquote
from .spice import Deck, Runner, render

# Fixed time windows (counts of nanoseconds, never measured run time).
SETTLE_NS = 6.0           # after an edge's ramp ends, before the next event: outputs settle
FAST_NS = 0.05            # the 0-100% ramp of set-up edges that are not under test
# .tran step, ngspice's largest internal step. With reltol=1e-4 and trtol=1 it stayed within
# 0.86 ps of a 1 ps step on an earlier form of the clock-to-Q decks (reports/char.md,
# Conventions); no test repeats that comparison.
STEP_PS = 50
CAP_SLEW_NS = 0.0966      # the input slew of the capacitance runs: the shipped grid's second point
# Setup and hold: each point is bisected with SPLIT copies of the cell in one deck (design
# review B1) from a bracket of +-SKEW_RANGE_NS to RESOLUTION_PS; a copy passes when its output
# ends at the captured level and has crossed 50% by the relaxed clock-to-Q plus PUSHOUT.
SPLIT = 15
SKEW_RANGE_NS = 3.0
RESOLUTION_PS = 0.1
MAX_ROUNDS = 8
PUSHOUT = 0.10
CONSTRAINT_LOAD_PF = 0.001   # every output, as the delay tables' first load
GROUPS = ("clock", "reset", "pins", "constraints")
GROUP_CONTENTS = {"clock": "clock-to-Q arcs", "reset": "clear and preset arcs",
                  "pins": "pin capacitance and leakage", "constraints": "setup and hold"}
SHORTHANDS = {"delay": ("clock", "reset", "pins")}
# fields a kept group's record must share with this run's, besides its netlist
SAME_RUN_KEYS = ("cell", "lib", "die", "kit", "corner", "vdd", "temp", "offsets",
                 "estimate_sha256", "shipped_liberty", "thresholds")
# Leakage: states are set within 6 ns; internal nodes that charge through devices in
# subthreshold settle as 1/t, so the supply current is averaged long after, over a fixed window.
LEAK_AVG_NS = (1500.0, 2000.0)
LEAK_STEP_PS = 1000


class CharError(RuntimeError):
    pass


# load points added to the shipped delay grid, chosen once by `python -m murocor.grid`
GRID_FILE = Path(__file__).with_name("grid_points.json")


def table_grid(cell: str, template: str, axes: dict) -> dict:
    """The shipped template's axes with the points murocor/grid_points.json adds merged in."""
    if not GRID_FILE.exists():
        raise CharError(f"{GRID_FILE} is missing: run `python -m murocor.grid --cell {cell}`")
    try:
        add = json.loads(GRID_FILE.read_text())["added"].get(cell, {}).get(template, {})
        out = {ax: sorted(set(axes[ax]) | {float(v) for v in add.get(ax, [])})
               for ax in ("slew", "load")}
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise CharError(f"{GRID_FILE} is garbled: {type(exc).__name__}: {exc}") from None
    return out


def lib_name(die: str, corner: str, vdd: float, temp: float) -> str:
    tag = "nom" if die == "nominal" else die
    v = f"{vdd:.2f}".replace(".", "p")
    t = f"{temp:g}".replace("-", "m")
    return f"murocor_{tag}_{corner}_{v}V_{t}C"


def _f(x: float) -> str:
    return f"{x:.6g}"


def pwl(points) -> str:
    """PWL text from (t_ns, v) pairs; times must rise."""
    out, last = [], -1.0
    for t, v in points:
        if t <= last:
            raise CharError(f"PWL times do not rise: {points}")
        last = t
        out.append(f"{_f(t)}n {_f(v)}")
    return " ".join(out)


def ramp_ns(slew_ns: float, lo_pct: float, hi_pct: float) -> float:
    """Whole 0-100% ramp time of a straight ramp whose lo-hi time is slew_ns."""
    return slew_ns / ((hi_pct - lo_pct) / 100.0)


# --------------------------------------------------------------------------------------------
# What the shipped library says of the cell: pins, functions, its ff group, the arcs and senses
# --------------------------------------------------------------------------------------------
@dataclass
class Thresholds:
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    slew_lo: float
    slew_hi: float
    derate: float

    @classmethod
    def of(cls, lib) -> "Thresholds":
        def num(k):
            v = lib.get(k)
            if v is None:
                raise CharError(f"shipped library has no {k}")
            return float(v)
        th = cls(num("input_threshold_pct_rise"), num("input_threshold_pct_fall"),
                 num("output_threshold_pct_rise"), num("output_threshold_pct_fall"),
                 num("slew_lower_threshold_pct_rise"), num("slew_upper_threshold_pct_rise"),
                 num("slew_derate_from_library"))
        lo_f, hi_f = num("slew_lower_threshold_pct_fall"), num("slew_upper_threshold_pct_fall")
        if (lo_f, hi_f) != (th.slew_lo, th.slew_hi) or len({th.in_rise, th.in_fall, th.out_rise,
                                                              th.out_fall}) != 1:
            raise CharError("murocor measures with one delay threshold and one slew window; "
                            "the shipped library uses several")
        if th.derate != 1.0:
            raise CharError(f"slew_derate_from_library {th.derate} is not supported (only 1)")
        return th


_strip = unquote


def _floats(v) -> list:
    s = v[0] if isinstance(v, list) else v
    return [float(x) for x in _strip(s).replace("\\", "").split(",")]


def template_axes(lib, name: str) -> dict:
    """Axes of a lu_table_template by its own variables: {'slew': [...], 'load': [...]}."""
    for g in lib.get_groups("lu_table_template"):
        if _strip(g.args[0]) == name:
            axes = {}
            for k in ("1", "2", "3"):
                var = g.get(f"variable_{k}")
                if var is None:
                    continue
                var = _strip(var)
                idx = _floats(g[f"index_{k}"])
                if var in ("input_net_transition", "related_pin_transition",
                           "constrained_pin_transition"):
                    axes.setdefault("slew", idx)
                    axes.setdefault("order", []).append(("slew", var))
                elif var == "total_output_net_capacitance":
                    axes["load"] = idx
                    axes.setdefault("order", []).append(("load", var))
                else:
                    raise CharError(f"template {name}: variable {var} is not supported")
            return axes
    raise CharError(f"shipped library has no lu_table_template {name}")


def constraint_axes(lib, name: str) -> dict:
    """A constraint template's axes by its own variables: {'constrained': [...], 'related':
    [...], 'order': [variable_1, variable_2]} (design review L3)."""
    for g in lib.get_groups("lu_table_template"):
        if _strip(g.args[0]) == name:
            out = {"order": []}
            for k in ("1", "2"):
                var = _strip(g.get(f"variable_{k}") or "")
                key = {"constrained_pin_transition": "constrained",
                       "related_pin_transition": "related"}.get(var)
                if key is None:
                    raise CharError(f"template {name}: variable_{k} {var!r} is not a constraint axis")
                out[key] = _floats(g[f"index_{k}"])
                out["order"].append(key)
            return out
    raise CharError(f"shipped library has no lu_table_template {name}")


def cell_profile(lib, cell: str) -> dict:
    """Pins, ff group and the timing arcs murocor builds, read from the shipped cell group."""
    try:
        c = cell_group(lib, cell)
    except KitError as exc:
        raise CharError(str(exc))
    ffs = c.get_groups("ff")
    if len(ffs) != 1:
        raise CharError(f"{cell}: murocor char handles flip-flops with one ff group so far")
    ff = ffs[0]
    state_pos, state_neg = (_strip(a) for a in ff.args)
    clocked_on = _strip(ff["clocked_on"])
    next_state = _strip(ff["next_state"])
    clear = _strip(ff.get("clear") or "")
    if not re.fullmatch(r"\w+", clocked_on) or not re.fullmatch(r"\w+", next_state):
        raise CharError(f"{cell}: clocked_on {clocked_on!r} / next_state {next_state!r} not plain pins")
    m = re.fullmatch(r"(!?)(\w+)", clear.replace(" ", ""))
    if not m:
        raise CharError(f"{cell}: clear {clear!r} is not a single pin")
    clear_pin, clear_low = m.group(2), m.group(1) == "!"
    if ff.get("preset") is not None:
        raise CharError(f"{cell}: a preset pin is not handled yet")
    pins, outputs, inputs, constraints = {}, {}, [], []
    for p in c.get_groups("pin"):
        name = _strip(p.args[0])
        d = _strip(p["direction"])
        pins[name] = p
        if d == "output":
            fn = _strip(p["function"])
            if fn not in (state_pos, state_neg):
                raise CharError(f"{cell}: output {name} function {fn} is not the ff state")
            outputs[name] = {"function": fn, "positive": fn == state_pos, "arcs": []}
            for t in p.get_groups("timing"):
                arc = {"related_pin": _strip(t["related_pin"]),
                       "timing_type": _strip(t["timing_type"]),
                       "timing_sense": _strip(t["timing_sense"]),
                       "tables": {}}
                for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in t.get_groups(tab):
                        arc["tables"][tab] = _strip(g.args[0])
                outputs[name]["arcs"].append(arc)
        elif d == "input":
            inputs.append(name)
            for t in p.get_groups("timing"):
                tt = _strip(t["timing_type"])
                if tt in ("setup_rising", "hold_rising"):
                    tabs = {g.group_name: _strip(g.args[0]) for g in t.groups
                            if g.group_name in ("rise_constraint", "fall_constraint")}
                    constraints.append({"pin": name, "related_pin": _strip(t["related_pin"]),
                                        "timing_type": tt, "tables": tabs})
        else:
            raise CharError(f"{cell}: pin {name} direction {d} is not handled")
    return {"cell": cell, "group": c, "ff": (state_pos, state_neg), "clock": clocked_on,
            "data": next_state, "clear": clear_pin, "clear_low": clear_low, "pins": pins,
            "outputs": outputs, "inputs": inputs, "constraints": constraints,
            "area": float(c["area"])}


# --------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------
class CellChar:
    """Plans the decks of one cell at one corner, runs them, and collects the measured points."""

    def __init__(self, kit: Kit, cell: str, netlist: Path, vdd: float, temp: float,
                 shipped=None):
        self.kit = kit
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.temp = temp
        self.lib = shipped if shipped is not None else kit.shipped_liberty()
        self.th = Thresholds.of(self.lib)
        self.prof = cell_profile(self.lib, cell)
        sub = nl.parse_subckts(self.netlist.read_text())
        if cell not in sub:
            raise CharError(f"netlist {netlist} has no .subckt {cell}")
        self.ports = sub[cell].ports
        known = set(self.prof["pins"]) | {"VDD", "VSS"}
        if set(self.ports) != known:
            raise CharError(f"{cell}: netlist ports {self.ports} differ from Liberty pins {sorted(known)}")

    # levels
    @property
    def mid(self) -> float:
        return self.vdd * self.th.in_rise / 100.0

    def common(self, slew_ns: float) -> dict:
        return dict(cell=self.cell, netlist=str(self.netlist), models=self.kit.model_lib_line(),
                    temp=_f(self.temp), vdd=_f(self.vdd), mid=_f(self.mid),
                    lo=_f(self.vdd * self.th.slew_lo / 100), hi=_f(self.vdd * self.th.slew_hi / 100),
                    slew_ns=_f(slew_ns), step_ps=STEP_PS, ports=self.ports)

    def ramp(self, slew_ns: float) -> float:
        return ramp_ns(slew_ns, self.th.slew_lo, self.th.slew_hi)

    def _level(self, active: bool, low_active: bool) -> float:
        return (0.0 if active else self.vdd) if low_active else (self.vdd if active else 0.0)

    # ---- clock to Q -----------------------------------------------------------------------
    def clk_to_q_deck(self, slew_ns: float, loads: list) -> Deck:
        p = self.prof
        r, V = self.ramp(slew_ns), self.vdd
        act, rel = self._level(True, p["clear_low"]), self._level(False, p["clear_low"])
        t_rel, t1 = 0.5, 2.0
        t1e = t1 + r
        t_fall = t1e + SETTLE_NS
        t_fe = t_fall + r
        t_d = t_fe + SETTLE_NS / 2
        t2 = t_fe + SETTLE_NS
        stop = t2 + r + SETTLE_NS
        clock = pwl([(0, 0), (t1, 0), (t1e, V), (t_fall, V), (t_fe, 0), (t2, 0), (t2 + r, V)])
        data = pwl([(0, V), (t_d, V), (t_d + FAST_NS, 0)])
        clear = pwl([(0, act), (t_rel, act), (t_rel + FAST_NS, rel)])
        copies = []
        for j, c in enumerate(loads):
            name = f"l{j}"
            nodes = {pt: pt for pt in self.ports}
            meas = []
            for out, o in p["outputs"].items():
                nodes[out] = f"{name}_{out}"
                first = "RISE" if o["positive"] else "FALL"
                second = "FALL" if o["positive"] else "RISE"
                meas += [dict(name=f"{name}_{out}", node=nodes[out], dir=first, clock_rise=1),
                         dict(name=f"{name}_{out}", node=nodes[out], dir=second, clock_rise=2)]
            copies.append(dict(name=name, nodes=nodes, loaded=[nodes[o] for o in p["outputs"]],
                               load=_f(c), meas=meas))
        text = render("clk_to_q.sp.j2", **self.common(slew_ns), clock=p["clock"], data=p["data"],
                      clear=p["clear"], clock_pwl=clock, data_pwl=data, clear_pwl=clear,
                      copies=copies, stop_ns=_f(stop))
        return Deck(f"{self.cell}.clk_to_q.s{slew_ns:g}", text)

    # ---- clear to outputs -----------------------------------------------------------------
    SIDES = [(0, 0), (0, 1), (1, 0), (1, 1)]     # (clock level, data level)

    def reset_deck(self, slew_ns: float, loads: list, arcs: dict) -> Deck:
        """arcs: output -> 'RISE' or 'FALL', the edge the shipped cell's clear/preset arc has."""
        p = self.prof
        r, V = self.ramp(slew_ns), self.vdd
        act, rel = self._level(True, p["clear_low"]), self._level(False, p["clear_low"])
        t_rel, t_cap = 0.5, 1.5
        t_side = t_cap + FAST_NS + SETTLE_NS / 2
        t_assert = t_side + FAST_NS + SETTLE_NS
        stop = t_assert + r + SETTLE_NS
        clear = pwl([(0, act), (t_rel, act), (t_rel + FAST_NS, rel), (t_assert, rel),
                     (t_assert + r, act)])
        sides, copies = [], []
        for ck, d in self.SIDES:
            sname = f"c{ck}d{d}"
            cp = [(0, 0), (t_cap, 0), (t_cap + FAST_NS, V)]
            if ck == 0:
                cp += [(t_side, V), (t_side + FAST_NS, 0)]
            dp = [(0, V)] + ([(t_side, V), (t_side + FAST_NS, 0)] if d == 0 else [])
            sides.append(dict(name=sname, clock_pwl=pwl(cp), data_pwl=pwl(dp)))
            for j, c in enumerate(loads):
                name = f"{sname}_l{j}"
                nodes = {pt: pt for pt in self.ports}
                nodes[p["clock"]] = f"{p['clock']}{sname}"
                nodes[p["data"]] = f"{p['data']}{sname}"
                for out in p["outputs"]:
                    nodes[out] = f"{name}_{out}"
                meas = [dict(name=f"{name}_{out}", node=nodes[out], dir=edge)
                        for out, edge in arcs.items()]
                copies.append(dict(name=name, nodes=nodes, loaded=[nodes[o] for o in p["outputs"]],
                                   load=_f(c), meas=meas))
        text = render("reset_to_q.sp.j2", **self.common(slew_ns), clock=p["clock"],
                      data=p["data"], clear=p["clear"], clear_pwl=clear,
                      clear_dir="FALL" if p["clear_low"] else "RISE", sides=sides,
                      copies=copies, stop_ns=_f(stop))
        return Deck(f"{self.cell}.clear.s{slew_ns:g}", text)

    # ---- setup and hold on the data pin ----------------------------------------------------
    SH_CASES = {  # (kind, data edge): (stored level before the edge, captured level)
        ("setup", "rise"): (0, 1), ("setup", "fall"): (1, 0),
        ("hold", "rise"): (1, 0), ("hold", "fall"): (0, 1)}

    def setup_hold_deck(self, kind: str, edge: str, dslew: float, cslew: float, skews: list,
                        relaxed_ns: float, tag: str) -> tuple:
        """(deck, captured level). One copy a skew (ns). Setup: the data edge's 50% point comes
        `skew` before the clock edge's; hold: `skew` after it. Before the edge under test a fast
        clock pulse stores the level opposite to the one the main edge should capture."""
        p, V = self.prof, self.vdd
        rd, rc = self.ramp(dslew), self.ramp(cslew)
        init, capt = self.SH_CASES[(kind, edge)]
        act, rel = self._level(True, p["clear_low"]), self._level(False, p["clear_low"])
        t_set = 2.1                                   # data moves to the level the edge keeps
        t50 = t_set + 0.5 + SKEW_RANGE_NS + rd / 2 + rc / 2
        t_main = t50 - rc / 2
        stop = t50 + SKEW_RANGE_NS + rd + SETTLE_NS
        t_check = t50 + (1 + PUSHOUT) * relaxed_ns
        clock = pwl([(0, 0), (1.0, 0), (1.0 + FAST_NS, V), (2.0, V), (2.0 + FAST_NS, 0),
                     (t_main, 0), (t_main + rc, V)])
        clear = pwl([(0, act), (0.5, act), (0.5 + FAST_NS, rel)])
        pos = next(o for o, v in p["outputs"].items() if v["positive"])
        copies = []
        for k, sk in enumerate(skews):
            name = f"k{k}"
            t_edge = (t50 - sk if kind == "setup" else t50 + sk) - rd / 2
            before = V * (init if kind == "setup" else capt)   # data level just before its edge
            after = V - before
            pts = [(0, V * init)]
            if kind == "hold":
                pts += [(t_set, V * init), (t_set + FAST_NS, before)]
            if t_edge <= pts[-1][0] + 1e-6:
                raise CharError(f"{kind} skew {sk} ns puts the data edge before its set-up")
            pts += [(t_edge, before), (t_edge + rd, after)]
            nodes = {pt: pt for pt in self.ports}
            nodes[p["data"]] = f"{name}_{p['data']}"
            for o in p["outputs"]:
                nodes[o] = f"{name}_{o}"
            copies.append(dict(name=name, nodes=nodes, data_pwl=pwl(pts), out_node=nodes[pos],
                               loaded=[nodes[o] for o in p["outputs"]]))
        text = render("setup_hold.sp.j2", **self.common(cslew), kind=kind, edge=edge,
                      clock=p["clock"], data=p["data"], clear=p["clear"], out=pos,
                      dslew_ns=_f(dslew), cslew_ns=_f(cslew), load=_f(CONSTRAINT_LOAD_PF),
                      clear_pwl=clear, clock_pwl=clock, copies=copies, t_check_ns=_f(t_check),
                      t_end_ns=_f(stop - 0.1), stop_ns=_f(stop))
        return Deck(f"{self.cell}.{kind}_{edge}.d{dslew:g}.c{cslew:g}.{tag}", text), capt

    # ---- input capacitance ----------------------------------------------------------------
    def pin_cap_deck(self) -> Deck:
        """One copy a pin. Side states: clock low, data low, clear released, outputs cleared,
        so no edge of the pin under test changes the stored state."""
        p, V = self.prof, self.vdd
        r = self.ramp(CAP_SLEW_NS)
        act, rel = self._level(True, p["clear_low"]), self._level(False, p["clear_low"])
        t_rise, settle = 3.0, 2.0
        t_fall = t_rise + r + settle + 1.0
        stop = t_fall + r + settle + 0.5
        copies = []
        for pin in p["inputs"]:
            name = f"c_{pin.lower()}"
            base = {p["clock"]: 0.0, p["data"]: 0.0}
            srcs, nodes = [], {pt: pt for pt in self.ports}
            for other in p["outputs"]:
                nodes[other] = f"{name}_{other}"
            for q in p["inputs"]:
                nodes[q] = f"{name}_{q}"
                if q == pin:
                    if q == p["clear"]:
                        # clear pin: starts active (clears), released, then asserted again: the
                        # measured edges are its release and its assertion
                        lv0, lv1 = act, rel
                    else:
                        lv0, lv1 = 0.0, V
                    pts = [(0, lv0), (t_rise, lv0), (t_rise + r, lv1), (t_fall, lv1),
                           (t_fall + r, lv0)]
                elif q == p["clear"]:
                    pts = [(0, act), (1.0, act), (1.0 + FAST_NS, rel)]
                else:
                    pts = [(0, base[q]), (1.0, base[q])]
                srcs.append(dict(pin=q, pwl=pwl(pts)))
            # rising edge of the pin's voltage first, falling second (for an active-low clear
            # the release is its rising edge)
            rising_first = not (pin == p["clear"] and not p["clear_low"])
            e1 = (t_rise, t_rise + r + settle)
            e2 = (t_fall, t_fall + r + settle)
            rise, fall = (e1, e2) if rising_first else (e2, e1)
            copies.append(dict(name=name, pin=pin, sources=srcs, nodes=nodes,
                               side_text=", ".join(f"{k}={v:g}" for k, v in base.items()
                                                   if k != pin),
                               rise_from=_f(rise[0]), rise_to=_f(rise[1]),
                               fall_from=_f(fall[0]), fall_to=_f(fall[1])))
        text = render("pin_cap.sp.j2", **self.common(CAP_SLEW_NS), copies=copies,
                      settle_ns=_f(settle), stop_ns=_f(stop))
        return Deck(f"{self.cell}.pin_cap", text)

    # ---- leakage --------------------------------------------------------------------------
    def leakage_states(self) -> list:
        """The shipped cell's states: clear active with outputs cleared, and each stored value."""
        p = self.prof
        pos = next(o for o, v in p["outputs"].items() if v["positive"])
        neg = [o for o, v in p["outputs"].items() if not v["positive"]]
        states = []
        for clr_active in (True, False):
            for q in ((0,) if clr_active else (0, 1)):
                for ck in (0, 1):
                    for d in (0, 1):
                        states.append(dict(clear_active=clr_active, q=q, clock=ck, data=d))
        for s in states:
            terms = [("" if s["clock"] else "!") + p["clock"], ("" if s["data"] else "!") + p["data"],
                     ("!" if s["clear_active"] == p["clear_low"] else "") + p["clear"],
                     ("" if s["q"] else "!") + pos] + [("!" if s["q"] else "") + n for n in neg]
            s["when"] = "&".join(terms)
            s["name"] = f"s{'r' if s['clear_active'] else 'n'}q{s['q']}c{s['clock']}d{s['data']}"
        return states

    def leakage_deck(self) -> Deck:
        p, V = self.prof, self.vdd
        act, rel = self._level(True, p["clear_low"]), self._level(False, p["clear_low"])
        stop = LEAK_AVG_NS[1]
        states = []
        for s in self.leakage_states():
            nodes = {pt: f"{s['name']}_{pt}" for pt in self.ports}
            nodes["VDD"], nodes["VSS"] = f"VDD{s['name']}", "VSS"
            q, ck, d = s["q"], s["clock"], s["data"]
            clear = [(0, act), (0.5, act)] + ([] if s["clear_active"] else [(0.5 + FAST_NS, rel)])
            clock = [(0, 0), (1.5, 0), (1.5 + FAST_NS, V), (2.5, V), (2.5 + FAST_NS, 0)]
            if ck:
                clock += [(3.5, 0), (3.5 + FAST_NS, V)]
            data = [(0, V * q), (5.0, V * q), (5.0 + FAST_NS, V * d)]
            srcs = [dict(pin=p["clear"], pwl=pwl(clear)), dict(pin=p["clock"], pwl=pwl(clock)),
                    dict(pin=p["data"], pwl=pwl(data))]
            states.append(dict(name=s["name"], when=s["when"], sources=srcs, nodes=nodes,
                               outputs=list(p["outputs"])))
        common = dict(self.common(0.0), step_ps=LEAK_STEP_PS)
        text = render("leakage.sp.j2", **common, states=states,
                      avg_from=_f(LEAK_AVG_NS[0]), stop_ns=_f(stop))
        return Deck(f"{self.cell}.leakage", text)


def passes(meas: dict, k: int, captured: int, vdd: float) -> bool:
    """A copy passes when its output ends at the captured level and had crossed 50% by the check
    time (for a falling output: below, for a rising one: above)."""
    end, chk = meas[f"k{k}_end"], meas[f"k{k}_chk"]
    mid = vdd / 2
    return (end > mid and chk > mid) if captured else (end < mid and chk < mid)


def next_bracket(skews: list, ok: list, deck: str) -> tuple:
    """From copies in rising skew order: the last failing and the first passing skew. The
    pattern must be fail...fail pass...pass; anything else is an error naming the deck."""
    if not ok or len(ok) != len(skews):
        raise CharError(f"deck {deck}: {len(ok)} results for {len(skews)} skews")
    first = next((i for i, x in enumerate(ok) if x), None)
    if first is None:
        raise CharError(f"deck {deck}: no skew up to {skews[-1]:g} ns passes")
    if not all(ok[first:]):
        raise CharError(f"deck {deck}: pass/fail is not monotone in the skew: {ok}")
    if first == 0:
        raise CharError(f"deck {deck}: even the least skew {skews[0]:g} ns passes; no bracket")
    return skews[first - 1], skews[first]


def measure_setup_hold(cc: "CellChar", runner, slews_d: list, slews_c: list, relaxed) -> dict:
    """Every (kind, edge, data slew, clock slew) point bisected to RESOLUTION_PS. `relaxed(edge,
    cslew)` gives the relaxed clock-to-Q of the captured level. Returns {(kind, edge): grid}."""
    import numpy as np
    points = [(kind, edge, ds, cs) for (kind, edge) in CellChar.SH_CASES
              for ds in slews_d for cs in slews_c]
    bracket = {pt: (-SKEW_RANGE_NS, SKEW_RANGE_NS) for pt in points}
    first = True
    for rnd in range(MAX_ROUNDS):
        todo = [pt for pt in points if bracket[pt][1] - bracket[pt][0] > RESOLUTION_PS * 1e-3]
        if not todo:
            break
        decks, meta = [], []
        for pt in todo:
            lo, hi = bracket[pt]
            sk = (list(np.linspace(lo, hi, SPLIT + 1)) if first else
                  list(np.linspace(lo, hi, SPLIT + 2)[1:-1]))
            kind, edge, ds, cs = pt
            capt = CellChar.SH_CASES[(kind, edge)][1]
            d, capt = cc.setup_hold_deck(kind, edge, ds, cs, sk, relaxed(capt, cs), f"r{rnd}")
            decks.append(d)
            meta.append((pt, sk, capt))
        res = runner.run(decks)
        for (pt, sk, capt), m, d in zip(meta, res, decks):
            ok = [passes(m, k, capt, cc.vdd) for k in range(len(sk))]
            if first:
                bracket[pt] = next_bracket(sk, ok, d.name)
            else:
                lo, hi = bracket[pt]
                bracket[pt] = next_bracket([lo] + sk + [hi], [False] + ok + [True], d.name)
        first = False
    else:
        raise CharError(f"setup/hold did not reach {RESOLUTION_PS} ps in {MAX_ROUNDS} rounds")
    out = {}
    for (kind, edge) in CellChar.SH_CASES:
        out[(kind, edge)] = [[bracket[(kind, edge, ds, cs)][1] for cs in slews_c] for ds in slews_d]
    return out


def slowest(values: dict) -> str:
    """The side state with the greatest delay or transition (Liberty's table takes the slowest
    side state its `when` allows). Ties go to the first name in sorted order, so the pick does not
    depend on the order the states come in."""
    if not values:
        raise CharError("no side state to pick from")
    return max(sorted(values), key=lambda k: values[k])


# --------------------------------------------------------------------------------------------
# The command
# --------------------------------------------------------------------------------------------
def delay_arcs(prof: dict) -> tuple:
    """The shipped cell's clock and clear/preset arcs ({output: arc}, {output: arc with its
    edge}) and the one template their tables use."""
    cell = prof["cell"]
    clk_arcs, clr_arcs = {}, {}
    template = None
    for out, o in prof["outputs"].items():
        for a in o["arcs"]:
            tmpl = set(a["tables"].values())
            if len(tmpl) != 1:
                raise CharError(f"{cell}/{out}: arc from {a['related_pin']} uses several templates")
            template = template or next(iter(tmpl))
            if next(iter(tmpl)) != template:
                raise CharError(f"{cell}: delay arcs use more than one template")
            if a["timing_type"] in ("rising_edge", "falling_edge"):
                if a["related_pin"] != prof["clock"] or a["timing_type"] != "rising_edge":
                    raise CharError(f"{cell}/{out}: clock arc {a} is not handled")
                clk_arcs[out] = a
            elif a["timing_type"] in ("clear", "preset"):
                if a["related_pin"] != prof["clear"]:
                    raise CharError(f"{cell}/{out}: {a['timing_type']} arc from {a['related_pin']}")
                edges = {k.split("_")[1] for k in a["tables"] if k.startswith("cell_")}
                if len(edges) != 1:
                    raise CharError(f"{cell}/{out}: {a['timing_type']} arc has edges {edges}")
                clr_arcs[out] = dict(a, edge=next(iter(edges)).upper())
            else:
                raise CharError(f"{cell}/{out}: timing_type {a['timing_type']} is not handled")
    if template is None:
        raise CharError(f"{cell}: the shipped cell has no delay arc")
    return clk_arcs, clr_arcs, template


def setup_hold_arcs(prof: dict) -> list:
    """The shipped cell's setup and hold groups on its data pin, related to its clock."""
    return [c for c in prof["constraints"] if c["pin"] == prof["data"]
            and c["related_pin"] == prof["clock"]]


def expand_groups(names) -> tuple:
    """The groups that --groups names, in GROUPS order, with `delay` read as clock, reset and
    pins. One group or more, each named once; anything else is refused."""
    names = list(names)
    text = ",".join(names)
    known = f"the groups are {', '.join(GROUPS)}, and delay stands for clock, reset and pins"
    if not names or not all(names):
        raise CharError(f"--groups {text!r}: a group name is empty; {known}")
    unknown = [n for n in names if n not in GROUPS and n not in SHORTHANDS]
    if unknown:
        raise CharError(f"--groups {text}: {', '.join(unknown)} is not a group; {known}")
    wanted = [g for n in names for g in SHORTHANDS.get(n, (n,))]
    repeated = [g for g in GROUPS if wanted.count(g) > 1]
    if repeated:
        raise CharError(f"--groups {text}: {', '.join(repeated)} is named more than once; {known}")
    return tuple(g for g in GROUPS if g in wanted)


def arc_group(arc: dict) -> str:
    """The group a measured arc belongs to, by its timing_type."""
    kind = arc.get("timing_type")
    if kind in ("rising_edge", "falling_edge"):
        return "clock"
    if kind in ("clear", "preset"):
        return "reset"
    raise CharError(f"arc {arc.get('related_pin')} to {arc.get('pin')}: timing_type {kind!r} is "
                    "in no group")


def group_fields(record: dict, group: str) -> dict:
    """The fields of a cell record that one group fills."""
    if group in ("clock", "reset"):
        return {"arcs": [a for a in record["arcs"] if arc_group(a) == group]}
    if group == "pins":
        return {"capacitance": dict(record["capacitance"]), "leakage": list(record["leakage"])}
    return {"constraints": list(record["constraints"])}


def earlier_groups(path: Path, run: dict, groups: tuple, stream) -> dict:
    """{group: fields} of the cell's record already at `path` that this run keeps: the groups it
    does not measure again, measured on the same netlist (sha256 equal to run['netlist_sha256'])
    and for the same SAME_RUN_KEYS. The groups dropped, and why, go to `stream`. A record that
    can't be read is an error: it is never overwritten unread, so its groups are not lost
    without a word."""
    if not path.exists():
        return {}
    cell = run["cell"]
    try:
        old = json.loads(path.read_text())
        if not isinstance(old, dict):
            raise TypeError("not an object")
        held = old["groups"]
        if not isinstance(held, list):
            raise TypeError("groups is not a list")
        if "measured" not in old:
            others = [g for g in held if g not in groups]
            if others:
                print(f"[char] {cell}: drops {', '.join(map(str, others))} of {path}: that record "
                      "carries no netlist sha256 per group", file=stream, flush=True)
            return {}
        measured = old["measured"]
        if (not isinstance(measured, dict) or sorted(measured) != sorted(held)
                or any(g not in GROUPS for g in held)
                or not all(isinstance(h, str) for h in measured.values())):
            raise ValueError(f"groups {held} and netlist hashes {measured} do not fit")
        others = [g for g in GROUPS if g in held and g not in groups]
        if not others:
            return {}
        other_run = [k for k in SAME_RUN_KEYS if old[k] != run[k]]
        if other_run:
            k = other_run[0]
            print(f"[char] {cell}: drops {', '.join(others)} of {path}: measured with {k} "
                  f"{old[k]!r}, this run has {run[k]!r}", file=stream, flush=True)
            return {}
        kept = {g: dict(group_fields(old, g), netlist_sha256=measured[g]) for g in others
                if measured[g] == run["netlist_sha256"]}
    except (ValueError, KeyError, TypeError, AttributeError, CharError) as exc:
        raise CharError(f"{path}: garbled cell record ({type(exc).__name__}: {exc}); remove it "
                        "to measure the cell afresh") from None
    for g in others:
        if g not in kept:
            print(f"[char] {cell}: drops {g} of {path}: measured on netlist sha256 "
                  f"{measured[g][:12]}, this run's is {run['netlist_sha256'][:12]}",
                  file=stream, flush=True)
    if kept:
        print(f"[char] {cell}: keeps {', '.join(kept)} of {path}: measured on this run's "
              "netlist", file=stream, flush=True)
    return kept


def check_request(kit: Kit, cells: list, die: str, vdd: float, temp: float, groups,
                  grid: bool = True) -> object:
    """Every name and option of a char run, checked before its first deck (with `grid`, the
    added grid points too). Returns the shipped library of the kit's corner."""
    if die != "nominal":
        raise CharError(f"--die {die}: char takes 'nominal' so far; a die estimate "
                        "(est/die{k}.json) needs `murocor estimate`, which is not built yet")
    groups = expand_groups(groups)
    if not cells:
        raise CharError("--cells names no cell")
    repeated = sorted({c for c in cells if cells.count(c) > 1})
    if repeated:
        raise CharError(f"--cells names {', '.join(repeated)} more than once")
    path = kit.shipped_liberty_path()
    shipped = kit.shipped_liberty()
    templates = {}
    try:
        if (abs(float(shipped["nom_voltage"]) - vdd) > 1e-9
                or abs(float(shipped["nom_temperature"]) - temp) > 1e-9):
            raise CharError(f"the shipped library of corner {kit.corner} is at "
                            f"{shipped['nom_voltage']} V, {shipped['nom_temperature']} C, "
                            f"not {vdd:g} V, {temp:g} C")
        Thresholds.of(shipped)
        for cell in cells:
            prof = cell_profile(shipped, cell)
            _, _, template = delay_arcs(prof)
            templates[cell] = (template, template_axes(shipped, template))
            sh = setup_hold_arcs(prof)
            if sh and "constraints" in groups:
                tmpl = {t for c in sh for t in c["tables"].values()}
                if len(tmpl) != 1:
                    raise CharError(f"{cell}: setup/hold tables use templates {tmpl}")
                constraint_axes(shipped, next(iter(tmpl)))
    except (CharError, KitError) as exc:
        raise CharError(f"{path}: {exc}") from None
    if grid:
        for cell, (template, axes) in templates.items():
            table_grid(cell, template, axes)
    try:
        subckts = nl.parse_subckts(kit.cells_spice.read_text())
    except nl.NetlistError as exc:
        raise CharError(f"{kit.cells_spice}: {exc}") from None
    for cell in cells:
        if cell not in subckts:
            raise CharError(f"{kit.cells_spice}: cell {cell} has no .subckt")
        known = set(cell_profile(shipped, cell)["pins"]) | {"VDD", "VSS"}
        if set(subckts[cell].ports) != known:
            raise CharError(f"{kit.cells_spice}: {cell}'s ports {subckts[cell].ports} differ "
                            f"from the pins of {path.name} ({sorted(known)})")
    return shipped


def characterise(kit: Kit, cell: str, die: str, build: Path, jobs: int | None, vdd: float,
                 temp: float, stream=None, slews=None, loads=None,
                 out_path: Path | None = None, groups: tuple = GROUPS) -> Path:
    """Simulate one cell and write build/char/{lib}/{cell}.json. Returns the JSON's path.

    The grid is the shipped template's points plus the points murocor/grid_points.json adds
    (chosen once on nominal by `python -m murocor.grid`); `slews`/`loads` replace it for that
    study, which writes to `out_path` instead of build/char. `groups` picks what is measured:
    clock (clock-to-Q), reset (clear and preset), pins (capacitance, leakage) and constraints
    (setup and hold), with delay standing for the first three. Every group in the JSON carries
    the sha256 of the netlist it was measured on ('measured'). The groups of the JSON already
    there that this run does not measure are kept only when they were measured on this run's
    netlist (earlier_groups); the rest are left out of the JSON and so of its Liberty."""
    shipped = check_request(kit, [cell], die, vdd, temp, groups,
                            grid=slews is None or loads is None)
    groups = expand_groups(groups)
    stream = stream if stream is not None else sys.stderr
    offsets = nl.Offsets()
    lib = lib_name(die, kit.corner, vdd, temp)
    netlist = nl.write_cell_netlist(kit, cell, offsets, build / "netlist" / "nom" / f"{cell}.sp",
                                    header=f"die {die}, corner {kit.corner}")
    cc = CellChar(kit, cell, netlist, vdd, temp, shipped)
    prof = cc.prof
    clk_arcs, clr_arcs, template = delay_arcs(prof)
    axes = template_axes(shipped, template)
    if slews is None or loads is None:
        grid = table_grid(cell, template, axes)
        slews = list(slews) if slews is not None else grid["slew"]
        loads = list(loads) if loads is not None else grid["load"]

    # what any kept group must share with this run
    same = {"cell": cell, "lib": lib, "die": die, "kit": kit.name, "corner": kit.corner,
            "vdd": vdd, "temp": temp, "offsets": offsets.as_dict(), "estimate_sha256": None,
            "shipped_liberty": str(kit.shipped_liberty_path().name),
            "thresholds": {"delay_pct": cc.th.in_rise, "slew_pct": [cc.th.slew_lo, cc.th.slew_hi]},
            "netlist_sha256": sha256_file(netlist)}
    out = out_path or build / "char" / lib / f"{cell}.json"
    fields = earlier_groups(out, same, groups, stream)

    decks = {}
    if "clock" in groups:
        decks["clock"] = [cc.clk_to_q_deck(s, loads) for s in slews]
    if "reset" in groups:
        edges = {o: a["edge"] for o, a in clr_arcs.items()}
        decks["reset"] = [cc.reset_deck(s, loads, edges) for s in slews]
    if "pins" in groups:
        decks["pins"] = [cc.pin_cap_deck(), cc.leakage_deck()]
    batch = [d for ds in decks.values() for d in ds]
    print(f"[char] {cell} at {kit.corner}, {vdd:g} V, {temp:g} C: {len(batch)} decks "
          f"({len(slews)} slews x {len(loads)} loads) for {', '.join(groups)}",
          file=stream, flush=True)
    runner = Runner(kit, build, jobs, label=f"char {cell}", stream=stream)
    t0 = time.monotonic()
    results = runner.run(batch) if batch else []
    res, k = {}, 0
    for g, ds in decks.items():
        res[g] = results[k:k + len(ds)]
        k += len(ds)
    ns = 1e9

    if "clock" in groups:
        arcs_out = []
        for out_pin, a in clk_arcs.items():
            tables = {}
            for tab in a["tables"]:
                tables[tab] = [[m[f"l{j}_{out_pin}_{tab}".lower()] * ns for j in range(len(loads))]
                               for m in res["clock"]]
            arcs_out.append(dict(pin=out_pin, related_pin=a["related_pin"],
                                 timing_type=a["timing_type"], timing_sense=a["timing_sense"],
                                 template=template, slews=slews, loads=loads, tables=tables,
                                 loading="every output of the cell carries the table's load"))
        fields["clock"] = {"arcs": arcs_out, "netlist_sha256": same["netlist_sha256"]}

    if "reset" in groups:
        arcs_out = []
        for out_pin, a in clr_arcs.items():
            tables, by_side = {}, {}
            for tab in a["tables"]:
                grid, sides = [], {}
                for m in res["reset"]:
                    row = []
                    for j in range(len(loads)):
                        vals = {f"c{ck}d{d}": m[f"c{ck}d{d}_l{j}_{out_pin}_{tab}".lower()] * ns
                                for ck, d in CellChar.SIDES}
                        worst = slowest(vals)
                        row.append(vals[worst])
                        sides.setdefault(worst, 0)
                        sides[worst] += 1
                        by_side.setdefault(tab, []).append(vals)
                    grid.append(row)
                tables[tab] = grid
            arcs_out.append(dict(pin=out_pin, related_pin=a["related_pin"],
                                 timing_type=a["timing_type"], timing_sense=a["timing_sense"],
                                 template=template, slews=slews, loads=loads, tables=tables,
                                 loading="every output of the cell carries the table's load",
                                 side_states="the slowest of (CLK, D) = (0,0), (0,1), (1,0), "
                                             "(1,1) at each point; every side state is in "
                                             "'by_side'",
                                 by_side=by_side))
        fields["reset"] = {"arcs": arcs_out, "netlist_sha256": same["netlist_sha256"]}

    if "pins" in groups:
        cap_deck, leak_deck = decks["pins"]
        capm, lm = res["pins"]
        caps = {}
        for pin in prof["inputs"]:
            name = f"c_{pin.lower()}"
            # charge into the pin: the source's current is measured from + to -, so negate
            qr, qf = -capm[f"{name}_q_rise"], capm[f"{name}_q_fall"]
            caps[pin] = {"rise_pF": qr / vdd * 1e12, "fall_pF": qf / vdd * 1e12,
                         "slew_ns": CAP_SLEW_NS, "side": "clock low, data low, clear released"}
            for k in ("rise_pF", "fall_pF"):
                if not caps[pin][k] > 0:
                    raise CharError(f"{cell}/{pin}: {k} = {caps[pin][k]:.4g} is not positive; "
                                    f"deck {cap_deck.name}")
        leak = []
        for s in cc.leakage_states():
            idd = -lm[f"{s['name']}_idd"]  # supply current out of VDD's + terminal
            pos_out = next(o for o, v in prof["outputs"].items() if v["positive"])
            qv = lm[f"{s['name']}_{pos_out}".lower()]
            want_q = s["q"]
            if (qv > vdd / 2) != bool(want_q):
                raise CharError(f"{cell}: leakage state {s['when']} did not reach Q={want_q} "
                                f"(Q = {qv:.3f} V); deck {leak_deck.name}")
            leak.append({"when": s["when"], "value_pW": idd * vdd * 1e12})
        fields["pins"] = {"capacitance": caps, "leakage": leak,
                          "netlist_sha256": same["netlist_sha256"]}

    # setup and hold on the data pin, where the shipped cell has them
    sh = setup_hold_arcs(prof)
    if "constraints" in groups:
        constraints_out = []
        if sh:
            tmpl = {t for c in sh for t in c["tables"].values()}
            if len(tmpl) != 1:
                raise CharError(f"{cell}: setup/hold tables use templates {tmpl}")
            ctmpl = next(iter(tmpl))
            cax = constraint_axes(shipped, ctmpl)
            rel_decks = [cc.clk_to_q_deck(cs, [CONSTRAINT_LOAD_PF]) for cs in cax["related"]]
            rel = dict(zip(cax["related"], runner.run(rel_decks)))
            pos = next(o for o, v in prof["outputs"].items() if v["positive"])

            def relaxed(capt, cs):
                return rel[cs][f"l0_{pos}_cell_{'rise' if capt else 'fall'}".lower()] * ns
            grids = measure_setup_hold(cc, runner, cax["constrained"], cax["related"], relaxed)
            for c in sh:
                kind = "setup" if c["timing_type"].startswith("setup") else "hold"
                tables = {tab: grids[(kind, tab.split("_")[0])] for tab in c["tables"]}
                constraints_out.append(dict(c, template=ctmpl, constrained_slews=cax["constrained"],
                                            related_slews=cax["related"], tables=tables,
                                            definition=f"least {kind} skew (data 50% to clock 50%) "
                                            f"at which {pos} ends at the captured level and "
                                            f"crosses 50% within the relaxed clock-to-Q plus "
                                            f"{PUSHOUT:.0%}; bisected to {RESOLUTION_PS} ps; "
                                            f"outputs at {CONSTRAINT_LOAD_PF} pF"))
        fields["constraints"] = {"constraints": constraints_out,
                                 "netlist_sha256": same["netlist_sha256"]}
    elapsed = time.monotonic() - t0

    held = [g for g in GROUPS if g in fields]
    measured = {g: fields[g]["netlist_sha256"] for g in held}
    record = {
        "generated_by": "murocor char (murocor/char.py); do not edit",
        "cell": cell, "lib": lib, "die": die, "kit": kit.name, "corner": kit.corner,
        "vdd": vdd, "temp": temp, "offsets": same["offsets"],
        "estimate": None, "estimate_sha256": None,   # nominal: no die estimate behind it
        "netlist": str(netlist.relative_to(build.parent)) if build.parent in netlist.parents
        else str(netlist),
        "netlist_sha256": same["netlist_sha256"],
        "shipped_liberty": same["shipped_liberty"],
        "thresholds": same["thresholds"],
        "arcs": [a for g in ("clock", "reset") if g in fields for a in fields[g]["arcs"]],
        "constraints": fields.get("constraints", {}).get("constraints", []),
        "capacitance": fields.get("pins", {}).get("capacitance", {}),
        "leakage": fields.get("pins", {}).get("leakage", []),
        "groups": held, "measured": measured,
        "run": {"groups": list(groups), "decks": runner.stats["decks"],
                "simulated": runner.stats["simulated"], "cache_hits": runner.stats["hits"],
                "sim_seconds": round(runner.stats["seconds"], 2),
                "wall_seconds": round(elapsed, 2), "jobs": runner.jobs, "commit": source_commit(),
                "deck_seconds": runner.deck_seconds},
    }
    record["grid"] = {"slews": slews, "loads": loads, "shipped_slews": axes["slew"],
                      "shipped_loads": axes["load"]}
    write_atomic(out, json.dumps(record, indent=1))
    print(f"[char] {cell}: {runner.stats['simulated']} decks simulated, "
          f"{runner.stats['hits']} from cache, {runner.stats['seconds']:.1f} core-s; wrote {out}",
          file=stream, flush=True)
    return out
