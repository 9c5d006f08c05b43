import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CELL, NOM_LIB, ROOT, cell_record
CHAR = ["char", "--die", "nominal", "--cells", CELL]
SENS = ["sensors", "--scale", "ci"]
FAB = ["fab", "--stages", "3"]
LIB = ["-m", "murocor.liberty"]


def _a_file(tmp):
    """--build names a file"""
    (tmp / "afile").write_text("")


def _empty_pdk(tmp):
    """PDK_ROOT names an empty folder"""
    (tmp / "pdk").mkdir()


def _char_json(tmp, text):
    d = tmp / "build" / "char" / NOM_LIB
    d.mkdir(parents=True)
    (d / f"{CELL}.json").write_text(text)


def _garbled_json(tmp):
    """a cell's JSON cut short"""
    _char_json(tmp, "{ not json")


def _short_table(tmp):
    """a table of a cell's JSON with 7 loads where the grid has 10"""
    record = cell_record()
    record["arcs"][0]["tables"]["cell_rise"] = [row[:7] for row in record["arcs"][0]["tables"]["cell_rise"]]
    _char_json(tmp, json.dumps(record))


def _no_capacitance(tmp):
    """a cell's JSON with no capacitance"""
    _char_json(tmp, json.dumps(cell_record(capacitance={})))


def _mixed_sensors(tmp):
    """a sensors folder whose roset.json is of another run than its sensitivity.csv"""
    key = "s21-1p08_1p20_1p50-tt-ro1_ro2-n4"
    d = tmp / "build" / "sensors" / key
    d.mkdir(parents=True)
    (d / "sensitivity.csv").write_text("sensor,type\nro1@1.08,ro1\nro1@1.20,ro1\nro1@1.50,ro1\n")
    (d / "timestep.json").write_text("[]\n")
    (d / "roset.json").write_text(json.dumps({"key": key, "stages": 21, "supplies": [1.08, 1.2, 1.5],
                                              "corner": "tt", "types": ["ro1", "ro2"], "set_size": 4,
                                              "sets": {n: {"set": [], "vth_gain": 0.0}
                                                       for n in ("estimation", "eq4-best", "eq4-worst")}}))


def _old_sensors(tmp):
    """a sensors folder written before runs were keyed by types and set size"""
    d = tmp / "build" / "sensors" / "s21-1p08_1p20_1p50-tt"
    d.mkdir(parents=True)
    for name in ("sensitivity.csv", "timestep.json"):
        (d / name).write_text("sensor\n" if name.endswith("csv") else "[]\n")
    (d / "roset.json").write_text(json.dumps({"key": d.name, "stages": 21,
                                              "supplies": [1.08, 1.2, 1.5], "corner": "tt"}))


def _other_campaign(tmp):
    """build/fab/ holds a campaign of that name whose campaign.json gives seed 12"""
    from murocor import fab, sensors
    from murocor.kit import Kit
    build = tmp / "build"
    inputs = fab.resolve(Kit.from_env(), build, 3, 2, 3, 11, dict(sensors.SIGMA_G),
                         dict(sensors.SIGMA_R), False, None, ["ro1@1.20"])
    folder = build / "fab" / inputs.name
    folder.mkdir(parents=True)
    (folder / "campaign.json").write_text(json.dumps({"inputs": {**inputs.as_dict(), "seed": 12}}))


def _roset(tmp, designs, stages=3, sensors=("ro1@1.08", "ro2@1.20", "ro3@1.50", "ro4@1.20")):
    from murocor import sensors as S
    from murocor.kit import Kit
    kit = Kit.from_env()
    types = {n: t for n, t in S.ro_types().items() if not t.candidate_only}
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    key = S.run_key(stages, vdds, kit.corner, list(types), 4)
    d = tmp / "build" / "sensors" / key
    d.mkdir(parents=True)
    record = {"key": key, "sets": {n: {"set": list(sensors)}
                                   for n in ("estimation", "eq4-best", "eq4-worst")}}
    if designs is not None:
        record["designs"] = {n: S.design_hash(kit, t) for n, t in types.items()}
        record["designs"].update(designs)
    (d / "roset.json").write_text(json.dumps(record))


def _roset_other_design(tmp):
    """the sensors run's roset.json was made on another ro2"""
    _roset(tmp, {"ro2": "0" * 16})


def _roset_no_designs(tmp):
    """the sensors run's roset.json has no record of the ring designs"""
    _roset(tmp, None)


def _estimation_set(tmp):
    """the sensors run (21 stages) names the estimation set; models/ is empty"""
    _roset(tmp, {}, stages=21, sensors=("ro2@1.20", "ro2@1.50", "ro3@1.08", "ro5@1.08"))
    (tmp / "models").mkdir()


def _stale_model(tmp):
    """models/ holds a CI-scale model of the estimation set trained on another ring template"""
    from murocor.estimate import model, train
    from murocor.kit import Kit
    _estimation_set(tmp)
    inputs = train.model_inputs(Kit.from_env(), tmp / "build", "ci", "estimation", 11)
    inputs["templates"]["ring.sp.j2"] = "0" * 64
    (tmp / "models" / "ci-estimation-000000000000.json").write_text(json.dumps(
        {"format": model.MODEL_FORMAT, "key": "ci-estimation-000000000000", "inputs": inputs}))


def _committed_model(tmp):
    """the sensors run (21 stages) names the estimation set; models/ holds the committed model;
    build/fab/ is empty"""
    import shutil
    _estimation_set(tmp)
    for path in (ROOT / "models").glob("ci-estimation-*.json"):
        shutil.copyfile(path, tmp / "models" / path.name)


def _sensitivities(tmp):
    """the sensors run (21 stages) names the estimation set and gives its slopes; build/fab/ is empty"""
    from murocor import sensors as S
    _estimation_set(tmp)
    folder, = (tmp / "build" / "sensors").iterdir()
    fields = ["sensor"] + [f"{a}_{p}" for a in ("k", "c") for p in S.PARAMS]
    rows = [",".join([s] + ["1.0"] * 8) for s in ("ro2@1.20", "ro2@1.50", "ro3@1.08", "ro5@1.08")]
    (folder / "sensitivity.csv").write_text("\n".join([",".join(fields), *rows]) + "\n")


# (id, arguments, set-up, exit status, message on stderr); {tmp} is the case's own folder
CASES = [
    ("fab-chips-0", [*FAB, "--chips", "0", "--sensors", "ro1@1.20"], None, 2,
     r"argument --chips: 0 is not a count"),
    ("fab-seed-negative", [*FAB, "--seed", "-1", "--sensors", "ro1@1.20"], None, 2,
     r"argument --seed: -1 is below zero: give 0 or more"),
    ("fab-instances-0", [*FAB, "--instances", "0", "--sensors", "ro1@1.20"], None, 2,
     r"argument --instances: 0 is not a count"),
    ("fab-unknown-set", [*FAB, "--sets", "estimation,eq4-middle"], None, 1,
     r"unknown set\(s\) eq4-middle; sets: estimation, eq4-best, eq4-worst"),
    ("fab-sensor-malformed", [*FAB, "--sensors", "ro1@1.20,ro2-1.2"], None, 1,
     r"sensor 'ro2-1\.2' is not of the form <RO type>@<volts>"),
    ("fab-candidate-type", [*FAB, "--sensors", "ro2pass@1.08"], None, 1,
     r"sensor 'ro2pass@1\.08': ro2pass is not a sensor type"),
    ("fab-sensor-twice", [*FAB, "--sensors", "ro1@1.2,ro1@1.20"], None, 1,
     r"--sensors names ro1@1\.20 more than once"),
    ("fab-sets-and-sensors", [*FAB, "--sets", "estimation", "--sensors", "ro1@1.20"], None, 1,
     r"give --sets or --sensors, not both"),
    ("fab-global-only-sigma-r", [*FAB, "--sensors", "ro1@1.20", "--global-only", "--sigma-r-vth",
                                 "35"], None, 1,
     r"--global-only sets sigma_R to 0: leave out --sigma-r-vth and --sigma-r-l"),
    ("fab-sigma-negative", [*FAB, "--sensors", "ro1@1.20", "--sigma-g-vth", "-5"], None, 2,
     r"argument --sigma-g-vth: -5: give a finite value, 0 or more"),
    ("fab-sigma-nan", [*FAB, "--sensors", "ro1@1.20", "--sigma-r-l", "nan"], None, 2,
     r"argument --sigma-r-l: nan: give a finite value, 0 or more"),
    ("fab-sigma-r-zero", [*FAB, "--sensors", "ro1@1.20", "--sigma-r-vth", "0", "--sigma-r-l", "0"],
     None, 1, r"sigma_R is 0 on every parameter: give --global-only"),
    ("fab-supply-unscreened", [*FAB, "--sensors", "ro1@1.00"], None, 1,
     r"ro_screening\.json covers supplies \[1\.08, 1\.2, 1\.5\], not \[1\.0\]"),
    ("fab-stages-4", ["fab", "--stages", "4", "--sensors", "ro1@1.20"], None, 1,
     r"--stages 4: a ring needs an odd number of stages, 3 or more"),
    ("fab-no-sensors-run", ["fab", "--scale", "ci", "--chips", "2"], None, 1,
     r"s21-1p08_1p20_1p50-tt-ro1_ro2_ro3_ro4_ro5-n4/roset\.json is missing: run `murocor sensors "
     r"--stages 21 --vdd-from-liberty --set-size 4` first"),
    ("fab-sets-other-design",
     [*FAB, "--chips", "1", "--instances", "1", "--jobs", "2", "--sets", "estimation"],
     _roset_other_design, 1,
     r"s3-1p08_1p20_1p50-tt-ro1_ro2_ro3_ro4_ro5-n4/roset\.json was made on other designs of ro2: "
     r"rerun `murocor sensors --stages 3 --vdd-from-liberty --set-size 4`"),
    ("fab-sets-no-designs",
     [*FAB, "--chips", "1", "--instances", "1", "--jobs", "2", "--sets", "estimation"],
     _roset_no_designs, 1,
     r"s3-1p08_1p20_1p50-tt-ro1_ro2_ro3_ro4_ro5-n4/roset\.json has no record of the ring designs "
     r"\(an older murocor\): rerun `murocor sensors --stages 3"),
    ("fab-other-campaign", [*FAB, "--chips", "2", "--instances", "3", "--sensors", "ro1@1.20"],
     _other_campaign, 1,
     r"holds a campaign of other inputs \(seed differ\): it is never overwritten"),
    ("estimate-method-unknown", ["estimate", "--method", "bayes"], None, 2,
     r"argument --method: 'bayes' is not a method; give mle, inverse or several, comma-separated"),
    ("estimate-method-twice", ["estimate", "--method", "mle,mle"], None, 2,
     r"argument --method: mle,mle: mle is named more than once"),
    ("estimate-campaign-empty", ["estimate", "--method", "mle", "--campaign", "main,"], None, 2,
     r"argument --campaign: 'main,' names an empty campaign"),
    ("estimate-method-and-train", ["estimate", "--method", "mle", "--train"], None, 1,
     r"give --method alone, or --train or --check-model"),
    ("estimate-method-no-sensors-run", ["estimate", "--method", "inverse", "--scale", "ci"], None, 1,
     r"roset\.json is missing: run `murocor sensors --stages 21 --vdd-from-liberty"),
    ("estimate-method-no-slopes", ["estimate", "--method", "inverse", "--scale", "ci"],
     _estimation_set, 1, r"sensitivity\.csv is missing: run `murocor sensors` first"),
    ("estimate-method-no-campaign", ["estimate", "--method", "mle", "--scale", "ci"],
     _sensitivities, 1, r"no main campaign under \S+/fab holds ro2@1\.20, ro2@1\.50, ro3@1\.08, "
     r"ro5@1\.08: run `murocor fab --chips 3 --seed 11 --scale ci` first"),
    ("estimate-method-unknown-campaign", ["estimate", "--method", "mle", "--scale", "ci",
                                          "--campaign", "c3-nosuch"], _sensitivities, 1,
     r"--campaign c3-nosuch: \S+/fab/c3-nosuch/campaign\.json is missing; give main, global-only "
     r"or a campaign under"),
    ("estimate-nothing-asked", ["estimate"], None, 1,
     r"give one of --train, --check-model or --method"),
    ("estimate-train-and-check", ["estimate", "--train", "--check-model"], None, 1,
     r"give one of --train, --check-model or --method"),
    ("estimate-unknown-set", ["estimate", "--check-model", "--scale", "ci", "--set", "eq4-middle"],
     None, 1, r"--set 'eq4-middle': give one of estimation, eq4-best, eq4-worst"),
    ("estimate-no-sensors-run", ["estimate", "--check-model", "--scale", "ci"], None, 1,
     r"roset\.json is missing: run `murocor sensors --stages 21 --vdd-from-liberty"),
    ("estimate-no-model", ["estimate", "--check-model", "--scale", "ci", "--models", "{tmp}/models"],
     _estimation_set, 1, r"models/ci-estimation-\w+\.json is missing: the sensor model for key "
     r"ci-estimation-\w+ has not been trained; run `make model`"),
    ("estimate-stale-model", ["estimate", "--check-model", "--scale", "ci", "--models",
                              "{tmp}/models"], _stale_model, 1,
     r"ci-estimation-000000000000\.json is stale: it was trained for key ci-estimation-000000000000, "
     r"the sources give ci-estimation-\w+ now \(templates differ\); run `make model`"),
    ("estimate-check-no-campaign", ["estimate", "--check-model", "--scale", "ci", "--models",
                                    "{tmp}/models"], _committed_model, 1,
     r"no main campaign under \S+/fab holds ro2@1\.20, ro2@1\.50, ro3@1\.08, ro5@1\.08: run "
     r"`murocor fab --chips 3 --seed 11 --scale ci` first"),
    ("correlate", ["correlate", "--design", "tests/cases/rst_sync.v"], None, 2,
     r"murocor correlate: not built yet"),
    ("no-such-command", ["nosuch"], None, 2, r"invalid choice: 'nosuch'"),
    ("char-no-die", ["char", "--cells", CELL], None, 2, r"required: --die"),
    ("char-no-cell", ["char", "--die", "nominal", "--cells", ","], None, 1, r"--cells names no cell"),
    ("char-unknown-cell-last", [*CHAR[:-1], f"{CELL},nokit"], None, 1,
     r"typ_1p20V_25C\.lib: cell nokit is not in the shipped library"),
    ("char-cell-twice", [*CHAR[:-1], f"{CELL},{CELL}"], None, 1, r"names sg13g2_dfrbp_1 more than once"),
    ("char-not-a-flip-flop", [*CHAR[:-1], "sg13g2_inv_1"], None, 1,
     r"sg13g2_inv_1: murocor char handles flip-flops"),
    ("char-die-estimate", ["char", "--die", "est/die2.json", "--cells", CELL], None, 1,
     r"--die est/die2\.json: char takes 'nominal' so far"),
    ("char-groups-repeated", [*CHAR, "--groups", "reset,reset"], None, 1,
     r"--groups reset,reset: reset is named more than once"),
    ("char-groups-unknown", [*CHAR, "--groups", "delay,power"], None, 1,
     r"--groups delay,power: power is not a group; the groups are clock, reset, pins, constraints"),
    ("char-corner-ss", [*CHAR, "--corner", "ss"], None, 1, r"no shipped Liberty is known for corner ss"),
    ("char-corner-unknown", [*CHAR, "--corner", "xx"], None, 1, r"corner 'xx' is not one of"),
    ("char-kit-nokit", [*CHAR, "--kit", "nokit"], None, 1, r"kit 'nokit' is not supported"),
    ("char-vdd", [*CHAR, "--vdd", "1.5"], None, 1, r"is at 1\.2 V, 25 C, not 1\.5 V, 25 C"),
    ("char-temp", [*CHAR, "--temp", "125"], None, 1, r"not 1\.2 V, 125 C"),
    ("char-jobs-0", [*CHAR, "--jobs", "0"], None, 2, r"argument --jobs: 0 is not a count"),
    ("char-jobs-negative", [*CHAR, "--jobs", "-1"], None, 2, r"argument --jobs: -1 is not a count"),
    ("char-jobs-word", [*CHAR, "--jobs", "two"], None, 2, r"argument --jobs: 'two' is not a whole number"),
    ("char-build-file", [*CHAR, "--build", "{tmp}/afile"], _a_file, 1, r"afile: this is a file, not a folder"),
    ("char-build-unwritable", [*CHAR, "--build", "/proc/murocor-build"], None, 1,
     r"--build /proc/murocor-build: can't write there"),
    ("char-no-pdk-root", CHAR, None, 1, r"PDK_ROOT is not set"),
    ("char-empty-pdk-root", CHAR, _empty_pdk, 1, r"kit ihp-sg13g2 is missing under PDK_ROOT="),
    ("sensors-even-stages", [*SENS, "--stages", "20", "--vdd-from-liberty"], None, 1,
     r"--stages 20: a ring needs an odd number of stages"),
    ("sensors-one-stage", [*SENS, "--stages", "1", "--vdd-from-liberty"], None, 1, r"3 or more"),
    ("sensors-set-size-0", [*SENS, "--vdd-from-liberty", "--set-size", "0"], None, 2,
     r"argument --set-size: 0 is not a count"),
    ("sensors-set-size-negative", [*SENS, "--vdd-from-liberty", "--set-size", "-1"], None, 2,
     r"argument --set-size: -1 is not a count"),
    ("sensors-set-size-3", [*SENS, "--vdd-from-liberty", "--set-size", "3"], None, 1,
     r"--set-size 3: 4 parameters need at least 4 sensors"),
    ("sensors-set-size-16", [*SENS, "--vdd-from-liberty", "--set-size", "16"], None, 1,
     r"--set-size 16: the run has only 15 sensors"),
    ("sensors-one-type", [*SENS, "--vdd-from-liberty", "--types", "ro1"], None, 1,
     r"--set-size 4: the run has only 3 sensors that passed screening \(ro1@1\.08, ro1@1\.20, ro1@1\.50\)"),
    ("sensors-unknown-type", [*SENS, "--vdd-from-liberty", "--types", "ro9"], None, 1,
     r"unknown RO type\(s\) \['ro9'\]"),
    ("sensors-candidate-type", [*SENS, "--vdd-from-liberty", "--types", "ro2pass,ro1"], None, 1,
     r"unknown RO type\(s\) \['ro2pass'\]"),
    ("sensors-type-twice", [*SENS, "--vdd-from-liberty", "--types", "ro1,ro2,ro1"], None, 1,
     r"--types names ro1 more than once"),
    ("sensors-vdd-word", [*SENS, "--vdd", "1.2,abc"], None, 1, r"is not a comma-separated list of volts"),
    ("sensors-vdd-unscreened", [*SENS, "--vdd", "0.9,1.2,1.5"], None, 1,
     r"murocor/ro_screening\.json covers supplies \[1\.08, 1\.2, 1\.5\], not \[0\.9, 1\.2, 1\.5\]"),
    ("sensors-vdd-twice", [*SENS, "--vdd", "1.2,1.2,1.5"], None, 1, r"give distinct positive volts"),
    ("sensors-vdd-negative", [*SENS, "--vdd", "-1.2"], None, 1, r"give distinct positive volts"),
    ("sensors-no-supply", SENS, None, 1, r"give --vdd-from-liberty or --vdd V1,V2,V3"),
    ("sensors-two-supply-options", [*SENS, "--vdd-from-liberty", "--vdd", "1.2"], None, 1,
     r"not both"),
    ("sensors-corner-ss", [*SENS, "--vdd-from-liberty", "--corner", "ss"], None, 1,
     r"was run at corner tt; sensors at corner ss need a screening there first"),
    ("sensors-scale-unknown", ["sensors", "--scale", "huge"], None, 2, r"invalid choice: 'huge'"),
    ("sensors-unknown-option", [*SENS, "--vdd-from-liberty", "--bogus"], None, 2,
     r"unrecognized arguments: --bogus"),
    ("sensors-jobs-0", [*SENS, "--vdd-from-liberty", "--jobs", "0"], None, 2, r"0 is not a count"),
    ("sensors-build-file", [*SENS, "--vdd-from-liberty", "--build", "{tmp}/afile"], _a_file, 1,
     r"this is a file, not a folder"),
    ("study-jobs-0", ["-m", "murocor.sensors", "--screen", "--jobs", "0"], None, 2, r"0 is not a count"),
    ("grid-jobs-0", ["-m", "murocor.grid", "--jobs", "0"], None, 2, r"0 is not a count"),
    ("lib-nothing-measured", [*LIB, "--build", "{tmp}/build"], None, 1, r"nothing measured under"),
    ("lib-garbled-json", [*LIB, "--build", "{tmp}/build"], _garbled_json, 1,
     r"sg13g2_dfrbp_1\.json is not valid JSON"),
    ("lib-short-table", [*LIB, "--build", "{tmp}/build"], _short_table, 1,
     r"sg13g2_dfrbp_1\.json: CLK to Q cell_rise: 7 rows of \[7, 7, 7, 7, 7, 7, 7\] values for 7 x 10"),
    ("lib-no-capacitance", [*LIB, "--build", "{tmp}/build"], _no_capacitance, 1,
     r"sg13g2_dfrbp_1\.json: sg13g2_dfrbp_1/CLK: no measured capacitance"),
    ("report-mixed-folder", ["-m", "murocor.report_sensors", "--build", "{tmp}/build", "--out",
                             "{tmp}/sensors.md"], _mixed_sensors, 1, r"the folder mixes runs"),
    ("report-older-folder", ["-m", "murocor.report_sensors", "--build", "{tmp}/build", "--out",
                             "{tmp}/sensors.md"], _old_sensors, 1, r"from an older murocor"),
]


def _entry(module: str):
    from murocor import cli, grid, liberty, report_sensors, sensors
    return {"murocor": cli.main, "murocor.liberty": liberty.main, "murocor.sensors": sensors.study_main,
            "murocor.grid": grid.main, "murocor.report_sensors": report_sensors.main}[module]


def run_case(case, tmp: Path) -> tuple:
    """(exit status, stderr) of one case, run in this process as `python -m MODULE ARGS` runs."""
    import contextlib
    import io
    cid, args, setup, _, _ = case
    if setup:
        setup(tmp)
    args = [a.format(tmp=tmp) for a in args]
    if args[0] != "-m":
        args = ["-m", "murocor", *args]
    if "--build" not in args and args[2] in ("char", "sensors", "fab", "estimate",
                                              "murocor.sensors", "murocor.grid"):
        args += ["--build", str(tmp / "build")]
    saved = os.environ.get("PDK_ROOT")
    if cid == "char-no-pdk-root":
        os.environ.pop("PDK_ROOT", None)
    if cid == "char-empty-pdk-root":
        os.environ["PDK_ROOT"] = str(tmp / "pdk")
    err = io.StringIO()
    try:
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            try:
                code = _entry(args[1])(args[2:])
            except SystemExit as exc:
                code = exc.code
    finally:
        if saved is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = saved
    return code, err.getvalue()


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_bad_input(case, tmp_path):
    _, args, _, code, message = case
    got, stderr = run_case(case, tmp_path)
    assert got == code, stderr
    assert re.search(message, stderr), stderr
    # refused before its first deck: nothing simulated, nothing cached
    assert not list(tmp_path.rglob("deck.sp")) and not (tmp_path / "build" / "cache").exists()


@pytest.mark.parametrize("args", [["char", "--die", "nominal", "--cells", f"{CELL},nokit"],
                                  ["sensors", "--vdd", "1.2", "--set-size", "0"],
                                  ["fab", "--stages", "4", "--sensors", "ro1@1.20"]])
def test_the_command_itself_answers_in_one_line(args, tmp_path):
    """The installed entry point, in a process of its own: a one-line error that names its
    command, and no traceback."""
    r = subprocess.run([sys.executable, "-m", "murocor", *args, "--build", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert r.returncode in (1, 2) and "Traceback" not in r.stderr
    last = r.stderr.strip().splitlines()[-1]
    assert re.match(rf"murocor {args[0]}: error: ", last), r.stderr


@pytest.mark.parametrize("args", [["sensors"], ["fab"], ["char"], ["estimate"], ["-m", "murocor.sensors"],
                                  ["-m", "murocor.grid"], ["-m", "murocor.liberty"]])
def test_help_gives_the_defaults(args, capsys):
    entry, argv = (_entry(args[1]), args[2:]) if args[0] == "-m" else (_entry("murocor"), args)
    with pytest.raises(SystemExit) as e:
        entry([*argv, "--help"])
    assert e.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "(default: build)" in text
    if "--jobs" in text:
        assert "the core count)" in text
    if args == ["sensors"]:
        assert "(default: paper)" in text and "4.92 core-hours" in text and "(default: 4)" in text
    if args == ["fab"]:
        for default in ("dies, numbered from 1 (default: 3)", "the campaign's seed (default: 11)",
                        "(default from --scale: ci 20, paper 100)", "(default: paper)",
                        "default: estimation)", "sigma_G of Vth_n and Vth_p, mV (default: 35.0)",
                        "sigma_G of L_n and L_p, nm (default: 1.0)",
                        "sigma_R of Vth_n and Vth_p, mV (default 35)",
                        "sigma_R of L_n and L_p, nm (default 1)"):
            assert default in text, default
        assert "not built yet" not in text
    if args == ["estimate"]:
        for default in ("(default: paper)", "(default: estimation)", "(default: 11)",
                        "(default: models)", "(default: 4)", "(default: main)", "(default: est)"):
            assert default in text, default


@pytest.mark.parametrize("command", ["correlate"])
def test_unbuilt_commands_say_so_in_their_help(command, capsys):
    from murocor import cli
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    assert f"murocor {command}: not built yet" in " ".join(capsys.readouterr().out.split())
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    assert f"{command} not built yet" in " ".join(capsys.readouterr().out.split())


def write_report(out: Path) -> None:
    import tempfile
    lines = ["# Bad input", "",
             "Generated by `python tests/test_bad_input.py` (tests/test_bad_input.py); do not edit.",
             "Each input was run from the project's root, in the process as `python -m` runs it,",
             "with PDK_ROOT set (but where the case says otherwise) and a build folder of its own.",
             "The message is the last line the command printed on stderr.",
             "tests/test_bad_input.py::test_bad_input[id] holds each case: its exit status, its",
             "message, and no deck run.", "",
             "| id | input | exit | message |", "|---|---|---|---|"]
    for case in CASES:
        with tempfile.TemporaryDirectory() as tmp:
            code, stderr = run_case(case, Path(tmp))
            msg = stderr.strip().splitlines()[-1].replace(tmp, "{tmp}")
            msg = msg.replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
        args = " ".join(case[1])
        cmd = f"python {args}" if case[1][0] == "-m" else f"murocor {args}"
        how = case[2].__doc__ if case[2] else ("PDK_ROOT unset" if case[0] == "char-no-pdk-root" else "")
        lines.append(f"| {case[0]} | `{cmd}`{f' ({how})' if how else ''} | {code} | "
                     f"{msg.replace('|', '/')} |")
    lines += ["", "Interrupts and reruns are held by their own tests:", "",
              "| input | what happens | test |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in OTHER]
    out.write_text("\n".join(lines) + "\n")


OTHER = [
    ("Ctrl-C during `murocor char`",
     "one line, `interrupted: N of M decks of this batch were done, K stopped`, exit 130; running "
     "decks are killed, neither cached nor kept in build/failed/",
     "tests/test_spice.py::test_ctrl_c_stops_char_cleanly"),
    ("a deck that failed once and passes on a rerun", "its build/failed/ copy is removed",
     "tests/test_spice.py::test_a_deck_that_passes_removes_its_failed_copy"),
    ("two commands sharing one build folder", "each batch has run folders of its own",
     "tests/test_spice.py::test_batches_have_their_own_run_folders"),
    ("`murocor sensors` after a run with other types or set size",
     "a folder of its own (the key holds stages, supplies, corner, types and set size)",
     "tests/test_sensors.py::test_runs_with_other_inputs_keep_their_own_folders"),
    ("`murocor sensors` failing part-way", "the last good folder is left as it was",
     "tests/test_sensors.py::test_a_failed_run_leaves_the_last_good_folder"),
    ("`murocor fab` stopped part-way and run again",
     "only the decks missing from the cache are simulated; the campaign folder is written once, "
     "at the end", "tests/test_fab.py::test_a_rerun_simulates_only_what_is_missing"),
    ("a ring instance that misses its counted crossings in its window",
     "a CSV row of status stopped with no frequency, listed and counted in die{k}.json",
     "tests/test_fab.py::test_an_instance_that_stops_is_counted"),
    ("a sample deck that fails for another reason (ngspice exits 1)",
     "one error naming the deck; no campaign folder is written",
     "tests/test_fab.py::test_a_deck_that_fails_otherwise_is_an_error"),
    ("`murocor fab --global-only` beside a campaign of the same dies",
     "a folder of its own; the other campaign's files keep their bytes and times",
     "tests/test_fab.py::test_global_only_leaves_the_main_campaign_alone"),
    ("a die file cut short or missing, or a die table that lacks, repeats or garbles a row",
     "`fab.read_die` fails naming the file (and the line)",
     "tests/test_fab.py::test_a_garbled_die_file_fails"),
    ("`make lib` failing on a changed JSON", "the earlier Liberty of that library is removed",
     "tests/test_liberty.py::test_a_failed_write_removes_the_library"),
    ("`make char CHAR_GROUPS=delay`", "the library keeps its name and says which groups it holds",
     "tests/test_liberty.py::test_library_says_which_groups_it_holds"),
    ("`make signoff` on a fresh clone", "build/ is made before the report is written to it",
     "tests/test_package.py::test_make_signoff_makes_the_build_folder"),
    ("a non-editable install", "every data file of murocor/ is in the package setuptools builds, "
     "murocor/ro_screening.json and ro_sizes.json among them",
     "tests/test_package.py::test_package_holds_every_data_file"),
]


if __name__ == "__main__":
    write_report(ROOT / "reports" / "bad_input.md")
    print("wrote reports/bad_input.md")
