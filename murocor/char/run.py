from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from .. import netlist as nl
from ..files import source_commit, write_atomic
from ..kit import Kit, KitError, sha256_file
from ..spice import Runner
from . import constraint, delay, pins
from .profile import (Cell, CharError, Thresholds, cell_profile, constraint_axes, delay_arcs,
                      lib_name, pulse_width_arcs, recovery_removal_arcs, setup_hold_arcs,
                      table_grid, template_axes)

GROUPS = ("clock", "reset", "pins", "constraints", "recovery", "pulse")
GROUP_CONTENTS = {"clock": "clock-to-Q arcs", "reset": "clear and preset arcs",
                  "pins": "pin capacitance and leakage", "constraints": "setup and hold",
                  "recovery": "recovery and removal", "pulse": "min_pulse_width"}
CONSTRAINT_GROUPS = ("constraints", "recovery", "pulse")
TYPE_GROUPS = {"setup_rising": "constraints", "hold_rising": "constraints",
               "recovery_rising": "recovery", "removal_rising": "recovery",
               "min_pulse_width": "pulse"}
SHORTHANDS = {"delay": ("clock", "reset", "pins")}
# a kept group must match this run on these and on its netlist
SAME_RUN_KEYS = ("cell", "lib", "die", "kit", "corner", "vdd", "temp", "offsets",
                 "estimate_sha256", "shipped_liberty", "thresholds")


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


def con_group(con: dict) -> str:
    """The group a measured constraint belongs to, by its timing_type."""
    kind = con.get("timing_type")
    if kind not in TYPE_GROUPS:
        raise CharError(f"constraint {con.get('pin')} to {con.get('related_pin')}: timing_type "
                        f"{kind!r} is in no group")
    return TYPE_GROUPS[kind]


def group_fields(record: dict, group: str) -> dict:
    """The fields of a cell record that one group fills."""
    if group in ("clock", "reset"):
        return {"arcs": [a for a in record["arcs"] if arc_group(a) == group]}
    if group == "pins":
        return {"capacitance": dict(record["capacitance"]), "leakage": list(record["leakage"])}
    return {"constraints": [c for c in record["constraints"] if con_group(c) == group]}


def earlier_groups(path: Path, run: dict, groups: tuple, stream) -> dict:
    """{group: fields} of the record already at `path` that this run keeps: the groups it does
    not measure again, measured on this run's netlist (run['netlist_sha256']) and with equal
    SAME_RUN_KEYS. Every group dropped is named on `stream` with the reason. A record that can't
    be read raises CharError rather than being overwritten, to avoid losing its groups unseen."""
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
        differ = [key for key in SAME_RUN_KEYS if old[key] != run[key]]
        if differ:
            key = differ[0]
            print(f"[char] {cell}: drops {', '.join(others)} of {path}: measured with {key} "
                  f"{old[key]!r}, this run has {run[key]!r}", file=stream, flush=True)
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


def constraint_grids(shipped, prof: dict, cell: str, groups: tuple, added: bool = True) -> dict:
    """{group: its axes} for the constraint groups asked for: the shipped template's points, and
    with `added`, for recovery and pulse, the points murocor/grid_points.json adds."""
    arcs = {"constraints": setup_hold_arcs(prof), "recovery": recovery_removal_arcs(prof),
            "pulse": pulse_width_arcs(prof)}
    out = {}
    for g, cons in arcs.items():
        if g not in groups or not cons:
            continue
        templates = {t for c in cons for t in c["tables"].values()}
        if len(templates) != 1:
            raise CharError(f"{cell}: {GROUP_CONTENTS[g]} tables use templates {sorted(templates)}")
        template = next(iter(templates))
        axes = constraint_axes(shipped, template)
        names = tuple(axes["order"])
        out[g] = dict(table_grid(cell, g, axes, names) if added and g != "constraints"
                      else {k: axes[k] for k in names}, template=template)
    return out


def check_request(kit: Kit, cells: list, die: str, vdd: float, temp: float, groups,
                  grid: bool = True) -> object:
    """Every name and option of a char run, checked before its first deck (with `grid`, the
    added grid points too). Returns the shipped library of the kit's corner."""
    if die != "nominal":
        raise CharError(f"--die {die}: char takes 'nominal' so far; char of a die estimate "
                        "(est/die{k}.json) is not built yet and stands on signoff/pending")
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
            pulse_width_arcs(prof)
            for g in ("constraints", "recovery", "pulse"):
                if g in groups:
                    constraint_grids(shipped, prof, cell, (g,), added=False)
    except (CharError, KitError) as exc:
        raise CharError(f"{path}: {exc}") from None
    if grid:
        for cell, (template, axes) in templates.items():
            table_grid(cell, template, axes)
            constraint_grids(shipped, cell_profile(shipped, cell), cell, groups)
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
                 out_path: Path | None = None, groups: tuple = GROUPS,
                 constraint_axes_of: dict | None = None) -> Path:
    """Simulate the `groups` of one cell and write build/char/{lib}/{cell}.json, or `out_path`.
    Returns the JSON's path. The grid study passes `slews` and `loads`, or `constraint_axes_of`
    ({group: {'constrained': [...], 'related': [...]}}), in place of the library's grid. Groups
    of the JSON already there that this run does not measure are kept only as earlier_groups
    allows."""
    shipped = check_request(kit, [cell], die, vdd, temp, groups,
                            grid=slews is None or loads is None)
    groups = expand_groups(groups)
    stream = stream if stream is not None else sys.stderr
    offsets = nl.Offsets()
    lib = lib_name(die, kit.corner, vdd, temp)
    netlist = nl.write_cell_netlist(kit, cell, offsets, build / "netlist" / "nom" / f"{cell}.sp",
                                    header=f"die {die}, corner {kit.corner}")
    bench = Cell(kit, cell, netlist, vdd, temp, shipped)
    prof = bench.prof
    clk_arcs, clr_arcs, template = delay_arcs(prof)
    axes = template_axes(shipped, template)
    if slews is None or loads is None:
        grid = table_grid(cell, template, axes)
        slews = list(slews) if slews is not None else grid["slew"]
        loads = list(loads) if loads is not None else grid["load"]

    # what a kept group must match
    same = {"cell": cell, "lib": lib, "die": die, "kit": kit.name, "corner": kit.corner,
            "vdd": vdd, "temp": temp, "offsets": offsets.as_dict(), "estimate_sha256": None,
            "shipped_liberty": str(kit.shipped_liberty_path().name),
            "thresholds": {"delay_pct": bench.th.in_rise,
                           "slew_pct": [bench.th.slew_lo, bench.th.slew_hi]},
            "netlist_sha256": sha256_file(netlist)}
    out = out_path or build / "char" / lib / f"{cell}.json"
    fields = earlier_groups(out, same, groups, stream)

    decks = {}
    if "clock" in groups:
        decks["clock"] = [delay.clk_to_q_deck(bench, s, loads) for s in slews]
    if "reset" in groups:
        edges = {o: a["edge"] for o, a in clr_arcs.items()}
        decks["reset"] = [delay.reset_deck(bench, s, loads, edges) for s in slews]
    if "pins" in groups:
        decks["pins"] = [pins.pin_cap_deck(bench), pins.leakage_deck(bench)]
    batch = [d for ds in decks.values() for d in ds]
    print(f"[char] {cell} at {kit.corner}, {vdd:g} V, {temp:g} C: {len(batch)} decks "
          f"({len(slews)} slews x {len(loads)} loads) for {', '.join(groups)}",
          file=stream, flush=True)
    runner = Runner(kit, build, jobs, label=f"char {cell}", stream=stream)
    start = time.monotonic()
    results = runner.run(batch) if batch else []
    by_group, k = {}, 0
    for g, group_decks in decks.items():
        by_group[g] = results[k:k + len(group_decks)]
        k += len(group_decks)

    if "clock" in groups:
        fields["clock"] = {"arcs": delay.clock_fields(clk_arcs, template, slews, loads,
                                                      by_group["clock"]),
                           "netlist_sha256": same["netlist_sha256"]}
    if "reset" in groups:
        fields["reset"] = {"arcs": delay.reset_fields(clr_arcs, template, slews, loads,
                                                      by_group["reset"]),
                           "netlist_sha256": same["netlist_sha256"]}
    if "pins" in groups:
        capacitance, leakage = pins.pin_fields(bench, decks["pins"], by_group["pins"])
        fields["pins"] = {"capacitance": capacitance, "leakage": leakage,
                          "netlist_sha256": same["netlist_sha256"]}

    for g in CONSTRAINT_GROUPS:
        if g in groups:
            fields[g] = {"constraints": [], "netlist_sha256": same["netlist_sha256"]}
    if any(g in groups for g in CONSTRAINT_GROUPS):
        grids = constraint_grids(shipped, prof, cell, groups)
        for g, given in (constraint_axes_of or {}).items():
            grids[g].update(given)
        for con in constraint.measure(bench, shipped, runner, groups, grids, stream):
            fields[con_group(con)]["constraints"].append(con)
    elapsed = time.monotonic() - start

    held = [g for g in GROUPS if g in fields]
    measured = {g: fields[g]["netlist_sha256"] for g in held}
    record = {
        "generated_by": "murocor char (murocor/char/); do not edit",
        "cell": cell, "lib": lib, "die": die, "kit": kit.name, "corner": kit.corner,
        "vdd": vdd, "temp": temp, "offsets": same["offsets"],
        "estimate": None, "estimate_sha256": None,   # nominal: no die estimate behind it
        "netlist": str(netlist.relative_to(build.parent)) if build.parent in netlist.parents
        else str(netlist),
        "netlist_sha256": same["netlist_sha256"],
        "shipped_liberty": same["shipped_liberty"],
        "thresholds": same["thresholds"],
        "arcs": [a for g in ("clock", "reset") if g in fields for a in fields[g]["arcs"]],
        "constraints": [c for g in CONSTRAINT_GROUPS if g in fields
                        for c in fields[g]["constraints"]],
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
