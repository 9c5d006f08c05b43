from __future__ import annotations

import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cmdline import build_folder, default_jobs, guarded, parser, positive_int
from ..files import source_commit, write_atomic
from .lookup import ALLOW_PCT, ALLOW_PS, GridError, bilinear, linear
from ..kit import CORNERS, Kit, KitError, read_liberty, sha256_file, unquote
from ..spice import Runner, SpiceError
from . import constraint, delay
from .profile import Cell, CharError, cell_profile, constraint_axes, lib_name

NOM_LIB = "murocor_nom_tt_1p20V_25C"
KINDS = ("recovery_rising", "removal_rising", "min_pulse_width")
TABLES = ("rise_constraint", "fall_constraint")
OUT_DIR = Path("unseen")


class UnseenError(RuntimeError):
    pass


@dataclass
class Point:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    point: str                  # first, mixed, middle or last
    constrained: float          # constrained_pin_transition, ns
    related: float | None       # related_pin_transition, ns; None for a pulse width
    table_ns: float

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.pin}/{self.timing_type}/{self.table}/{self.point}"

    @property
    def kind(self) -> str:
        return self.timing_type.split("_rising")[0]


# reading the written tables
def _index(group, key: str) -> list:
    return [float(v) for v in np.asarray(group.get_array(key), dtype=float).ravel()]


def read_table(lib, group, what: str) -> dict:
    """One written constraint table as {'template', 'constrained', 'related', 'values'}, values
    as [constrained][related] (or one list), whatever order the template's variable_1 and
    variable_2 give. The table's own index_1/index_2 are taken, the template's where it has none.
    Anything that does not fit is an UnseenError naming `what`."""
    try:
        template = unquote(group.args[0])
        axes = constraint_axes(lib, template)
        order = axes["order"]
        index = {}
        for k, name in enumerate(order, 1):
            index[name] = (_index(group, f"index_{k}") if group.get(f"index_{k}") is not None
                           else list(axes[name]))
        if group.get(f"index_{len(order) + 1}") is not None:
            raise UnseenError(f"index_{len(order) + 1} on a template of {len(order)} variables")
        values = np.asarray(group.get_array("values"), dtype=float)
    except UnseenError as exc:
        raise UnseenError(f"{what} can't be read: {exc}") from None
    except (CharError, KeyError, IndexError, TypeError, ValueError, AttributeError) as exc:
        raise UnseenError(f"{what} can't be read ({type(exc).__name__}: {exc})") from None
    for name, axis in index.items():
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise UnseenError(f"{what} can't be read: its {name} axis {axis} does not rise "
                              "strictly")
    if not np.all(np.isfinite(values)):
        raise UnseenError(f"{what} can't be read: values that are not numbers")
    if order == ["constrained"]:
        n = len(index["constrained"])
        if values.shape not in ((n,), (1, n)):
            raise UnseenError(f"{what} can't be read: values of shape {values.shape} for {n} "
                              "points")
        grid = values.ravel().tolist()
    elif sorted(order) == ["constrained", "related"]:
        shape = tuple(len(index[name]) for name in order)
        if values.shape != shape:
            raise UnseenError(f"{what} can't be read: values of shape {values.shape} for "
                              f"{shape[0]} x {shape[1]} points")
        grid = values.tolist() if order[0] == "constrained" else values.T.tolist()
    else:
        raise UnseenError(f"{what} can't be read: template {template} has axes {order}")
    return {"template": template, "constrained": index["constrained"],
            "related": index.get("related"), "values": grid}


def written_tables(lib, cell) -> dict:
    """{(pin, related_pin, timing_type, table): read_table} of every recovery, removal and
    min_pulse_width table of one written cell group."""
    name = unquote(cell.args[0])
    out = {}
    for pin in cell.get_groups("pin"):
        pname = unquote(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = timing.get("timing_type")
            if kind is None or unquote(kind) not in KINDS:
                continue
            kind = unquote(kind)
            related = unquote(timing.get("related_pin") or "")
            for group in timing.groups:
                if group.group_name not in TABLES:
                    continue
                key = (pname, related, kind, group.group_name)
                what = f"{name} {pname} {kind} {group.group_name}"
                if key in out:
                    raise UnseenError(f"{what} is written twice")
                table = read_table(lib, group, what)
                if (kind == "min_pulse_width") != (table["related"] is None):
                    raise UnseenError(f"{what}: template {table['template']} has "
                                      f"{'one axis' if table['related'] is None else 'two axes'}")
                out[key] = table
    return out


def shipped_tables(shipped, cell: str) -> list:
    """(pin, related_pin, timing_type, table) of every recovery, removal and min_pulse_width
    table the kit's cell group has."""
    prof = cell_profile(shipped, cell)
    return sorted((c["pin"], c["related_pin"], c["timing_type"], tab)
                  for c in prof["constraints"] if c["timing_type"] in KINDS
                  for tab in c["tables"])


# the points
def _middle(axis: list, k: int) -> float:
    return (axis[k] + axis[k + 1]) / 2


def choose_points(constrained: list, related: list | None = None) -> dict:
    """{name: (constrained, related)} of a two-axis table: the middle of the first interval in
    both axes (first), the middle of the last constrained interval with that of the first
    related interval (mixed), and the middle of the last interval in both axes (last). A one-axis
    table gets {name: (constrained, None)}: the middles of its first interval, of the interval
    from index len // 2 - 1 to len // 2 (middle; the second of three intervals on four points)
    and of its last interval. Points that coincide (an axis too short) are refused."""
    if related is None:
        n = len(constrained)
        out = {"first": (_middle(constrained, 0), None),
               "middle": (_middle(constrained, n // 2 - 1), None),
               "last": (_middle(constrained, n - 2), None)}
    else:
        out = {"first": (_middle(constrained, 0), _middle(related, 0)),
               "mixed": (_middle(constrained, len(constrained) - 2), _middle(related, 0)),
               "last": (_middle(constrained, len(constrained) - 2),
                        _middle(related, len(related) - 2))}
    if len(set(out.values())) != len(out):
        raise UnseenError(f"axes {constrained} and {related} are too short for three points "
                          "off the grid")
    return out


def table_value(table: dict, x: float, y: float | None) -> float:
    if table["related"] is None:
        return linear(table["constrained"], table["values"], x)
    return bilinear(table["constrained"], table["related"], table["values"], x, y)


def library_points(path: Path) -> tuple:
    """(kit, shipped library, vdd, temp, points) of a written library. The library is refused
    when it is missing or garbled, is not a nominal library of a kit corner, lacks a recovery,
    removal or min_pulse_width table the kit's cell group has, or has a table that can't be read."""
    lib = read_liberty(path)
    try:
        vdd, temp = float(lib["nom_voltage"]), float(lib["nom_temperature"])
    except (KeyError, TypeError, ValueError) as exc:
        raise UnseenError(f"{path}: no nom_voltage or nom_temperature ({exc})") from None
    name = unquote(lib.args[0]) if lib.args else ""
    corners = [c for c in CORNERS if lib_name("nominal", c, vdd, temp) == name]
    if not corners:
        raise UnseenError(f"{path}: library {name!r} is not a nominal library at {vdd:g} V, "
                          f"{temp:g} C; the gate runs the kit's own SPICE, which is the nominal "
                          "die only")
    kit = Kit.from_env(corner=corners[0])
    shipped = kit.shipped_liberty()
    if (abs(float(shipped["nom_voltage"]) - vdd) > 1e-9
            or abs(float(shipped["nom_temperature"]) - temp) > 1e-9):
        raise UnseenError(f"{path} is at {vdd:g} V, {temp:g} C, the kit's library of corner "
                          f"{kit.corner} at {shipped['nom_voltage']} V, "
                          f"{shipped['nom_temperature']} C")
    cells = lib.get_groups("cell")
    if not cells:
        raise UnseenError(f"{path} holds no cell")
    points = []
    for cell in cells:
        cname = unquote(cell.args[0])
        try:
            want = shipped_tables(shipped, cname)
            prof = cell_profile(shipped, cname)
        except CharError as exc:
            raise UnseenError(f"{path}: {exc}") from None
        try:
            got = written_tables(lib, cell)
        except UnseenError as exc:
            raise UnseenError(f"{path}: {exc}") from None
        lacking = [k for k in want if k not in got]
        if lacking:
            raise UnseenError(f"{path}: {cname} lacks " + ", ".join(
                f"{pin} {kind} {tab} (related {rel})" for pin, rel, kind, tab in lacking)
                + ", which the kit's cell has")
        for (pin, rel, kind, tab), table in sorted(got.items()):
            _check_measured(prof, pin, rel, kind, tab)
            for label, (x, y) in choose_points(table["constrained"], table["related"]).items():
                points.append(Point(cname, pin, rel, kind, tab, label, x, y,
                                    table_value(table, x, y)))
    if not points:
        raise UnseenError(f"{path} has no recovery, removal or min_pulse_width table to check")
    return kit, shipped, vdd, temp, points


def _check_measured(prof: dict, pin: str, related: str, kind: str, table: str) -> None:
    """A written table must be one char measures, so its direct run is char's own."""
    if kind == "min_pulse_width":
        pulse_cases(prof, pin, table)
        return
    if pin != prof["clear"] or related != prof["clock"] or table != "rise_constraint":
        raise UnseenError(f"{prof['cell']} {pin} {kind} {table} related to {related} is not a "
                          "table char measures")


def pulse_cases(prof: dict, pin: str, table: str) -> list:
    """char's cases of one min_pulse_width table (constraint.pulse_cases)."""
    try:
        return constraint.pulse_cases(prof, pin, table)
    except CharError as exc:
        raise UnseenError(str(exc)) from None


# the direct runs
def direct_values(kit: Kit, shipped, vdd: float, temp: float, points: list, runner,
                  stream=None) -> list:
    """Each point's value as char's search finds it on the kit's own SPICE, one dict a point:
    value, taken_from (the criterion or case it came from), values (every criterion or case),
    decks and widenings. Every point's first bracket is its table value +-MARGIN_NS, and all
    points run in one search."""
    benches = {c: Cell(kit, c, kit.cells_spice, vdd, temp, shipped)
               for c in sorted({p.cell for p in points})}

    # relaxed clock-to-Q at each related slew, as constraint.measure takes it
    slews = sorted({(p.cell, p.related) for p in points if p.related is not None})
    relaxed_decks = [delay.clk_to_q_deck(benches[c], s, [constraint.CONSTRAINT_LOAD_PF],
                                         ".relaxed") for c, s in slews]
    relaxed = dict(zip(slews, runner.run(relaxed_decks))) if relaxed_decks else {}
    decks = {}
    for c, bench in benches.items():
        pos = next(o for o, v in bench.prof["outputs"].items() if v["positive"])

        def clk_to_q(captured, slew, c=c, pos=pos):
            key = f"l0_{pos}_cell_{'rise' if captured else 'fall'}".lower()
            return relaxed[(c, slew)][key] * delay.NS
        decks[c] = constraint.ConstraintDecks(bench, clk_to_q)

    tables, own = [], []
    for p in points:
        cell_decks = decks[p.cell]
        wide = (p.table_ns - constraint.MARGIN_NS, p.table_ns + constraint.MARGIN_NS)
        if p.related is None:
            mine = []
            for case in pulse_cases(cell_decks.cell.prof, p.pin, p.table):
                def deck(index, values, tag, case=case, x=p.constrained, d=cell_decks):
                    return d.pulse(case, x, values, tag)

                def ok(index, measures, n, case=case, d=cell_decks):
                    return d.pulse_ok(case, measures, n)
                mine.append(constraint.Table(f"{p.name}/{case}", [[p.constrained]], deck, ok,
                                             wide=wide, floor=0.0))
        else:
            mine = [constraint.recovery_removal_table(cell_decks, p.name, [p.constrained],
                                                      [p.related], (p.kind,), near=p.table_ns)]
        own.append(mine)
        tables += mine
    constraint.search(tables, runner, stream)

    out = []
    for p, mine in zip(points, own):
        if p.related is None:
            values = {t.name.rsplit("/", 1)[1]: t.values["value"][(0,)] for t in mine}
        else:
            values = constraint.recovery_removal_values(mine[0], p.kind, (0, 0))
        (value,), (pick,) = constraint.worse({k: [v] for k, v in values.items()})
        out.append({"value": value, "taken_from": pick, "values": values,
                    "decks": sum(t.stats["decks"] for t in mine),
                    "widenings": sum(t.stats["widenings"] for t in mine)})
    return out


# the verdict
def judge(table_ns: float, direct_ns: float) -> dict:
    """A table value against its direct value: within ALLOW_PCT of the direct value or ALLOW_PS,
    whichever is larger."""
    error = abs(table_ns - direct_ns) * 1e3
    allowed = max(ALLOW_PCT / 100 * abs(direct_ns) * 1e3, ALLOW_PS)
    return {"error_ps": error, "allowed_ps": allowed, "ok": error <= allowed}


def class_of(row: dict) -> str:
    return f"{row['timing_type'].split('_rising')[0]} {row['pin']}"


def share(row: dict) -> float:
    return row["error_ps"] / row["allowed_ps"]


def worst_by_class(rows: list) -> dict:
    """{class: row} with the greatest error as a share of its allowance in each class
    (recovery, removal, min_pulse_width of each pin). Ties go to the first row in the order of
    cell, table and point, so the pick does not depend on the order the rows come in."""
    out = {}
    for row in sorted(rows, key=lambda r: (r["cell"], r["pin"], r["timing_type"], r["table"],
                                           r["point"])):
        k = class_of(row)
        if k not in out or share(row) > share(out[k]):
            out[k] = row
    return out


def markdown(worst: dict, run: dict) -> str:
    lines = ["| class | cell | point | slews (ns) | table (ns) | direct (ns) | error (ps) "
             "| allowed (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for k in sorted(worst):
        r = worst[k]
        at = ", ".join(f"{v:g}" for v in r["at"].values())
        lines.append(f"| {k} | {r['cell']} | {r['table']} {r['point']} | {at} | "
                     f"{r['table_ns']:.5f} | {r['direct_ns']:.5f} | {r['error_ps']:.2f} | "
                     f"{r['allowed_ps']:.2f} | {'within' if r['ok'] else 'miss'} |")
    lines.append("")
    lines.append(f"{run['points']} points, {run['misses']} missed; {run['decks']} decks "
                 f"({run['simulated']} simulated, {run['cache_hits']} from cache), "
                 f"{run['core_seconds']:.1f} core-seconds of ngspice "
                 f"({run['core_seconds_with_cache']:.1f} with the seconds the cache recorded), "
                 f"{run['widenings']} widenings.")
    return "\n".join(lines)


def gate(build: Path, lib: str, jobs: int, stream=None, out=None) -> int:
    stream = stream if stream is not None else sys.stderr
    out = out if out is not None else sys.stdout
    path = build / "lib" / f"{lib}.lib"
    kit, shipped, vdd, temp, points = library_points(path)
    print(f"[unseen] {path}: {len(points)} points off the grid, {kit.corner}, {vdd:g} V, "
          f"{temp:g} C, on {kit.cells_spice.name}", file=stream, flush=True)
    runner = Runner(kit, build, jobs, label="unseen", stream=stream)
    found = direct_values(kit, shipped, vdd, temp, points, runner, stream)

    rows = []
    for p, f in zip(points, found):
        at = {"constrained_pin_transition": p.constrained}
        if p.related is not None:
            at["related_pin_transition"] = p.related
        row = {k: v for k, v in asdict(p).items() if k not in ("constrained", "related")}
        row.update(at=at, direct_ns=f["value"], taken_from=f["taken_from"], values=f["values"],
                   decks=f["decks"], widenings=f["widenings"], **judge(p.table_ns, f["value"]))
        rows.append(row)
    worst = worst_by_class(rows)
    misses = [r for r in rows if not r["ok"]]
    stats = runner.stats
    run = {"points": len(rows), "misses": len(misses), "decks": stats["decks"],
           "simulated": stats["simulated"], "cache_hits": stats["hits"],
           "core_seconds": round(stats["seconds"], 2),
           "core_seconds_with_cache": round(stats["seconds_all"], 2),
           "widenings": sum(r["widenings"] for r in rows), "jobs": runner.jobs,
           "commit": source_commit()}
    record = {"generated_by": "python -m murocor.char.unseen (murocor/char/unseen.py); do not edit",
              "lib": lib, "library": str(path), "library_sha256": sha256_file(path),
              "kit": kit.name, "corner": kit.corner, "vdd": vdd, "temp": temp,
              "netlist": str(kit.cells_spice),
              "limit": {"pct": ALLOW_PCT, "ps": ALLOW_PS},
              "ok": not misses, "worst": worst, "points": rows, "run": run}
    dest = build / OUT_DIR / f"{lib}.json"
    write_atomic(dest, json.dumps(record, indent=1))
    print(markdown(worst, run), file=out, flush=True)
    print(f"[unseen] wrote {dest}", file=stream, flush=True)
    if not misses:
        return 0
    for r in misses:
        print(f"murocor unseen: miss: {r['cell']} {r['pin']} {r['timing_type']} {r['table']} at "
              f"the {r['point']} point ({', '.join(f'{k} {v:g} ns' for k, v in r['at'].items())}):"
              f" table {r['table_ns']:.5f} ns, direct {r['direct_ns']:.5f} ns, error "
              f"{r['error_ps']:.2f} ps, allowed {r['allowed_ps']:.2f} ps", file=stream)
    cells = {}
    for r in misses:
        cells[r["cell"]] = max(cells.get(r["cell"], 0.0), r["error_ps"])
    listed = ", ".join(f"{c} ({e:.2f} ps)" for c, e in sorted(cells.items()))
    print(f"murocor unseen: {len(misses)} of {len(rows)} points miss {ALLOW_PCT:g}% or "
          f"{ALLOW_PS:g} ps; a cell that misses is to be left out of the written library, which "
          f"is not built yet and stands on signoff/pending; the cells that miss: {listed}",
          file=stream)
    return 1


def main(argv=None) -> int:
    ap = parser("python -m murocor.char.unseen",
                description="Check recovery, removal and min_pulse_width of a written library at "
                "three points off the grid of each table against direct runs on the kit's SPICE")
    ap.add_argument("--build", default="build", help="the build folder char wrote to")
    ap.add_argument("--jobs", type=positive_int, default=default_jobs(),
                    help="ngspice runs at once (default: %(default)s, the core count)")
    ap.add_argument("--lib", default=NOM_LIB, help="the written library, build/lib/{lib}.lib")
    a = ap.parse_args(argv)
    return guarded("murocor unseen", lambda: gate(build_folder(a.build), a.lib, a.jobs),
                   (UnseenError, CharError, KitError, SpiceError, GridError))


if __name__ == "__main__":
    sys.exit(main())
