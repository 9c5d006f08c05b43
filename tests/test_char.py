import io
import json
import re
import subprocess
import sys

import pytest

from conftest import CASES, CELL, NOM_LIB, ROOT, run_hand_deck
from murocor.char import delay, profile, run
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
    """At slew 0.174 ns and 39 fF: CLK to Q rise and fall, each within 0.5% of a separate deck
    (and 3x that apart, so swapping them fails), and RESET_B to Q's clear within 0.5% of the
    slowest of the deck's four side states. Q_N's preset is only bounded from below by two side
    states and shown to differ from Q's clear; its value is left to sign-off's arcs check."""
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


def _pins(lib):
    cell = lib.get_groups("cell")[0]
    return {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


@pytest.mark.spice
def test_clock_capacitance_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """CLK's rise capacitance against the charge its source delivers over one rising edge in a
    hand-written deck, over the swing: within 0.5%. Every written capacitance of D and RESET_B lies
    further off, so a figure measured on the wrong pin fails, and so does half or twice it."""
    _, libfile = nominal_char
    pins = _pins(read_liberty(libfile))
    m = run_hand_deck(kit, tmp_path, "clk_cap", (CASES / "dfrbp_1_pin_cap.sp").read_text())
    assert m["q_end"] < 0.1                       # the edge left Q at 0
    hand = -m["q_rise"] / 1.2 * 1e12
    written = float(pins["CLK"]["rise_capacitance"])
    assert abs(written / hand - 1) < 0.005, (written, hand)
    for pin in ("D", "RESET_B"):
        for k in ("rise_capacitance", "fall_capacitance"):
            assert abs(float(pins[pin][k]) / hand - 1) > 0.005, (pin, k)


def _leakage(lib):
    assert str(lib["leakage_power_unit"]).strip('"') == "1pW"
    cell = lib.get_groups("cell")[0]
    return {str(g["when"]).strip('"'): float(g["value"]) * 1e-12
            for g in cell.get_groups("leakage_power")}


@pytest.mark.spice
def test_leakage_against_hand_written_decks(kit, tmp_path, nominal_char):
    """!CLK&D&!RESET_B: the power its DC operating point draws lies within 3% of the written
    figure, so half or twice it fails. Neighbouring states are written within 3% of it as well, so
    a second deck averages the four RESET_B-low states over char's window: each lies within 0.1% of
    its written figure, and every other written state further off."""
    _, libfile = nominal_char
    leak = _leakage(read_liberty(libfile))
    assert len(leak) == 12
    m = run_hand_deck(kit, tmp_path, "leak_op", (CASES / "dfrbp_1_leakage.sp").read_text())
    assert m["q"] < 0.01 and m["qn"] > 1.19
    dc = -m["idd"] * 1.2
    state = "!CLK&D&!RESET_B&!Q&Q_N"
    assert abs(leak[state] / dc - 1) < 0.03, (leak[state], dc)

    window = (CASES / "dfrbp_1_leakage_window.sp").read_text()
    w = run_hand_deck(kit, tmp_path, "leak_window", window)
    for c in (0, 1):
        for d in (0, 1):
            when = f"{'' if c else '!'}CLK&{'' if d else '!'}D&!RESET_B&!Q&Q_N"
            hand = -w[f"idd_c{c}d{d}"] * 1.2
            assert abs(leak[when] / hand - 1) < 0.001, (when, leak[when], hand)
            assert all(abs(v / hand - 1) > 0.001 for k, v in leak.items() if k != when), when


@pytest.mark.parametrize("order", [["c0d0", "c1d1", "c0d1"], ["c0d1", "c1d1", "c0d0"]])
def test_slowest_picks_the_greatest_in_either_order(order):
    vals = {"c0d0": 1.0, "c0d1": 3.0, "c1d1": 2.0}
    assert delay.slowest({k: vals[k] for k in order}) == "c0d1"
    assert delay.slowest({"b": 2.0, "a": 2.0}) == "a"
    with pytest.raises(profile.CharError):
        delay.slowest({})


def test_lib_name():
    assert profile.lib_name("nominal", "tt", 1.2, 25) == "murocor_nom_tt_1p20V_25C"
    assert profile.lib_name("die2", "ss", 1.08, -40) == "murocor_die2_ss_1p08V_m40C"


def test_ramp_of_a_slew():
    assert profile.ramp_ns(0.174, 20, 80) == pytest.approx(0.29)
    assert "0.1n 0.6" in profile.pwl([(0, 0), (0.1, 0.6)])
    with pytest.raises(profile.CharError):
        profile.pwl([(0, 0), (0, 1)])


def test_template_axes_follow_the_variables(kit):
    lib = kit.shipped_liberty()
    ax = profile.template_axes(lib, "TIMING_DELAY_7x7ds1")
    assert [k for k, _ in ax["order"]] == ["slew", "load"]
    assert ax["slew"][0] == 0.0186 and ax["load"][-1] == 0.3
    ax = profile.template_axes(lib, "CONSTRAINT_4x4")
    assert [v for _, v in ax["order"]] == ["constrained_pin_transition", "related_pin_transition"]
    with pytest.raises(profile.CharError, match="no lu_table_template"):
        profile.template_axes(lib, "NOPE")


@pytest.mark.spice
def test_library_header_and_no_copied_table(kit, nominal_char):
    record_path, libfile = nominal_char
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
    record = json.loads(record_path.read_text())
    assert record["netlist"].endswith("netlist/nom/sg13g2_dfrbp_1.sp")


@pytest.mark.spice
def test_merge_refuses_other_estimates(tmp_path, kit, nominal_char):
    record_path, _ = nominal_char
    record = json.loads(record_path.read_text())
    d = tmp_path / "build" / "char" / record["lib"]
    d.mkdir(parents=True)
    (d / "a.json").write_text(json.dumps(record))
    other = dict(record, cell="sg13g2_dfrbp_1", estimate_sha256="0" * 64)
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


@pytest.mark.parametrize("cmd", [["correlate"]])
def test_unbuilt_commands_exit_2(cmd):
    r = _cli(*cmd)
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


def test_constraint_axes_follow_the_variables(kit):
    ax = profile.constraint_axes(kit.shipped_liberty(), "CONSTRAINT_4x4")
    assert ax["order"] == ["constrained", "related"]
    assert ax["constrained"] == [0.0186, 0.51636, 1.263, 2.5074]
    with pytest.raises(profile.CharError, match="not a constraint axis"):
        profile.constraint_axes(kit.shipped_liberty(), "TIMING_DELAY_7x7ds1")


@pytest.mark.spice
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
            assert g.get_array("index_1")[0].tolist() == [0.0186, 0.51636, 1.263, 2.5074]
    # setup plus hold is the window the data must be stable in: positive at every point
    s = kinds["setup_rising"].get_groups("rise_constraint")[0].get_array("values")
    h = kinds["hold_rising"].get_groups("fall_constraint")[0].get_array("values")
    assert (s + h > 0).all()


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_setup_point_against_a_hand_written_deck(kit, tmp_path, nominal_char, edge):
    """Setup of D rising and of D falling at D slew 2.5074 ns, CLK slew 0.0186 ns, from the written
    table: 3 ps more passes (Q reaches the captured level within the relaxed clock-to-Q plus 10%
    and stays), 3 ps less does not. Here the rise and fall constraints lie 60 ps apart, so a
    swapped edge fails this."""
    _, libfile = nominal_char
    lib = read_liberty(libfile)
    cell = lib.get_groups("cell")[0]
    d = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "D"][0]
    t = [t for t in d.get_groups("timing") if str(t["timing_type"]) == "setup_rising"][0]
    other_edge = "fall" if edge == "rise" else "rise"

    def at(name):
        g = t.get_groups(name)[0]
        i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
        return g.get_array("values")[i1.index(2.5074)][i2.index(0.0186)]
    setup, other = at(f"{edge}_constraint"), at(f"{other_edge}_constraint")
    assert abs(setup - other) > 0.02
    relaxed_tab = [g for g in
                   [x for x in cell.get_groups("pin") if str(x.args[0]).strip('"') == "Q"][0]
                   .get_groups("timing") if str(g["timing_type"]) == "rising_edge"][0]
    g = relaxed_tab.get_groups(f"cell_{edge}")[0]
    i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
    relaxed = g.get_array("values")[i1.index(0.0186)][i2.index(0.001)]
    t50, ramp = 8.0155, 2.5074 / 0.6
    s = {"a": 3.0, "b": setup + 0.003, "c": setup - 0.003}
    fill = {f"setup_{k}": f"{v:.4f}" for k, v in s.items()}
    for k, v in s.items():
        fill[f"t{k}0"] = f"{t50 - v - ramp / 2:.5f}"
        fill[f"t{k}1"] = f"{t50 - v + ramp / 2:.5f}"
    fill["t_check"] = f"{t50 + 1.1 * relaxed:.5f}"
    deck = "dfrbp_1_setup.sp" if edge == "rise" else "dfrbp_1_setup_fall.sp"
    m = run_hand_deck(kit, tmp_path, f"setup_{edge}", (CASES / deck).read_text().format(**fill))
    assert abs(m["relaxed"] * 1e9 / relaxed - 1) < 0.01          # the table's relaxed delay

    def captured(v):
        return v > 0.6 if edge == "rise" else v < 0.6
    assert captured(m["b_end"]) and captured(m["b_at"]), m        # 3 ps more: passes
    assert not (captured(m["c_end"]) and captured(m["c_at"])), m  # 3 ps less: does not


@pytest.mark.spice
def test_a_hold_point_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """Hold of D falling and of D rising at D slew 2.5074 ns, CLK slew 0.0186 ns, from the written
    tables: 3 ps more passes (Q keeps the captured level and crosses 50% within the relaxed
    clock-to-Q plus 10%), 3 ps less does not. index_1 is D's slew, and the transposed entry, the
    other edge and setup at the same point each lie more than 6 ps away, so a transposed or
    swapped table fails this."""
    _, libfile = nominal_char
    pins = _pins(read_liberty(libfile))
    timing = {str(t["timing_type"]): t for t in pins["D"].get_groups("timing")}
    slews = [0.0186, 0.51636, 1.263, 2.5074]

    def at(kind, name, d_slew, clk_slew):
        g = timing[kind].get_groups(name)[0]
        i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
        assert i1 == slews, (kind, name, i1)
        return g.get_array("values")[i1.index(d_slew)][i2.index(clk_slew)]
    hold = {e: at("hold_rising", f"{e}_constraint", 2.5074, 0.0186) for e in ("fall", "rise")}
    for e, v in hold.items():
        assert abs(v - at("hold_rising", f"{e}_constraint", 0.0186, 2.5074)) > 0.006, e
        assert abs(v - at("setup_rising", f"{e}_constraint", 2.5074, 0.0186)) > 0.006, e
    assert abs(hold["fall"] - hold["rise"]) > 0.006

    relaxed = {}
    for e in ("rise", "fall"):
        g = [t for t in pins["Q"].get_groups("timing")
             if str(t["timing_type"]) == "rising_edge"][0].get_groups(f"cell_{e}")[0]
        i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
        relaxed[e] = g.get_array("values")[i1.index(0.0186)][i2.index(0.001)]
    t50, ramp = 8.0155, 2.5074 / 0.6
    fill = {"t_check_f": f"{t50 + 1.1 * relaxed['rise']:.5f}",
            "t_check_r": f"{t50 + 1.1 * relaxed['fall']:.5f}"}
    for e, copy in (("fall", "f"), ("rise", "r")):
        for k, v in (("b", hold[e] + 0.003), ("c", hold[e] - 0.003)):
            fill[f"hold_{copy}{k}"] = f"{v:.4f}"
            fill[f"t{copy}{k}0"] = f"{t50 + v - ramp / 2:.5f}"
            fill[f"t{copy}{k}1"] = f"{t50 + v + ramp / 2:.5f}"
    m = run_hand_deck(kit, tmp_path, "hold", (CASES / "dfrbp_1_hold.sp").read_text().format(**fill))
    for e in ("rise", "fall"):
        assert abs(m[f"relaxed_{e}"] * 1e9 / relaxed[e] - 1) < 0.01, e     # the table's delay
    assert m["fb_end"] > 0.6 and m["fb_at"] > 0.6, m              # D falls 3 ps later: passes
    assert not (m["fc_end"] > 0.6 and m["fc_at"] > 0.6), m        # 3 ps earlier: does not
    assert m["rb_end"] < 0.6 and m["rb_at"] < 0.6, m
    assert not (m["rc_end"] < 0.6 and m["rc_at"] < 0.6), m


def _written(pins, pin, ttype, tab, *slews):
    """One entry of a written constraint table, at index_1 (and index_2) of the given slews."""
    t = [t for t in pins[pin].get_groups("timing") if str(t["timing_type"]) == ttype][0]
    g = t.get_groups(tab)[0]
    i1 = g.get_array("index_1")[0].tolist()
    values = g.get_array("values")
    if len(slews) == 1:
        return values[0][i1.index(slews[0])]
    i2 = g.get_array("index_2")[0].tolist()
    return values[i1.index(slews[0])][i2.index(slews[1])]


def _measured(record_path, pin, ttype):
    record = json.loads(record_path.read_text())
    return [c for c in record["constraints"] if c["pin"] == pin and c["timing_type"] == ttype][0]


@pytest.mark.spice
def test_a_recovery_point_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """Recovery of RESET_B at RESET_B slew 1.263 ns, CLK slew 0.0186 ns, from the written table,
    by the criterion the record says the table took there: RESET_B released 3 ps more than the
    value ahead of CLK's 50% point lets Q capture D = 1 (and, for pushout, cross 50% within the
    relaxed clock-to-Q plus 10%); 3 ps less does not. The transposed entry and the other
    criterion lie more than 6 ps away, so a transposed table or the other criterion's rule fails
    this."""
    record_path, libfile = nominal_char
    pins = _pins(read_liberty(libfile))
    reset_slew, clock_slew = 1.263, 0.0186
    value = _written(pins, "RESET_B", "recovery_rising", "rise_constraint", reset_slew, clock_slew)
    transposed = _written(pins, "RESET_B", "recovery_rising", "rise_constraint", clock_slew,
                          reset_slew)
    arc = _measured(record_path, "RESET_B", "recovery_rising")
    i, j = arc["constrained_slews"].index(reset_slew), arc["related_slews"].index(clock_slew)
    taken = arc["taken_from"][i][j]
    other = {"passfail": "pushout", "pushout": "passfail"}[taken]
    assert abs(value - transposed) > 0.006
    assert abs(value - arc["criteria"][other][i][j]) > 0.006
    g = [t for t in pins["Q"].get_groups("timing")
         if str(t["timing_type"]) == "rising_edge"][0].get_groups("cell_rise")[0]
    i1, i2 = g.get_array("index_1")[0].tolist(), g.get_array("index_2")[0].tolist()
    relaxed = g.get_array("values")[i1.index(clock_slew)][i2.index(0.001)]

    t_clock, reset_ramp, clock_ramp = 4.0, reset_slew / 0.6, clock_slew / 0.6
    skew = {"b": value + 0.003, "c": value - 0.003}
    release = {k: (t_clock - s - reset_ramp / 2, t_clock - s + reset_ramp / 2)
               for k, s in skew.items()}
    t_check = t_clock + 1.1 * relaxed
    deck = f"""* check deck for sg13g2_dfrbp_1 (murocor tests): recovery of RESET_B, CLK rising
* RESET_B slew {reset_slew} ns (20-80%, a {reset_ramp:.4f} ns straight ramp), CLK slew
* {clock_slew} ns (a {clock_ramp:.4f} ns ramp), D at 1, both outputs at 1 fF, on the kit's own
* cell, steps of 2 ps at most.
* RESET_B of copies B and C reaches 50% {skew['b']:.5f} ns and {skew['c']:.5f} ns before CLK's
* 50% point ({t_clock} ns). Copy A is released at 0.5 ns, for the relaxed clock-to-Q.
.lib cornerMOSlv.lib mos_tt
.include {kit.cells_spice}
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VD D 0 1.2
VC CLK 0 PWL(0 0 {t_clock - clock_ramp / 2:.5f}n 0 {t_clock + clock_ramp / 2:.5f}n 1.2)
VRA RA 0 PWL(0 0 0.5n 0 0.55n 1.2)
VRB RB 0 PWL(0 0 {release['b'][0]:.5f}n 0 {release['b'][1]:.5f}n 1.2)
VRC RC 0 PWL(0 0 {release['c'][0]:.5f}n 0 {release['c'][1]:.5f}n 1.2)
XA QA QNA CLK D RA VDD VSS sg13g2_dfrbp_1
XB QB QNB CLK D RB VDD VSS sg13g2_dfrbp_1
XC QC QNC CLK D RC VDD VSS sg13g2_dfrbp_1
CQA QA 0 1f
CQNA QNA 0 1f
CQB QB 0 1f
CQNB QNB 0 1f
CQC QC 0 1f
CQNC QNC 0 1f
.tran 1p 12n 0 2p
.measure tran relaxed TRIG v(CLK) VAL=0.6 RISE=1 TARG v(QA) VAL=0.6 RISE=1
.measure tran b_end FIND v(QB) AT=11.9n
.measure tran c_end FIND v(QC) AT=11.9n
.measure tran b_at FIND v(QB) AT={t_check:.5f}n
.measure tran c_at FIND v(QC) AT={t_check:.5f}n
.end
"""
    m = run_hand_deck(kit, tmp_path, "recovery", deck)
    assert abs(m["relaxed"] * 1e9 / relaxed - 1) < 0.01, m        # the table's relaxed delay
    rules = {"passfail": lambda k: m[f"{k}_end"] > 0.6,
             "pushout": lambda k: m[f"{k}_end"] > 0.6 and m[f"{k}_at"] > 0.6}
    assert rules[taken]("b"), (taken, m)                         # 3 ps earlier: passes
    assert not rules[taken]("c"), (taken, m)                     # 3 ps later: does not


@pytest.mark.spice
def test_a_removal_point_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """Removal of RESET_B at RESET_B slew 0.0186 ns, CLK slew 2.5074 ns, from the written table,
    by the criterion the record says the table took there: RESET_B released 3 ps more than the
    value after CLK's 50% point keeps Q cleared with D = 1 (Q ends at 0 for pass-fail, stays
    within 10% of its rail for pushout); 3 ps less does not. The transposed entry and the
    recovery entry lie more than 6 ps away. Where the two criteria give one value, as in the
    record this was run against, the criterion is not what this tells apart."""
    record_path, libfile = nominal_char
    pins = _pins(read_liberty(libfile))
    reset_slew, clock_slew = 0.0186, 2.5074
    value = _written(pins, "RESET_B", "removal_rising", "rise_constraint", reset_slew, clock_slew)
    transposed = _written(pins, "RESET_B", "removal_rising", "rise_constraint", clock_slew,
                          reset_slew)
    recovery = _written(pins, "RESET_B", "recovery_rising", "rise_constraint", reset_slew,
                        clock_slew)
    arc = _measured(record_path, "RESET_B", "removal_rising")
    i, j = arc["constrained_slews"].index(reset_slew), arc["related_slews"].index(clock_slew)
    taken = arc["taken_from"][i][j]
    assert abs(value - transposed) > 0.006 and abs(value - recovery) > 0.006

    t_clock, reset_ramp, clock_ramp = 4.0, reset_slew / 0.6, clock_slew / 0.6
    skew = {"b": value + 0.003, "c": value - 0.003}
    release = {k: (t_clock + s - reset_ramp / 2, t_clock + s + reset_ramp / 2)
               for k, s in skew.items()}
    deck = f"""* check deck for sg13g2_dfrbp_1 (murocor tests): removal of RESET_B, CLK rising
* RESET_B slew {reset_slew} ns (20-80%, a {reset_ramp:.4f} ns straight ramp), CLK slew
* {clock_slew} ns (a {clock_ramp:.4f} ns ramp), D at 1, both outputs at 1 fF, on the kit's own
* cell, steps of 2 ps at most.
* RESET_B of copies B and C reaches 50% {skew['b']:.5f} ns and {skew['c']:.5f} ns after CLK's
* 50% point ({t_clock} ns). With a 1 ps largest step ngspice stopped this deck at its end
* time (timestep too small), so 2 ps.
.lib cornerMOSlv.lib mos_tt
.include {kit.cells_spice}
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VD D 0 1.2
VC CLK 0 PWL(0 0 {t_clock - clock_ramp / 2:.5f}n 0 {t_clock + clock_ramp / 2:.5f}n 1.2)
VRB RB 0 PWL(0 0 {release['b'][0]:.5f}n 0 {release['b'][1]:.5f}n 1.2)
VRC RC 0 PWL(0 0 {release['c'][0]:.5f}n 0 {release['c'][1]:.5f}n 1.2)
XB QB QNB CLK D RB VDD VSS sg13g2_dfrbp_1
XC QC QNC CLK D RC VDD VSS sg13g2_dfrbp_1
CQB QB 0 1f
CQNB QNB 0 1f
CQC QC 0 1f
CQNC QNC 0 1f
.tran 1p 12n 0 2p
.measure tran b_end FIND v(QB) AT=11.9n
.measure tran c_end FIND v(QC) AT=11.9n
.measure tran b_max MAX v(QB) FROM={t_clock - clock_ramp / 2:.5f}n TO=11.9n
.measure tran c_max MAX v(QC) FROM={t_clock - clock_ramp / 2:.5f}n TO=11.9n
.end
"""
    m = run_hand_deck(kit, tmp_path, "removal", deck)
    rules = {"passfail": lambda k: m[f"{k}_end"] < 0.6, "pushout": lambda k: m[f"{k}_max"] <= 0.12}
    assert rules[taken]("b"), (taken, m)                         # 3 ps later: passes
    assert not rules[taken]("c"), (taken, m)                     # 3 ps earlier: does not


@pytest.mark.spice
def test_a_reset_pulse_width_against_a_hand_written_deck(kit, tmp_path, nominal_char):
    """RESET_B's min_pulse_width at RESET_B slew 0.51636 ns, from the written table, in the CLK
    level the record says it took: a low pulse 3 ps wider clears a stored 1, one 3 ps narrower
    does not. Both are triangles, each edge with the slope of the slew. The other CLK level, the
    neighbouring slews and CLK's own widths at this slew lie more than 6 ps away."""
    record_path, libfile = nominal_char
    pins = _pins(read_liberty(libfile))
    # the RESET_B low pulse at 0.51636 ns: there its two CLK levels lie far apart, and it is
    # narrower than its 0.86 ns ramp, so it is drawn as a triangle
    slew = 0.51636
    value = _written(pins, "RESET_B", "min_pulse_width", "fall_constraint", slew)
    arc = _measured(record_path, "RESET_B", "min_pulse_width")
    k = arc["constrained_slews"].index(slew)
    case = arc["taken_from"]["fall_constraint"][k]
    other = {"clear.clock1": "clear.clock0", "clear.clock0": "clear.clock1"}[case]
    assert abs(value - arc["cases"][other][k]) > 0.006
    for s in (0.0186, 1.263):
        near = _written(pins, "RESET_B", "min_pulse_width", "fall_constraint", s)
        assert abs(value - near) > 0.006, s
    for tab in ("rise_constraint", "fall_constraint"):
        assert abs(value - _written(pins, "CLK", "min_pulse_width", tab, slew)) > 0.006

    t50, ramp = 4.0, slew / 0.6
    width = {"b": value + 0.003, "c": value - 0.003}
    assert max(width.values()) < ramp
    # both edges at the slew's slope and the 50% points `width` apart: the low point stops short
    # of 0 V
    low = {n: 1.2 - 1.2 * (0.5 + w / (2 * ramp)) for n, w in width.items()}
    pulse = {n: f"{t50 - ramp / 2:.5f}n 1.2 {t50 + w / 2:.5f}n {low[n]:.5f} "
                f"{t50 + w + ramp / 2:.5f}n 1.2" for n, w in width.items()}
    clock = {"clear.clock1": "PWL(0 0 1n 0 1.05n 1.2)",
             "clear.clock0": "PWL(0 0 1n 0 1.05n 1.2 2n 1.2 2.05n 0)"}[case]
    deck = f"""* check deck for sg13g2_dfrbp_1 (murocor tests): RESET_B low pulse, CLK at {case[-1]}
* RESET_B slew {slew} ns (20-80%) on both edges, so each edge has the slope of a {ramp:.4f} ns
* straight ramp. D at 1, both outputs at 1 fF, on the kit's own cell, steps of 2 ps at most.
* A fast CLK edge at 1 ns stores Q=1 first. The pulses of copies B and C are {width['b']:.5f} ns
* and {width['c']:.5f} ns wide between their 50% points, the first of which is at {t50} ns.
.lib cornerMOSlv.lib mos_tt
.include {kit.cells_spice}
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VD D 0 1.2
VC CLK 0 {clock}
VRB RB 0 PWL(0 0 0.5n 0 0.55n 1.2 {pulse['b']})
VRC RC 0 PWL(0 0 0.5n 0 0.55n 1.2 {pulse['c']})
XB QB QNB CLK D RB VDD VSS sg13g2_dfrbp_1
XC QC QNC CLK D RC VDD VSS sg13g2_dfrbp_1
CQB QB 0 1f
CQNB QNB 0 1f
CQC QC 0 1f
CQNC QNC 0 1f
.tran 1p 10n 0 2p
.measure tran b_set FIND v(QB) AT={t50 - ramp / 2 - 0.1:.5f}n
.measure tran c_set FIND v(QC) AT={t50 - ramp / 2 - 0.1:.5f}n
.measure tran b_end FIND v(QB) AT=9.9n
.measure tran c_end FIND v(QC) AT=9.9n
.end
"""
    m = run_hand_deck(kit, tmp_path, "reset_pulse", deck)
    assert m["b_set"] > 0.6 and m["c_set"] > 0.6, m              # Q held 1 before the pulse
    assert m["b_end"] < 0.6, (case, m)                            # 3 ps wider: cleared
    assert m["c_end"] > 0.6, (case, m)                            # 3 ps narrower: not


def test_added_grid_points_missing_or_garbled_fail(kit, tmp_path, monkeypatch):
    axes = {"slew": [0.1, 0.2], "load": [0.001, 0.01]}
    grid_file = tmp_path / "grid_points.json"
    monkeypatch.setattr(profile, "GRID_FILE", grid_file)
    grid_file.write_text(json.dumps({"added": {CELL: {"T": {"load": [0.005]}}}}))
    assert profile.table_grid(CELL, "T", axes) == {"slew": [0.1, 0.2], "load": [0.001, 0.005, 0.01]}
    assert profile.table_grid("other", "T", axes) == axes
    for text in ("{ not json", json.dumps({"points": {}}), json.dumps({"added": [1]}),
                 json.dumps({"added": {CELL: {"T": {"load": ["x"]}}}})):
        grid_file.write_text(text)
        with pytest.raises(profile.CharError, match="grid_points.json is garbled"):
            profile.table_grid(CELL, "T", axes)
    # refused by char's own check, before any deck
    grid_file.write_text("{ not json")
    with pytest.raises(profile.CharError, match="grid_points.json is garbled"):
        run.check_request(kit, [CELL], "nominal", 1.2, 25.0, ("delay",))
    grid_file.unlink()
    with pytest.raises(profile.CharError, match="grid_points.json is missing"):
        run.check_request(kit, [CELL], "nominal", 1.2, 25.0, ("delay",))


class _FakeRunner:
    """Stands in for the ngspice runner: every measure a deck declares comes back as a plausible
    figure, and `change` overrides any by name."""
    change: dict = {}
    ran: list = []

    def __init__(self, kit, build, jobs=None, label="", use_cache=True, stream=None):
        self.jobs = 1
        self.stats = {"decks": 0, "simulated": 0, "hits": 0, "seconds": 0.0}
        self.deck_seconds = {}

    def run(self, decks, failures="raise"):
        out = []
        for d in decks:
            self.ran.append(d.name)
            m = {}
            for name in d.measures():
                state = re.fullmatch(r"s[rn]q(\d)c\dd\d_(q|q_n)", name)
                if state:
                    q = int(state.group(1))
                    m[name] = 1.2 * (q if state.group(2) == "q" else 1 - q)
                elif name.endswith("_idd"):
                    m[name] = -1e-10
                elif name.endswith("_q_rise"):
                    m[name] = -2e-15      # into the pin: the source's current is negative
                elif name.endswith("_q_fall"):
                    m[name] = 2e-15
                else:
                    m[name] = 1e-10
            m.update({k: v for k, v in self.change.items() if k in m})
            out.append(m)
        return out


def _fake_char(kit, tmp_path, monkeypatch, change):
    monkeypatch.setattr(run, "Runner", type("Runner", (_FakeRunner,), {"change": change}))
    return run.characterise(kit, CELL, "nominal", tmp_path / "build", 1, 1.2, 25.0,
                           stream=io.StringIO(), slews=[0.0966], loads=[0.0066],
                           groups=("delay",))


@pytest.mark.parametrize("charge, refused", [(1e-20, False), (0.0, True), (-1e-16, True)])
def test_a_pin_capacitance_not_above_zero_is_refused(kit, tmp_path, monkeypatch, charge, refused):
    """D's charge over its rising edge: 1e-20 C into the pin is a capacitance above zero and is
    written, zero and a charge out of the pin are refused with the pin named."""
    change = {"c_d_q_rise": -charge}
    if refused:
        with pytest.raises(profile.CharError, match=f"{CELL}/D: rise_pF = .* is not positive"):
            _fake_char(kit, tmp_path, monkeypatch, change)
    else:
        record = json.loads(_fake_char(kit, tmp_path, monkeypatch, change).read_text())
        assert 0 < record["capacitance"]["D"]["rise_pF"] < 1e-7
        assert record["capacitance"]["CLK"]["rise_pF"] == pytest.approx(2e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("q, refused", [(0.61, False), (0.59, True), (0.0, True)])
def test_a_leakage_state_that_missed_q_is_refused(kit, tmp_path, monkeypatch, q, refused):
    """The state !CLK&D&RESET_B&Q&!Q_N must end with Q above half the supply: 0.61 V is taken,
    0.59 V and 0 V are refused with the state named."""
    change = {"snq1c0d1_q": q}
    if refused:
        message = re.escape("state !CLK&D&RESET_B&Q&!Q_N did not reach Q=1")
        with pytest.raises(profile.CharError, match=message):
            _fake_char(kit, tmp_path, monkeypatch, change)
    else:
        record = json.loads(_fake_char(kit, tmp_path, monkeypatch, change).read_text())
        assert len(record["leakage"]) == 12
        assert "!CLK&D&RESET_B&Q&!Q_N" in {l["when"] for l in record["leakage"]}


def _fake_run(kit, build, monkeypatch, groups, change=None, comment=None):
    """A stand-in char run of `groups` into `build`: (record, stderr, names of the decks run).
    With `comment`, the cell netlist gets that comment line, so its sha256 differs."""
    ran = []
    monkeypatch.setattr(run, "Runner", type("Runner", (_FakeRunner,),
                                           {"change": change or {}, "ran": ran}))
    if comment:
        real = run.nl.write_cell_netlist

        def write(*args, **kwargs):
            path = real(*args, **kwargs)
            path.write_text(path.read_text() + f"* {comment}\n")
            return path
        monkeypatch.setattr(run.nl, "write_cell_netlist", write)
    err = io.StringIO()
    out = run.characterise(kit, CELL, "nominal", build, 1, 1.2, 25.0, stream=err, slews=[0.0966],
                          loads=[0.0066], groups=groups)
    monkeypatch.undo()
    return json.loads(out.read_text()), err.getvalue(), ran


RESET_CHANGE = {"c0d0_l0_q_cell_fall": 2e-10, "c1d1_l0_q_n_cell_rise": 3e-10}


def _clear_value(record):
    arc = next(a for a in record["arcs"] if a["timing_type"] == "clear")
    return arc["tables"]["cell_fall"][0][0]


def test_a_run_of_one_group_on_the_same_netlist_keeps_the_others(kit, tmp_path, monkeypatch):
    build = tmp_path / "build"
    first, _, _ = _fake_run(kit, build, monkeypatch, ("delay",))
    assert first["groups"] == ["clock", "reset", "pins"] and _clear_value(first) == 0.1
    record, err, ran = _fake_run(kit, build, monkeypatch, ("reset",), RESET_CHANGE)
    assert ran == [f"{CELL}.clear.s0.0966"]
    assert record["groups"] == ["clock", "reset", "pins"] and _clear_value(record) == 0.2
    assert record["measured"] == {g: first["netlist_sha256"] for g in record["groups"]}
    for key in ("capacitance", "leakage"):
        assert record[key] == first[key]
    clock = [a for a in record["arcs"] if a["timing_type"] == "rising_edge"]
    assert clock == [a for a in first["arcs"] if a["timing_type"] == "rising_edge"]
    assert len(clock) == 2 and len(record["arcs"]) == 4
    assert "keeps clock, pins of" in err and "drops" not in err


def test_a_run_of_one_group_on_another_netlist_drops_the_others(kit, tmp_path, monkeypatch):
    """The reset group measured again on a netlist whose text differs: the clock and pins groups
    of the earlier netlist go, and the library holds RESET_B's arcs alone."""
    build = tmp_path / "build"
    first, _, _ = _fake_run(kit, build, monkeypatch, ("delay",))
    record, err, ran = _fake_run(kit, build, monkeypatch, ("reset",), RESET_CHANGE, "another netlist")
    assert ran == [f"{CELL}.clear.s0.0966"]
    assert record["netlist_sha256"] != first["netlist_sha256"]
    assert record["groups"] == ["reset"] and record["measured"] == {"reset": record["netlist_sha256"]}
    assert {a["timing_type"] for a in record["arcs"]} == {"clear", "preset"}
    assert _clear_value(record) == 0.2
    assert record["capacitance"] == {} and record["leakage"] == [] and record["constraints"] == []
    for g in ("clock", "pins"):
        assert f"drops {g} of {build / 'char' / NOM_LIB / CELL}.json: measured on netlist" in err
    assert "keeps" not in err
    merged, = lw.write_all(build, kit, stream=io.StringIO())
    text = merged.read_text()
    assert 'related_pin : "CLK"' not in text and 'related_pin : "RESET_B"' in text
    assert not re.search(r"^\s+(rise_|fall_)?capacitance :", text, re.M)


@pytest.mark.parametrize("key, value", [
    ("vdd", 1.08), ("temp", 125.0), ("die", "die2"), ("kit", "nokit"), ("corner", "ss"),
    ("cell", "sg13g2_dfrbp_2"), ("lib", "murocor_die2_tt_1p20V_25C"),
    ("offsets", {"dvth_n_mV": 1.0, "dvth_p_mV": 0.0, "dl_n_nm": 0.0, "dl_p_nm": 0.0}),
    ("estimate_sha256", "0" * 64), ("shipped_liberty", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("thresholds", {"delay_pct": 50.0, "slew_pct": [10.0, 90.0]})])
def test_groups_of_another_run_are_never_kept(kit, tmp_path, monkeypatch, key, value):
    """An earlier record on the same netlist, but of another lib, cell, die, kit, corner, supply
    or temperature (or offsets, estimate, shipped library, thresholds): none of its groups is
    kept."""
    build = tmp_path / "build"
    _fake_run(kit, build, monkeypatch, ("delay",))
    path = build / "char" / NOM_LIB / f"{CELL}.json"
    old = json.loads(path.read_text())
    assert old[key] != value
    path.write_text(json.dumps(dict(old, **{key: value})))
    record, err, _ = _fake_run(kit, build, monkeypatch, ("reset",))
    assert record["groups"] == ["reset"] and record[key] == old[key]
    assert f"drops clock, pins of {path}: measured with {key}" in err


def test_an_earlier_record_without_netlist_hashes_is_dropped(kit, tmp_path, monkeypatch):
    build = tmp_path / "build"
    _fake_run(kit, build, monkeypatch, ("delay",))
    path = build / "char" / NOM_LIB / f"{CELL}.json"
    old = json.loads(path.read_text())
    del old["measured"]
    path.write_text(json.dumps(dict(old, groups=["delay"])))
    record, err, _ = _fake_run(kit, build, monkeypatch, ("reset",))
    assert record["groups"] == ["reset"]
    assert f"drops delay of {path}: that record carries no netlist sha256 per group" in err


@pytest.mark.parametrize("edit", [
    lambda r: "{ not json", lambda r: "[1, 2]",
    lambda r: json.dumps(dict(r, groups="clock")),
    lambda r: json.dumps(dict(r, measured={"clock": r["netlist_sha256"]})),
    lambda r: json.dumps(dict(r, groups=r["groups"] + ["power"],
                              measured=dict(r["measured"], power=r["netlist_sha256"]))),
    lambda r: json.dumps(dict(r, measured=dict(r["measured"], pins=None))),
    lambda r: json.dumps({k: v for k, v in r.items() if k != "vdd"}),
    lambda r: json.dumps({k: v for k, v in r.items() if k != "arcs"}),
], ids=["not-json", "a-list", "groups-a-string", "a-group-without-hash", "unknown-group",
        "hash-not-text", "no-vdd", "no-arcs"])
def test_a_garbled_earlier_record_stops_the_run_before_any_deck(kit, tmp_path, monkeypatch, edit):
    build = tmp_path / "build"
    _fake_run(kit, build, monkeypatch, ("delay",))
    path = build / "char" / NOM_LIB / f"{CELL}.json"
    path.write_text(edit(json.loads(path.read_text())))
    ran = []
    monkeypatch.setattr(run, "Runner", type("Runner", (_FakeRunner,), {"change": {}, "ran": ran}))
    with pytest.raises(profile.CharError, match=re.escape(f"{path}: garbled cell record")):
        run.characterise(kit, CELL, "nominal", build, 1, 1.2, 25.0, stream=io.StringIO(),
                        slews=[0.0966], loads=[0.0066], groups=("reset",))
    assert ran == []


@pytest.mark.parametrize("names, groups", [
    (["reset"], ("reset",)), (["constraints", "clock"], ("clock", "constraints")),
    (["delay"], ("clock", "reset", "pins")),
    (["delay", "constraints"], ("clock", "reset", "pins", "constraints")),
    (["pulse", "pins", "reset", "recovery", "constraints", "clock"], run.GROUPS),
    (["recovery", "delay"], ("clock", "reset", "pins", "recovery"))])
def test_groups_named_once_are_taken_in_their_order(names, groups):
    assert run.expand_groups(names) == groups


@pytest.mark.parametrize("value, message", [
    ("", "--groups '': a group name is empty"),
    ("reset,,clock", "--groups 'reset,,clock': a group name is empty"),
    ("reset,", "--groups 'reset,': a group name is empty"),
    ("power", "--groups power: power is not a group"),
    ("reset,power", "--groups reset,power: power is not a group"),
    ("reset,reset", "--groups reset,reset: reset is named more than once"),
    ("delay,clock", "--groups delay,clock: clock is named more than once"),
    ("clock,delay", "--groups clock,delay: clock is named more than once"),
], ids=["empty", "empty-item", "trailing-comma", "unknown", "unknown-last", "repeated",
        "repeated-in-delay", "repeated-in-delay-last"])
def test_bad_groups_are_refused_before_any_deck(tmp_path, capsys, monkeypatch, value, message):
    from murocor import cli
    ran = []
    monkeypatch.setattr(run, "Runner", type("Runner", (_FakeRunner,), {"change": {}, "ran": ran}))
    build = tmp_path / "build"
    code = cli.main(["char", "--die", "nominal", "--cells", CELL, "--groups", value,
                     "--jobs", "1", "--build", str(build)])
    err = capsys.readouterr().err
    assert code == 1 and err.count("\n") == 1
    assert err.startswith(f"murocor char: error: {message}; the groups are clock, reset, pins, "
                          "constraints, recovery, pulse, and delay stands for clock, reset and "
                          "pins"), err
    assert ran == [] and not build.exists()


@pytest.mark.parametrize("group, added", [
    ("recovery", {"constrained": ["x"]}), ("recovery", {"related": "0.1"}),
    ("pulse", {"constrained": [None]}), ("pulse", [0.1])])
def test_garbled_constraint_grid_points_are_refused_before_any_deck(kit, tmp_path, monkeypatch,
                                                                    group, added):
    grid_file = tmp_path / "grid_points.json"
    monkeypatch.setattr(profile, "GRID_FILE", grid_file)
    grid_file.write_text(json.dumps({"added": {CELL: {group: added}}}))
    with pytest.raises(profile.CharError, match="grid_points.json is garbled"):
        run.check_request(kit, [CELL], "nominal", 1.2, 25.0, (group,))
    # the other constraint group does not read that entry
    other = {"recovery": "pulse", "pulse": "recovery"}[group]
    run.check_request(kit, [CELL], "nominal", 1.2, 25.0, (other,))


def test_constraint_grids_take_the_added_points_of_their_own_group(kit, tmp_path, monkeypatch):
    grid_file = tmp_path / "grid_points.json"
    monkeypatch.setattr(profile, "GRID_FILE", grid_file)
    grid_file.write_text(json.dumps({"added": {CELL: {
        "recovery": {"constrained": [0.2675], "related": [0.0808, 1.8852]},
        "pulse": {"constrained": [0.0497]}}}}))
    shipped = kit.shipped_liberty()
    grids = run.constraint_grids(shipped, profile.cell_profile(shipped, CELL), CELL,
                                 ("constraints", "recovery", "pulse"))
    shipped_axis = [0.0186, 0.51636, 1.263, 2.5074]
    assert grids["constraints"]["constrained"] == grids["constraints"]["related"] == shipped_axis
    assert grids["recovery"]["constrained"] == [0.0186, 0.2675, 0.51636, 1.263, 2.5074]
    assert grids["recovery"]["related"] == [0.0186, 0.0808, 0.51636, 1.263, 1.8852, 2.5074]
    assert grids["pulse"]["constrained"] == [0.0186, 0.0497, 0.51636, 1.263, 2.5074]
    assert "related" not in grids["pulse"]
    assert grids["pulse"]["template"] == "mpw_CONSTRAINT_4x4"
