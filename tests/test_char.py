"""char and the Liberty writer: points of the written library against a hand-written deck, the
worst-side pick, the library's header and structure, and bad inputs."""
import json
import subprocess
import sys

import pytest

from conftest import CASES, CELL, ROOT, run_hand_deck
from murocor import char as ch
from murocor import liberty as lw
from murocor.kit import Kit, KitError, read_liberty


def _table(lib, pin, related, ttype, name):
    cell = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == CELL][0]
    p = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == pin][0]
    for t in p.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == related and str(t["timing_type"]) == ttype:
            g = t.get_groups(name)[0]
            return (g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist(),
                    g.get_array("values").tolist())
    raise AssertionError(f"no {name} on {pin} from {related}")


def _at(tab, slew, load):
    i1, i2, vals = tab
    return vals[i1.index(slew)][i2.index(load)] * 1e-9


@pytest.mark.spice
def test_written_points_match_a_hand_written_deck(kit, tmp_path, nominal_char):
    _, libfile = nominal_char
    lib = read_liberty(libfile)
    m = run_hand_deck(kit, tmp_path, "hand", (CASES / "dfrbp_1_points.sp").read_text())
    s, c = 0.174, 0.039

    def tol(v):
        return max(1e-12, 0.005 * v)
    rise = _at(_table(lib, "Q", "CLK", "rising_edge", "cell_rise"), s, c)
    fall = _at(_table(lib, "Q", "CLK", "rising_edge", "cell_fall"), s, c)
    assert abs(rise - m["clk_q_rise"]) < tol(rise), (rise, m["clk_q_rise"])
    assert abs(fall - m["clk_q_fall"]) < tol(fall), (fall, m["clk_q_fall"])
    assert abs(rise - fall) > 3 * tol(rise)  # a swapped edge could not pass
    clear = _at(_table(lib, "Q", "RESET_B", "clear", "cell_fall"), s, c)
    hand = max(m[f"rst_q_fall_c{a}d{b}"] for a in (0, 1) for b in (0, 1))
    assert abs(clear - hand) < tol(clear), (clear, hand)
    preset = _at(_table(lib, "Q_N", "RESET_B", "preset", "cell_rise"), s, c)
    assert abs(preset - hand) > 3 * tol(clear)  # Q's clear and Q_N's preset can't be swapped
    assert preset + tol(preset) >= max(m["rst_qn_rise_c0d0"], m["rst_qn_rise_c1d1"])


@pytest.mark.parametrize("order", [["c0d0", "c1d1", "c0d1"], ["c0d1", "c1d1", "c0d0"]])
def test_slowest_picks_the_greatest_in_either_order(order):
    vals = {"c0d0": 1.0, "c0d1": 3.0, "c1d1": 2.0}
    assert ch.slowest({k: vals[k] for k in order}) == "c0d1"
    assert ch.slowest({"b": 2.0, "a": 2.0}) == "a"
    with pytest.raises(ch.CharError):
        ch.slowest({})


def test_lib_name():
    assert ch.lib_name("nominal", "tt", 1.2, 25) == "murocor_nom_tt_1p20V_25C"
    assert ch.lib_name("die2", "ss", 1.08, -40) == "murocor_die2_ss_1p08V_m40C"


def test_ramp_of_a_slew():
    assert ch.ramp_ns(0.174, 20, 80) == pytest.approx(0.29)
    assert "0.1n 0.6" in ch.pwl([(0, 0), (0.1, 0.6)])
    with pytest.raises(ch.CharError):
        ch.pwl([(0, 0), (0, 1)])


def test_template_axes_follow_the_variables(kit):
    lib = kit.shipped_liberty()
    ax = ch.template_axes(lib, "TIMING_DELAY_7x7ds1")
    assert [k for k, _ in ax["order"]] == ["slew", "load"]
    assert ax["slew"][0] == 0.0186 and ax["load"][-1] == 0.3
    ax = ch.template_axes(lib, "CONSTRAINT_4x4")
    assert [v for _, v in ax["order"]] == ["constrained_pin_transition", "related_pin_transition"]
    with pytest.raises(ch.CharError, match="no lu_table_template"):
        ch.template_axes(lib, "NOPE")


def test_library_header_and_no_copied_table(kit, nominal_char):
    rec_path, libfile = nominal_char
    text = libfile.read_text()
    lib = read_liberty(libfile)
    ship = kit.shipped_liberty()
    for k in ("time_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "input_threshold_pct_rise", "output_threshold_pct_fall", "delay_model"):
        assert str(lib[k]) == str(ship[k]), k
    assert "wire_load" not in text
    cell = lib.get_groups("cell")[0]
    kcell = [c for c in ship.get_groups("cell") if str(c.args[0]).strip('"') == CELL][0]
    assert cell["area"] == kcell["area"]
    assert str(cell.get_groups("ff")[0]["clear"]) == '"!RESET_B"'
    # no row of values equals the shipped one's
    def rows(c):
        out = set()
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                for g in t.groups:
                    if g.get("values") is not None:
                        out |= {tuple(round(x, 6) for x in r) for r in g.get_array("values").tolist()}
        return out
    assert not rows(cell) & rows(kcell)
    rec = json.loads(rec_path.read_text())
    assert rec["netlist"].endswith("netlist/nom/sg13g2_dfrbp_1.sp")


def test_merge_refuses_other_estimates(tmp_path, kit, nominal_char):
    rec_path, _ = nominal_char
    rec = json.loads(rec_path.read_text())
    d = tmp_path / "build" / "char" / rec["lib"]
    d.mkdir(parents=True)
    (d / "a.json").write_text(json.dumps(rec))
    other = dict(rec, cell="sg13g2_dfrbp_1", estimate_sha256="0" * 64)
    (d / "b.json").write_text(json.dumps(other))
    with pytest.raises(lw.LibertyError, match="estimate_sha256"):
        lw.write_all(tmp_path / "build", kit)
    (d / "b.json").write_text("{ not json")
    with pytest.raises(lw.LibertyError, match="not valid JSON"):
        lw.write_all(tmp_path / "build", kit)
    with pytest.raises(lw.LibertyError, match="nothing measured"):
        lw.write_all(tmp_path / "empty", kit)


def test_kit_errors(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.from_env()
    with pytest.raises(KitError, match="missing under PDK_ROOT"):
        Kit.at(tmp_path)
    with pytest.raises(KitError, match="'nokit' is not supported"):
        Kit.at(tmp_path, name="nokit")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (a) { area : ; ")
    with pytest.raises(KitError, match="could not be parsed"):
        read_liberty(bad)
    with pytest.raises(KitError, match="missing"):
        read_liberty(tmp_path / "none.lib")


def _cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "murocor", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


@pytest.mark.parametrize("cmd", ["fab", "estimate", "correlate"])
def test_unbuilt_commands_exit_2(cmd):
    r = _cli(cmd)
    assert r.returncode == 2 and "not built yet" in r.stderr


def test_char_refuses_bad_input(tmp_path):
    import os
    r = _cli("char", "--die", "nominal", "--cells", "sg13g2_nocell_1", "--build", str(tmp_path))
    assert r.returncode == 1 and "sg13g2_nocell_1" in r.stderr
    r = _cli("char", "--die", "est/die2.json", "--cells", CELL, "--build", str(tmp_path))
    assert r.returncode == 1 and "estimate" in r.stderr
    r = _cli("char", "--die", "nominal", "--cells", CELL, "--kit", "nokit", "--build", str(tmp_path))
    assert r.returncode == 1 and "nokit" in r.stderr
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = _cli("char", "--die", "nominal", "--cells", CELL, "--build", str(tmp_path), env=env)
    assert r.returncode == 1 and "PDK_ROOT" in r.stderr


def test_next_bracket_and_passes():
    sk = [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert ch.next_bracket(sk, [False, False, True, True, True], "d") == (-0.1, 0.0)
    assert ch.next_bracket(sk, [False, False, False, False, True], "d") == (0.1, 0.2)
    with pytest.raises(ch.CharError, match="no skew"):
        ch.next_bracket(sk, [False] * 5, "d")
    with pytest.raises(ch.CharError, match="no bracket"):
        ch.next_bracket(sk, [True] * 5, "d")
    with pytest.raises(ch.CharError, match="not monotone"):
        ch.next_bracket(sk, [False, True, False, True, True], "d")
    with pytest.raises(ch.CharError, match="results"):
        ch.next_bracket(sk, [True], "d")
    m = {"k0_end": 1.19, "k0_chk": 0.61, "k1_end": 1.19, "k1_chk": 0.59, "k2_end": 0.01, "k2_chk": 0.59}
    assert ch.passes(m, 0, 1, 1.2) and not ch.passes(m, 1, 1, 1.2)   # just either side of 50%
    assert ch.passes(m, 2, 0, 1.2) and not ch.passes(m, 0, 0, 1.2)


def test_constraint_axes_follow_the_variables(kit):
    ax = ch.constraint_axes(kit.shipped_liberty(), "CONSTRAINT_4x4")
    assert ax["order"] == ["constrained", "related"]
    assert ax["constrained"] == [0.0186, 0.51636, 1.263, 2.5074]
    with pytest.raises(ch.CharError, match="not a constraint axis"):
        ch.constraint_axes(kit.shipped_liberty(), "TIMING_DELAY_7x7ds1")


def test_setup_and_hold_written_with_the_kit_axes(nominal_char):
    _, libfile = nominal_char
    lib = read_liberty(libfile)
    cell = lib.get_groups("cell")[0]
    d = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "D"][0]
    kinds = {str(t["timing_type"]): t for t in d.get_groups("timing")}
    assert set(kinds) == {"setup_rising", "hold_rising"}
    for t in kinds.values():
        for tab in ("rise_constraint", "fall_constraint"):
            g = t.get_groups(tab)[0]
            assert g.get_array("values").shape == (4, 4)
    # setup plus hold is the window the data must be stable in: positive at every point
    s = kinds["setup_rising"].get_groups("rise_constraint")[0].get_array("values")
    h = kinds["hold_rising"].get_groups("fall_constraint")[0].get_array("values")
    assert (s + h > 0).all()


@pytest.mark.spice
def test_a_setup_point_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """Setup of D rising at D slew 2.5074 ns, CLK slew 0.0186 ns, from the written table: 3 ps more
    passes (Q rises within the relaxed clock-to-Q plus 10%), 3 ps less does not. Here the rise and
    fall constraints lie 60 ps apart, so a swapped edge fails this."""
    _, libfile = nominal_char
    lib = read_liberty(libfile)
    cell = lib.get_groups("cell")[0]
    d = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "D"][0]
    t = [t for t in d.get_groups("timing") if str(t["timing_type"]) == "setup_rising"][0]

    def at(name):
        g = t.get_groups(name)[0]
        i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
        return g.get_array("values")[i1.index(2.5074)][i2.index(0.0186)]
    setup, other = at("rise_constraint"), at("fall_constraint")
    assert abs(setup - other) > 0.02
    relaxed_tab = [g for g in
                   [x for x in cell.get_groups("pin") if str(x.args[0]).strip('"') == "Q"][0]
                   .get_groups("timing") if str(g["timing_type"]) == "rising_edge"][0]
    g = relaxed_tab.get_groups("cell_rise")[0]
    i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
    relaxed = g.get_array("values")[i1.index(0.0186)][i2.index(0.001)]
    t50, ramp = 8.0155, 2.5074 / 0.6
    s = {"a": 3.0, "b": setup + 0.003, "c": setup - 0.003}
    fill = {f"setup_{k}": f"{v:.4f}" for k, v in s.items()}
    for k, v in s.items():
        fill[f"t{k}0"] = f"{t50 - v - ramp / 2:.5f}"
        fill[f"t{k}1"] = f"{t50 - v + ramp / 2:.5f}"
    fill["t_check"] = f"{t50 + 1.1 * relaxed:.5f}"
    m = run_hand_deck(kit, tmp_path, "setup", (CASES / "dfrbp_1_setup.sp").read_text().format(**fill))
    assert abs(m["relaxed"] * 1e9 / relaxed - 1) < 0.01          # the table's relaxed delay
    assert m["b_end"] > 0.6 and m["b_at"] > 0.6                   # 3 ps more: passes
    assert not (m["c_end"] > 0.6 and m["c_at"] > 0.6)             # 3 ps less: does not


def test_added_grid_points_missing_or_garbled_fail(kit, tmp_path, monkeypatch):
    axes = {"slew": [0.1, 0.2], "load": [0.001, 0.01]}
    grid_file = tmp_path / "grid_points.json"
    monkeypatch.setattr(ch, "GRID_FILE", grid_file)
    grid_file.write_text(json.dumps({"added": {CELL: {"T": {"load": [0.005]}}}}))
    assert ch.table_grid(CELL, "T", axes) == {"slew": [0.1, 0.2], "load": [0.001, 0.005, 0.01]}
    assert ch.table_grid("other", "T", axes) == axes
    for text in ("{ not json", json.dumps({"points": {}}), json.dumps({"added": [1]}),
                 json.dumps({"added": {CELL: {"T": {"load": ["x"]}}}})):
        grid_file.write_text(text)
        with pytest.raises(ch.CharError, match="grid_points.json is garbled"):
            ch.table_grid(CELL, "T", axes)
    # refused by char's own check, before any deck
    grid_file.write_text("{ not json")
    with pytest.raises(ch.CharError, match="grid_points.json is garbled"):
        ch.check_request(kit, [CELL], "nominal", 1.2, 25.0, ("delay",))
    grid_file.unlink()
    with pytest.raises(ch.CharError, match="grid_points.json is missing"):
        ch.check_request(kit, [CELL], "nominal", 1.2, 25.0, ("delay",))
