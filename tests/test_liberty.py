import json
import re
import shutil

import pytest

from conftest import CELL, NOM_LIB, cell_record
from murocor import liberty as lw
from murocor.kit import read_liberty


def _put(build, record, name=None):
    d = build / "char" / record["lib"]
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name or record['cell']}.json").write_text(json.dumps(record))
    return d / f"{name or record['cell']}.json"


def test_library_says_which_groups_it_holds(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record(groups=["clock", "pins"]))
    merged, = lw.write_all(build, kit)
    assert merged.name == f"{NOM_LIB}.lib"     # a run of some groups keeps the library's name
    comment = str(read_liberty(merged)["comment"])
    assert ("groups: clock (clock-to-Q arcs); pins (pin capacitance and leakage); left out: "
            "reset (clear and preset arcs); constraints (setup and hold); recovery (recovery and "
            "removal); pulse (min_pulse_width)") in comment
    assert "left out: reset" in merged.read_text().split("library (")[0]
    _put(build, cell_record(groups=["clock", "reset", "pins", "constraints", "recovery",
                                    "pulse"]))
    merged, = lw.write_all(build, kit)
    comment = str(read_liberty(merged)["comment"])
    assert "constraints (setup and hold)" in comment and "left out" not in comment


def test_cells_with_other_groups_are_named_each(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record(groups=["clock", "pins"]))
    _put(build, cell_record(cell="sg13g2_dfrbp_2", groups=["clock", "pins", "constraints"]))
    merged, = lw.write_all(build, kit)
    comment = str(read_liberty(merged)["comment"])
    assert "groups by cell: sg13g2_dfrbp_1: clock (" in comment
    assert "sg13g2_dfrbp_2: clock" in comment and comment.count("left out") == 2
    assert comment.count("left out: reset (clear and preset arcs); constraints") == 1
    for groups in (["clock", "power"], ["delay"]):
        with pytest.raises(lw.LibertyError, match="unknown group"):
            lw.groups_note([cell_record(groups=groups)])


A, B = "a" * 64, "b" * 64


@pytest.mark.parametrize("change, message", [
    ({"measured": {"clock": A, "pins": B}}, "groups measured on 2 netlists (clock aaaaaaaaaaaa, "
                                            "pins bbbbbbbbbbbb)"),
    ({"measured": {"clock": B, "pins": A}}, "groups measured on 2 netlists (clock bbbbbbbbbbbb, "
                                            "pins aaaaaaaaaaaa)"),
    ({"measured": {"clock": B, "pins": B}}, "groups measured on netlist bbbbbbbbbbbb, the "
                                            "record's is aaaaaaaaaaaa"),
    ({"measured": {"clock": A}}, "groups ['clock', 'pins'] but netlist hashes for ['clock']"),
    ({"groups": [], "measured": {}}, "the record holds no group"),
], ids=["two-netlists", "two-netlists-swapped", "another-netlist", "a-group-without-hash",
        "no-group"])
def test_a_record_of_two_netlists_never_becomes_a_library(tmp_path, kit, change, message):
    """Groups that carry two netlist hashes (in either order), or a hash other than the record's
    own netlist, are refused with the file named, and the library written before is removed."""
    build = tmp_path / "build"
    path = _put(build, cell_record())
    merged, = lw.write_all(build, kit)
    cell_lib = build / "lib" / NOM_LIB / f"{CELL}.lib"
    assert merged.exists() and cell_lib.exists()
    path.write_text(json.dumps(cell_record(**change)))
    with pytest.raises(lw.LibertyError, match=re.escape(f"{path}: {CELL}: {message}")) as e:
        lw.write_all(build, kit)
    assert "removed" in str(e.value)
    assert not merged.exists() and not cell_lib.exists()


def _reset_arcs():
    slews = [0.0186, 0.0966]
    loads = [0.001, 0.0038, 0.0122]
    arcs = []
    for k, (pin, kind, table) in enumerate((("Q", "clear", "cell_fall"),
                                            ("Q_N", "preset", "cell_rise"))):
        edge = table.split("_")[1]
        arcs.append({"pin": pin, "related_pin": "RESET_B", "timing_type": kind,
                     "timing_sense": "positive_unate" if kind == "clear" else "negative_unate",
                     "template": "TIMING_DELAY_7x7ds1", "slews": slews, "loads": loads,
                     "tables": {table: [[k + 0.2 + i / 10 + j / 100 for j in range(len(loads))]
                                        for i in range(len(slews))],
                                f"{edge}_transition": [[k + 0.5 + i / 10 + j / 100
                                                        for j in range(len(loads))]
                                                       for i in range(len(slews))]}})
    return arcs


def test_a_reset_only_library_holds_only_the_reset_arcs(tmp_path, kit):
    """A record of the reset group alone: RESET_B to Q and Q_N as measured, and no clock arc, no
    pin capacitance and no leakage in the library; its header names the groups held and those
    left out."""
    build = tmp_path / "build"
    arcs = _reset_arcs()
    _put(build, cell_record(groups=["reset"], arcs=arcs, capacitance={}))
    merged, = lw.write_all(build, kit)
    text = merged.read_text()
    note = ("groups: reset (clear and preset arcs); left out: clock (clock-to-Q arcs); pins (pin "
            "capacitance and leakage); constraints (setup and hold)")
    assert note in text.split("library (")[0] and note in str(read_liberty(merged)["comment"])
    cell = read_liberty(merged).get_groups("cell")[0]
    assert cell.get("cell_leakage_power") is None and not cell.get_groups("leakage_power")
    timing = {}
    for pin in cell.get_groups("pin"):
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert pin.get(k) is None, (pin.args[0], k)
        for t in pin.get_groups("timing"):
            timing[(str(pin.args[0]).strip('"'), str(t["related_pin"]).strip('"'),
                    str(t["timing_type"]))] = t
    assert sorted(timing) == [("Q", "RESET_B", "clear"), ("Q_N", "RESET_B", "preset")]
    for arc in arcs:
        t = timing[(arc["pin"], "RESET_B", arc["timing_type"])]
        assert sorted(g.group_name for g in t.groups) == sorted(arc["tables"])
        for name, grid in arc["tables"].items():
            written = t.get_groups(name)[0].get_array("values").tolist()
            assert [pytest.approx(r) for r in grid] == written, name


@pytest.mark.parametrize("change, message", [
    (dict(arcs=_reset_arcs() + cell_record()["arcs"]), "holds CLK to Q arc outside"),
    (dict(capacitance=cell_record()["capacitance"]), "holds capacitance outside"),
    (dict(capacitance={}, leakage=[{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value_pW": 400.0}]),
     "holds leakage outside"),
    (dict(capacitance={}, constraints=[{"pin": "D", "timing_type": "setup_rising"}]),
     "holds setup_rising of D outside"),
    (dict(capacitance={}, constraints=[{"pin": "RESET_B", "timing_type": "removal_rising"}]),
     "holds removal_rising of RESET_B outside"),
    (dict(capacitance={}, constraints=[{"pin": "CLK", "timing_type": "min_pulse_width"}]),
     "holds min_pulse_width of CLK outside"),
], ids=["clock-arc", "capacitance", "leakage", "setup", "removal", "pulse-width"])
def test_figures_outside_the_record_groups_are_refused(tmp_path, kit, change, message):
    record = cell_record(groups=["reset"], **dict({"arcs": _reset_arcs(), "capacitance": {}}, **change))
    path = _put(tmp_path / "build", record)
    with pytest.raises(lw.LibertyError, match=re.escape(f"{path}: {CELL}: {message} its groups "
                                                        "['reset']")):
        lw.write_all(tmp_path / "build", kit)


def test_a_failed_write_removes_the_library(tmp_path, kit):
    build = tmp_path / "build"
    path = _put(build, cell_record())
    merged, = lw.write_all(build, kit)
    cell_lib = build / "lib" / NOM_LIB / f"{CELL}.lib"
    assert merged.exists() and cell_lib.exists()
    record = cell_record()
    record["arcs"][0]["tables"]["cell_rise"].pop()      # the JSON changes and no longer writes
    path.write_text(json.dumps(record))
    with pytest.raises(lw.LibertyError, match=rf"{CELL}\.json: CLK to Q cell_rise: 6 rows") as e:
        lw.write_all(build, kit)
    assert "removed" in str(e.value)
    assert not merged.exists() and not cell_lib.exists()


def test_liberty_of_a_removed_json_goes(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record())
    gone = _put(build, cell_record(cell="sg13g2_dfrbp_2"))
    lw.write_all(build, kit)
    assert (build / "lib" / NOM_LIB / "sg13g2_dfrbp_2.lib").exists()
    gone.unlink()
    merged, = lw.write_all(build, kit)
    assert not (build / "lib" / NOM_LIB / "sg13g2_dfrbp_2.lib").exists()
    assert "sg13g2_dfrbp_2" not in merged.read_text()
    # a library whose JSON folder is gone altogether
    shutil.copytree(build / "char" / NOM_LIB, build / "char" / "murocor_other")
    for f in (build / "char" / "murocor_other").glob("*.json"):
        f.write_text(json.dumps(dict(json.loads(f.read_text()), lib="murocor_other")))
    lw.write_all(build, kit)
    assert (build / "lib" / "murocor_other.lib").exists()
    shutil.rmtree(build / "char" / "murocor_other")
    lw.write_all(build, kit)
    assert not (build / "lib" / "murocor_other.lib").exists()


@pytest.mark.parametrize("key, value", [("estimate_sha256", "0" * 64), ("die", "die2"),
                                        ("offsets", {"dvth_n_mV": 1.0}), ("corner", "ss"),
                                        ("kit", "nokit")])
def test_merge_names_both_files(tmp_path, kit, key, value):
    build = tmp_path / "build"
    a = _put(build, cell_record())
    b = _put(build, cell_record(cell="sg13g2_dfrbp_2", **{key: value}))
    with pytest.raises(lw.LibertyError, match=key) as e:
        lw.write_all(build, kit)
    assert str(a) in str(e.value) and str(b) in str(e.value)


def test_a_cell_of_another_library_is_refused(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record())
    other = _put(build, cell_record(cell="sg13g2_dfrbp_2", lib="murocor_die2_tt_1p20V_25C"),
                 name="sg13g2_dfrbp_2")
    other.rename(build / "char" / NOM_LIB / other.name)
    with pytest.raises(lw.LibertyError, match=r"sg13g2_dfrbp_2\.json belongs to library "
                                              r"murocor_die2_tt_1p20V_25C, not " + NOM_LIB):
        lw.write_all(build, kit, [NOM_LIB])


def test_a_record_without_its_fields_names_the_file(tmp_path, kit):
    build = tmp_path / "build"
    record = cell_record()
    del record["groups"]
    path = _put(build, record)
    with pytest.raises(lw.LibertyError, match=rf"{path} has no 'groups'"):
        lw.write_all(build, kit)
    path.write_text("[1, 2]")
    with pytest.raises(lw.LibertyError, match="holds no cell record"):
        lw.write_all(build, kit)
    record = cell_record()
    del record["arcs"][0]["slews"]
    path.write_text(json.dumps(record))
    with pytest.raises(lw.LibertyError, match=rf"{CELL}\.json: garbled cell record \(KeyError"):
        lw.write_all(build, kit)


def _pin_timing(cell, pin, timing_type):
    p = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == pin][0]
    return [t for t in p.get_groups("timing") if str(t["timing_type"]) == timing_type]


def test_recovery_removal_and_pulse_widths_are_written_on_their_own_grids(tmp_path, kit):
    """Recovery and removal carry one added constrained slew (five rows) and differ at every
    point, so a table written under the other's name, or transposed, reads back wrong; the
    pulse-width tables have one axis and no index_2."""
    constrained, related = [0.0186, 0.2675, 0.51636, 1.263, 2.5074], [0.0186, 0.51636, 1.263, 2.5074]
    recovery = [[0.1 + 0.2 * i - 0.04 * j for j in range(4)] for i in range(5)]
    removal = [[-0.1 - 0.2 * i + 0.03 * j for j in range(4)] for i in range(5)]
    slews = [0.0186, 0.2675, 0.51636, 1.263, 2.5074]
    common = dict(related_pin="CLK", template="CONSTRAINT_4x4", constrained_slews=constrained,
                  related_slews=related)
    cons = [dict(common, pin="RESET_B", timing_type="recovery_rising",
                 tables={"rise_constraint": recovery}),
            dict(common, pin="RESET_B", timing_type="removal_rising",
                 tables={"rise_constraint": removal}),
            dict(pin="CLK", related_pin="CLK", timing_type="min_pulse_width",
                 template="mpw_CONSTRAINT_4x4", constrained_slews=slews,
                 tables={"rise_constraint": [0.11, 0.2, 0.27, 0.4, 0.53],
                         "fall_constraint": [0.13, 0.19, 0.25, 0.35, 0.44]}),
            dict(pin="RESET_B", related_pin="RESET_B", timing_type="min_pulse_width",
                 template="mpw_CONSTRAINT_4x4", constrained_slews=slews,
                 tables={"fall_constraint": [0.1, 0.25, 0.37, 0.55, 0.75]})]
    build = tmp_path / "build"
    _put(build, cell_record(groups=["clock", "pins", "recovery", "pulse"], constraints=cons))
    merged, = lw.write_all(build, kit)
    cell = read_liberty(merged).get_groups("cell")[0]
    for kind, want in (("recovery_rising", recovery), ("removal_rising", removal)):
        t, = _pin_timing(cell, "RESET_B", kind)
        assert str(t["related_pin"]).strip('"') == "CLK"
        g, = t.get_groups("rise_constraint")
        assert g.get_array("index_1")[0].tolist() == pytest.approx(constrained)
        assert g.get_array("index_2")[0].tolist() == pytest.approx(related)
        assert g.get_array("values").tolist() == [pytest.approx(r) for r in want]
    widths = {("CLK", "rise_constraint"): [0.11, 0.2, 0.27, 0.4, 0.53],
              ("CLK", "fall_constraint"): [0.13, 0.19, 0.25, 0.35, 0.44],
              ("RESET_B", "fall_constraint"): [0.1, 0.25, 0.37, 0.55, 0.75]}
    for (pin, tab), want in widths.items():
        t, = _pin_timing(cell, pin, "min_pulse_width")
        g, = t.get_groups(tab)
        assert g.get("index_2") is None
        assert g.get_array("index_1")[0].tolist() == pytest.approx(slews)
        assert g.get_array("values")[0].tolist() == pytest.approx(want)
    t, = _pin_timing(cell, "RESET_B", "min_pulse_width")
    assert not t.get_groups("rise_constraint")


def test_a_pulse_width_table_of_another_length_is_refused(tmp_path, kit):
    con = dict(pin="CLK", related_pin="CLK", timing_type="min_pulse_width",
               template="mpw_CONSTRAINT_4x4", constrained_slews=[0.0186, 0.51636, 1.263, 2.5074],
               tables={"rise_constraint": [0.11, 0.2, 0.27]})
    build = tmp_path / "build"
    _put(build, cell_record(groups=["clock", "pins", "pulse"], constraints=[con]))
    with pytest.raises(lw.LibertyError, match=r"CLK min_pulse_width rise_constraint: 3 values "
                                              r"for 4 points"):
        lw.write_all(build, kit)
