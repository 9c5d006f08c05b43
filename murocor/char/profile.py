from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .. import netlist as nl
from ..kit import Kit, KitError, cell_group, unquote

# fixed windows
SETTLE_NS = 6.0           # from the end of a ramp to the next event
FAST_NS = 0.05            # 0-100% ramp of edges not under test
# The .tran step is also ngspice's largest internal step. With reltol=1e-4 and trtol=1 it stayed
# within 0.86 ps of a 1 ps step on an earlier form of the clock-to-Q decks, and no test repeats
# that comparison.
STEP_PS = 50


class CharError(RuntimeError):
    pass


CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                    "min_pulse_width")


# points added to the shipped grids, chosen once by `python -m murocor.grid`
GRID_FILE = Path(__file__).parent.parent / "grid_points.json"


def table_grid(cell: str, template: str, axes: dict, names=("slew", "load")) -> dict:
    """The shipped template's axes with the points of murocor/grid_points.json merged in. That
    file is keyed by the delay template's name, or by the constraint group (recovery, pulse)."""
    if not GRID_FILE.exists():
        raise CharError(f"{GRID_FILE} is missing: run `python -m murocor.grid --cell {cell}`")
    try:
        added = json.loads(GRID_FILE.read_text())["added"].get(cell, {}).get(template, {})
        out = {axis: sorted(set(axes[axis]) | {float(v) for v in added.get(axis, [])})
               for axis in names}
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise CharError(f"{GRID_FILE} is garbled: {type(exc).__name__}: {exc}") from None
    return out


def lib_name(die: str, corner: str, vdd: float, temp: float) -> str:
    tag = "nom" if die == "nominal" else die
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temp:g}".replace("-", "m")
    return f"murocor_{tag}_{corner}_{volts}V_{degrees}C"


def number(x: float) -> str:
    return f"{x:.6g}"


def pwl(points) -> str:
    """PWL text from (t_ns, v) pairs; times must rise."""
    out, last = [], -1.0
    for t, v in points:
        if t <= last:
            raise CharError(f"PWL times do not rise: {points}")
        last = t
        out.append(f"{number(t)}n {number(v)}")
    return " ".join(out)


def ramp_ns(slew_ns: float, lo_pct: float, hi_pct: float) -> float:
    """Whole 0-100% ramp time of a straight ramp whose lo-hi time is slew_ns."""
    return slew_ns / ((hi_pct - lo_pct) / 100.0)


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
        def value(name):
            text = lib.get(name)
            if text is None:
                raise CharError(f"shipped library has no {name}")
            return float(text)
        found = cls(value("input_threshold_pct_rise"), value("input_threshold_pct_fall"),
                    value("output_threshold_pct_rise"), value("output_threshold_pct_fall"),
                    value("slew_lower_threshold_pct_rise"), value("slew_upper_threshold_pct_rise"),
                    value("slew_derate_from_library"))
        fall_window = (value("slew_lower_threshold_pct_fall"),
                       value("slew_upper_threshold_pct_fall"))
        delays = {found.in_rise, found.in_fall, found.out_rise, found.out_fall}
        if fall_window != (found.slew_lo, found.slew_hi) or len(delays) != 1:
            raise CharError("murocor measures with one delay threshold and one slew window; "
                            "the shipped library uses several")
        if found.derate != 1.0:
            raise CharError(f"slew_derate_from_library {found.derate} is not supported (only 1)")
        return found


def _floats(value) -> list:
    text = value[0] if isinstance(value, list) else value
    return [float(x) for x in unquote(text).replace("\\", "").split(",")]


def template_axes(lib, name: str) -> dict:
    """Axes of a lu_table_template by its own variables: {'slew': [...], 'load': [...]}."""
    for g in lib.get_groups("lu_table_template"):
        if unquote(g.args[0]) == name:
            axes = {}
            for k in ("1", "2", "3"):
                variable = g.get(f"variable_{k}")
                if variable is None:
                    continue
                variable = unquote(variable)
                index = _floats(g[f"index_{k}"])
                if variable in ("input_net_transition", "related_pin_transition",
                                "constrained_pin_transition"):
                    axes.setdefault("slew", index)
                    axes.setdefault("order", []).append(("slew", variable))
                elif variable == "total_output_net_capacitance":
                    axes["load"] = index
                    axes.setdefault("order", []).append(("load", variable))
                else:
                    raise CharError(f"template {name}: variable {variable} is not supported")
            return axes
    raise CharError(f"shipped library has no lu_table_template {name}")


def constraint_axes(lib, name: str) -> dict:
    """A constraint template's axes by its own variables: {'constrained': [...], 'related':
    [...], 'order': [variable_1, variable_2]}. A template of one variable (mpw_CONSTRAINT_4x4)
    gives that axis alone."""
    for g in lib.get_groups("lu_table_template"):
        if unquote(g.args[0]) == name:
            out = {"order": []}
            for k in ("1", "2"):
                if k == "2" and g.get("variable_2") is None and g.get("index_2") is None:
                    break    # pulse-width template
                variable = unquote(g.get(f"variable_{k}") or "")
                key = {"constrained_pin_transition": "constrained",
                       "related_pin_transition": "related"}.get(variable)
                if key is None:
                    raise CharError(f"template {name}: variable_{k} {variable!r} is not a "
                                    "constraint axis")
                out[key] = _floats(g[f"index_{k}"])
                out["order"].append(key)
            return out
    raise CharError(f"shipped library has no lu_table_template {name}")


def cell_profile(lib, cell: str) -> dict:
    """Pins, ff group and the timing arcs murocor builds, read from the shipped cell group."""
    try:
        group = cell_group(lib, cell)
    except KitError as exc:
        raise CharError(str(exc))
    ff_groups = group.get_groups("ff")
    if len(ff_groups) != 1:
        raise CharError(f"{cell}: murocor char handles flip-flops with one ff group so far")
    ff = ff_groups[0]
    state_pos, state_neg = (unquote(a) for a in ff.args)
    clocked_on = unquote(ff["clocked_on"])
    next_state = unquote(ff["next_state"])
    clear = unquote(ff.get("clear") or "")
    if not re.fullmatch(r"\w+", clocked_on) or not re.fullmatch(r"\w+", next_state):
        raise CharError(f"{cell}: clocked_on {clocked_on!r} / next_state {next_state!r} not plain pins")
    match = re.fullmatch(r"(!?)(\w+)", clear.replace(" ", ""))
    if not match:
        raise CharError(f"{cell}: clear {clear!r} is not a single pin")
    clear_pin, clear_low = match.group(2), match.group(1) == "!"
    if ff.get("preset") is not None:
        raise CharError(f"{cell}: a preset pin is not handled yet")

    pins, outputs, inputs, constraints = {}, {}, [], []
    for pin in group.get_groups("pin"):
        name = unquote(pin.args[0])
        direction = unquote(pin["direction"])
        pins[name] = pin
        if direction == "output":
            function = unquote(pin["function"])
            if function not in (state_pos, state_neg):
                raise CharError(f"{cell}: output {name} function {function} is not the ff state")
            outputs[name] = {"function": function, "positive": function == state_pos, "arcs": []}
            for timing in pin.get_groups("timing"):
                arc = {"related_pin": unquote(timing["related_pin"]),
                       "timing_type": unquote(timing["timing_type"]),
                       "timing_sense": unquote(timing["timing_sense"]),
                       "tables": {}}
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in timing.get_groups(table):
                        arc["tables"][table] = unquote(g.args[0])
                outputs[name]["arcs"].append(arc)
        elif direction == "input":
            inputs.append(name)
            for timing in pin.get_groups("timing"):
                kind = unquote(timing["timing_type"])
                if kind in CONSTRAINT_TYPES:
                    tables = {g.group_name: unquote(g.args[0]) for g in timing.groups
                              if g.group_name in ("rise_constraint", "fall_constraint")}
                    constraints.append({"pin": name,
                                        "related_pin": unquote(timing["related_pin"]),
                                        "timing_type": kind, "tables": tables})
        else:
            raise CharError(f"{cell}: pin {name} direction {direction} is not handled")
    return {"cell": cell, "group": group, "ff": (state_pos, state_neg), "clock": clocked_on,
            "data": next_state, "clear": clear_pin, "clear_low": clear_low, "pins": pins,
            "outputs": outputs, "inputs": inputs, "constraints": constraints,
            "area": float(group["area"])}


def delay_arcs(prof: dict) -> tuple:
    """The shipped cell's clock and clear/preset arcs ({output: arc}, {output: arc with its
    edge}) and the one template their tables use."""
    cell = prof["cell"]
    clk_arcs, clr_arcs = {}, {}
    template = None
    for out, output in prof["outputs"].items():
        for a in output["arcs"]:
            used = set(a["tables"].values())
            if len(used) != 1:
                raise CharError(f"{cell}/{out}: arc from {a['related_pin']} uses several templates")
            template = template or next(iter(used))
            if next(iter(used)) != template:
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
            and c["related_pin"] == prof["clock"]
            and c["timing_type"] in ("setup_rising", "hold_rising")]


def recovery_removal_arcs(prof: dict) -> list:
    """The shipped cell's recovery and removal groups on its clear pin, related to its clock."""
    return [c for c in prof["constraints"] if c["pin"] == prof["clear"]
            and c["related_pin"] == prof["clock"]
            and c["timing_type"] in ("recovery_rising", "removal_rising")]


def pulse_width_arcs(prof: dict) -> list:
    """The shipped cell's min_pulse_width groups: on its clock (high and low) and its clear pin
    (the active level). Any other pin or level is refused."""
    out = []
    for c in prof["constraints"]:
        if c["timing_type"] != "min_pulse_width":
            continue
        tables = set(c["tables"])
        if c["pin"] == prof["clock"] and tables <= {"rise_constraint", "fall_constraint"}:
            out.append(c)
        elif c["pin"] == prof["clear"] and tables == {
                "fall_constraint" if prof["clear_low"] else "rise_constraint"}:
            out.append(c)
        else:
            raise CharError(f"{prof['cell']}/{c['pin']}: min_pulse_width {sorted(tables)} is not "
                            "handled")
    return out


class Cell:
    """One cell at one corner as its decks see it: netlist, ports, levels and thresholds."""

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
        subckts = nl.parse_subckts(self.netlist.read_text())
        if cell not in subckts:
            raise CharError(f"netlist {netlist} has no .subckt {cell}")
        self.ports = subckts[cell].ports
        known = set(self.prof["pins"]) | {"VDD", "VSS"}
        if set(self.ports) != known:
            raise CharError(f"{cell}: netlist ports {self.ports} differ from Liberty pins {sorted(known)}")

    # levels
    @property
    def mid(self) -> float:
        return self.vdd * self.th.in_rise / 100.0

    def common(self, slew_ns: float) -> dict:
        return dict(cell=self.cell, netlist=str(self.netlist), models=self.kit.model_lib_line(),
                    temp=number(self.temp), vdd=number(self.vdd), mid=number(self.mid),
                    lo=number(self.vdd * self.th.slew_lo / 100),
                    hi=number(self.vdd * self.th.slew_hi / 100),
                    slew_ns=number(slew_ns), step_ps=STEP_PS, ports=self.ports)

    def ramp(self, slew_ns: float) -> float:
        return ramp_ns(slew_ns, self.th.slew_lo, self.th.slew_hi)

    def clear_levels(self) -> tuple:
        """(asserted, released) voltage of the clear pin."""
        return (0.0, self.vdd) if self.prof["clear_low"] else (self.vdd, 0.0)
