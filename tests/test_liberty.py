"""The Liberty writer on made-up cell records: what the library says of its groups, and what a
failed write leaves behind."""
import json
import shutil

import pytest

from conftest import CELL, NOM_LIB, cell_record
from murocor import liberty as lw
from murocor.kit import read_liberty


def _put(build, rec, name=None):
    d = build / "char" / rec["lib"]
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name or rec['cell']}.json").write_text(json.dumps(rec))
    return d / f"{name or rec['cell']}.json"


def test_library_says_which_groups_it_holds(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record(groups=["delay"]))
    merged, = lw.write_all(build, kit)
    assert merged.name == f"{NOM_LIB}.lib"     # a delay-only run keeps the library's name
    comment = str(read_liberty(merged)["comment"])
    assert "groups: delay (" in comment and "left out: constraints (setup and hold)" in comment
    assert "left out: constraints" in merged.read_text().split("library (")[0]
    _put(build, cell_record(groups=["delay", "constraints"]))
    merged, = lw.write_all(build, kit)
    comment = str(read_liberty(merged)["comment"])
    assert "constraints (setup and hold)" in comment and "left out" not in comment


def test_cells_with_other_groups_are_named_each(tmp_path, kit):
    build = tmp_path / "build"
    _put(build, cell_record(groups=["delay"]))
    _put(build, cell_record(cell="sg13g2_dfrbp_2", groups=["delay", "constraints"]))
    merged, = lw.write_all(build, kit)
    comment = str(read_liberty(merged)["comment"])
    assert "groups by cell: sg13g2_dfrbp_1: delay" in comment
    assert "sg13g2_dfrbp_2: delay" in comment and comment.count("left out") == 1
    with pytest.raises(lw.LibertyError, match="unknown group"):
        lw.groups_note([cell_record(groups=["delay", "power"])])


def test_a_failed_write_removes_the_library(tmp_path, kit):
    build = tmp_path / "build"
    path = _put(build, cell_record())
    merged, = lw.write_all(build, kit)
    cell_lib = build / "lib" / NOM_LIB / f"{CELL}.lib"
    assert merged.exists() and cell_lib.exists()
    rec = cell_record()
    rec["arcs"][0]["tables"]["cell_rise"].pop()      # the JSON changes and no longer writes
    path.write_text(json.dumps(rec))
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
    rec = cell_record()
    del rec["groups"]
    path = _put(build, rec)
    with pytest.raises(lw.LibertyError, match=rf"{path} has no 'groups'"):
        lw.write_all(build, kit)
    path.write_text("[1, 2]")
    with pytest.raises(lw.LibertyError, match="holds no cell record"):
        lw.write_all(build, kit)
    rec = cell_record()
    del rec["arcs"][0]["slews"]
    path.write_text(json.dumps(rec))
    with pytest.raises(lw.LibertyError, match=rf"{CELL}\.json: garbled cell record \(KeyError"):
        lw.write_all(build, kit)
