from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from . import fab
from . import sensors as S
from .cmdline import report_main
from .report_sensors import ReportError, _fixed, _table

CAMPAIGN_KEYS = ("campaign", "inputs", "decks", "core_seconds", "nominal_MHz")


def campaign_folders(build: Path) -> list:
    """Every campaign folder under build/fab, sorted by name. Raises ReportError on a folder
    there that is not a campaign."""
    root = Path(build) / "fab"
    if not root.exists():
        return []
    # hidden folders are fab's staging folders, not yet renamed into place
    folders = sorted(p for p in root.iterdir() if not p.name.startswith("."))
    for folder in folders:
        if not folder.is_dir() or not (folder / "campaign.json").exists():
            raise ReportError(f"{folder} is not a campaign of `murocor fab` (no campaign.json); "
                              "remove it or move it out of build/fab")
    return folders


def _number(x, decimals=2) -> str:
    """x to the given decimals, with no sign on a value that rounds to zero; '-' for no number."""
    if x is None or not math.isfinite(x):
        return "-"
    text = f"{x:.{decimals}f}"
    return text.lstrip("-") if text.strip("-0.") == "" else text


def read_record(folder: Path) -> dict:
    """campaign.json of one campaign folder, checked against the folder's name."""
    folder = Path(folder)
    path = folder / "campaign.json"
    try:
        record = json.loads(path.read_text())
        missing = [k for k in CAMPAIGN_KEYS if k not in record]
        if missing:
            raise KeyError(", ".join(missing))
        name = fab.Inputs(**record["inputs"]).name
    except FileNotFoundError:
        raise ReportError(f"{folder} is not a campaign of `murocor fab` (no campaign.json)"
                          ) from None
    except KeyError as exc:
        raise ReportError(f"{path} lacks {exc.args[0]}: garbled or from an older murocor") from None
    except (ValueError, TypeError, AttributeError) as exc:
        raise ReportError(f"{path} is garbled ({type(exc).__name__}: {exc})") from None
    if name != folder.name or record["campaign"] != folder.name:
        raise ReportError(f"{path}: its inputs give campaign {name}, it names "
                          f"{record['campaign']}, the folder is {folder.name}")
    return record


def read_campaign(folder: Path) -> tuple:
    """(campaign record, [(die record, rows)] for dies 1..chips) of one campaign folder."""
    folder = Path(folder)
    record = read_record(folder)
    inputs = record["inputs"]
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
    return record, dies


def command(inputs: dict) -> str:
    """The `murocor fab` command line that makes a campaign of these inputs."""
    sigma_g, sigma_r = inputs["sigma_g"], inputs["sigma_r"]
    for what, sigma in (("sigma_G", sigma_g), ("sigma_R", sigma_r)):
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
    if sigma_g["vth_n"] != S.SIGMA_G["vth_n"]:
        flags.append(f"--sigma-g-vth {sigma_g['vth_n']:g}")
    if sigma_g["l_n"] != S.SIGMA_G["l_n"]:
        flags.append(f"--sigma-g-l {sigma_g['l_n']:g}")
    if not inputs["global_only"]:
        if sigma_r["vth_n"] != S.SIGMA_R["vth_n"]:
            flags.append(f"--sigma-r-vth {sigma_r['vth_n']:g}")
        if sigma_r["l_n"] != S.SIGMA_R["l_n"]:
            flags.append(f"--sigma-r-l {sigma_r['l_n']:g}")
    if inputs["corner"] != "tt":
        flags.append(f"--corner {inputs['corner']}")
    return "murocor fab " + " ".join(flags)


def sensor_stats(rows: list, sensor: str) -> dict:
    """n, mean and sample sigma of dF (%) over the instances of one sensor that ran, and the
    count of those that stopped, which are never averaged in."""
    values = [float(r["dF_pct"]) for r in rows if r["sensor"] == sensor and r["status"] == "ok"]
    stopped = sum(1 for r in rows if r["sensor"] == sensor and r["status"] == "stopped")
    n = len(values)
    return {"n": n, "stopped": stopped,
            "mean": float(np.mean(values)) if n else math.nan,
            "sigma": float(np.std(values, ddof=1)) if n > 1 else math.nan,
            "values": values}


def run_line(record: dict) -> str:
    return (f"Run: `{command(record['inputs'])}` at commit {record.get('commit', 'not recorded')} "
            f"({record['decks']} decks, {record['core_seconds'] / 60:.1f} core-minutes of ngspice, "
            "counting the seconds the cache recorded for decks it served).")


def campaign_section(folder: Path) -> list:
    record, dies = read_campaign(folder)
    inputs = record["inputs"]
    sensors = inputs["sensors"]
    sigma_g, sigma_r = inputs["sigma_g"], inputs["sigma_r"]
    sets = inputs["sets"]
    chosen = ("sensors named on the command line" if list(sets) == ["sensors"] else
              "the " + " and ".join(sets) + " set" + ("s" if len(sets) > 1 else "")
              + " of the sensors run")
    if inputs["global_only"]:
        how = ("Global offsets only (sigma_R = 0), so each sensor is one deck a die, given to "
               f"all {inputs['instances']} instances.")
    else:
        how = (f"{inputs['instances']} instances of each sensor a die, each with its own random "
               f"offsets (sigma_R {sigma_r['vth_n']:g} mV on Vth, {sigma_r['l_n']:g} nm on L).")
    dies_text = f"{inputs['chips']} die" + ("s" if inputs["chips"] != 1 else "")
    out = [f"### {dies_text}, {inputs['stages']} stages, seed {inputs['seed']} "
           f"(`{folder.name}`)", "",
           f"{dies_text.capitalize()} at corner {inputs['corner']}, "
           + ("G = 0 (sigma_G 0)" if not any(sigma_g.values()) else
              f"G drawn with sigma_G {sigma_g['vth_n']:g} mV on Vth and {sigma_g['l_n']:g} nm "
              "on L")
           + f". {how} Sensors: "
           f"{', '.join(sensors)} ({chosen}). Nominal frequencies: "
           + ", ".join(f"{sensor} {_fixed(frequency, 1)} MHz"
                       for sensor, frequency in record["nominal_MHz"].items())
           + ".", "", run_line(record), ""]
    cell_head = "dF %" if inputs["global_only"] else "dF % mean (sigma)"
    body = []
    for die, rows in dies:
        G = die["truth"]["G"]
        cells, stopped = [], []
        for s in sensors:
            stats = sensor_stats(rows, s)
            if inputs["global_only"]:
                if len(set(stats["values"])) > 1:
                    raise ReportError(f"{folder}/die{die['die']}.csv: {s} has unequal dF over "
                                      "the instances of a global-only campaign")
                cell = _number(stats["mean"]) if stats["n"] else "-"
            else:
                cell = (f"{_number(stats['mean'])} ({_number(stats['sigma'])})" if stats["n"]
                        else "-")
            if stats["stopped"]:
                cell += f", {stats['stopped']} stopped"
                stopped.append(f"{s}: {stats['stopped']}")
            cells.append(cell)
        count = die["stopped_count"]
        body.append([die["die"], *(_number(G[k]) for k in ("dvth_n_mV", "dvth_p_mV", "dl_n_nm",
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
