import csv
import json
import math
import re
import shlex
import statistics
import subprocess
import sys

import pytest

from conftest import ROOT
from murocor import fab
from murocor import netlist as nl
from murocor import report_estimate, report_fab, report_paper
from murocor import sensors as S
from murocor.cli import build_parser
from murocor.estimate import record as R
from murocor.kit import sha256_file
from murocor.report_sensors import ReportError

SIGMA = {"vth_n": 35.0, "vth_p": 35.0, "l_n": 1.0, "l_p": 1.0}
ZERO = {p: 0.0 for p in SIGMA}
NOMINAL = {"ro1": 6000.0, "ro2": 1300.0, "ro3": 2400.0}


def make_campaign(build, dies, sensors=("ro1@1.20", "ro2@1.20"), stages=3, seed=11,
                  sigma_g=SIGMA, global_only=False):
    """A campaign folder as fab writes it. dies: for each die, {sensor: [dF % or None for a
    stopped instance]}, every list one value an instance."""
    instances = len(dies[0][sensors[0]])
    inputs = fab.Inputs(stages=stages, sensors=tuple(sensors),
                        supplies=tuple(sorted({float(s.split("@")[1]) for s in sensors})),
                        corner="tt", sigma_g=dict(sigma_g),
                        sigma_r=dict(ZERO if global_only else SIGMA), instances=instances,
                        seed=seed, chips=len(dies), global_only=global_only,
                        sets={"sensors": list(sensors)})
    folder = build / "fab" / inputs.name
    folder.mkdir(parents=True)
    nominal = {s: NOMINAL[s.split("@")[0]] for s in sensors}
    (folder / "campaign.json").write_text(json.dumps(
        {"generated_by": "murocor fab (murocor/fab.py)", "campaign": inputs.name,
         "inputs": inputs.as_dict(), "hash": inputs.digest(), "nominal_MHz": nominal,
         "decks": 10, "core_seconds": 60.0, "commit": "abc1234"}, indent=1))
    for k, values in enumerate(dies, 1):
        rows, stopped = [], {}
        for s in sensors:
            for i, dF in enumerate(values[s], 1):
                if dF is None:
                    stopped.setdefault(s, []).append(i)
                    rows.append([s, i, "", "", "stopped"])
                else:
                    rows.append([s, i, f"{nominal[s] * (1 + dF / 100):.6f}", f"{dF:.6f}", "ok"])
        with open(folder / f"die{k}.csv", "w", newline="") as f:
            w = csv.writer(f, lineterminator="\n")
            w.writerow(fab.CSV_FIELDS)
            w.writerows(rows)
        g = fab.global_offsets(seed, k, sigma_g)
        (folder / f"die{k}.json").write_text(json.dumps(
            {"campaign": inputs.name, "die": k, "seed": seed, "streams": {"global": 1, "instances": 2},
             "truth": {"G": g.as_dict(), "sigma_R": {}}, "stages": stages,
             "sets": {"sensors": list(sensors)}, "sensors": list(sensors), "instances": instances,
             "global_only": global_only, "decks_per_sensor": 1 if global_only else instances,
             "nominal_MHz": nominal, "stopped": stopped,
             "stopped_count": sum(len(v) for v in stopped.values()), "csv": f"die{k}.csv",
             "commit": "abc1234"}, indent=1))
    return folder


def table_rows(text, first_header):
    """The rows of the markdown table whose header starts with first_header, as lists of cells."""
    lines = text.splitlines()
    start = next(n for n, x in enumerate(lines) if x.startswith(f"| {first_header} |"))
    rows = []
    for x in lines[start + 2:]:
        if not x.startswith("|"):
            break
        rows.append([c.strip() for c in x.strip("|").split("|")])
    return rows


def test_known_mean_and_sigma(tmp_path):
    # 1, 2, 3: mean 2, sigma 1; 1, 3, 5: mean 3, sigma 2; -6, -4, -2: mean -4, sigma 2
    make_campaign(tmp_path, [{"ro1@1.20": [1, 2, 3], "ro2@1.20": [1, 3, 5]},
                             {"ro1@1.20": [-6, -4, -2], "ro2@1.20": [3, 2, 1]}])
    out = tmp_path / "fab.md"
    report_fab.write(tmp_path, out)
    rows = table_rows(out.read_text(), "die")
    assert [r[0] for r in rows] == ["1", "2"]
    assert rows[0][5:] == ["2.00 (1.00)", "3.00 (2.00)", "0"]
    assert rows[1][5:] == ["-4.00 (2.00)", "2.00 (1.00)", "0"]
    g = fab.global_offsets(11, 2, SIGMA)
    assert rows[1][1:5] == [f"{g.dvth_n_mV:.2f}", f"{g.dvth_p_mV:.2f}", f"{g.dl_n_nm:.2f}",
                            f"{g.dl_p_nm:.2f}"]


def test_a_stopped_instance_is_counted_and_not_averaged(tmp_path):
    # counted as 0 it would give mean 1.5; the three that ran give mean 2, sigma 1
    make_campaign(tmp_path, [{"ro1@1.20": [1, None, 3, 2], "ro2@1.20": [None, None, 4, 4]}])
    rows = fab.read_die(next(tmp_path.glob("fab/*/die1.json")))[1]
    stats = report_fab.sensor_stats(rows, "ro1@1.20")
    assert (stats["n"], stats["stopped"], stats["mean"], stats["sigma"]) == (3, 1, 2.0, 1.0)
    out = tmp_path / "fab.md"
    report_fab.write(tmp_path, out)
    text = out.read_text()
    row = table_rows(text, "die")[0]
    assert row[5:] == ["2.00 (1.00), 1 stopped", "4.00 (0.00), 2 stopped",
                       "3 (ro1@1.20: 1, ro2@1.20: 2)"]
    assert "3 instance(s) stopped" in text


def test_every_instance_stopped_gives_no_number(tmp_path):
    make_campaign(tmp_path, [{"ro1@1.20": [None, None], "ro2@1.20": [5, None]}])
    out = tmp_path / "fab.md"
    report_fab.write(tmp_path, out)
    assert table_rows(out.read_text(), "die")[0][5:] == ["-, 2 stopped", "5.00 (-), 1 stopped",
                                                         "3 (ro1@1.20: 2, ro2@1.20: 1)"]


def test_global_only_gives_one_value_and_refuses_unequal_ones(tmp_path):
    make_campaign(tmp_path / "a", [{"ro1@1.20": [1.5] * 3, "ro3@1.50": [-2.25] * 3}],
                  sensors=("ro1@1.20", "ro3@1.50"), global_only=True)
    out = tmp_path / "fab.md"
    report_fab.write(tmp_path / "a", out)
    text = out.read_text()
    assert table_rows(text, "die")[0][5:] == ["1.50", "-2.25", "0"]
    assert "--global-only" in text and "ro1@1.20 dF % |" in text
    folder = make_campaign(tmp_path / "b", [{"ro1@1.20": [1.5, 1.5, 1.6], "ro3@1.50": [0] * 3}],
                           sensors=("ro1@1.20", "ro3@1.50"), global_only=True)
    with pytest.raises(ReportError, match=f"{folder.name}/die1.csv: ro1@1.20 has unequal dF"):
        report_fab.write(tmp_path / "b", out)


def test_campaigns_are_listed_by_name(tmp_path):
    folders = [make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}], seed=s)
               for s in (5, 7, 3, 9)]
    out = tmp_path / "fab.md"
    report_fab.write(tmp_path, out)
    text = out.read_text()
    at = [text.index(f"`{f.name}`") for f in sorted(folders, key=lambda f: f.name)]
    assert at == sorted(at)


def test_a_folder_that_is_not_a_campaign_fails_naming_it(tmp_path, capsys):
    make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}])
    (tmp_path / "fab" / "stray").mkdir()
    (tmp_path / "fab" / ".c1-i2-s11-r35-000000.tmp-1").mkdir()    # fab's staging folder
    with pytest.raises(ReportError, match="fab/stray is not a campaign"):
        report_fab.write(tmp_path, tmp_path / "fab.md")
    assert report_fab.main(["--build", str(tmp_path), "--out", str(tmp_path / "fab.md")]) == 1
    assert "stray" in capsys.readouterr().err
    with pytest.raises(ReportError, match="stray"):
        report_paper.write(tmp_path, tmp_path / "paper.md")


def test_garbled_or_missing_campaign_files_fail_naming_them(tmp_path):
    folder = make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}] * 2)
    out = tmp_path / "fab.md"
    (folder / "die2.csv").unlink()
    with pytest.raises(fab.FabError, match="die2.csv is missing"):
        report_fab.write(tmp_path, out)
    (folder / "die2.json").unlink()
    (folder / "die3.json").write_text("{}")
    with pytest.raises(ReportError, match="die3.json beyond the campaign's 2 dies"):
        report_fab.write(tmp_path, out)
    (folder / "die3.json").unlink()
    with pytest.raises(fab.FabError, match="die2.json is missing"):
        report_fab.write(tmp_path, out)
    record = json.loads((folder / "campaign.json").read_text())
    (folder / "campaign.json").write_text("{not json")
    with pytest.raises(ReportError, match="campaign.json is garbled"):
        report_fab.write(tmp_path, out)
    record["inputs"]["seed"] = 12
    (folder / "campaign.json").write_text(json.dumps(record))
    with pytest.raises(ReportError, match=f"the folder is {folder.name}"):
        report_fab.write(tmp_path, out)
    assert not out.exists()


@pytest.mark.parametrize("flags", [
    "--chips 3 --scale ci --seed 11 --sensors ro1@1.20,ro2@1.20",
    "--chips 1 --scale ci --instances 50 --seed 4 --sensors ro1@1.08,ro2@1.08 --sigma-g-vth 0 --sigma-g-l 0",
    "--chips 31 --stages 9 --instances 20 --seed 11 --sensors ro1@1.20,ro3@1.50 --global-only",
    "--chips 2 --seed 0 --sensors ro2@1.20 --sigma-g-vth 20 --sigma-r-vth 10 --sigma-r-l 0.5",
])
def test_the_command_line_makes_the_same_campaign(kit, tmp_path, monkeypatch, flags):
    """The report's command line, parsed by murocor's own parser, resolves to the campaign it
    was written from (the same folder name, so the same hash of every input)."""
    made = []

    class Recorder:
        def __init__(self, kit, inputs, build, jobs):
            made.append(inputs)

        def run(self, estimate_only):
            return None
    monkeypatch.setattr(fab, "Campaign", Recorder)
    args = build_parser().parse_args(["fab", *shlex.split(flags), "--build", str(tmp_path)])
    assert args.func(args) == 0
    inputs = made[0]
    line = report_fab.command(json.loads(json.dumps(inputs.as_dict())))
    assert line == f"murocor fab {flags}"
    again = build_parser().parse_args([*shlex.split(line)[1:], "--build", str(tmp_path)])
    assert again.func(again) == 0 and made[1].name == inputs.name


def test_the_command_line_of_a_set_and_of_unequal_sigmas():
    inputs = {"chips": 3, "stages": 101, "instances": 100, "seed": 11, "corner": "tt",
              "sensors": ["ro1@1.20", "ro2@1.08", "ro4@1.50"], "global_only": False,
              "sets": {"estimation": ["ro1@1.20", "ro2@1.08", "ro4@1.50"]},
              "sigma_g": dict(SIGMA), "sigma_r": dict(SIGMA)}
    assert report_fab.command(inputs) == ("murocor fab --chips 3 --seed 11 --sets estimation "
                                          "--set-size 3")
    inputs["sigma_g"]["vth_p"] = 30.0
    with pytest.raises(ReportError, match="sigma_G differs between n and p"):
        report_fab.command(inputs)


FIG1 = {"ro1@1.08": [1, 1, 1, 5], "ro2@1.08": [-8, -12, None, -10]}


def test_fig1_is_found_only_when_its_inputs_match(tmp_path):
    one = [{"ro1@1.08": [1, 2, 3], "ro2@1.08": [1, 2, 3]}]
    found = make_campaign(tmp_path, one, sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO)
    make_campaign(tmp_path, one, sensors=("ro1@1.08", "ro2@1.08"))            # G drawn
    make_campaign(tmp_path, one, sensors=("ro1@1.08", "ro2@1.08"), seed=3,
                  sigma_g=dict(ZERO, vth_p=35.0))                              # G on vth_p only
    make_campaign(tmp_path, [{"ro1@1.08": [1, 2, 3], "ro2@1.20": [1, 2, 3]}],
                  sensors=("ro1@1.08", "ro2@1.20"), sigma_g=ZERO)              # two supplies
    make_campaign(tmp_path, [dict(one[0], **{"ro3@1.08": [1, 2, 3]})],
                  sensors=("ro1@1.08", "ro2@1.08", "ro3@1.08"), sigma_g=ZERO)  # a third sensor
    make_campaign(tmp_path, [{"ro1@1.08": [1, 2, 3]}], sensors=("ro1@1.08",), sigma_g=ZERO)
    make_campaign(tmp_path, one * 2, sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO)  # two dies
    make_campaign(tmp_path, [{"ro1@1.08": [1] * 3, "ro2@1.08": [2] * 3}],
                  sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO, global_only=True)
    make_campaign(tmp_path, [{"ro2@1.08": [1, 2, 3], "ro1@1.08": [1, 2, 3]}],
                  sensors=("ro2@1.08", "ro1@1.08"), sigma_g=ZERO, seed=4)      # other order
    other_order = [f for f in report_fab.campaign_folders(tmp_path)
                   if report_fab.read_record(f)["inputs"]["sensors"][0] == "ro2@1.08"]
    assert len(report_fab.campaign_folders(tmp_path)) == 9
    assert report_paper.fig1_folders(tmp_path) == sorted([found, *other_order])


def test_fig1_figures_and_standard_errors_by_hand(tmp_path):
    folder = make_campaign(tmp_path, [FIG1], sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO)
    out = tmp_path / "reports" / "paper.md"
    report_paper.write(tmp_path, out)
    text = out.read_text()
    rows = table_rows(text, "sensor")
    # ro1: 1, 1, 1, 5 give mean 2, sigma 2, SE 2/sqrt(4) and 2/sqrt(6); ro2: -8, -12, -10 give
    # mean -10, sigma 2, SE 2/sqrt(3) and 2/sqrt(4), the stopped instance counted
    assert rows[0] == ["ro1@1.08", "RO#1 (normal inverters)", "4", "0", "2.00", "1.00", "2.00",
                       "0.82", "-1.43", "1.23"]
    assert rows[1] == ["ro2@1.08", "RO#2 (Vth_n-sensitive)", "3", "1", "-10.00", "1.15", "2.00",
                       "1.00", "-10.8", "3.83"]
    assert f"3 stages, 4 instances at 1.08 V (`{folder.name}`)" in text
    assert "never a pass mark" in text
    assert "![Histograms of dF, ro1 and ro2](paper_fig1.png)" in text
    assert (out.parent / "paper_fig1.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for what in ("Table III", "Table IV", "Table V"):
        assert f"## {what}" in text
    assert "Not made yet" not in text
    assert text.count("has no estimates on the estimation set in this build: `make run`") == 3
    assert "| the paper | 101 stages | Best | Eq. (5) | 31 | 2.19 | 4.24 | 0.69 | 1.00 |" in text
    se_mean, se_sigma = report_paper.standard_errors(2.0, 9)
    assert (se_mean, se_sigma) == (pytest.approx(2 / 3), pytest.approx(0.5))
    assert all(math.isnan(x) for x in report_paper.standard_errors(2.0, 1))


def test_two_fig1_campaigns_each_get_a_section(tmp_path):
    for seed, stages in ((1, 3), (2, 5)):
        make_campaign(tmp_path, [FIG1], sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO,
                      seed=seed, stages=stages)
    out = tmp_path / "paper.md"
    report_paper.write(tmp_path, out)
    text = out.read_text()
    assert "### 3 stages, 4 instances at 1.08 V" in text
    assert "### 5 stages, 4 instances at 1.08 V" in text
    assert text.count("| ro1@1.08 | RO#1") == 2


def test_no_fig1_campaign_says_it_has_not_been_run(tmp_path):
    out = tmp_path / "paper.md"
    (tmp_path / "paper_fig1.png").write_bytes(b"an old figure")
    report_paper.write(tmp_path / "empty", out)
    text = out.read_text()
    assert "The Fig. 1 campaign has not been run" in text
    assert not (tmp_path / "paper_fig1.png").exists()
    make_campaign(tmp_path, [{"ro1@1.08": [1, 2], "ro2@1.08": [1, 2]}],
                  sensors=("ro1@1.08", "ro2@1.08"))
    assert report_paper.main(["--build", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    assert "The Fig. 1 campaign has not been run" in text and "| ro1@1.08 |" not in text


@pytest.mark.spice
def test_a_real_fig1_campaign(tmp_path):
    """A 3-stage Fig. 1 campaign from `murocor fab`: the report's figures are those of its CSV,
    and its command line is the one that ran."""
    flags = ("--chips 1 --stages 3 --instances 3 --seed 11 --sensors ro1@1.20,ro2@1.20 "
             "--sigma-g-vth 0 --sigma-g-l 0")
    build = tmp_path / "build"
    run = subprocess.run([sys.executable, "-m", "murocor", "fab", *flags.split(), "--jobs", "2",
                          "--build", str(build)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    folder, = (build / "fab").iterdir()
    rows = list(csv.DictReader(open(folder / "die1.csv")))
    out = tmp_path / "paper.md"
    report_paper.write(build, out)
    text = out.read_text()
    assert f"`murocor fab {flags}`" in text
    for ro, row in zip(("ro1", "ro2"), table_rows(text, "sensor")):
        values = [float(r["dF_pct"]) for r in rows if r["sensor"] == f"{ro}@1.20"]
        assert row[2:5] == ["3", "0", f"{statistics.mean(values):.2f}"]
        assert row[6] == f"{statistics.stdev(values):.2f}"
    report_fab.write(build, tmp_path / "fab.md")
    assert table_rows((tmp_path / "fab.md").read_text(), "die")[0][1:5] == ["0.00"] * 4


# estimates
SETS = {"estimation": ["ro1@1.20", "ro2@1.20", "ro2@1.50", "ro3@1.08"],
        "eq4-best": ["ro1@1.08", "ro2@1.08", "ro3@1.20", "ro3@1.50"],
        "eq4-worst": ["ro1@1.50", "ro1@1.08", "ro2@1.08", "ro3@1.20"]}
# slopes in % per sigma_G and curvatures in % per sigma_G^2, one row a sensor of the estimation
# set. A curvature on the weak L columns gives the curved inverse a second root inside +-3
# sigma_G, so there is none.
K = [[-4.0, -4.0, -0.1, -0.9], [-9.0, -3.0, -0.2, -0.5], [-8.0, -2.5, -0.1, -0.6],
     [-2.0, -9.0, -0.3, -0.4]]
C = [[-0.1, -0.1, 0.0, 0.0], [-0.3, -0.05, 0.0, 0.0], [-0.2, -0.04, 0.0, 0.0],
     [-0.03, -0.3, 0.0, 0.0]]
LABEL = dict(zip(nl.PARAMS, ("Vth_n", "Vth_p", "L_n", "L_p")))


def default_error(word, method, key, die):
    """alternating signs, growing with the die; inverse three times mle, L in hundredths"""
    scale = (1.0 if key.startswith("dvth") else 0.01) * (3 if method == "inverse" else 1)
    return (-1) ** die * die * 0.5 * scale


def fake_sensors_run(kit, build):
    types = {n: t for n, t in S.ro_types().items() if not t.candidate_only}
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    folder = build / "sensors" / S.run_key(21, vdds, kit.corner, list(types), 4)
    folder.mkdir(parents=True)
    (folder / "roset.json").write_text(json.dumps(
        {"key": folder.name, "sets": {n: {"set": s} for n, s in SETS.items()},
         "designs": {n: S.design_hash(kit, t) for n, t in types.items()}}))
    sensors = sorted({s for v in SETS.values() for s in v})
    with open(folder / "sensitivity.csv", "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["sensor"] + [f"{c}_{p}" for p in S.PARAMS for c in "kc"])
        for i, s in enumerate(sensors):
            row = SETS["estimation"].index(s) if s in SETS["estimation"] else i % 4
            w.writerow([s] + [x for j in range(4) for x in (K[row][j], C[row][j])])
    return folder / "sensitivity.csv"


def truth_of(die):
    return fab.global_offsets(11, die, SIGMA).as_dict()


def write_estimates(est, folder, word, set_name, sensors, table, error, sigma_r, converged=True):
    record = json.loads((folder / "campaign.json").read_text())
    for die in range(1, record["inputs"]["chips"] + 1):
        fab_json = folder / f"die{die}.json"
        g = truth_of(die)
        for method in R.METHODS:
            out = {"format": R.FORMAT, "die": die, "method": method, "set": set_name,
                   "sensors": sensors, "campaign": folder.name, "scale": "ci",
                   "G": {k: g[k] + error(word, method, k, die) for k in nl.PARAMS},
                   "log_likelihood": -12.5 if method == "mle" else None,
                   "converged": converged or method == "inverse", "flags": [],
                   "fab": R.fab_files(fab_json), "commit": "abc1234"}
            if method == "mle":
                out["sigma_R"] = {k: sigma_r[k] + 0.1 * die for k in nl.PARAMS}
            else:
                out["sensitivity"] = {"file": str(table), "sha256": sha256_file(table)}
            path = R.path_of(est, folder.name, set_name, method, die, word == "main")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(out))


def set_sigma_r_truth(folder, chips, sigma_r):
    for die in range(1, chips + 1):
        path = folder / f"die{die}.json"
        record = json.loads(path.read_text())
        record["truth"]["sigma_R"] = sigma_r
        path.write_text(json.dumps(record))


def make_world(kit, tmp_path, error=default_error, eq4=False, converged=True):
    """The sensors run, both CI campaigns on the estimation set (the global-only one's dF exactly
    K G + C G^2 of its truth), and every die's estimate of known error."""
    build, est = tmp_path / "build", tmp_path / "est"
    table = fake_sensors_run(kit, build)
    nominal = dict(zip(nl.PARAMS, (35.0, 35.0, 1.0, 1.0)))
    zero = dict.fromkeys(nl.PARAMS, 0.0)
    folders = {}
    main = make_campaign(build, [{s: [1.0] * 20 for s in SETS["estimation"]}] * 3, stages=21,
                         sensors=tuple(SETS["estimation"]))
    set_sigma_r_truth(main, 3, nominal)
    dies = []
    for die in range(1, 32):
        x = [truth_of(die)[k] / nominal[k] for k in nl.PARAMS]
        dies.append({s: [sum(K[i][j] * x[j] + C[i][j] * x[j] ** 2 for j in range(4))] * 20
                     for i, s in enumerate(SETS["estimation"])})
    only = make_campaign(build, dies, stages=21, sensors=tuple(SETS["estimation"]),
                         global_only=True)
    set_sigma_r_truth(only, 31, zero)
    folders = {"main": main, "global-only": only}
    write_estimates(est, main, "main", "estimation", SETS["estimation"], table, error, nominal,
                    converged)
    write_estimates(est, only, "global-only", "estimation", SETS["estimation"], table, error,
                    zero, converged)
    if eq4:
        best = make_campaign(build, [{s: [1.0] * 20 for s in SETS["eq4-best"]}] * 3, stages=21,
                             sensors=tuple(SETS["eq4-best"]))
        set_sigma_r_truth(best, 3, nominal)
        write_estimates(est, best, "main", "eq4-best", SETS["eq4-best"], table,
                        lambda *a: 2 * default_error(*a), nominal)
        folders["eq4-best"] = best
    return build, est, folders


def mae_cell(values, decimals):
    mean = statistics.mean(abs(v) for v in values)
    se = statistics.stdev(abs(v) for v in values) / math.sqrt(len(values))
    return f"{mean:.{decimals}f} ({se:.{decimals}f})"


def estimate_text(kit, build, est):
    return "\n".join(report_estimate.estimate_lines(build, est, kit))


def test_the_main_campaign_beside_its_truth(kit, tmp_path):
    build, est, folders = make_world(kit, tmp_path)
    text = estimate_text(kit, build, est)
    rows = table_rows(text, "die")
    assert len(rows) == 12
    g = truth_of(2)
    # die 2, Vth_p: mle error +1.0, inverse +3.0; sigma_R 35 + 0.2
    assert rows[5] == ["2", "Vth_p, mV", f"{g['dvth_p_mV']:.2f}", f"{g['dvth_p_mV'] + 1:.2f}",
                       "1.00", f"{g['dvth_p_mV'] + 3:.2f}", "3.00", "35.00", "35.20", "0.20"]
    # die 3, L_n: mle error -0.015, inverse -0.045; sigma_R 1 + 0.3
    assert rows[10][1:] == ["L_n, nm", f"{truth_of(3)['dl_n_nm']:.3f}",
                            f"{truth_of(3)['dl_n_nm'] - 0.015:.3f}", "-0.015",
                            f"{truth_of(3)['dl_n_nm'] - 0.045:.3f}", "-0.045", "1.000", "1.300",
                            "0.300"]
    assert "| 1 | mle | yes | -12.500 | none |" in text and "| 1 | inverse | yes | - | none |" in text
    assert (f"`murocor fab --chips 3 --scale ci --seed 11 --sensors {','.join(SETS['estimation'])}`"
            f" (campaign `{folders['main'].name}`, scale ci, fab seed 11") in text
    assert (f"- mle: `murocor estimate --method mle --campaign main --scale ci --est {est}` at "
            "commit abc1234") in text


def test_the_global_only_summary_and_the_bar(kit, tmp_path):
    build, est, folders = make_world(kit, tmp_path)
    text = estimate_text(kit, build, est)
    errors = {m: {k: [default_error("global-only", m, k, d) for d in range(1, 32)]
                  for k in nl.PARAMS} for m in R.METHODS}
    rows = {(r[0], r[1]): r for r in table_rows(text, "parameter") if len(r) == 5}
    # the errors sum to -8 mV over the 31 dies
    assert rows[("Vth_n, mV", "mle")][2:] == [mae_cell(errors["mle"]["dvth_n_mV"], 2),
                                              f"{-8 / 31:.2f}", "-15.50 (die 31)"]
    assert rows[("L_p, nm", "inverse")][2] == mae_cell(errors["inverse"]["dl_p_nm"], 3)
    # mle's MAE on Vth is 8.0 mV, so the bar is missed and not marginal
    bar = table_rows(text[text.index("## The estimate bar"):], "parameter")
    se = mae_cell(errors["mle"]["dvth_n_mV"], 2)[6:10]
    assert bar == [[p, "8.00", se, "3.5", "31", "**missed**", "no"] for p in ("Vth_n", "Vth_p")]
    assert "The bar is missed on Vth_n and Vth_p." in text
    assert "`make bar` has not been run on this build" in text


@pytest.mark.parametrize("size, met, marginal", [(3.4, "met", "yes"), (3.6, "**missed**", "yes"),
                                                 (2.0, "met", "no")])
def test_the_bar_marks_met_missed_and_marginal(kit, tmp_path, size, met, marginal):
    # the errors alternate size +- 1 over the dies, so the standard error is about 0.18 mV
    def error(word, method, key, die):
        return (size + (-1) ** die) if key.startswith("dvth") else 0.01
    build, est, _ = make_world(kit, tmp_path, error=error)
    text = estimate_text(kit, build, est)
    row = table_rows(text[text.index("## The estimate bar"):], "parameter")[0]
    assert row[1] == f"{statistics.mean(size + (-1) ** d for d in range(1, 32)):.2f}"
    assert row[5:] == [met, marginal]


def test_a_stale_bar_record_fails_naming_it(kit, tmp_path):
    from murocor.estimate import bar as B
    build, est, folders = make_world(kit, tmp_path)
    folder = est / folders["global-only"].name / "estimation" / "mle"
    saved = build / "estimate" / "bar.json"
    saved.parent.mkdir()
    result = B.judge(folder, 31)
    saved.write_text(json.dumps(result))
    assert f"They are those of {saved} (`make bar`)" in estimate_text(kit, build, est)
    result["dies"][30]["dvth_p_mV"] += 0.001
    saved.write_text(json.dumps(result))
    with pytest.raises(ReportError, match=f"{saved} disagrees with the estimate files"):
        estimate_text(kit, build, est)


def test_the_guess_and_the_curved_inverse(kit, tmp_path):
    build, est, _ = make_world(kit, tmp_path)
    text = estimate_text(kit, build, est)
    guess = text[text.index("## Against the guess"):]
    main_rows = table_rows(guess, "parameter")
    only = guess[guess.index("### The global-only campaign"):]
    rows = table_rows(only, "parameter")
    truth = [truth_of(d) for d in range(1, 32)]
    # the dF are exactly K G + C G^2, so the curved inverse gives the truth
    assert rows[0][:3] == ["Vth_n, mV", "27.93", mae_cell([t["dvth_n_mV"] for t in truth], 2)]
    assert rows[2][1] == "0.798" and rows[0][4] == "0.00 (0.00)" and rows[3][4] == "0.000 (0.000)"
    assert rows[1][3] == mae_cell([default_error("", "inverse", "dvth_p_mV", d)
                                   for d in range(1, 32)], 2)
    assert main_rows[0][2] == mae_cell([truth_of(d)["dvth_n_mV"] for d in (1, 2, 3)], 2)
    assert len(main_rows[0]) == 5 and len(rows[0]) == 6


WORSE = "On the main campaign, mle does worse than the guess G = 0 on Vth_n"
ABOVE_OWN = "On the main campaign, mle's mean absolute error on Vth_n"
OWN_VTH_N = statistics.mean(abs(truth_of(d)["dvth_n_mV"]) for d in (1, 2, 3))
GUESS_VTH = math.sqrt(2 / math.pi) * 35


@pytest.mark.parametrize("size, worse, above_own", [
    (GUESS_VTH * 1.001, True, False), (GUESS_VTH * 0.999, False, True),
    (OWN_VTH_N * 1.001, False, True), (OWN_VTH_N * 0.999, False, False)])
def test_worse_than_the_guess_is_said_when_and_only_when_it_is(kit, tmp_path, size, worse,
                                                                 above_own):
    assert OWN_VTH_N < GUESS_VTH * 0.999

    def error(word, method, key, die):
        if word == "main" and method == "mle" and key == "dvth_n_mV":
            return (-1) ** die * size
        return 0.001
    build, est, _ = make_world(kit, tmp_path, error=error)
    text = estimate_text(kit, build, est)
    assert (WORSE in text) is worse
    assert (ABOVE_OWN in text) is above_own
    assert ("On the main campaign, every estimator's mean absolute error is below" in text) is (
        not worse and not above_own)


def test_the_eq4_best_set_stands_beside_the_estimation_set_once_made(kit, tmp_path):
    build, est, _ = make_world(kit, tmp_path)
    text = estimate_text(kit, build, est)
    assert "`make paper` has not been run on this build" in text
    assert "| campaign | parameter | estimation set, mle |" not in text
    build, est, folders = make_world(kit, tmp_path / "paper", eq4=True)
    text = estimate_text(kit, build, est)
    assert "`make paper` has not been run" not in text
    row = next(r for r in table_rows(text, "campaign") if r[1] == "Vth_p, mV")
    mle = [default_error("main", "mle", "dvth_p_mV", d) for d in (1, 2, 3)]
    assert row == ["main", "Vth_p, mV", mae_cell(mle, 2), mae_cell([3 * e for e in mle], 2),
                   mae_cell([2 * e for e in mle], 2), mae_cell([6 * e for e in mle], 2)]
    assert f"campaign `{folders['eq4-best'].name}`" in text
    assert ("`murocor estimate --method inverse --campaign main --set eq4-best --scale ci --est "
            f"{est}`") in text


@pytest.mark.parametrize("case", ["missing", "fewer", "hash", "other die"])
def test_a_missing_short_or_stale_estimate_fails_naming_it(kit, tmp_path, case):
    build, est, folders = make_world(kit, tmp_path)
    only = est / folders["global-only"].name / "estimation"
    if case == "missing":
        path = only / "inverse" / "die17.json"
        path.unlink()
        match = f"{path} is missing"
    elif case == "fewer":
        path = only / "mle" / "die31.json"
        path.unlink()
        match = f"{path} is missing"
    elif case == "hash":
        path = est / "die2.json"
        fab_json = folders["main"] / "die2.json"
        fab_json.write_text(fab_json.read_text() + " ")
        match = f"{path} was made from {fab_json} with sha256"
    else:
        path = est / "die3.inverse.json"
        path.write_text((est / "die2.inverse.json").read_text())
        match = f"{path} holds die 2"
    with pytest.raises(ReportError, match=re.escape(match)):
        estimate_text(kit, build, est)


def test_an_estimate_beyond_the_campaign_fails(kit, tmp_path):
    build, est, folders = make_world(kit, tmp_path)
    (est / "die4.json").write_text((est / "die3.json").read_text())
    with pytest.raises(ReportError, match="die4.json beyond the 3 dies"):
        estimate_text(kit, build, est)


def test_the_report_takes_est(kit, tmp_path, monkeypatch):
    build, est, _ = make_world(kit, tmp_path)
    monkeypatch.setattr(report_estimate, "model_lines", lambda build, kit: ["# models", ""])
    out = tmp_path / "estimate.md"
    assert report_estimate.main(["--build", str(build), "--est", str(est), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# models\n") and "## The estimate bar" in text
    assert f"--scale ci --est {est}`" in text
    assert report_estimate.main(["--build", str(build), "--est", str(tmp_path / "none"),
                                 "--out", str(out)]) == 1


def test_tables_3_to_5_beside_the_paper(kit, tmp_path):
    build, est, folders = make_world(kit, tmp_path, eq4=True)
    out = tmp_path / "paper.md"
    assert report_paper.main(["--build", str(build), "--est", str(est), "--out", str(out)]) == 0
    text = out.read_text()
    three = table_rows(text[text.index("## Table III"):], "source")
    only = {m: [default_error("global-only", m, "dl_n_nm", d) for d in range(1, 32)]
            for m in R.METHODS}
    assert three[0][:5] == ["murocor", "ci", "estimation", "mle", "31"]
    assert three[1][7] == mae_cell(only["inverse"], 3)
    assert three[2] == ["the paper", "101 stages", "Best", "Eq. (5)", "31", "2.19", "4.24",
                        "0.69", "1.00"]
    assert "no estimates on the eq4-best and eq4-worst sets in this build: `make paper`" in text
    four = table_rows(text[text.index("## Table IV"):], "source")
    assert [r[2:4] for r in four] == [["estimation", "mle"], ["estimation", "inverse"],
                                      ["eq4-best", "mle"], ["eq4-best", "inverse"],
                                      ["Best", "Proposed"], ["Best", "Conventional"]]
    main = [default_error("main", "inverse", "dvth_n_mV", d) for d in (1, 2, 3)]
    assert four[3][5] == mae_cell([2 * e for e in main], 2)
    assert four[5][5:] == ["8.51", "13.71", "1.49", "0.54"]
    five = table_rows(text[text.index("## Table V"):], "source")
    # mle's sigma_R is 0.1 a die above the truth: 0.1, 0.2, 0.3
    assert five[0] == ["murocor", "ci", "estimation", "3", "0.20 (0.06)", "0.20 (0.06)",
                       "0.200 (0.058)", "0.200 (0.058)"]
    assert five[2][4:] == ["6.30", "2.91", "0.13", "0.10"]
    assert "pass mark" in text and "Not made yet" not in text


def test_an_unconverged_die_is_marked_and_misses_the_bar(kit, tmp_path):
    build, est, _ = make_world(kit, tmp_path, error=lambda *a: 0.01, converged=False)
    text = estimate_text(kit, build, est)
    assert "| 2 | mle | **no** | -12.500 | none |" in text
    assert "mle converged on 0 of 31 dies" in text
    assert "so the bar is missed whatever the figures" in text
    assert "The bar is met" not in text


@pytest.mark.parametrize("dies, said", [([1, 2, 3], "every die"), ([1, 3], "every die but die 2"),
                                        ([2], "die 2")])
def test_flagged_dies_are_named_shortly(dies, said):
    assert report_estimate.which_dies(dies, 3) == said
