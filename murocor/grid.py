from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .char.lookup import GridError, bilinear, interp1_index, linear, miss_ratio


def midpoints(axis: list) -> list:
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def refine_study(coarse_x: list, coarse_y: list, dense_x: list, dense_y: list, tables: dict) -> dict:
    """The worst miss ratio in each coarse interval of each axis ('worst_x', 'worst_y'), and the
    eight worst points ('top'), for tables measured on the dense grid. The coarse grid is a
    subset of the dense one. An interval is judged on the points off the coarse grid in its own
    axis alone, so each axis answers for its own bends. Points off the grid in both axes are
    scored in `top` only."""
    ix = [dense_x.index(v) for v in coarse_x]
    iy = [dense_y.index(v) for v in coarse_y]
    worst_x = [0.0] * (len(coarse_x) - 1)
    worst_y = [0.0] * (len(coarse_y) - 1)
    detail = []
    for name in sorted(tables):
        dense = tables[name]
        coarse = [[dense[i][j] for j in iy] for i in ix]
        for a, x in enumerate(dense_x):
            for b, y in enumerate(dense_y):
                if a in ix and b in iy:
                    continue
                r = miss_ratio(bilinear(coarse_x, coarse_y, coarse, x, y), dense[a][b])
                if b in iy:
                    i, _ = interp1_index(coarse_x, x)
                    worst_x[i] = max(worst_x[i], r)
                elif a in ix:
                    j, _ = interp1_index(coarse_y, y)
                    worst_y[j] = max(worst_y[j], r)
                detail.append((r, name, x, y))
    detail.sort(reverse=True)
    return {"worst_x": worst_x, "worst_y": worst_y, "top": detail[:8]}


def refine_line(coarse_x: list, dense_x: list, tables: dict) -> dict:
    """refine_study for one-axis tables: the worst miss ratio in each coarse interval."""
    ix = [dense_x.index(v) for v in coarse_x]
    worst = [0.0] * (len(coarse_x) - 1)
    detail = []
    for name in sorted(tables):
        dense = tables[name]
        coarse = [dense[i] for i in ix]
        for a, x in enumerate(dense_x):
            if a in ix:
                continue
            r = miss_ratio(linear(coarse_x, coarse, x), dense[a])
            i, _ = interp1_index(coarse_x, x)
            worst[i] = max(worst[i], r)
            detail.append((r, name, x, None))
    detail.sort(reverse=True)
    return {"worst_x": worst, "worst_y": [], "top": detail[:8]}


def _tables_of(record: dict) -> dict:
    out = {}
    for a in record["arcs"]:
        for tab, grid in a["tables"].items():
            out[f"{a['related_pin']}-{a['pin']}/{tab}"] = grid
    return out


def main(argv=None) -> int:
    from .char.profile import CharError
    from .cmdline import build_folder, guarded, parser, positive_int
    from .kit import KitError
    from .netlist import NetlistError
    from .spice import SpiceError
    ap = parser("python -m murocor.grid",
                description="Choose the points added to the shipped delay grid, or with "
                "--constraints to the recovery, removal and min_pulse_width grids, and write them "
                "to murocor/grid_points.json")
    ap.add_argument("--cell", default="sg13g2_dfrbp_1", help="the kit cell to study")
    ap.add_argument("--constraints", action="store_true",
                    help="study the recovery, removal and min_pulse_width grids instead")
    ap.add_argument("--share", type=float, default=0.5,
                    help="add a midpoint where the worst miss exceeds this share of the allowance")
    ap.add_argument("--jobs", type=positive_int, default=None,
                    help="ngspice runs at once (default: the core count)")
    ap.add_argument("--build", default="build", help="folder for run folders and cache")
    args = ap.parse_args(argv)
    go = constraint_study if args.constraints else study
    return guarded("murocor grid study", lambda: go(args, build_folder(args.build)),
                   (GridError, CharError, KitError, NetlistError, SpiceError))


def study(args, build: Path) -> int:
    from .char.profile import GRID_FILE, cell_profile, template_axes
    from .char.run import characterise
    from .kit import Kit
    kit = Kit.from_env()
    shipped = kit.shipped_liberty()
    prof = cell_profile(shipped, args.cell)
    first_arc = next(iter(prof["outputs"].values()))["arcs"][0]
    template = next(iter(first_arc["tables"].values()))
    axes = template_axes(shipped, template)
    xs, ys = axes["slew"], axes["load"]
    added = {"slew": [], "load": []}
    lines = [f"grid study of {args.cell} ({template}), nominal, tt, 1.2 V, 25 C; "
             f"a midpoint is added where the worst miss > {args.share:g} x max(5%, 2 ps)"]
    for level in (1, 2, 3, 4):
        dense_x = sorted(set(xs) | set(midpoints(xs)))
        dense_y = sorted(set(ys) | set(midpoints(ys)))
        out = build / "gridstudy" / f"{args.cell}.level{level}.json"
        characterise(kit, args.cell, "nominal", build, args.jobs, 1.2, 25.0, slews=dense_x,
                     loads=dense_y, out_path=out)
        record = json.loads(out.read_text())
        found = refine_study(xs, ys, dense_x, dense_y, _tables_of(record))
        lines.append(f"level {level}: slews {len(xs)}, loads {len(ys)}; worst miss per slew "
                     "interval " + ", ".join(f"{r:.2f}" for r in found["worst_x"])
                     + "; per load interval " + ", ".join(f"{r:.2f}" for r in found["worst_y"]))
        for r, name, x, y in found["top"][:4]:
            lines.append(f"  {name} at slew {x:g} ns, load {y:g} pF: {r:.2f} of the allowance")
        new_x = [m for m, r in zip(midpoints(xs), found["worst_x"]) if r > args.share]
        new_y = [m for m, r in zip(midpoints(ys), found["worst_y"]) if r > args.share]
        if level == 4 or not (new_x or new_y):
            verdict = ("no further point needed" if not (new_x or new_y)
                       else "still above: " + str(new_x + new_y))
            lines.append(f"level {level}: {verdict}")
            break
        added["slew"] += new_x
        added["load"] += new_y
        xs, ys = sorted(set(xs) | set(new_x)), sorted(set(ys) | set(new_y))
        lines.append(f"added slews {new_x}, loads {new_y}")

    write_points(GRID_FILE, args.cell, {template: added}, args.cell, lines)
    print("\n".join(lines))
    return 0


def write_points(path: Path, cell: str, entries: dict, study: str, lines: list) -> None:
    """Set a cell's entries ({template or group: {axis: points}}) and one study's output in
    grid_points.json, keeping the cell's other entries and every other cell."""
    points = json.loads(path.read_text()) if path.exists() else {"added": {}}
    cell_added = points["added"].setdefault(cell, {})
    for name, axes in entries.items():
        cell_added[name] = {k: [round(v, 6) for v in vs] for k, vs in axes.items()}
    points["generated_by"] = "python -m murocor.grid (murocor/grid.py); do not edit"
    points.setdefault("study", {})[study] = lines
    path.write_text(json.dumps(points, indent=1) + "\n")


def _constraint_tables(record: dict) -> tuple:
    """({name: 2-D table}, {name: 1-D table}) of the recovery, removal and pulse-width tables
    as written (the greater criterion, the worst case)."""
    two, one = {}, {}
    for c in record["constraints"]:
        for tab, grid in c["tables"].items():
            name = f"{c['pin']}/{c['timing_type']}/{tab}"
            (two if c["timing_type"] != "min_pulse_width" else one)[name] = grid
    return two, one


def constraint_study(args, build: Path) -> int:
    """The recovery, removal and min_pulse_width grids, refined as the delay grid is."""
    from .char.profile import GRID_FILE, cell_profile
    from .char.run import characterise, constraint_grids
    from .kit import Kit
    kit = Kit.from_env()
    shipped = kit.shipped_liberty()
    prof = cell_profile(shipped, args.cell)
    base = constraint_grids(shipped, prof, args.cell, ("recovery", "pulse"), added=False)
    xs, ys = base["recovery"]["constrained"], base["recovery"]["related"]
    px = base["pulse"]["constrained"]
    added = {"recovery": {"constrained": [], "related": []}, "pulse": {"constrained": []}}
    lines = [f"constraint grid study of {args.cell} (recovery and removal on "
             f"{base['recovery']['template']}, min_pulse_width on {base['pulse']['template']}), "
             f"nominal, tt, 1.2 V, 25 C; a midpoint is added where the worst miss > "
             f"{args.share:g} x max(5%, 2 ps)"]
    for level in (1, 2, 3, 4, 5):
        dense_x = sorted(set(xs) | set(midpoints(xs)))
        dense_y = sorted(set(ys) | set(midpoints(ys)))
        dense_p = sorted(set(px) | set(midpoints(px)))
        out = build / "gridstudy" / f"{args.cell}.constraints.level{level}.json"
        characterise(kit, args.cell, "nominal", build, args.jobs, 1.2, 25.0, out_path=out,
                     groups=("recovery", "pulse"),
                     constraint_axes_of={"recovery": {"constrained": dense_x, "related": dense_y},
                                         "pulse": {"constrained": dense_p}})
        two, one = _constraint_tables(json.loads(out.read_text()))
        found = refine_study(xs, ys, dense_x, dense_y, two)
        pulse_found = refine_line(px, dense_p, one)
        lines.append(f"level {level}: recovery and removal {len(xs)} x {len(ys)}, worst miss per "
                     "constrained interval " + ", ".join(f"{r:.2f}" for r in found["worst_x"])
                     + "; per related interval " + ", ".join(f"{r:.2f}" for r in found["worst_y"])
                     + f"; min_pulse_width {len(px)} slews, per interval "
                     + ", ".join(f"{r:.2f}" for r in pulse_found["worst_x"]))
        for r, name, x, y in sorted(found["top"][:3] + pulse_found["top"][:3], reverse=True)[:4]:
            at = f"constrained {x:g} ns" + (f", related {y:g} ns" if y is not None else "")
            lines.append(f"  {name} at {at}: {r:.2f} of the allowance")
        new_x = [m for m, r in zip(midpoints(xs), found["worst_x"]) if r > args.share]
        new_y = [m for m, r in zip(midpoints(ys), found["worst_y"]) if r > args.share]
        new_p = [m for m, r in zip(midpoints(px), pulse_found["worst_x"]) if r > args.share]
        new = new_x + new_y + new_p
        if level == 5 or not new:
            lines.append(f"level {level}: " + (f"still above: {new}" if new
                                               else "no further point needed"))
            break
        added["recovery"]["constrained"] += new_x
        added["recovery"]["related"] += new_y
        added["pulse"]["constrained"] += new_p
        xs, ys = sorted(set(xs) | set(new_x)), sorted(set(ys) | set(new_y))
        px = sorted(set(px) | set(new_p))
        lines.append(f"added recovery constrained slews {new_x}, related slews {new_y}; "
                     f"min_pulse_width slews {new_p}")

    write_points(GRID_FILE, args.cell, added, f"{args.cell} constraints", lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
