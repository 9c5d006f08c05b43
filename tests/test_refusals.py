import io
import json
import math
import os
import re

import pytest

from conftest import CELL, NOM_LIB, cell_record, run_hand_deck
from murocor.char import profile, run
from murocor import liberty as lw
from murocor import netlist as nl
from murocor import sensors as S
from murocor.kit import Kit, read_liberty
from murocor.spice import Deck, Runner, SpiceError

VDDS = [1.08, 1.2, 1.5]
SCREENING = json.loads(S.SCREEN_FILE.read_text())
SIZES = json.loads(S.SIZES_FILE.read_text())


# screening record
def _screening(tmp_path, monkeypatch, text):
    path = tmp_path / "ro_screening.json"
    path.write_text(text)
    monkeypatch.setattr(S, "SCREEN_FILE", path)
    return path


def _sensors():
    return [t for t in S.ro_types().values() if not t.candidate_only]


def test_missing_screening_is_refused(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(S, "SCREEN_FILE", tmp_path / "ro_screening.json")
    with pytest.raises(S.SensorError, match=r"ro_screening\.json is missing: run "
                                            r"`python -m murocor\.sensors --screen`"):
        S.load_screening(kit, _sensors(), VDDS)


@pytest.mark.parametrize("text", [
    "{ not json", "[1]",
    json.dumps({k: v for k, v in SCREENING.items() if k != "designs"}),
    json.dumps(dict(SCREENING, designs=list(SCREENING["designs"]))),
    json.dumps(dict(SCREENING, supplies=1.2)),
    json.dumps(dict(SCREENING, left_out=["ro1@1.20"])),
    json.dumps(dict(SCREENING, left_out={"ro1@1.20": "stops"}))],
    ids=["not-json", "a-list", "no-designs", "designs-a-list", "supplies-a-number",
         "left-out-a-list", "reasons-a-string"])
def test_garbled_screening_is_refused(kit, tmp_path, monkeypatch, text):
    path = _screening(tmp_path, monkeypatch, text)
    with pytest.raises(S.SensorError, match=re.escape(f"{path} is garbled")):
        S.load_screening(kit, _sensors(), VDDS)


@pytest.mark.parametrize("change", ["other", "gone"])
def test_screening_of_a_changed_design_is_stale(kit, tmp_path, monkeypatch, change):
    designs = dict(SCREENING["designs"])
    if change == "other":
        designs["ro3"] = "0" * 16
    else:
        del designs["ro3"]
    _screening(tmp_path, monkeypatch, json.dumps(dict(SCREENING, designs=designs)))
    with pytest.raises(S.SensorError, match=r"is stale for ro3 \(its design changed\)"):
        S.load_screening(kit, _sensors(), VDDS)
    # the other designs are still covered
    others = [t for t in _sensors() if t.name != "ro3"]
    assert S.load_screening(kit, others, VDDS) == SCREENING["left_out"]


# sizing record
def test_missing_sizes_fall_back_and_the_screening_is_then_stale(kit, tmp_path, monkeypatch):
    """Without murocor/ro_sizes.json ro4 and ro5 take the hand sizes, which the recorded screening
    does not cover, so a sensors run is refused before its first deck."""
    monkeypatch.setattr(S, "SIZES_FILE", tmp_path / "ro_sizes.json")
    assert all(S.default_sizes()[t] != SIZES["chosen"][t] for t in ("ro4", "ro5"))
    with pytest.raises(S.SensorError, match="stale for ro4"):
        S.check_request(kit, 21, VDDS, 4, None)


@pytest.mark.parametrize("text", [
    "{ not json", "[1]", json.dumps({"rows": []}), json.dumps({"chosen": [1]}),
    json.dumps({"chosen": {"ro4": 5}}),
    json.dumps({"chosen": dict(SIZES["chosen"], ro4={"nload": [1000, 130], "pload": [300, 130]})}),
    json.dumps({"chosen": dict(SIZES["chosen"], ro9=SIZES["chosen"]["ro4"])})],
    ids=["not-json", "a-list", "no-chosen", "chosen-a-list", "sizes-a-number", "two-sizes-of-four",
         "unknown-type"])
def test_garbled_sizes_are_refused(tmp_path, monkeypatch, text):
    path = tmp_path / "ro_sizes.json"
    path.write_text(text)
    monkeypatch.setattr(S, "SIZES_FILE", path)
    with pytest.raises(S.SensorError, match=re.escape(f"{path} is garbled")):
        S.default_sizes()
    if "ro9" in text:
        with pytest.raises(S.SensorError, match="ro9 is not a sized RO type"):
            S.default_sizes()


# cell records
def _put(build, record):
    d = build / "char" / NOM_LIB
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{CELL}.json"
    path.write_text(json.dumps(record))
    return path


def test_a_missing_cell_record_is_named(tmp_path):
    with pytest.raises(lw.LibertyError, match=re.escape(f"{tmp_path / CELL}.json is missing")):
        lw.load_record(tmp_path / f"{CELL}.json")


@pytest.mark.parametrize("change", [
    {"capacitance": [0.002, 0.002, 0.002]},
    {"leakage": {"!CLK&!D&!RESET_B&!Q&Q_N": 488.1}},
    {"leakage": [{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value_pW": "488.1"}]}],
    ids=["capacitance-a-list", "leakage-a-map", "leakage-a-string"])
def test_garbled_cell_record_is_refused(tmp_path, kit, change):
    path = _put(tmp_path / "build", cell_record(**change))
    with pytest.raises(lw.LibertyError, match=re.escape(f"{path}: garbled cell record")):
        lw.write_all(tmp_path / "build", kit)


def test_a_table_value_that_is_not_a_number_is_refused(tmp_path, kit):
    record = cell_record()
    record["arcs"][0]["tables"]["cell_rise"][2][3] = math.nan
    path = _put(tmp_path / "build", record)
    with pytest.raises(lw.LibertyError, match=re.escape(f"{path}: nan is not a number")):
        lw.write_all(tmp_path / "build", kit)
    assert not (tmp_path / "build" / "lib" / f"{NOM_LIB}.lib").exists()


def _caps(pin, rise, fall):
    caps = {p: {"rise_pF": 0.002, "fall_pF": 0.002} for p in ("CLK", "D", "RESET_B")}
    caps[pin] = {"rise_pF": rise, "fall_pF": fall}
    return {"capacitance": caps}


@pytest.mark.parametrize("change, message", [
    (_caps("RESET_B", 0.002, 0.0), "sg13g2_dfrbp_1/RESET_B: capacitance 0.002 / 0.0 pF is not positive"),
    (_caps("CLK", -0.001, 0.002), "sg13g2_dfrbp_1/CLK: capacitance -0.001 / 0.002 pF is not positive"),
    ({"leakage": [{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value_pW": 488.1},
                  {"when": "CLK&!D&!RESET_B&!Q&Q_N", "value_pW": -0.5}]},
     "sg13g2_dfrbp_1: leakage of state CLK&!D&!RESET_B&!Q&Q_N is -0.5 pW, not zero or above"),
], ids=["capacitance-zero", "capacitance-negative", "leakage-negative"])
def test_a_figure_below_zero_is_refused(tmp_path, kit, change, message):
    path = _put(tmp_path / "build", cell_record(**change))
    with pytest.raises(lw.LibertyError, match=re.escape(f"{path}: {message}")):
        lw.write_all(tmp_path / "build", kit)


# the shipped library, cut and edited
def _edited(tmp_path, kit, *edits, cell=True):
    """The kit's typ 1.20 V library cut to its header and templates (and sg13g2_dfrbp_1's cell
    group), with each (old, new) text replaced once."""
    text = kit.shipped_liberty_path().read_text()
    start = text.index(f"\n  cell ({CELL}) {{")
    body = text[start:text.index("\n  cell (", start + 1)]
    text = text[:text.index("\n  cell (")] + (body if cell else "") + "\n}\n"
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"edited{len(list(tmp_path.glob('edited*.lib')))}.lib"
    path.write_text(text)
    return read_liberty(path)


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def test_thresholds_of_the_cut_library(kit, tmp_path):
    th = profile.Thresholds.of(_edited(tmp_path, kit, cell=False))
    assert (th.in_rise, th.slew_lo, th.slew_hi, th.derate) == (50, 20, 80, 1)


@pytest.mark.parametrize("name", THRESHOLDS)
def test_a_missing_threshold_is_refused(kit, tmp_path, name):
    line = next(l for l in kit.shipped_liberty_path().read_text().splitlines()
                if l.strip().startswith(f"{name} :"))
    with pytest.raises(profile.CharError, match=f"shipped library has no {name}$"):
        profile.Thresholds.of(_edited(tmp_path, kit, (f"\n{line}", ""), cell=False))


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", "one delay threshold"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 45;", "one delay threshold"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;",
     "one slew window"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;",
     r"slew_derate_from_library 0\.5 is not supported \(only 1\)")],
    ids=["input-rise", "output-fall", "slew-window", "derate"])
def test_thresholds_murocor_does_not_measure_are_refused(kit, tmp_path, old, new, message):
    with pytest.raises(profile.CharError, match=message):
        profile.Thresholds.of(_edited(tmp_path, kit, (old, new), cell=False))


FF = ('    ff (IQ,IQN) {\n      clear : "!RESET_B";\n      clocked_on : "CLK";\n'
      '      next_state : "D";\n    }')


def test_profile_of_the_cut_cell(kit, tmp_path):
    prof = profile.cell_profile(_edited(tmp_path, kit), CELL)
    assert (prof["clock"], prof["data"], prof["clear"], prof["clear_low"]) == ("CLK", "D",
                                                                              "RESET_B", True)
    assert set(prof["outputs"]) == {"Q", "Q_N"} and prof["inputs"] == ["CLK", "D", "RESET_B"]


@pytest.mark.parametrize("old, new, message", [
    (FF, "", "one ff group"),
    (FF, FF + "\n" + FF, "one ff group"),
    ('clocked_on : "CLK";', 'clocked_on : "CLK&D";',
     r"clocked_on 'CLK&D' / next_state 'D' not plain"),
    ('next_state : "D";', 'next_state : "!D";', r"next_state '!D' not plain pins"),
    ('clear : "!RESET_B";', 'clear : "!RESET_B|!D";', r"clear '!RESET_B\|!D' is not a single pin"),
    ('      clear : "!RESET_B";\n', "", r"clear '' is not a single pin"),
    ('clear : "!RESET_B";', 'clear : "!RESET_B";\n      preset : "!D";',
     "a preset pin is not handled"),
    ('function : "IQ";', 'function : "D";', "output Q function D is not the ff state"),
    ('pin (D) {\n      direction : "input";', 'pin (D) {\n      direction : "inout";',
     "pin D direction inout is not handled")],
    ids=["no-ff", "two-ff", "clocked-on", "next-state", "clear-two-pins", "no-clear", "preset",
         "output-function", "inout-pin"])
def test_cells_char_does_not_handle_are_refused(kit, tmp_path, old, new, message):
    lib = _edited(tmp_path, kit, (old, new))
    with pytest.raises(profile.CharError, match=f"{CELL}: .*{message}"):
        profile.cell_profile(lib, CELL)


# ports of the cell netlist against the Liberty pins
PORTS = f".subckt {CELL} Q Q_N CLK D RESET_B VDD VSS"


@pytest.mark.parametrize("ports", [PORTS.replace("RESET_B", "RST"), PORTS.replace(" Q_N", ""),
                                   PORTS + " EXTRA"], ids=["renamed", "dropped", "added"])
def test_netlist_ports_that_differ_from_the_pins_are_refused(kit, tmp_path, ports):
    lib = _edited(tmp_path, kit)
    text = nl.cell_subckt(nl.kit_subckt(kit, CELL), nl.Offsets())
    assert text.startswith(PORTS + "\n")
    good, bad = tmp_path / "good.sp", tmp_path / "bad.sp"
    good.write_text(text)
    bad.write_text(text.replace(PORTS, ports))
    assert profile.Cell(kit, CELL, good, 1.2, 25.0, lib).ports == PORTS.split()[2:]
    with pytest.raises(profile.CharError, match=rf"{CELL}: netlist ports \[.*\] differ from Liberty pins"):
        profile.Cell(kit, CELL, bad, 1.2, 25.0, lib)
    bad.write_text(text.replace(PORTS, PORTS.replace(CELL, "other")))
    with pytest.raises(profile.CharError, match=re.escape(f"netlist {bad} has no .subckt {CELL}")):
        profile.Cell(kit, CELL, bad, 1.2, 25.0, lib)


def _kit_with_cells(tmp_path, kit, old, new):
    """A kit tree that links the kit's models and Liberty, with an edited copy of its cell
    netlist."""
    root = tmp_path / "pdk"
    spice = root / kit.name / "libs.ref" / "sg13g2_stdcell" / "spice"
    spice.mkdir(parents=True)
    os.symlink(kit.pdk_dir / "libs.tech", root / kit.name / "libs.tech")
    os.symlink(kit.liberty_dir, spice.parent / "lib")
    text = kit.cells_spice.read_text()
    assert text.count(old) == 1
    (spice / kit.cells_spice.name).write_text(text.replace(old, new))
    return Kit.at(root)


@pytest.mark.parametrize("old, new, message", [
    (PORTS, PORTS.replace("RESET_B", "RST"),
     rf"{CELL}'s ports \[.*'RST'.*\] differ from the pins of sg13g2_stdcell_typ_1p20V_25C\.lib"),
    (PORTS, PORTS.replace(CELL, "other"), f"cell {CELL} has no .subckt"),
    (f"{PORTS}\nXN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n",
     f"{PORTS}\nXN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n bogus",
     r"line \d+: unexpected token 'bogus' in XN11")], ids=["port-renamed", "no-subckt", "token"])
def test_char_refuses_a_kit_netlist_that_does_not_fit(kit, tmp_path, old, new, message):
    other = _kit_with_cells(tmp_path, kit, old, new)
    with pytest.raises(profile.CharError, match=re.escape(f"{other.cells_spice}: ") + message):
        run.check_request(other, [CELL], "nominal", 1.2, 25.0, ("delay",))


# a ring's period
@pytest.mark.parametrize("span", [0.0, -1e-10, math.nan], ids=["zero", "negative", "nan"])
def test_a_period_that_is_not_positive_is_refused(span):
    good = {"span0": 1e-9, "span1": 1e-9, "span2": 1e-9}
    with pytest.raises(S.SensorError, match="non-positive period"):
        S.period_from({**good, "span1": span}, 3)
    assert S.period_from({**good, "span1": 1e-15}, 3) > 0


# deck names of a batch
def test_repeated_deck_names_are_refused_before_any_run(kit, tmp_path):
    text = "* x\n.options num_threads=1\n.tran 1n 2n\n.measure tran a FIND v(x) AT=1n\n.end\n"
    decks = [Deck("ring.a", text), Deck("ring.b", text), Deck("ring.a", text)]
    with pytest.raises(SpiceError, match=r"deck names repeat within one batch: ring\.a$"):
        Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run(decks)
    assert not list(tmp_path.iterdir())
    decks = [Deck("ring.x+1", text), Deck("ring.x_1", text)]
    with pytest.raises(SpiceError, match=r"decks ring\.x\+1 and ring\.x_1 would share the failed-deck "
                                         r"folder .*ring\.x_1$"):
        Runner(kit, tmp_path, jobs=1, stream=io.StringIO()).run(decks)
    assert not list(tmp_path.iterdir())


# SPICE numbers
@pytest.mark.parametrize("text", ["", "abc", "n130", "1.2.3", "1,3n", "--1", "e3", "1 2"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(nl.NetlistError, match=f"not a SPICE number: {text!r}"):
        nl.spice_number(text)


def test_a_garbled_length_is_refused_by_the_writer():
    sub = nl.parse_subckts(".subckt a d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=1e-7x7\n.ends\n")["a"]
    with pytest.raises(nl.NetlistError, match=r"not a SPICE number: '1e-7x7'"):
        nl.cell_subckt(sub, nl.Offsets())


@pytest.mark.parametrize("text, message", [
    (".subckt a d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=130n bogus\n.ends\n",
     r"line 2: unexpected token 'bogus' in XM1"),
    ("+ w=1u\n.subckt a d\n.ends\n", "line 1: continuation with nothing before it"),
    (".ends\n", r"line 1: \.ends outside a \.subckt"),
    (".subckt\n.ends\n", r"line 1: \.subckt without a name")],
    ids=["token", "continuation", "ends", "no-name"])
def test_netlists_that_do_not_parse_are_refused(text, message):
    with pytest.raises(nl.NetlistError, match=message):
        nl.parse_subckts(text)


SUFFIXED = ["130.00n", "1u", "2.5k", "3f", "4p", "1m", "1M", "1meg", "1MEG", "2g", "1e-3u", "5mV",
            "1.5x", "1mil", "1t", "7a"]


@pytest.fixture(scope="module")
def ngspice_reads(kit, tmp_path_factory):
    """Each text as ngspice reads it: the DC value of a source of its own, in one deck."""
    lines = ["* spice numbers", ".options num_threads=1"]
    lines += [f"V{k} n{k} 0 DC {t}" for k, t in enumerate(SUFFIXED)]
    lines += ["R0 n0 0 1", ".tran 1n 2n"]
    lines += [f".measure tran v{k} FIND v(n{k}) AT=1n" for k in range(len(SUFFIXED))]
    lines.append(".end")
    m = run_hand_deck(kit, tmp_path_factory.mktemp("numbers"), "numbers", "\n".join(lines) + "\n")
    return {t: m[f"v{k}"] for k, t in enumerate(SUFFIXED)}


@pytest.mark.spice
@pytest.mark.parametrize("text", SUFFIXED)
def test_numbers_read_as_ngspice_reads_them(ngspice_reads, text):
    assert nl.spice_number(text) == pytest.approx(ngspice_reads[text], rel=1e-6, abs=0)


def test_a_leakage_of_zero_is_written(tmp_path, kit):
    record = cell_record(leakage=[{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value_pW": 0.0},
                                  {"when": "CLK&!D&!RESET_B&!Q&Q_N", "value_pW": 2.0}])
    _put(tmp_path / "build", record)
    merged, = lw.write_all(tmp_path / "build", kit)
    assert float(read_liberty(merged).get_groups("cell")[0]["cell_leakage_power"]) == 1.0
