from __future__ import annotations

import csv
import json
import sys
from pathlib import Path

from . import sensors as S
from .cmdline import guarded, parser

PAPER = {"best": 8.60, "worst": 89.3}


def _table(header: list, rows: list) -> list:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


def _fixed(x, decimals=2):
    try:
        return f"{float(x):.{decimals}f}"
    except (TypeError, ValueError):
        return "-"


class ReportError(RuntimeError):
    pass


def read_run(folder: Path) -> tuple:
    """(rows, roset, steps) of one run folder. Raises ReportError unless the folder's name is the
    key of the inputs roset.json records and sensitivity.csv has a row for each of its sensors."""
    try:
        rows = list(csv.DictReader(open(folder / "sensitivity.csv", newline="")))
        roset = json.loads((folder / "roset.json").read_text())
        steps = json.loads((folder / "timestep.json").read_text())
        key = S.run_key(roset["stages"], roset["supplies"], roset["corner"], roset["types"],
                        roset["set_size"])
        sensors = [r["sensor"] for r in rows]
        for name in ("estimation", "eq4-best", "eq4-worst"):
            roset["sets"][name]["set"], roset["sets"][name]["vth_gain"]
    except FileNotFoundError as exc:
        raise ReportError(f"{folder}: {Path(exc.filename).name} is missing") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise ReportError(f"{folder}: garbled or from an older murocor "
                          f"({type(exc).__name__}: {exc}); remove it or rerun `murocor sensors`"
                          ) from None
    if key != folder.name or roset.get("key") != folder.name:
        raise ReportError(f"{folder}: roset.json was written for {roset.get('key')!r}, not this "
                          "folder")
    want = [S.sensor_name(t, v) for t in roset["types"] for v in roset["supplies"]]
    if sensors != want:
        raise ReportError(f"{folder}: sensitivity.csv has sensors {sensors}, roset.json's inputs "
                          f"give {want}: the folder mixes runs")
    return rows, roset, steps


def run_section(folder: Path) -> list:
    rows, roset, steps = read_run(folder)
    flags = []
    if roset["types"] != [n for n, t in S.ro_types().items() if not t.candidate_only]:
        flags.append(f"--types {','.join(roset['types'])}")
    if roset["set_size"] != 4:
        flags.append(f"--set-size {roset['set_size']}")
    extra = "".join(f" {flag}" for flag in flags)
    supplies = ",".join(f"{v:g}" for v in roset["supplies"])
    how = ("`make sensors`, that is `murocor sensors --scale ci --vdd-from-liberty`"
           if roset["stages"] == S.SCALES["ci"] and not flags else
           f"`murocor sensors --stages {roset['stages']} --vdd {supplies}{extra}`")
    at = roset.get("commit", "not recorded")
    out = [f"### {roset['stages']} stages (`{folder.name}`)", "",
           f"Run: {how} at commit {at} ({roset['decks']} decks, "
           f"{roset['core_seconds'] / 60:.1f} core-minutes of ngspice, counting the seconds the "
           "cache recorded for decks it served). Sensitivities in % frequency per "
           "sigma_G (35 mV, 1 nm): k is the central difference of dF at -1 and +1 sigma_G, and c "
           "the curvature from the same three points (% per sigma_G^2).", ""]
    body = []
    for r in rows:
        if r.get("screening", "ok") != "ok":
            body.append([r["sensor"], r["paper"], "-", "-", "-", "-", "-", r["screening"]])
            continue
        body.append([r["sensor"], r["paper"], _fixed(r["f0_MHz"], 1),
                     *(f"{_fixed(r[f'k_{p}'])} ({_fixed(r[f'c_{p}'])})" for p in S.PARAMS), "ok"])
    out += _table(["sensor", "paper", "f0 MHz", "k vth_n (c)", "k vth_p (c)", "k l_n (c)",
                   "k l_p (c)", "screening"], body)
    sets = roset["sets"]
    best = sets["eq4-best"]
    out += ["", f"Sets of {roset['set_size']} ({roset['sets_scored']} scored). The estimation "
            "set has the least Vth error gain: the larger of the 2-norms of the vth_n and vth_p "
            "rows of its least-squares inverse K+, in sigma_G of Vth per % of dF. The Eq. (4) "
            "sets have the "
            "least and the greatest RMSE of pairwise angles from 90 degrees.", ""]
    out += _table(["set", "sensors", "Vth gain, sigma_G per %", "RMSE degrees", "cond(K)"],
                  [[name, ", ".join(chosen["set"]), _fixed(chosen["vth_gain"], 3),
                    _fixed(chosen["rmse_deg"]), f"{chosen['cond_K']:.3g}"]
                   for name, chosen in sets.items()])
    out += ["", "Pairwise angles of the Eq. (4) best set: "
            + ", ".join(f"{k} {a:.1f}" for k, a in best["angles_deg"].items()) + ".",
            f"The paper's Eq. (4) sets (Sec. IV-A, 101 stages, eight RO types, HSPICE runs of "
            f"its own process): best {PAPER['best']} degrees, worst {PAPER['worst']} degrees; a "
            "comparison, not a mark.", "",
            "Time step against a 2 ps run (nominal ring at the typical supply):", ""]
    out += _table(["type", "vdd", "step ps", "f MHz", "f at 2 ps MHz", "difference %"],
                  [[step["type"], step["vdd"], step["step_ps"], step["f_MHz"], step["f_2ps_MHz"],
                    _fixed(step["diff_pct"], 4)] for step in steps])
    return out + [""]


def write(build: Path, out: Path) -> None:
    lines = ["# Sensors: RO#1 to RO#5, screening, sensitivities, the Eq. (4) sets and the "
             "estimation set", "",
             "Generated by `python -m murocor.report_sensors` (murocor/report_sensors.py) from "
             "murocor/ro_sizes.json, murocor/ro_screening.json and build/sensors/*/; do not edit.",
             "Corner tt, 25 C, the kit's models; every ring netlist from murocor's netlist writer.",
             ""]
    supplies = ", ".join(f"{v:g} V ({library.name})"
                         for v, library in S.supplies_from_liberty(S.Kit.from_env()))
    lines += [f"Supplies (`--vdd-from-liberty`): {supplies}.", ""]
    lines += ["## RO types", ""]
    lines += _table(["type", "paper", "stage", "a sensor?"],
                    [[t.name, t.paper, t.about, ("no: " + t.note) if t.candidate_only else "yes"]
                     for t in S.ro_types().values()])
    lines += [""]
    if S.SIZES_FILE.exists():
        sizes = json.loads(S.SIZES_FILE.read_text())
        lines += ["## Sizing sweep for ro4 and ro5", "",
                  f"`python -m murocor.sensors --sweep` at {sizes['vdd']:g} V, {sizes['stages']} "
                  f"stages ({sizes['decks']} decks, {sizes['core_seconds'] / 60:.1f} core-minutes "
                  f"of ngspice). Sizes {sizes['sizes_order']} of the NMOS-switched (n) and "
                  "PMOS-switched (p) loads; k from +-1 sigma_G central differences, % per "
                  "sigma_G; share = |k_L| / |k|.", ""]
        body = []
        for r in sizes["rows"]:
            tag = " (ro4)" if r["sizes"] == sizes["chosen"]["ro4"] else ""
            tag += " (ro5)" if r["sizes"] == sizes["chosen"]["ro5"] else ""
            body.append([f"n {r['sizes']['nload']}, p {r['sizes']['pload']}{tag}",
                         _fixed(r["f0_MHz"], 1), ", ".join(_fixed(k) for k in r["k"]),
                         _fixed(r["share_l_n"], 3), _fixed(r["share_l_p"], 3)])
        lines += _table(["sizes", "f0 MHz", "k (vth_n, vth_p, l_n, l_p)", "share l_n",
                         "share l_p"], body) + [""]
    if S.SCREEN_FILE.exists():
        screening = json.loads(S.SCREEN_FILE.read_text())
        lines += ["## Screening at the trained box's corners", "",
                  f"`python -m murocor.sensors --screen`, {screening['stages']} stages, supplies "
                  f"{screening['supplies']} ({screening['decks']} decks, "
                  f"{screening['core_seconds'] / 60:.1f} core-minutes of ngspice, counting the "
                  f"seconds the cache recorded for decks it served). Points: G at "
                  f"+-{S.BOX_G_SIGMAS:g} sigma_G in all 16 sign patterns; each device of stage 0 "
                  f"alone at +{S.SCREEN_R_SIGMAS:g} sigma_R at sigma_R = {S.BOX_SIGMA_R_MAX:g} x "
                  "nominal, on Vth and L together. A sensor "
                  f"that stops or slows more than {S.SCREEN_SLOW_MAX:g}x at any point is left out."
                  + ("" if screening.get("reading") == S.reading_record() else
                     " Its rings were read the earlier way ("
                     + (f"{screening['settle_count'][0]} periods dropped and "
                        f"{screening['settle_count'][1]} counted at stage 0's node"
                        if "settle_count" in screening else "not recorded")
                     + "), not as today's decks read them; it has not been run again since."),
                  ""]
        body = []
        for sensor, worst in screening["worst"].items():
            reasons = screening["left_out"].get(sensor)
            verdict = "kept"
            if reasons:
                verdict = "left out: " + "; ".join(reasons[:2])
                if len(reasons) > 2:
                    verdict += f" (+{len(reasons) - 2} more)"
            body.append([sensor, "stops" if worst["slowdown"] is None else
                         _fixed(worst["slowdown"], 2), worst["point"], verdict])
        lines += _table(["sensor", "worst slowdown", "at", "verdict"], body) + [""]
    lines += ["## Runs", ""]
    runs = sorted(p for p in (build / "sensors").glob("*/roset.json")
                  if not p.parent.name.startswith(".")) if (build / "sensors").exists() else []
    if not runs:
        lines += ["No run of `murocor sensors` was found in build/sensors/.", ""]
    for path in runs:
        lines += run_section(path.parent)
    if not any(json.loads(path.read_text())["stages"] == 101 for path in runs):
        lines += ["The 101-stage run (`murocor sensors --stages 101 --vdd-from-liberty`, outside "
                  "CI) has not been made yet: it is on signoff/pending.", ""]
    out.write_text("\n".join(lines) + "\n")


def compare(before: Path, after: Path, limit_ppm: float = 50.0) -> list:
    """Markdown rows comparing two sensitivity.csv files of the same sensors: each sensor's
    nominal frequency and the largest change of its 16 dF figures, in ppm of frequency."""
    def rows(path):
        try:
            return {r["sensor"]: r for r in csv.DictReader(open(path, newline=""))
                    if r.get("screening", "ok") == "ok"}
        except (OSError, KeyError) as exc:
            raise ReportError(f"{path}: {exc}") from None
    old, new = rows(before), rows(after)
    if set(old) != set(new) or not old:
        raise ReportError(f"{before} and {after} hold other sensors: {sorted(old)} against "
                          f"{sorted(new)}")
    columns = [f"dF_{p}_{x:+g}" for p in S.PARAMS for x in S.SENS_POINTS]
    out = _table(["sensor", "f0 before MHz", "f0 after MHz", "f0 change ppm",
                  "largest dF change ppm", "at", f"within {limit_ppm:g} ppm"], [])
    worst_all = 0.0
    for name in sorted(old):
        try:
            f0_before, f0_after = float(old[name]["f0_MHz"]), float(new[name]["f0_MHz"])
            change = {c: 1e4 * abs(float(new[name][c]) - float(old[name][c])) for c in columns}
        except (KeyError, ValueError) as exc:
            raise ReportError(f"{name}: {exc}") from None
        at = max(sorted(change), key=lambda c: change[c])
        worst_all = max(worst_all, change[at])
        out.append(f"| {name} | {f0_before} | {f0_after} | "
                   f"{1e6 * (f0_after / f0_before - 1):+.1f} | {change[at]:.1f} | {at} | "
                   f"{'yes' if change[at] <= limit_ppm else 'no'} |")
    return out + ["", f"Largest dF change over every sensor: {worst_all:.1f} ppm."]


def main(argv=None) -> int:
    ap = parser("python -m murocor.report_sensors", description="Write reports/sensors.md, or "
                "with --compare print how two runs' figures differ")
    ap.add_argument("--build", default="build", help="the build folder sensors wrote to")
    ap.add_argument("--out", default="reports/sensors.md", help="the report")
    ap.add_argument("--compare", nargs=2, metavar=("BEFORE", "AFTER"),
                    help="two sensitivity.csv files of the same sensors")
    args = ap.parse_args(argv)

    def go() -> int:
        if args.compare:
            print("\n".join(compare(Path(args.compare[0]), Path(args.compare[1]))))
            return 0
        write(Path(args.build), Path(args.out))
        print(f"wrote {args.out}")
        return 0
    return guarded("murocor report_sensors", go, (ReportError, S.SensorError, S.KitError))


if __name__ == "__main__":
    sys.exit(main())
