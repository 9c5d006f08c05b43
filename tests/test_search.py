import numpy as np
import pytest

from murocor.char import constraint as C
from murocor.char.profile import CharError
from murocor.spice import Deck

VDD = 1.2


class Edges:
    """Stands in for the decks: a point passes at or above its threshold (ns)."""

    def __init__(self, threshold, flip=None):
        self.threshold = threshold
        self.flip = flip
        self.decks = {}
        self.batches = 0

    def table(self, name, axes, criteria=("value",), **kw):
        def deck(idx, values, tag):
            d = Deck(f"{name}.{idx}.{tag}", "")
            assert d.name not in self.decks
            self.decks[d.name] = (name, idx, list(values))
            return d

        def ok(idx, m, n):
            assert all(len(v) == n for v in m.values())
            return m
        return C.Table(name, axes, deck, ok, criteria=criteria, **kw)

    def run(self, decks, progress=True):
        self.batches += 1
        out = []
        for d in decks:
            name, idx, values = self.decks[d.name]
            m = {}
            for crit in self.criteria(name):
                ok = [v >= self.threshold(crit if crit != "value" else name, idx) for v in values]
                if self.flip is not None:
                    ok = self.flip(name, idx, ok)
                m[crit] = ok
            out.append(m)
        return out

    def criteria(self, name):
        return ("passfail", "pushout") if name == "joint" else ("value",)


CONSTRAINED, RELATED = [0.0186, 0.51636, 1.263, 2.5074], [0.0186, 0.51636, 1.263, 2.5074]


def plane(name, idx):
    # every point differs, with a bend along the constrained axis
    i, j = idx
    x, y = CONSTRAINED[i], RELATED[j]
    return {"a": 0.1198, "b": -0.1027}[name] + 0.31 * x - 0.04 * x * x - 0.06 * y


def test_every_point_found_to_a_tenth_of_a_picosecond():
    runner = Edges(plane)
    tables = [runner.table("a", [CONSTRAINED, RELATED]), runner.table("b", [CONSTRAINED, RELATED])]
    found = C.search(tables, runner)
    for t in tables:
        for idx, v in found[t.name]["value"].items():
            want = plane(t.name, idx)
            assert want <= v <= want + C.RESOLUTION_PS * 1e-3 + 1e-12, (t.name, idx)
        assert t.stats["points"] == 16
    grid = C.grid_of(tables[0])
    assert grid[3][0] == found["a"]["value"][(3, 0)] and grid[0][3] == found["a"]["value"][(0, 3)]


def test_a_neighbour_bracket_takes_four_rounds_and_the_first_point_eight():
    runner = Edges(lambda name, idx: 0.05 + 0.001 * sum(idx))
    t = runner.table("a", [CONSTRAINED, RELATED])
    C.search([t], runner)
    rounds = {}
    for name, idx, _ in runner.decks.values():
        rounds[idx] = rounds.get(idx, 0) + 1
    # +-0.82 ns to 0.1 ps in 4-way splits: 1638.4 ps is 4^7 x 0.1 ps
    assert rounds[(0, 0)] == 7
    # one step from the first point: 409.6 ps, 4^6 times 0.1 ps
    assert rounds[(0, 1)] == rounds[(1, 0)] == 6
    # +-12.8 ps about the neighbours' prediction: 25.6 / 4^4 = 0.1
    assert all(r == 4 for idx, r in rounds.items() if idx not in ((0, 0), (0, 1), (1, 0))), rounds
    assert t.stats["widenings"] == 0


def test_a_bracket_that_misses_is_widened_and_counted():
    # a step of 200 ps between two constrained slews that the straight extrapolation cannot see
    def steps(name, idx):
        return 0.1 + (0.2 if idx[0] >= 2 else 0.0)
    runner = Edges(steps)
    t = runner.table("a", [CONSTRAINED, RELATED])
    found = C.search([t], runner)
    assert t.stats["widenings"] >= 1
    for idx, v in found["a"]["value"].items():
        assert steps("a", idx) <= v <= steps("a", idx) + 1e-4 + 1e-12


@pytest.mark.parametrize("below", [True, False], ids=["threshold-below", "threshold-above"])
def test_widening_runs_to_the_side_that_missed(below):
    ps = C.PointSearch("p", 0.0, 0.0256)
    threshold = -0.05 if below else 0.09
    while not ps.done:
        vals = ps.values()
        ps.update(vals, [v >= threshold for v in vals], "d")
    assert threshold <= ps.value <= threshold + 1e-4 + 1e-12
    assert ps.widenings >= 1


def test_too_many_widenings_raise_naming_the_deck():
    ps = C.PointSearch("p", 0.0, 0.0256)
    with pytest.raises(CharError, match=r"deck d5: p missed its bracket 6 times; last seen all fail"):
        for k in range(10):
            vals = ps.values()
            ps.update(vals, [False] * len(vals), f"d{k}")


def test_a_non_monotone_pattern_stops_the_search_naming_the_deck():
    runner = Edges(plane, flip=lambda name, idx, ok: ok if idx != (1, 2) else [True, False, True])
    with pytest.raises(CharError, match=r"deck a\.\(1, 2\)\.r0: pass/fail is not monotone"):
        C.search([runner.table("a", [CONSTRAINED, RELATED])], runner)


def test_a_pattern_that_contradicts_an_earlier_round_is_refused():
    ps = C.PointSearch("p", 0.0, 0.0256)
    vals = ps.values()
    ps.update(vals, [False, True, True], "d0")
    with pytest.raises(CharError, match="d1: pass/fail is not monotone"):
        ps.update(ps.values(), [True, False, False], "d1")


def test_a_runner_that_never_narrows_raises(monkeypatch):
    monkeypatch.setattr(C, "MAX_ROUNDS", 5)
    runner = Edges(plane)
    with pytest.raises(CharError, match=r"did not reach 0\.1 ps in 5 rounds"):
        C.search([runner.table("a", [CONSTRAINED, RELATED])], runner)


def test_results_of_another_count_are_refused():
    ps = C.PointSearch("p", 0.0, 0.0256)
    with pytest.raises(CharError, match="2 results for 3 values"):
        ps.update(ps.values(), [False, True], "d")


def test_an_empty_bracket_and_a_width_that_passes_at_its_floor_are_refused():
    with pytest.raises(CharError, match="is empty"):
        C.PointSearch("p", 0.01, 0.01)
    ps = C.PointSearch("w", 0.0, 0.0256, floor=0.0)
    with pytest.raises(CharError, match="missed its bracket"):
        for k in range(10):
            vals = ps.values()
            assert min(vals) > 0
            ps.update(vals, [True] * len(vals), f"d{k}")


def test_a_one_axis_table_runs_along_its_axis():
    slews = [0.0186, 0.2, 0.51636, 1.263, 2.5074]
    runner = Edges(lambda name, idx: 0.11 + 0.4 * slews[idx[0]] ** 1.5)
    t = runner.table("w", [slews], wide=(0.0, 3.0), floor=0.0)
    found = C.search([t], runner)
    assert sorted(found["w"]["value"]) == [(i,) for i in range(5)]
    assert C.grid_of(t) == [found["w"]["value"][(i,)] for i in range(5)]


def test_a_step_from_two_neighbours_is_straight_and_its_bracket_whole_rounds():
    t = C.Table("a", [[0.0, 1.0, 3.0], [0.0]], None, None)
    t.values["value"] = {(0, 0): 0.1, (1, 0): 0.3}
    lo, hi = t.bracket((2, 0))
    assert (lo + hi) / 2 == pytest.approx(0.7)
    # a quarter of the 400 ps step either side, rounded up to 4^6 x 0.1 ps
    assert hi - lo == pytest.approx(1e-4 * 4 ** 6)


def test_a_point_inside_the_table_takes_the_plane_of_its_three_corners():
    t = C.Table("a", [[0.0, 1.0], [0.0, 2.0]], None, None)
    t.values["value"] = {(0, 0): 0.1, (1, 0): 0.3, (0, 1): 0.05}
    lo, hi = t.bracket((1, 1))
    assert (lo + hi) / 2 == pytest.approx(0.25)
    assert hi - lo == pytest.approx(1e-4 * 4 ** 4)


def test_a_point_waits_for_every_neighbour_behind_it():
    t = C.Table("a", [[0.0, 1.0], [0.0, 2.0]], None, None)
    t.values["value"] = {(0, 0): 0.1, (1, 0): 0.3}
    assert t.ready((0, 1)) and not t.ready((1, 1))


def test_two_criteria_share_decks_and_each_finds_its_own_value():
    values = {"passfail": 0.1017, "pushout": 0.1291}
    runner = Edges(lambda crit, idx: values[crit] + 0.2 * idx[0])
    t = runner.table("joint", [[0.0186, 0.5, 1.0]], criteria=("passfail", "pushout"),
                     wide=(-3.0, 3.0))
    found = C.search([t], runner)
    for crit, v0 in values.items():
        for (i,), v in found["joint"][crit].items():
            assert v0 + 0.2 * i <= v <= v0 + 0.2 * i + 1e-4 + 1e-12
    # one deck a round serves both while their brackets overlap
    assert t.stats["decks"] == len(runner.decks) < 2 * 7 + 2 * 2 * 6


# verdicts of one copy, each just either side of its limit
class Cell:
    vdd = VDD
    mid = VDD / 2
    prof = {"outputs": {"Q": {"positive": True}, "Q_N": {"positive": False}}}


@pytest.mark.parametrize("kind, criterion, m, ok", [
    ("recovery", "passfail", {"k0_end": 0.61}, True),
    ("recovery", "passfail", {"k0_end": 0.59}, False),
    ("recovery", "pushout", {"k0_end": 1.19, "k0_chk": 0.61}, True),
    ("recovery", "pushout", {"k0_end": 1.19, "k0_chk": 0.59}, False),
    ("recovery", "pushout", {"k0_end": 0.59, "k0_chk": 0.61}, False),
    ("removal", "passfail", {"k0_end": 0.59}, True),
    ("removal", "passfail", {"k0_end": 0.61}, False),
    ("removal", "pushout", {"k0_max": 0.119}, True),
    ("removal", "pushout", {"k0_max": 0.121}, False),
])
def test_recovery_and_removal_verdicts_either_side_of_their_limits(kind, criterion, m, ok):
    m = {"k0_end": 0.6, "k0_chk": 0.6, "k0_max": 0.6, **m}
    decks = C.ConstraintDecks(Cell())
    assert decks.recovery_removal_ok(kind, m, 1)[criterion] == [ok]


@pytest.mark.parametrize("case, end, ok", [
    ("clock_high.d1", 0.61, True), ("clock_high.d1", 0.59, False),
    ("clock_low.d0", 0.59, True), ("clock_low.d0", 0.61, False),
    ("clear.clock1", 0.59, True), ("clear.clock0", 0.61, False),
])
def test_pulse_verdicts_either_side_of_the_middle(case, end, ok):
    assert C.ConstraintDecks(Cell()).pulse_ok(case, {"k0_end": end}, 1) == {"value": [ok]}


@pytest.mark.parametrize("end, chk, captured, ok", [
    pytest.param(1.19, 0.61, 1, True, id="rise-passes"),
    pytest.param(1.19, 0.59, 1, False, id="rise-late"),
    pytest.param(0.59, 0.61, 1, False, id="rise-falls-back"),
    pytest.param(0.01, 0.59, 0, True, id="fall-passes"),
    pytest.param(0.01, 0.61, 0, False, id="fall-late"),
    pytest.param(0.61, 0.59, 0, False, id="fall-rises-back"),
])
def test_a_setup_or_hold_copy_passes_at_the_captured_level_in_time(end, chk, captured, ok):
    assert C.passes({"k3_end": end, "k3_chk": chk}, 3, captured, VDD) is ok


def crossings(points, level):
    """Times at which a PWL crosses `level`, in order."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return out


@pytest.mark.parametrize("width, ramp", [(0.3, 1.0), (0.999999, 1.0), (1.0, 1.0), (1.5, 1.0),
                                         (0.05, 0.031)])
def test_a_pulse_is_its_width_wide_at_50_percent_with_the_ramps_slope(width, ramp):
    pts = C.pulse_points(5.0, width, ramp, 0.0, VDD)
    t = [p[0] for p in pts]
    assert all(b > a for a, b in zip(t, t[1:]))      # never a zero-length top
    up, down = crossings(pts, VDD / 2)
    assert up == pytest.approx(5.0) and down - up == pytest.approx(width)
    slope = VDD / ramp
    assert (pts[1][1] - pts[0][1]) / (pts[1][0] - pts[0][0]) == pytest.approx(slope)
    assert (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0]) == pytest.approx(-slope)
    peak = max(p[1] for p in pts)
    assert peak == pytest.approx(min(VDD, VDD / 2 * (1 + width / ramp)))
    assert len(pts) == (4 if width - ramp > 1e-6 else 3)


def test_a_low_pulse_falls_first():
    pts = C.pulse_points(5.0, 0.2, 0.5, VDD, 0.0)
    down, up = crossings(pts, VDD / 2)
    assert pts[1][1] < VDD / 2 and up - down == pytest.approx(0.2)


def test_a_width_not_above_zero_is_refused():
    with pytest.raises(CharError, match="not above zero"):
        C.pulse_points(5.0, 0.0, 0.5, 0.0, VDD)


@pytest.mark.parametrize("order", [("clear.clock1", "clear.clock0"), ("clear.clock0", "clear.clock1")])
def test_the_worse_of_two_pulse_widths_in_either_order(order):
    grids = {"clear.clock1": [0.30, 0.10, 0.52], "clear.clock0": [0.20, 0.40, 0.52]}
    values, picks = C.worse({k: grids[k] for k in order})
    assert values == [0.30, 0.40, 0.52]
    assert picks == ["clear.clock1", "clear.clock0", "clear.clock0"]


def test_the_worse_of_two_criteria_on_a_grid():
    values, picks = C.worse({"pushout": [[0.2, 0.1], [0.0, 0.5]],
                             "passfail": [[0.1, 0.3], [0.0, 0.4]]})
    assert values == [[0.2, 0.3], [0.0, 0.5]]
    assert picks == [["pushout", "passfail"], ["passfail", "pushout"]]


def test_tables_of_different_shapes_are_refused():
    with pytest.raises(CharError, match="different shapes"):
        C.worse({"a": [0.1, 0.2], "b": [0.1]})
    with pytest.raises(CharError, match="no table"):
        C.worse({})
