from __future__ import annotations

import math
import sys
from pathlib import Path

from . import fab
from . import netlist as nl
from . import report_estimate
from . import sensors as S
from .cmdline import report_main
from .estimate import model as M
from .estimate import record as R
from .estimate import train as T
from .kit import Kit, KitError
from .report_fab import (ReportError, _number, campaign_folders, read_campaign, read_record,
                         run_line, sensor_stats)
from .report_sensors import _table

# the paper's Fig. 1
PAPER_FIG1 = {"ro1": {"paper": "RO#1 (normal inverters)", "mean": -1.43, "sigma": 1.23},
              "ro2": {"paper": "RO#2 (Vth_n-sensitive)", "mean": -10.8, "sigma": 3.83}}
PAPER_SCALE = {"stages": 101, "samples": 500, "vdd": 0.9}
# the paper's Tables III to V
PAPER_TABLE3 = {"eq4-best": ("Best", (2.19, 4.24, 0.69, 1.00)),
                "eq4-worst": ("Worst", (63.94, 34.40, 2.79, 2.09))}
PAPER_TABLE4 = {"mle": ("Proposed", (0.54, 4.03, 1.23, 2.11)),
                "inverse": ("Conventional", (8.51, 13.71, 1.49, 0.54))}
PAPER_TABLE5 = (6.30, 2.91, 0.13, 0.10)
PAPER_DIES = {"global-only": 31, "main": 3}


def is_fig1(inputs: dict) -> bool:
    """Whether a campaign has Fig. 1's inputs: sensors exactly ro1 and ro2 at one supply,
    sigma_G 0 on every parameter (so G = 0), random offsets on, one die."""
    try:
        parsed = sorted(fab.parse_sensor(s) for s in inputs["sensors"])
    except fab.FabError:
        return False
    return ([t for t, _ in parsed] == ["ro1", "ro2"] and parsed[0][1] == parsed[1][1]
            and inputs["chips"] == 1 and not inputs["global_only"]
            and all(inputs["sigma_g"][p] == 0 for p in S.PARAMS))


def fig1_folders(build: Path) -> list:
    return [f for f in campaign_folders(build) if is_fig1(read_record(f)["inputs"])]


def standard_errors(sigma: float, n: int) -> tuple:
    """Standard errors of a mean (sigma/sqrt(n)) and of a sample sigma (sigma/sqrt(2(n-1)))."""
    if n < 2 or not math.isfinite(sigma):
        return math.nan, math.nan
    return sigma / math.sqrt(n), sigma / math.sqrt(2 * (n - 1))


def fig1_campaign(folder: Path) -> tuple:
    """(record, {ro type: sensor statistics}) of one Fig. 1 campaign."""
    record, dies = read_campaign(folder)
    _, rows = dies[0]
    return record, {fab.parse_sensor(s)[0]: dict(sensor_stats(rows, s), sensor=s)
                    for s in record["inputs"]["sensors"]}


def fig1_section(folder: Path, record: dict, stats: dict) -> list:
    inputs = record["inputs"]
    supply = inputs["supplies"][0]
    sigma_r = inputs["sigma_r"]
    out = [f"### {inputs['stages']} stages, {inputs['instances']} instances at {supply:g} V "
           f"(`{folder.name}`)", "",
           f"One die with G = 0, so each instance differs from the nominal ring only by its own "
           f"random offsets (sigma_R {sigma_r['vth_n']:g} mV on Vth, {sigma_r['l_n']:g} nm on L). "
           "Scale: "
           f"{inputs['stages']} stages, {inputs['instances']} instances of each ring.", "",
           run_line(record), ""]
    body = []
    for ro in ("ro1", "ro2"):
        measured, paper = stats[ro], PAPER_FIG1[ro]
        se_mean, se_sigma = standard_errors(measured["sigma"], measured["n"])
        body.append([measured["sensor"], paper["paper"], measured["n"], measured["stopped"],
                     _number(measured["mean"]), _number(se_mean), _number(measured["sigma"]),
                     _number(se_sigma), f"{paper['mean']:g}", f"{paper['sigma']:g}"])
    out += _table(["sensor", "paper", "n", "stopped", "mean dF %", "SE", "sigma dF %", "SE",
                   "paper mean %", "paper sigma %"], body)
    return out + [""]


def plot_fig1(campaigns: list, path: Path) -> None:
    """One row of histograms a campaign, ro1 and ro2 side by side."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(len(campaigns), 2, figsize=(6, 3 * len(campaigns)), squeeze=False)
    for row, (record, stats) in zip(axes, campaigns):
        inputs = record["inputs"]
        for ax, ro in zip(row, ("ro1", "ro2")):
            measured = stats[ro]
            if measured["n"]:
                ax.hist(measured["values"], bins="auto", color="0.6", edgecolor="0.3")
                ax.axvline(measured["mean"], color="k", label="mean")
            ax.axvline(PAPER_FIG1[ro]["mean"], color="k", linestyle="--", label="paper's mean")
            ax.set_title(f"{measured['sensor']}, {inputs['stages']} stages, n = {measured['n']}",
                         fontsize=8)
            ax.set_xlabel("dF %", fontsize=8)
            ax.tick_params(labelsize=7)
        row[0].set_ylabel("instances", fontsize=8)
        row[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


# Tables III to V
def estimated(build: Path, est: Path, word: str) -> list:
    """Every campaign of this word, at each scale and on each set, that has estimate files, as
    report_estimate.read_campaign reads them."""
    found = []
    kit = None
    for scale, shape in fab.SCALES.items():
        runs = Path(build) / "sensors"
        if not any(runs.glob(f"s{shape['stages']}-*-n{T.SET_SIZE}/roset.json")):
            continue
        kit = kit or Kit.from_env()
        sets, _ = report_estimate.roset(build, kit, scale)
        for set_name in fab.SET_NAMES:
            try:
                folder, main = report_estimate.locate(build, kit, scale, word, sets[set_name])
            except R.EstimateError:
                continue
            if report_estimate.has_estimates(est, folder, set_name, main):
                found.append(report_estimate.read_campaign(build, est, kit, word, set_name, scale))
    return found


def mae_cells(campaign: dict, method: str, what: str = "G") -> list:
    errors = report_estimate.errors(campaign, method, what)
    return [report_estimate.with_se(k, errors[k]) for k in nl.PARAMS]


def paper_cells(values) -> list:
    return [f"{v:.2f}" for v in values]


PARAMETER_HEADER = [f"{report_estimate.LABELS[k]}, {report_estimate.UNITS[k]}" for k in nl.PARAMS]


def run_notes(campaigns: list) -> list:
    out = []
    for campaign in campaigns:
        out += report_estimate.run_lines(campaign)
    return out


def table3(build: Path, est: Path) -> list:
    campaigns = estimated(build, est, "global-only")
    out = ["## Table III: estimation error with global variation only", "",
           "Mean absolute error of each G over the dies of a global-only campaign (sigma_R = 0), "
           "with its standard error, for every set that has estimates. The paper estimates G "
           "with the mean model of Eq. (5) on its best and worst sets of Eq. (4), 31 dies at "
           f"{PAPER_SCALE['stages']} stages. murocor gives mle (Eq. (13)) and inverse (Eq. (3)) "
           "on each set.", ""]
    rows = [["murocor", campaign["scale"], campaign["set"], method, campaign["chips"],
             *mae_cells(campaign, method)] for campaign in campaigns for method in R.METHODS]
    rows += [["the paper", f"{PAPER_SCALE['stages']} stages", name, "Eq. (5)",
              PAPER_DIES["global-only"], *paper_cells(values)]
             for name, values in PAPER_TABLE3.values()]
    out += _table(["source", "scale", "set", "method", "dies", *PARAMETER_HEADER], rows)
    out += [""] + missing_sets(campaigns, ("eq4-best", "eq4-worst"), "global-only")
    return out + run_notes(campaigns)


def table4(campaigns: list) -> list:
    out = ["## Table IV: mle against inverse", "",
           "Mean absolute error of each G, with its standard error, over the dies of the main "
           "campaign (global and random variation, sigma_R nominal). mle is the paper's "
           "Proposed method and inverse its Conventional one. The paper's figures are on its "
           f"best set of Eq. (4), 3 dies of {fab.SCALES['paper']['instances']} instances a ring "
           f"at {PAPER_SCALE['stages']} stages. At CI scale a die has "
           f"{fab.SCALES['ci']['instances']} instances a ring of {fab.SCALES['ci']['stages']} "
           "stages.", ""]
    rows = [["murocor", campaign["scale"], campaign["set"], method, campaign["chips"],
             *mae_cells(campaign, method)] for campaign in campaigns for method in R.METHODS]
    rows += [["the paper", f"{PAPER_SCALE['stages']} stages", "Best", name, PAPER_DIES["main"],
              *paper_cells(values)] for name, values in PAPER_TABLE4.values()]
    out += _table(["source", "scale", "set", "method", "dies", *PARAMETER_HEADER], rows)
    out += [""] + missing_sets(campaigns, ("eq4-best",), "main")
    return out + run_notes(campaigns)


def table5(campaigns: list) -> list:
    out = ["## Table V: sigma_R errors", "",
           "Mean absolute error of mle's sigma_R, with its standard error, over the dies of the "
           f"main campaign, against the truth of every die ({S.SIGMA_R['vth_n']:g} mV on Vth, "
           f"{S.SIGMA_R['l_n']:g} nm on L). The "
           f"paper's figures are over 3 dies at {PAPER_SCALE['stages']} stages.", ""]
    rows = [["murocor", campaign["scale"], campaign["set"], campaign["chips"],
             *mae_cells(campaign, "mle", "sigma_R")] for campaign in campaigns]
    rows.append(["the paper", f"{PAPER_SCALE['stages']} stages", "Best", PAPER_DIES["main"],
                 *paper_cells(PAPER_TABLE5)])
    out += _table(["source", "scale", "set", "dies", *PARAMETER_HEADER], rows)
    out += [""] + missing_sets(campaigns, ("eq4-best",), "main")
    if campaigns:
        out += ["The mle runs are those named under Table IV.", ""]
    return out


def missing_sets(campaigns: list, wanted: tuple, word: str) -> list:
    have = {campaign["set"] for campaign in campaigns}
    out = []
    for sets, command in ((("estimation",), "make run"), (wanted, "make paper")):
        lacking = [s for s in sets if s not in have]
        if lacking:
            out.append(f"The {word} campaign has no estimates on the {' and '.join(lacking)} "
                       f"set{'s' if len(lacking) > 1 else ''} in this build: `{command}` makes "
                       "them.")
    return [" ".join(out), ""] if out else []


def table_sections(build: Path, est: Path) -> list:
    main = estimated(build, est, "main")
    return table3(build, est) + table4(main) + table5(main)


def write(build: Path, out: Path, est: Path = Path("est")) -> None:
    lines = ["# The paper, recomputed", "",
             "Generated by `python -m murocor.report_paper` (murocor/report_paper.py) from "
             f"build/fab/*/ and the estimate files under {est}/; do not edit.", "",
             "Each of the paper's figures is recomputed from murocor's own campaigns on IHP SG13G2 "
             "and printed beside the paper's, which come from its HSPICE runs of its own "
             "process. They are a comparison, never a pass mark.", "",
             "## Fig. 1: random variability of RO#1 and RO#2", "",
             "Mean shift and sample sigma of dF over the instances that ran, with their standard "
             "errors (sigma/sqrt(n) and sigma/sqrt(2(n-1))). Instances that stopped are counted "
             f"and left out. The paper's figures are at {PAPER_SCALE['stages']} stages, "
             f"{PAPER_SCALE['samples']} samples and {PAPER_SCALE['vdd']:g} V. murocor's ro2 "
             "differs from the paper's RO#2: its pass device's output is restored by a weak "
             "PMOS, because the unrestored stage stopped inside the trained box in screening "
             "(reports/sensors.md).", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    figure = out.with_name(f"{out.stem}_fig1.png")
    folders = fig1_folders(build)
    if not folders:
        lines += ["The Fig. 1 campaign has not been run: no campaign in build/fab/ has one die, "
                  "sigma_G 0 and sensors ro1 and ro2 at one supply (for example `murocor fab "
                  "--chips 1 --scale ci --instances 50 --sigma-g-vth 0 --sigma-g-l 0 --sensors "
                  "ro1@1.08,ro2@1.08`).", ""]
        figure.unlink(missing_ok=True)
    else:
        campaigns = []
        for folder in folders:
            record, stats = fig1_campaign(folder)
            campaigns.append((record, stats))
            lines += fig1_section(folder, record, stats)
        plot_fig1(campaigns, figure)
        lines += [f"![Histograms of dF, ro1 and ro2]({figure.name})", ""]
    try:
        lines += table_sections(build, est)
    except (M.ModelError, fab.FabError, KitError) as exc:
        raise ReportError(str(exc)) from None
    out.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    return report_main("report_paper", "reports/paper.md", write, (ReportError, fab.FabError), argv,
                       est="est")


if __name__ == "__main__":
    sys.exit(main())
