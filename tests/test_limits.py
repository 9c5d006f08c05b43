import json
import math

import pytest

from conftest import NOM_LIB, cell_record
from murocor import grid as gr
from murocor import liberty as lw
from murocor import sensors as S
from murocor.kit import read_liberty

VDDS = [1.08, 1.2, 1.5]
TYP = "sg13g2_stdcell_typ_1p20V_25C.lib"


# stages
@pytest.mark.parametrize("stages, ok", [(3, True), (5, True), (1, False), (2, False), (4, False),
                                        (0, False), (-1, False)])
def test_a_ring_needs_three_or_more_odd_stages(stages, ok):
    if ok:
        assert [t.name for t in S.check_options(stages, 4, None)] == ["ro1", "ro2", "ro3", "ro4",
                                                                       "ro5"]
    else:
        with pytest.raises(S.SensorError, match=f"--stages {stages}: a ring needs an odd number "
                                                "of stages, 3 or more"):
            S.check_options(stages, 4, None)


# lookups at the ends of an axis
XS = [0.5, 1.0, 3.0]
YS = [10.0, 20.0, 50.0]
T = [[1.0, 2.0, 7.0],
     [3.0, 5.0, 11.0],
     [4.0, 9.0, 20.0]]


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_lookup_just_past_each_end_fails(axis, end):
    """Exactly on the end is a table point; a relative 1e-9 outside it is refused."""
    ends = XS if axis == "slew" else YS
    edge = ends[end]
    past = edge * (1 - 1e-9) if end == 0 else edge * (1 + 1e-9)
    assert gr.interp1_index(ends, edge) == ((0, 0.0) if end == 0 else (1, 1.0))
    if axis == "slew":
        assert gr.bilinear(XS, YS, T, edge, YS[1]) == T[end][1]
        args = (past, YS[1])
    else:
        assert gr.bilinear(XS, YS, T, XS[1], edge) == T[1][end]
        args = (XS[1], past)
    with pytest.raises(gr.GridError, match="lies outside the axis"):
        gr.interp1_index(ends, past)
    with pytest.raises(gr.GridError, match=f"{past} lies outside the axis {ends[0]} .. {ends[-1]}"):
        gr.bilinear(XS, YS, T, *args)


# supplies
def test_fewer_than_three_supplies_are_refused():
    low, typ, high = (1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"), (1.2, TYP), \
        (1.5, "sg13g2_stdcell_typ_1p50V_25C.lib")
    assert S.pick_supplies([low, typ, high]) == [low, typ, high]
    # none above the typical supply, none below it, and the one above just past 1.5 V
    for found in ([low, typ], [typ, high], [low, typ, (1.5 + 1e-8, high[1])]):
        with pytest.raises(S.SensorError, match="the shipped libraries give fewer than three "
                                                "supplies"):
            S.pick_supplies(found)


# the set against the sensors that passed screening
def test_a_sensor_left_out_by_screening_is_not_counted(kit, tmp_path, monkeypatch):
    screening = json.loads(S.SCREEN_FILE.read_text())
    screening["left_out"]["ro1@1.08"] = ["G++++: slows 3.10x"]
    path = tmp_path / "ro_screening.json"
    path.write_text(json.dumps(screening))
    monkeypatch.setattr(S, "SCREEN_FILE", path)
    _, left_out = S.check_request(kit, 21, VDDS, 5, ["ro1", "ro2"])
    assert "ro1@1.08" in left_out
    with pytest.raises(S.SensorError, match=r"--set-size 6: the run has only 5 sensors that passed "
                       r"screening \(ro1@1\.20, ro1@1\.50, ro2@1\.08, ro2@1\.20, ro2@1\.50\)"):
        S.check_request(kit, 21, VDDS, 6, ["ro1", "ro2"])


# ties
SCREEN_ROWS = [{"sensor": "ro2@1.08", "point": "XN3+4.5R", "slowdown": 2.4},
               {"sensor": "ro2@1.08", "point": "G++++", "slowdown": 1.9},
               {"sensor": "ro2@1.08", "point": "G+-+-", "slowdown": 2.4},
               {"sensor": "ro2@1.08", "point": "G----", "slowdown": 0.7},
               {"sensor": "ro2pass@1.20", "point": "XN3+4.5R", "slowdown": None},
               {"sensor": "ro2pass@1.20", "point": "G++++", "slowdown": 3.5},
               {"sensor": "ro2pass@1.20", "point": "G+---", "slowdown": None}]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_ties_go_to_the_first_point_name(order):
    w = S.worst_points(SCREEN_ROWS[::order])
    assert w["ro2@1.08"] == (2.4, "G+-+-")
    assert w["ro2pass@1.20"] == (math.inf, "G+---")


@pytest.mark.parametrize("order", [1, -1])
def test_supply_ties_go_to_the_first_file_name(order):
    low = (1.08, "sg13g2_stdcell_fast_1p08V_m40C.lib")
    high = (1.5, "sg13g2_stdcell_slow_1p50V_125C.lib")
    found = [(1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"), low, (1.2, TYP),
             (1.32, "sg13g2_stdcell_fast_1p32V_m40C.lib"), (1.5, "sg13g2_stdcell_typ_1p50V_25C.lib"),
             high, (1.65, "sg13g2_stdcell_fast_1p65V_m40C.lib")]
    assert S.pick_supplies(found[::order]) == [low, (1.2, TYP), high]


SIZE_ROWS = [{"sizes": {"nload": [1000, 130, 1000, 500], "pload": [300, 130, 1000, 500]},
              "share_l_n": 0.62, "share_l_p": 0.20},
             {"sizes": {"nload": [300, 130, 1000, 500], "pload": [1000, 130, 1000, 500]},
              "share_l_n": 0.62, "share_l_p": 0.35},
             {"sizes": {"nload": [1000, 130, 300, 130], "pload": [1000, 130, 1000, 130]},
              "share_l_n": 0.41, "share_l_p": 0.35}]


@pytest.mark.parametrize("order", [1, -1])
def test_size_ties_go_to_the_first_sizes(order):
    rows = SIZE_ROWS[::order]
    assert S.pick_sizes(rows, "share_l_n") == SIZE_ROWS[0]["sizes"]
    assert S.pick_sizes(rows, "share_l_p") == SIZE_ROWS[2]["sizes"]


# means written to the Liberty
def _cell(build, kit, record):
    d = build / "char" / NOM_LIB
    d.mkdir(parents=True)
    (d / f"{record['cell']}.json").write_text(json.dumps(record))
    merged, = lw.write_all(build, kit)
    return read_liberty(merged).get_groups("cell")[0]


def test_leakage_and_capacitance_are_written_as_means(kit, tmp_path):
    leak = {"!CLK&!D&!RESET_B&!Q&Q_N": 400.0, "CLK&D&RESET_B&Q&!Q_N": 700.0,
            "!CLK&D&RESET_B&!Q&Q_N": 520.0}
    caps = {"CLK": (0.0031, 0.0024), "D": (0.0012, 0.0020), "RESET_B": (0.0060, 0.0044)}
    record = cell_record(leakage=[{"when": w, "value_pW": v} for w, v in leak.items()],
                         capacitance={p: {"rise_pF": r, "fall_pF": f} for p, (r, f) in caps.items()})
    cell = _cell(tmp_path / "build", kit, record)
    assert float(cell["cell_leakage_power"]) == pytest.approx(540.0, rel=1e-6)
    assert {str(g["when"]).strip('"'): float(g["value"])
            for g in cell.get_groups("leakage_power")} == leak
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if name in caps:
            rise, fall = caps[name]
            assert float(pin["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-6), name
            assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)


# tables in a template's transposed order
CONSTRAINED = [0.0186, 0.51636, 1.263, 2.5074]
RELATED = [0.0186, 0.0966, 0.174, 0.3294]


def _swap_axes(text, template):
    """The template's variable_1 and variable_2 swapped, and its index_1 and index_2 with them."""
    start = text.index(f"lu_table_template ({template}) {{")
    end = text.index("}", start)
    block = text[start:end]
    for a, b in (("variable_1", "variable_2"), ("index_1", "index_2")):
        block = block.replace(a, "@").replace(b, a).replace("@", b)
    return text[:start] + block + text[end:]


def _shipped(kit, tmp_path, swapped):
    """The kit's typ 1.20 V library cut to its header, templates and sg13g2_dfrbp_1, with the
    delay and constraint templates swapped or as shipped."""
    text = kit.shipped_liberty_path().read_text()
    start = text.index("\n  cell (sg13g2_dfrbp_1) {")
    text = text[:text.index("\n  cell (")] + text[start:text.index("\n  cell (", start + 1)] + "\n}\n"
    if swapped:
        text = _swap_axes(_swap_axes(text, "TIMING_DELAY_7x7ds1"), "CONSTRAINT_4x4")
        assert "variable_1 : total_output_net_capacitance;" in text
        assert "variable_1 : related_pin_transition;" in text
    path = tmp_path / f"shipped_{swapped}.lib"
    path.write_text(text)
    return read_liberty(path)


def _written(cell, pin, timing_type, table):
    p = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == pin][0]
    t = [t for t in p.get_groups("timing") if str(t["timing_type"]) == timing_type][0]
    g = t.get_groups(table)[0]
    return (g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist(),
            g.get_array("values").tolist())


@pytest.mark.parametrize("swapped", [False, True], ids=["as-shipped", "swapped"])
def test_tables_follow_the_template_axis_order(kit, tmp_path, swapped):
    """Every value of each table differs (1 + row + column / 100), so the value at row 1, column
    3 (counting from 0) tells a transposed table from one that is not."""
    record = cell_record(groups=["clock", "pins", "constraints"])
    arc = record["arcs"][0]
    slews, loads = arc["slews"], arc["loads"]
    arc["tables"] = {"cell_rise": [[1 + i + j / 100 for j in range(len(loads))]
                                   for i in range(len(slews))]}
    setup = [[1 + i + j / 100 for j in range(len(RELATED))] for i in range(len(CONSTRAINED))]
    record["constraints"] = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                              "template": "CONSTRAINT_4x4", "constrained_slews": CONSTRAINED,
                              "related_slews": RELATED, "tables": {"rise_constraint": setup}}]
    path = tmp_path / "out.lib"
    path.write_text(lw.library_text(NOM_LIB, [record], _shipped(kit, tmp_path, swapped), "test"))
    cell = read_liberty(path).get_groups("cell")[0]

    delay = arc["tables"]["cell_rise"]
    for (i1, i2, vals), rows, columns, table in (
            (_written(cell, "Q", "rising_edge", "cell_rise"), slews, loads, delay),
            (_written(cell, "D", "setup_rising", "rise_constraint"), CONSTRAINED, RELATED, setup)):
        flat = [v for r in table for v in r]
        assert len(set(flat)) == len(flat) and table[1][3] == pytest.approx(2.03)
        if swapped:
            assert (i1, i2) == (columns, rows)
            assert vals[3][1] == pytest.approx(2.03)
            assert vals == [pytest.approx(list(r)) for r in zip(*table)]
        else:
            assert (i1, i2) == (rows, columns)
            assert vals[1][3] == pytest.approx(2.03)
            assert vals == [pytest.approx(r) for r in table]
