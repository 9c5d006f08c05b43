"""Write reports/sensors.md from the sensors' recorded studies and runs:

    python -m murocor.report_sensors [--build build]

It reads murocor/ro_sizes.json (sizing sweep), murocor/ro_screening.json (screening) and every
build/sensors/{key}/ run there is (sensitivity.csv, roset.json, timestep.json). The report says
so at its top. Its figures are copied from those files, but for the screened-out candidates'
notes (murocor/sensors.py), which quote the earlier run they name.
"""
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


def _f(x, nd=2):
    try:
        return f"{float(x):.{nd}f}"
    except (TypeError, ValueError):
        return "-"


class ReportError(RuntimeError):
    pass


def read_run(d: Path) -> tuple:
    """(rows, roset, steps) of one run folder, which must hold one run: its name is the key of
    the inputs roset.json records, and sensitivity.csv has a row for each of those sensors."""
    try:
        rows = list(csv.DictReader(open(d / "sensitivity.csv", newline="")))
        ro = json.loads((d / "roset.json").read_text())
        steps = json.loads((d / "timestep.json").read_text())
        key = S.run_key(ro["stages"], ro["supplies"], ro["corner"], ro["types"], ro["set_size"])
        sensors = [r["sensor"] for r in rows]
        for name in ("estimation", "eq4-best", "eq4-worst"):
            ro["sets"][name]["set"], ro["sets"][name]["vth_gain"]
    except FileNotFoundError as exc:
        raise ReportError(f"{d}: {Path(exc.filename).name} is missing") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise ReportError(f"{d}: garbled or from an older murocor ({type(exc).__name__}: {exc}); "
                          "remove it or rerun `murocor sensors`") from None
    if key != d.name or ro.get("key") != d.name:
        raise ReportError(f"{d}: roset.json was written for {ro.get('key')!r}, not this folder")
    want = [S.sensor_name(t, v) for t in ro["types"] for v in ro["supplies"]]
    if sensors != want:
        raise ReportError(f"{d}: sensitivity.csv has sensors {sensors}, roset.json's inputs give "
                          f"{want}: the folder mixes runs")
    return rows, ro, steps


def run_section(d: Path) -> list:
    rows, ro, steps = read_run(d)
    flags = []
    if ro["types"] != [n for n, t in S.ro_types().items() if not t.candidate_only]:
        flags.append(f"--types {','.join(ro['types'])}")
    if ro["set_size"] != 4:
        flags.append(f"--set-size {ro['set_size']}")
    extra = "".join(f" {f}" for f in flags)
    supplies = ",".join(f"{v:g}" for v in ro["supplies"])
    how = ("`make sensors`, that is `murocor sensors --scale ci --vdd-from-liberty`"
           if ro["stages"] == S.SCALES["ci"] and not flags else
           f"`murocor sensors --stages {ro['stages']} --vdd {supplies}{extra}`")
    at = ro.get("commit", "not recorded")
    out = [f"### {ro['stages']} stages (`{d.name}`)", "",
           f"Run: {how} at commit {at} ({ro['decks']} decks, {ro['core_seconds'] / 60:.1f} core-minutes of "
           "ngspice, counting the seconds the cache recorded for decks it served). Sensitivities in % frequency per "
           "sigma_G (35 mV, 1 nm): k is the central difference of dF at -1 and +1 sigma_G, and c "
           "the curvature from the same three points (% per sigma_G^2).", ""]
    body = []
    for r in rows:
        if r.get("screening", "ok") != "ok":
            body.append([r["sensor"], r["paper"], "-", "-", "-", "-", "-", r["screening"]])
            continue
        body.append([r["sensor"], r["paper"], _f(r["f0_MHz"], 1),
                     *(f"{_f(r[f'k_{p}'])} ({_f(r[f'c_{p}'])})" for p in S.PARAMS), "ok"])
    out += _table(["sensor", "paper", "f0 MHz", "k vth_n (c)", "k vth_p (c)", "k l_n (c)",
                   "k l_p (c)", "screening"], body)
    sets = ro["sets"]
    best = sets["eq4-best"]
    out += ["", f"Sets of {ro['set_size']} ({ro['sets_scored']} scored). The estimation set has the "
            "least Vth error gain: the larger of the 2-norms of the vth_n and vth_p rows of its "
            "least-squares inverse K+, in sigma_G of Vth per % of dF. The Eq. (4) sets have the "
            "least and the greatest RMSE of pairwise angles from 90 degrees.", ""]
    out += _table(["set", "sensors", "Vth gain, sigma_G per %", "RMSE degrees", "cond(K)"],
                  [[name, ", ".join(x["set"]), _f(x["vth_gain"], 3), _f(x["rmse_deg"]),
                    f"{x['cond_K']:.3g}"] for name, x in sets.items()])
    out += ["", "Pairwise angles of the Eq. (4) best set: "
            + ", ".join(f"{k} {a:.1f}" for k, a in best["angles_deg"].items()) + ".",
            f"The paper's Eq. (4) sets (Sec. IV-A, 101 stages, eight RO types, HSPICE runs of "
            f"its own process): best {PAPER['best']} degrees, worst {PAPER['worst']} degrees; a comparison, "
            "not a mark.", "",
            "Time step against a 2 ps run (nominal ring at the typical supply):", ""]
    out += _table(["type", "vdd", "step ps", "f MHz", "f at 2 ps MHz", "difference %"],
                  [[s["type"], s["vdd"], s["step_ps"], s["f_MHz"], s["f_2ps_MHz"],
                    _f(s["diff_pct"], 4)] for s in steps])
    return out + [""]


def write(build: Path, out: Path) -> None:
    lines = ["# Sensors: RO#1 to RO#5, screening, sensitivities, the Eq. (4) sets and the estimation set", "",
             "Generated by `python -m murocor.report_sensors` (murocor/report_sensors.py) from "
             "murocor/ro_sizes.json, murocor/ro_screening.json and build/sensors/*/; do not edit.",
             "Corner tt, 25 C, the kit's models; every ring netlist from murocor's netlist writer.",
             ""]
    sup = ", ".join(f"{v:g} V ({f.name})" for v, f in S.supplies_from_liberty(
        S.Kit.from_env()))
    lines += [f"Supplies (`--vdd-from-liberty`): {sup}.", ""]
    lines += ["## RO types", ""]
    lines += _table(["type", "paper", "stage", "a sensor?"],
                    [[t.name, t.paper, t.about, ("no: " + t.note) if t.candidate_only else "yes"]
                     for t in S.ro_types().values()])
    lines += [""]
    if S.SIZES_FILE.exists():
        sz = json.loads(S.SIZES_FILE.read_text())
        lines += ["## Sizing sweep for ro4 and ro5", "",
                  f"`python -m murocor.sensors --sweep` at {sz['vdd']:g} V, {sz['stages']} stages "
                  f"({sz['decks']} decks, {sz['core_seconds'] / 60:.1f} core-minutes of ngspice). Sizes "
                  f"{sz['sizes_order']} of the NMOS-switched (n) and PMOS-switched (p) loads; k "
                  "from +-1 sigma_G central differences, % per sigma_G; share = |k_L| / |k|.", ""]
        body = []
        for r in sz["rows"]:
            tag = " (ro4)" if r["sizes"] == sz["chosen"]["ro4"] else ""
            tag += " (ro5)" if r["sizes"] == sz["chosen"]["ro5"] else ""
            body.append([f"n {r['sizes']['nload']}, p {r['sizes']['pload']}{tag}", _f(r["f0_MHz"], 1),
                         ", ".join(_f(k) for k in r["k"]), _f(r["share_l_n"], 3),
                         _f(r["share_l_p"], 3)])
        lines += _table(["sizes", "f0 MHz", "k (vth_n, vth_p, l_n, l_p)", "share l_n",
                         "share l_p"], body) + [""]
    if S.SCREEN_FILE.exists():
        sc = json.loads(S.SCREEN_FILE.read_text())
        lines += ["## Screening at the trained box's corners", "",
                  f"`python -m murocor.sensors --screen`, {sc['stages']} stages, supplies "
                  f"{sc['supplies']} ({sc['decks']} decks, {sc['core_seconds'] / 60:.1f} "
                  f"core-minutes of ngspice, counting the seconds the cache recorded for decks it "
                  f"served). Points: G at +-{S.BOX_G_SIGMAS:g} sigma_G in all 16 sign "
                  f"patterns; each device of stage 0 alone at +{S.SCREEN_R_SIGMAS:g} sigma_R at "
                  f"sigma_R = {S.BOX_SIGMA_R_MAX:g} x nominal, on Vth and L together. A sensor "
                  f"that stops or slows more than {S.SCREEN_SLOW_MAX:g}x at any point is left out."
                  + ("" if sc.get("reading") == S.reading_record() else
                     " Its rings were read the earlier way ("
                     + (f"{sc['settle_count'][0]} periods dropped and {sc['settle_count'][1]} "
                        "counted at stage 0's node" if "settle_count" in sc else "not recorded")
                     + "), not as today's decks read them; it has not been run again since."),
                  ""]
        body = []
        for k, w in sc["worst"].items():
            lo = sc["left_out"].get(k)
            body.append([k, "stops" if w["slowdown"] is None else _f(w["slowdown"], 2), w["point"],
                         "left out: " + "; ".join(lo[:2]) + (f" (+{len(lo) - 2} more)" if len(lo) > 2 else "")
                         if lo else "kept"])
        lines += _table(["sensor", "worst slowdown", "at", "verdict"], body) + [""]
    lines += ["## Runs", ""]
    runs = sorted(p for p in (build / "sensors").glob("*/roset.json")
                  if not p.parent.name.startswith(".")) if (build / "sensors").exists() else []
    if not runs:
        lines += ["No run of `murocor sensors` was found in build/sensors/.", ""]
    for r in runs:
        lines += run_section(r.parent)
    if not any(json.loads(r.read_text())["stages"] == 101 for r in runs):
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
    a, b = rows(before), rows(after)
    if set(a) != set(b) or not a:
        raise ReportError(f"{before} and {after} hold other sensors: {sorted(a)} against {sorted(b)}")
    columns = [f"dF_{p}_{x:+g}" for p in S.PARAMS for x in S.SENS_POINTS]
    out = _table(["sensor", "f0 before MHz", "f0 after MHz", "f0 change ppm",
                  "largest dF change ppm", "at", f"within {limit_ppm:g} ppm"], [])
    worst_all = 0.0
    for name in sorted(a):
        try:
            f0a, f0b = float(a[name]["f0_MHz"]), float(b[name]["f0_MHz"])
            change = {c: 1e4 * abs(float(b[name][c]) - float(a[name][c])) for c in columns}
        except (KeyError, ValueError) as exc:
            raise ReportError(f"{name}: {exc}") from None
        at = max(sorted(change), key=lambda c: change[c])
        worst_all = max(worst_all, change[at])
        out.append(f"| {name} | {f0a} | {f0b} | {1e6 * (f0b / f0a - 1):+.1f} | {change[at]:.1f} | "
                   f"{at} | {'yes' if change[at] <= limit_ppm else 'no'} |")
    return out + ["", f"Largest dF change over every sensor: {worst_all:.1f} ppm."]


def main(argv=None) -> int:
    ap = parser("python -m murocor.report_sensors", description="Write reports/sensors.md, or "
                "with --compare print how two runs' figures differ")
    ap.add_argument("--build", default="build", help="the build folder sensors wrote to")
    ap.add_argument("--out", default="reports/sensors.md", help="the report")
    ap.add_argument("--compare", nargs=2, metavar=("BEFORE", "AFTER"),
                    help="two sensitivity.csv files of the same sensors")
    a = ap.parse_args(argv)

    def go() -> int:
        if a.compare:
            print("\n".join(compare(Path(a.compare[0]), Path(a.compare[1]))))
            return 0
        write(Path(a.build), Path(a.out))
        print(f"wrote {a.out}")
        return 0
    return guarded("murocor report_sensors", go, (ReportError, S.SensorError, S.KitError))


if __name__ == "__main__":
    sys.exit(main())
