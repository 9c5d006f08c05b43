"""report_fab and report_paper on hand-made campaign folders of known dF, and on one real 3-stage
campaign: means and sigmas, stopped instances, the command line, folders that are not campaigns,
and which campaign is Fig. 1."""
import csv
import json
import math
import shlex
import statistics
import subprocess
import sys

import pytest

from conftest import ROOT
from murocor import fab
from murocor import report_fab as RF
from murocor import report_paper as RP
from murocor.cli import build_parser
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
    RF.write(tmp_path, out)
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
    st = RF.sensor_stats(fab.read_die(next(tmp_path.glob("fab/*/die1.json")))[1], "ro1@1.20")
    assert (st["n"], st["stopped"], st["mean"], st["sigma"]) == (3, 1, 2.0, 1.0)
    out = tmp_path / "fab.md"
    RF.write(tmp_path, out)
    text = out.read_text()
    row = table_rows(text, "die")[0]
    assert row[5:] == ["2.00 (1.00), 1 stopped", "4.00 (0.00), 2 stopped",
                       "3 (ro1@1.20: 1, ro2@1.20: 2)"]
    assert "3 instance(s) stopped" in text


def test_every_instance_stopped_gives_no_number(tmp_path):
    make_campaign(tmp_path, [{"ro1@1.20": [None, None], "ro2@1.20": [5, None]}])
    out = tmp_path / "fab.md"
    RF.write(tmp_path, out)
    assert table_rows(out.read_text(), "die")[0][5:] == ["-, 2 stopped", "5.00 (-), 1 stopped",
                                                         "3 (ro1@1.20: 2, ro2@1.20: 1)"]


def test_global_only_gives_one_value_and_refuses_unequal_ones(tmp_path):
    make_campaign(tmp_path / "a", [{"ro1@1.20": [1.5] * 3, "ro3@1.50": [-2.25] * 3}],
                  sensors=("ro1@1.20", "ro3@1.50"), global_only=True)
    out = tmp_path / "fab.md"
    RF.write(tmp_path / "a", out)
    text = out.read_text()
    assert table_rows(text, "die")[0][5:] == ["1.50", "-2.25", "0"]
    assert "--global-only" in text and "ro1@1.20 dF % |" in text
    folder = make_campaign(tmp_path / "b", [{"ro1@1.20": [1.5, 1.5, 1.6], "ro3@1.50": [0] * 3}],
                           sensors=("ro1@1.20", "ro3@1.50"), global_only=True)
    with pytest.raises(ReportError, match=f"{folder.name}/die1.csv: ro1@1.20 has unequal dF"):
        RF.write(tmp_path / "b", out)


def test_campaigns_are_listed_by_name(tmp_path):
    folders = [make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}], seed=s)
               for s in (5, 7, 3, 9)]
    out = tmp_path / "fab.md"
    RF.write(tmp_path, out)
    text = out.read_text()
    at = [text.index(f"`{f.name}`") for f in sorted(folders, key=lambda f: f.name)]
    assert at == sorted(at)


def test_a_folder_that_is_not_a_campaign_fails_naming_it(tmp_path, capsys):
    make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}])
    (tmp_path / "fab" / "stray").mkdir()
    (tmp_path / "fab" / ".c1-i2-s11-r35-000000.tmp-1").mkdir()    # fab's staging folder
    with pytest.raises(ReportError, match="fab/stray is not a campaign"):
        RF.write(tmp_path, tmp_path / "fab.md")
    assert RF.main(["--build", str(tmp_path), "--out", str(tmp_path / "fab.md")]) == 1
    assert "stray" in capsys.readouterr().err
    with pytest.raises(ReportError, match="stray"):
        RP.write(tmp_path, tmp_path / "paper.md")


def test_garbled_or_missing_campaign_files_fail_naming_them(tmp_path):
    folder = make_campaign(tmp_path, [{"ro1@1.20": [1, 2], "ro2@1.20": [1, 2]}] * 2)
    out = tmp_path / "fab.md"
    (folder / "die2.csv").unlink()
    with pytest.raises(fab.FabError, match="die2.csv is missing"):
        RF.write(tmp_path, out)
    (folder / "die2.json").unlink()
    (folder / "die3.json").write_text("{}")
    with pytest.raises(ReportError, match="die3.json beyond the campaign's 2 dies"):
        RF.write(tmp_path, out)
    (folder / "die3.json").unlink()
    with pytest.raises(fab.FabError, match="die2.json is missing"):
        RF.write(tmp_path, out)
    record = json.loads((folder / "campaign.json").read_text())
    (folder / "campaign.json").write_text("{not json")
    with pytest.raises(ReportError, match="campaign.json is garbled"):
        RF.write(tmp_path, out)
    record["inputs"]["seed"] = 12
    (folder / "campaign.json").write_text(json.dumps(record))
    with pytest.raises(ReportError, match=f"the folder is {folder.name}"):
        RF.write(tmp_path, out)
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
    line = RF.command(json.loads(json.dumps(inputs.as_dict())))
    assert line == f"murocor fab {flags}"
    again = build_parser().parse_args([*shlex.split(line)[1:], "--build", str(tmp_path)])
    assert again.func(again) == 0 and made[1].name == inputs.name


def test_the_command_line_of_a_set_and_of_unequal_sigmas():
    inputs = {"chips": 3, "stages": 101, "instances": 100, "seed": 11, "corner": "tt",
              "sensors": ["ro1@1.20", "ro2@1.08", "ro4@1.50"], "global_only": False,
              "sets": {"estimation": ["ro1@1.20", "ro2@1.08", "ro4@1.50"]},
              "sigma_g": dict(SIGMA), "sigma_r": dict(SIGMA)}
    assert RF.command(inputs) == "murocor fab --chips 3 --seed 11 --sets estimation --set-size 3"
    inputs["sigma_g"]["vth_p"] = 30.0
    with pytest.raises(ReportError, match="sigma_G differs between n and p"):
        RF.command(inputs)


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
    other_order = [f for f in RF.campaign_folders(tmp_path)
                   if RF.read_record(f)["inputs"]["sensors"][0] == "ro2@1.08"]
    assert len(RF.campaign_folders(tmp_path)) == 9
    assert RP.fig1_folders(tmp_path) == sorted([found, *other_order])


def test_fig1_figures_and_standard_errors_by_hand(tmp_path):
    folder = make_campaign(tmp_path, [FIG1], sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO)
    out = tmp_path / "reports" / "paper.md"
    RP.write(tmp_path, out)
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
    assert text.count("Not made yet: it comes with the estimate command.") == 3
    se_mean, se_sigma = RP.standard_errors(2.0, 9)
    assert (se_mean, se_sigma) == (pytest.approx(2 / 3), pytest.approx(0.5))
    assert all(math.isnan(x) for x in RP.standard_errors(2.0, 1))


def test_two_fig1_campaigns_each_get_a_section(tmp_path):
    for seed, stages in ((1, 3), (2, 5)):
        make_campaign(tmp_path, [FIG1], sensors=("ro1@1.08", "ro2@1.08"), sigma_g=ZERO,
                      seed=seed, stages=stages)
    out = tmp_path / "paper.md"
    RP.write(tmp_path, out)
    text = out.read_text()
    assert "### 3 stages, 4 instances at 1.08 V" in text
    assert "### 5 stages, 4 instances at 1.08 V" in text
    assert text.count("| ro1@1.08 | RO#1") == 2


def test_no_fig1_campaign_says_it_has_not_been_run(tmp_path):
    out = tmp_path / "paper.md"
    (tmp_path / "paper_fig1.png").write_bytes(b"an old figure")
    RP.write(tmp_path / "empty", out)
    text = out.read_text()
    assert "The Fig. 1 campaign has not been run" in text
    assert not (tmp_path / "paper_fig1.png").exists()
    make_campaign(tmp_path, [{"ro1@1.08": [1, 2], "ro2@1.08": [1, 2]}],
                  sensors=("ro1@1.08", "ro2@1.08"))
    assert RP.main(["--build", str(tmp_path), "--out", str(out)]) == 0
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
    RP.write(build, out)
    text = out.read_text()
    assert f"`murocor fab {flags}`" in text
    for ro, row in zip(("ro1", "ro2"), table_rows(text, "sensor")):
        values = [float(r["dF_pct"]) for r in rows if r["sensor"] == f"{ro}@1.20"]
        assert row[2:5] == ["3", "0", f"{statistics.mean(values):.2f}"]
        assert row[6] == f"{statistics.stdev(values):.2f}"
    RF.write(build, tmp_path / "fab.md")
    assert table_rows((tmp_path / "fab.md").read_text(), "die")[0][1:5] == ["0.00"] * 4
