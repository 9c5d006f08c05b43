"""Write reports/fab.md from every campaign of `murocor fab`:

    python -m murocor.report_fab [--build build] [--out reports/fab.md]

It reads build/fab/{campaign}/campaign.json and each die's die{k}.json and die{k}.csv (through
`murocor.fab.read_die`). A folder there that is not a campaign is an error, never skipped.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from . import fab
from . import sensors as S
from .cmdline import report_main
from .report_sensors import ReportError, _f, _table

CAMPAIGN_KEYS = ("campaign", "inputs", "decks", "core_seconds", "nominal_MHz")


def campaign_folders(build: Path) -> list:
    """Every campaign folder under build/fab, sorted by name. Hidden folders are the staging
    folders fab renames into place, so they are passed over."""
    root = Path(build) / "fab"
    if not root.exists():
        return []
    folders = sorted(p for p in root.iterdir() if not p.name.startswith("."))
    for p in folders:
        if not p.is_dir() or not (p / "campaign.json").exists():
            raise ReportError(f"{p} is not a campaign of `murocor fab` (no campaign.json); "
                              "remove it or move it out of build/fab")
    return folders


def _num(x, nd=2) -> str:
    """x to nd decimals, with no sign on a value that rounds to zero; '-' for no number."""
    if x is None or not math.isfinite(x):
        return "-"
    text = f"{x:.{nd}f}"
    return text.lstrip("-") if text.strip("-0.") == "" else text


def read_record(folder: Path) -> dict:
    """campaign.json of one campaign folder, checked against the folder's name."""
    folder = Path(folder)
    path = folder / "campaign.json"
    try:
        rec = json.loads(path.read_text())
        missing = [k for k in CAMPAIGN_KEYS if k not in rec]
        if missing:
            raise KeyError(", ".join(missing))
        name = fab.Inputs(**rec["inputs"]).name
    except FileNotFoundError:
        raise ReportError(f"{folder} is not a campaign of `murocor fab` (no campaign.json)") from None
    except KeyError as exc:
        raise ReportError(f"{path} lacks {exc.args[0]}: garbled or from an older murocor") from None
    except (ValueError, TypeError, AttributeError) as exc:
        raise ReportError(f"{path} is garbled ({type(exc).__name__}: {exc})") from None
    if name != folder.name or rec["campaign"] != folder.name:
        raise ReportError(f"{path}: its inputs give campaign {name}, it names {rec['campaign']}, "
                          f"the folder is {folder.name}")
    return rec


def read_campaign(folder: Path) -> tuple:
    """(campaign record, [(die record, rows)] for dies 1..chips) of one campaign folder."""
    folder = Path(folder)
    rec = read_record(folder)
    inputs = rec["inputs"]
    chips = inputs["chips"]
    extra = sorted(p.name for p in folder.glob("die*.json")
                   if p.stem[3:] not in {str(k) for k in range(1, chips + 1)})
    if extra:
        raise ReportError(f"{folder}: {', '.join(extra)} beyond the campaign's {chips} dies")
    dies = []
    for k in range(1, chips + 1):
        die, rows = fab.read_die(folder / f"die{k}.json")
        same = {"campaign": folder.name, "die": k, "sensors": inputs["sensors"],
                "instances": inputs["instances"], "global_only": inputs["global_only"]}
        differ = [key for key, v in same.items() if die[key] != v]
        if differ:
            raise ReportError(f"{folder / f'die{k}.json'}: {', '.join(differ)} differ from "
                              "campaign.json")
        dies.append((die, rows))
    return rec, dies


def command(inputs: dict) -> str:
    """The `murocor fab` command line that makes a campaign of these inputs."""
    g, r = inputs["sigma_g"], inputs["sigma_r"]
    for what, sigma in (("sigma_G", g), ("sigma_R", r)):
        if sigma["vth_n"] != sigma["vth_p"] or sigma["l_n"] != sigma["l_p"]:
            raise ReportError(f"{what} differs between n and p ({sigma}), which no `murocor fab` "
                              "command line gives")
    flags = [f"--chips {inputs['chips']}"]
    if inputs["stages"] == fab.SCALES["ci"]["stages"]:
        flags.append("--scale ci")
        scale = fab.SCALES["ci"]
    else:
        scale = fab.SCALES["paper"]
        if inputs["stages"] != scale["stages"]:
            flags.append(f"--stages {inputs['stages']}")
    if inputs["instances"] != scale["instances"]:
        flags.append(f"--instances {inputs['instances']}")
    flags.append(f"--seed {inputs['seed']}")
    sets = inputs["sets"]
    if list(sets) == ["sensors"]:
        flags.append(f"--sensors {','.join(inputs['sensors'])}")
    else:
        flags.append(f"--sets {','.join(sets)}")
        size = len(next(iter(sets.values())))
        if size != 4:
            flags.append(f"--set-size {size}")
    if inputs["global_only"]:
        flags.append("--global-only")
    if g["vth_n"] != S.SIGMA_G["vth_n"]:
        flags.append(f"--sigma-g-vth {g['vth_n']:g}")
    if g["l_n"] != S.SIGMA_G["l_n"]:
        flags.append(f"--sigma-g-l {g['l_n']:g}")
    if not inputs["global_only"]:
        if r["vth_n"] != S.SIGMA_R["vth_n"]:
            flags.append(f"--sigma-r-vth {r['vth_n']:g}")
        if r["l_n"] != S.SIGMA_R["l_n"]:
            flags.append(f"--sigma-r-l {r['l_n']:g}")
    if inputs["corner"] != "tt":
        flags.append(f"--corner {inputs['corner']}")
    return "murocor fab " + " ".join(flags)


def sensor_stats(rows: list, sensor: str) -> dict:
    """n, mean and sample sigma of dF (%) over the instances of one sensor that ran, and the
    instances that stopped, which are counted and never averaged in."""
    values = [float(r["dF_pct"]) for r in rows if r["sensor"] == sensor and r["status"] == "ok"]
    stopped = sum(1 for r in rows if r["sensor"] == sensor and r["status"] == "stopped")
    n = len(values)
    return {"n": n, "stopped": stopped,
            "mean": float(np.mean(values)) if n else math.nan,
            "sigma": float(np.std(values, ddof=1)) if n > 1 else math.nan,
            "values": values}


def run_line(rec: dict) -> str:
    return (f"Run: `{command(rec['inputs'])}` at commit {rec.get('commit', 'not recorded')} "
            f"({rec['decks']} decks, {rec['core_seconds'] / 60:.1f} core-minutes of ngspice, "
            "counting the seconds the cache recorded for decks it served).")


def campaign_section(folder: Path) -> list:
    rec, dies = read_campaign(folder)
    inputs = rec["inputs"]
    sensors = inputs["sensors"]
    g, r = inputs["sigma_g"], inputs["sigma_r"]
    sets = inputs["sets"]
    chosen = ("sensors named on the command line" if list(sets) == ["sensors"] else
              "the " + " and ".join(sets) + " set" + ("s" if len(sets) > 1 else "")
              + " of the sensors run")
    if inputs["global_only"]:
        how = ("Global offsets only (sigma_R = 0), so each sensor is one deck a die, given to "
               f"all {inputs['instances']} instances.")
    else:
        how = (f"{inputs['instances']} instances of each sensor a die, each with its own random "
               f"offsets (sigma_R {r['vth_n']:g} mV on Vth, {r['l_n']:g} nm on L).")
    dies_text = f"{inputs['chips']} die" + ("s" if inputs["chips"] != 1 else "")
    out = [f"### {dies_text}, {inputs['stages']} stages, seed {inputs['seed']} "
           f"(`{folder.name}`)", "",
           f"{dies_text.capitalize()} at corner {inputs['corner']}, "
           + ("G = 0 (sigma_G 0)" if not any(g.values()) else
              f"G drawn with sigma_G {g['vth_n']:g} mV on Vth and {g['l_n']:g} nm on L")
           + f". {how} Sensors: "
           f"{', '.join(sensors)} ({chosen}). Nominal frequencies: "
           + ", ".join(f"{s} {_f(f, 1)} MHz" for s, f in rec["nominal_MHz"].items()) + ".", "",
           run_line(rec), ""]
    cell_head = "dF %" if inputs["global_only"] else "dF % mean (sigma)"
    body = []
    for die, rows in dies:
        G = die["truth"]["G"]
        cells, stopped = [], []
        for s in sensors:
            st = sensor_stats(rows, s)
            if inputs["global_only"]:
                if len(set(st["values"])) > 1:
                    raise ReportError(f"{folder}/die{die['die']}.csv: {s} has unequal dF over "
                                      "the instances of a global-only campaign")
                cell = _num(st["mean"]) if st["n"] else "-"
            else:
                cell = f"{_num(st['mean'])} ({_num(st['sigma'])})" if st["n"] else "-"
            if st["stopped"]:
                cell += f", {st['stopped']} stopped"
                stopped.append(f"{s}: {st['stopped']}")
            cells.append(cell)
        count = die["stopped_count"]
        body.append([die["die"], *(_num(G[k]) for k in ("dvth_n_mV", "dvth_p_mV", "dl_n_nm",
                                                         "dl_p_nm")), *cells,
                     f"{count} ({', '.join(stopped)})" if count else "0"])
    out += _table(["die", "G vth_n mV", "G vth_p mV", "G l_n nm", "G l_p nm",
                   *(f"{s} {cell_head}" for s in sensors), "stopped"], body)
    total = sum(d["stopped_count"] for d, _ in dies)
    if total:
        out += ["", f"{total} instance(s) stopped (no oscillation within {fab.WINDOW:g} times the "
                "nominal time). They are counted above and left out of every mean and sigma."]
    return out + [""]


def write(build: Path, out: Path) -> None:
    lines = ["# Virtual dies (murocor fab)", "",
             "Generated by `python -m murocor.report_fab` (murocor/report_fab.py) from "
             "build/fab/*/ (campaign.json, die{k}.json, die{k}.csv); do not edit.", "",
             "Each die carries one global offset G on every transistor (seed stream 1), and each "
             "ring instance its own random offset a transistor (stream 2), used at every supply "
             "of its RO type. Every sample is one ring deck, and dF is its frequency shift from "
             "the sensor's nominal ring, in %. The sigma is the sample sigma over the die's "
             "instances that ran.", ""]
    folders = campaign_folders(build)
    if not folders:
        lines += ["No campaign of `murocor fab` was found in build/fab/.", ""]
    for folder in folders:
        lines += campaign_section(folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    return report_main("report_fab", "reports/fab.md", write, (ReportError, fab.FabError), argv)


if __name__ == "__main__":
    sys.exit(main())
