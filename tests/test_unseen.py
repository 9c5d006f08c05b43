import json

import pytest

from conftest import CASES, CELL, NOM_LIB, main_job_char
from murocor.char import unseen as U
from murocor.grid import interp1_index
from murocor.kit import read_liberty
from murocor.spice import Runner

SLEWS = [0.0186, 0.51636, 1.263, 2.5074]
RELATED = [0.0186, 0.4, 1.0, 2.0]          # the case library's related axis
CASE = CASES / "unseen_dfrbp_1.lib"
# the case library's recovery table, [constrained][related]
RECOVERY = [[0.12, 0.05, 0.01, -0.03], [0.27, 0.19, 0.15, 0.11], [0.41, 0.32, 0.27, 0.23],
            [0.57, 0.47, 0.42, 0.37]]


def _tables():
    lib = read_liberty(CASE)
    return U.written_tables(lib, lib.get_groups("cell")[0])


# points
def test_two_axis_points_lie_off_the_grid_in_their_intervals():
    points = U.choose_points(SLEWS, RELATED)
    assert list(points) == ["first", "mixed", "last"]
    want = {"first": (0, 0), "mixed": (2, 0), "last": (2, 2)}
    for name, (x, y) in points.items():
        assert x not in SLEWS and y not in RELATED, name
        i, t = interp1_index(SLEWS, x)
        j, u = interp1_index(RELATED, y)
        assert (i, j) == want[name] and t == pytest.approx(0.5) and u == pytest.approx(0.5), name
    assert points["mixed"] == pytest.approx((1.8852, 0.2093))


def test_the_mixed_point_is_asymmetric():
    """On equal axes the mixed point and its transpose lie in other intervals, so a table read
    with its axes swapped gives another value there."""
    x, y = U.choose_points(SLEWS, SLEWS)["mixed"]
    assert interp1_index(SLEWS, x)[0] == 2 and interp1_index(SLEWS, y)[0] == 0
    value = U.table_value({"constrained": SLEWS, "related": SLEWS, "values": RECOVERY}, x, y)
    transposed = U.table_value({"constrained": SLEWS, "related": SLEWS, "values": RECOVERY}, y, x)
    assert value == pytest.approx(0.4425) and transposed == pytest.approx(0.06)


@pytest.mark.parametrize("axis, middle", [(SLEWS, 1), (SLEWS + [3.0], 1), (SLEWS + [3.0, 4.0], 2)])
def test_one_axis_points_first_middle_and_last_interval(axis, middle):
    points = U.choose_points(axis)
    assert list(points) == ["first", "middle", "last"]
    found = [interp1_index(axis, x) for x, _ in points.values()]
    assert [i for i, _ in found] == [0, middle, len(axis) - 2]
    assert all(t == pytest.approx(0.5) for _, t in found)
    assert all(y is None and x not in axis for x, y in points.values())


@pytest.mark.parametrize("axes", [([0.1, 0.5, 1.0], None), ([0.1, 0.5], [0.1, 0.5])])
def test_axes_too_short_for_three_points_are_refused(axes):
    with pytest.raises(U.UnseenError, match="too short"):
        U.choose_points(*axes)


# the limit
@pytest.mark.parametrize("table, direct, ok", [
    (0.2099, 0.2, True), (0.2101, 0.2, False), (0.1901, 0.2, True), (0.1899, 0.2, False),
    (-0.2099, -0.2, True), (-0.2101, -0.2, False),
    (0.0219, 0.02, True), (0.0221, 0.02, False), (0.0181, 0.02, True), (0.0179, 0.02, False)],
    ids=["5%-inside-above", "5%-outside-above", "5%-inside-below", "5%-outside-below",
         "5%-inside-negative", "5%-outside-negative",
         "2ps-inside-above", "2ps-outside-above", "2ps-inside-below", "2ps-outside-below"])
def test_the_limit_either_side_of_five_percent_and_two_ps(table, direct, ok):
    got = U.judge(table, direct)
    assert got["ok"] is ok
    assert got["allowed_ps"] == pytest.approx(max(abs(direct) * 50, 2.0))
    assert got["error_ps"] == pytest.approx(abs(table - direct) * 1e3)


# the worst of a class
def _row(point, error, allowed, pin="RESET_B", kind="recovery_rising"):
    return {"cell": CELL, "pin": pin, "timing_type": kind, "table": "rise_constraint",
            "point": point, "error_ps": error, "allowed_ps": allowed}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_worst_of_each_class_in_either_order(order):
    """The greatest share of the allowance wins: 2.5 ps against 2 ps allowed beats 3 ps against
    10 ps, and the pulse width's class is kept apart."""
    rows = [_row("first", 3.0, 10.0), _row("last", 2.5, 2.0),
            _row("middle", 1.0, 2.0, pin="CLK", kind="min_pulse_width")]
    worst = U.worst_by_class([rows[k] for k in order])
    assert set(worst) == {"recovery RESET_B", "min_pulse_width CLK"}
    assert worst["recovery RESET_B"]["point"] == "last"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_two_unequal_errors_in_either_order(order):
    rows = [_row("first", 1.0, 2.0, kind="removal_rising"),
            _row("mixed", 1.5, 2.0, kind="removal_rising")]
    worst = U.worst_by_class([rows[k] for k in order])
    assert worst["removal RESET_B"]["point"] == "mixed"


# read-back
def test_a_table_and_its_swapped_template_read_back_the_same():
    """Recovery is written with CONSTRAINT_4x4, removal with a copy whose variable_1 and
    variable_2 are swapped and its values transposed: both read back as [constrained][related]
    and give the same value at the mixed point (0.4425 ns, the mean of rows 3 and 4, columns 1 and
    2)."""
    tables = _tables()
    recovery = tables[("RESET_B", "CLK", "recovery_rising", "rise_constraint")]
    removal = tables[("RESET_B", "CLK", "removal_rising", "rise_constraint")]
    assert removal["template"] == "CONSTRAINT_4x4_swapped"
    for t in (recovery, removal):
        assert t["constrained"] == SLEWS and t["related"] == RELATED
        assert t["values"] == RECOVERY
        x, y = U.choose_points(t["constrained"], t["related"])["mixed"]
        assert U.table_value(t, x, y) == pytest.approx(0.4425)


@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising"])
@pytest.mark.parametrize("x, y, want", [
    (0.70302, 0.30465, 0.243125),   # 1/4 into the 2nd constrained, 3/4 into the 1st related
    (1.8852, 1.25, 0.33375)],       # 1/2 into the last constrained, 1/4 into the last related
    ids=["inside", "last"])
def test_a_read_back_table_interpolates_off_the_grid(kind, x, y, want):
    """0.243125 = 0.75 * 0.25 * 0.27 + 0.25 * 0.25 * 0.41 + 0.75 * 0.75 * 0.19 + 0.25 * 0.75 * 0.32;
    0.33375 = 0.5 * 0.75 * (0.27 + 0.42) + 0.5 * 0.25 * (0.23 + 0.37)."""
    t = _tables()[("RESET_B", "CLK", kind, "rise_constraint")]
    assert U.table_value(t, x, y) == pytest.approx(want, abs=1e-12)


@pytest.mark.parametrize("x, want", [(0.70302, 0.375), (1.8852, 0.85)], ids=["inside", "last"])
def test_a_read_back_pulse_width_interpolates_off_the_grid(x, want):
    """CLK's high pulse (0.1, 0.3, 0.6, 1.1 ns): a quarter into the 2nd interval, half into the
    last."""
    t = _tables()[("CLK", "CLK", "min_pulse_width", "rise_constraint")]
    assert t["related"] is None and t["values"] == [0.1, 0.3, 0.6, 1.1]
    assert U.table_value(t, x, None) == pytest.approx(want, abs=1e-12)


def test_the_pulse_cases_are_chars():
    prof = {"cell": CELL, "clock": "CLK", "clear": "RESET_B", "clear_low": True}
    assert U.pulse_cases(prof, "CLK", "rise_constraint") == ["clock_high.d1", "clock_high.d0"]
    assert U.pulse_cases(prof, "CLK", "fall_constraint") == ["clock_low.d1", "clock_low.d0"]
    assert U.pulse_cases(prof, "RESET_B", "fall_constraint") == ["clear.clock1", "clear.clock0"]
    with pytest.raises(U.UnseenError, match="not a table char measures"):
        U.pulse_cases(prof, "RESET_B", "rise_constraint")


# bad libraries
def _gate(tmp_path, capsys, monkeypatch, text):
    """The gate's exit status and stderr on one library; it must stop before any deck."""
    def no_runner(*args, **kw):
        raise AssertionError("the gate went on to ngspice")
    monkeypatch.setattr(U, "Runner", no_runner)
    lib = tmp_path / "build" / "lib" / f"{NOM_LIB}.lib"
    if text is not None:
        lib.parent.mkdir(parents=True)
        lib.write_text(text)
    code = U.main(["--build", str(tmp_path / "build"), "--jobs", "1"])
    return code, capsys.readouterr().err


def test_the_case_library_gives_fifteen_points(kit):
    *_, points = U.library_points(CASE)
    assert len(points) == 15
    assert sorted({(p.pin, p.timing_type, p.table) for p in points}) == [
        ("CLK", "min_pulse_width", "fall_constraint"),
        ("CLK", "min_pulse_width", "rise_constraint"),
        ("RESET_B", "min_pulse_width", "fall_constraint"),
        ("RESET_B", "recovery_rising", "rise_constraint"),
        ("RESET_B", "removal_rising", "rise_constraint")]


def test_a_missing_library_fails(kit, tmp_path, capsys, monkeypatch):
    code, err = _gate(tmp_path, capsys, monkeypatch, None)
    assert code == 1 and f"{NOM_LIB}.lib is missing" in err


def test_a_garbled_library_fails(kit, tmp_path, capsys, monkeypatch):
    text = CASE.read_text()
    code, err = _gate(tmp_path, capsys, monkeypatch, text[:text.index("pin (RESET_B)")])
    assert code == 1 and "could not be parsed" in err


def test_a_library_lacking_a_table_fails(kit, tmp_path, capsys, monkeypatch):
    text = CASE.read_text()
    start = text.index("timing_type : removal_rising")
    start = text.rindex("      timing () {", 0, start)
    end = text.index("      timing () {", start + 1)
    code, err = _gate(tmp_path, capsys, monkeypatch, text[:start] + text[end:])
    assert code == 1
    assert "sg13g2_dfrbp_1 lacks RESET_B removal_rising rise_constraint" in err


@pytest.mark.parametrize("old, new, message", [
    ('"0.27, 0.19, 0.15, 0.11"', '"0.27, 0.19, 0.15"', "inhomogeneous"),
    ('"0.27, 0.19, 0.15, 0.11", \\\n', "", "values of shape (3, 4) for 4 x 4 points"),
    ('"0.57, 0.47, 0.42, 0.37"', '"0.57, 0.47, 0.42, nan"', "not numbers"),
    ('index_2 ("0.0186, 0.4, 1, 2");\n          values',
     'index_2 ("0.0186, 1, 0.4, 2");\n          values', "does not rise")],
    ids=["short-row", "missing-row", "nan", "falling-axis"])
def test_a_table_that_cant_be_read_fails(kit, tmp_path, capsys, monkeypatch, old, new, message):
    text = CASE.read_text()
    assert text.count(old) == 1
    code, err = _gate(tmp_path, capsys, monkeypatch, text.replace(old, new))
    assert code == 1
    assert "RESET_B recovery_rising rise_constraint can't be read" in err and message in err


def test_a_table_char_does_not_measure_fails(kit, tmp_path, capsys, monkeypatch):
    text = CASE.read_text()
    recovery = text.index("timing_type : recovery_rising;")
    start = text.index("        rise_constraint (CONSTRAINT_4x4) {", recovery)
    end = text.index("        }\n", start) + len("        }\n")
    extra = text[start:end].replace("rise_constraint", "fall_constraint")
    code, err = _gate(tmp_path, capsys, monkeypatch, text[:end] + extra + text[end:])
    assert code == 1
    assert "RESET_B recovery_rising fall_constraint related to CLK is not a table char" in err


# the direct run
@pytest.mark.spice
def test_a_recovery_point_off_the_grid_lies_between_its_grid_neighbours(kit, tmp_path, own_build):
    """Recovery at RESET_B slew 1.8852 ns (the middle of the last constrained interval) and CLK
    slew 0.0186 ns, searched from the middle of its two neighbours' values, lies between the
    values char wrote at 1.263 and 2.5074 ns for the same CLK slew; with the axes swapped it
    would lie near the written table's first row, far below both. Each constrained interval is
    wider than the gap between the two criteria, so the value must also lie nearer the line
    between the written criterion's neighbours than the line between the other criterion's."""
    record = json.loads(main_job_char(kit, own_build).read_text())
    constraint = next(c for c in record["constraints"] if c["timing_type"] == "recovery_rising")
    constrained, related = constraint["constrained_slews"], constraint["related_slews"]
    k, j = len(constrained) - 2, related.index(0.0186)
    written = {constraint["taken_from"][k][j], constraint["taken_from"][k + 1][j]}
    assert len(written) == 1, written
    written, = written
    other, = set(constraint["criteria"]) - {written}

    def line(criterion):
        grid = constraint["criteria"][criterion]
        return grid[k][j], grid[k + 1][j]
    lo, hi = sorted(line(written))
    assert (lo, hi) == tuple(sorted((constraint["tables"]["rise_constraint"][k][j],
                                     constraint["tables"]["rise_constraint"][k + 1][j])))
    point = U.Point(CELL, "RESET_B", "CLK", "recovery_rising", "rise_constraint", "test",
                    (constrained[k] + constrained[k + 1]) / 2, 0.0186, (lo + hi) / 2)
    found, = U.direct_values(kit, kit.shipped_liberty(), record["vdd"], record["temp"], [point],
                             Runner(kit, tmp_path, jobs=2, label="unseen test"))
    value = found["value"]
    assert lo < value < hi, (lo, found, hi)
    assert abs(value - sum(line(written)) / 2) < abs(value - sum(line(other)) / 2), found
