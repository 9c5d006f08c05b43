import re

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


@pytest.mark.parametrize("criterion, m, ok", [
    ("cleared", {"k0_end": 0.59}, True),
    ("cleared", {"k0_end": 0.61}, False),
    ("rail", {"k0_max": 0.119}, True),
    ("rail", {"k0_max": 0.121}, False),
    ("pushout", {"k0_end": 1.19, "k0_chk": 0.61}, True),
    ("pushout", {"k0_end": 1.19, "k0_chk": 0.59}, False),
    ("pushout", {"k0_end": 0.59, "k0_chk": 0.61}, False),
])
def test_recovery_and_removal_verdicts_either_side_of_their_limits(criterion, m, ok):
    m = {"k0_end": 0.6, "k0_chk": 0.6, "k0_max": 0.6, **m}
    decks = C.ConstraintDecks(Cell())
    assert decks.recovery_removal_ok(m, 1)[criterion] == [ok]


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


# recovery and removal in one search
class Release:
    """Stands in for a cell's recovery and removal decks. A copy released u ns after the clock
    edge captures D below u_star, keeps Q near its rail from u_rail up, and captures in time
    where -u is at least x_push; its measures go through the real verdicts."""

    def __init__(self, boundaries):
        self.boundaries = boundaries      # (constrained, related) -> (u_star, u_rail, x_push)
        self.verdicts = C.ConstraintDecks(Cell())
        self.decks = {}
        self.copies = 0

    def recovery_removal(self, rslew, cslew, skews, tag):
        d = Deck(f"rr.r{rslew:g}.c{cslew:g}.{tag}", "")
        assert d.name not in self.decks
        self.decks[d.name] = ((rslew, cslew), list(skews))
        return d

    def recovery_removal_ok(self, measures, n):
        return self.verdicts.recovery_removal_ok(measures, n)

    def run(self, decks, progress=True):
        out = []
        for d in decks:
            slews, skews = self.decks[d.name]
            u_star, u_rail, x_push = self.boundaries(*slews)
            assert u_rail >= u_star and x_push >= -u_star
            self.copies += len(skews)
            m = {}
            for k, u in enumerate(skews):
                captured = u < u_star
                m[f"k{k}_end"] = VDD if captured else 0.0
                m[f"k{k}_chk"] = VDD if captured and -u >= x_push else 0.2
                m[f"k{k}_max"] = VDD if captured else (0.05 if u >= u_rail else 0.5)
            out.append(m)
        return out


def recovery_at(x, y):
    # recovery's pass-fail, ns: every point differs, with a bend along the constrained axis
    return 0.1018 + 0.18 * x - 0.011 * x * x - 0.05 * y


def boundaries(rail_after=0.0, pushout_after=0.0274):
    def at(x, y):
        t = recovery_at(x, y)
        return -t, -t + rail_after, t + pushout_after + 0.01 * x
    return at


STEP = C.RESOLUTION_PS * 1e-3 + 1e-12


def joint(stub, kinds=("recovery", "removal"), **kw):
    t = C.recovery_removal_table(stub, "rr", CONSTRAINED, RELATED, kinds, **kw)
    C.search([t], stub)
    return t


def test_one_capture_boundary_gives_recovery_and_minus_removal():
    stub = Release(boundaries())
    t = joint(stub)
    assert t.criteria == ("cleared", "rail", "pushout") and t.stats["points"] == 16
    recovery = C.recovery_removal_values(t, "recovery")["passfail"]
    removal = C.recovery_removal_values(t, "removal")["passfail"]
    for i, x in enumerate(CONSTRAINED):
        for j, y in enumerate(RELATED):
            want = recovery_at(x, y)
            assert want < recovery[i][j] <= want + STEP, (i, j)
            assert -want <= removal[i][j] < -want + STEP, (i, j)
            # the two sides of one bracket of 0.1 ps at most
            assert 0 < recovery[i][j] + removal[i][j] <= STEP, (i, j)


def test_a_rail_boundary_later_than_capture_keeps_its_own_value():
    later = 0.0173
    stub = Release(boundaries(rail_after=later))
    t = joint(stub)
    removal = C.recovery_removal_values(t, "removal")
    table, picks = C.worse(removal)
    for i, x in enumerate(CONSTRAINED):
        for j, y in enumerate(RELATED):
            want = -recovery_at(x, y)
            assert want <= removal["passfail"][i][j] < want + STEP
            assert want + later <= removal["pushout"][i][j] < want + later + STEP
            assert picks[i][j] == "pushout" and table[i][j] == removal["pushout"][i][j]


def test_a_pushout_boundary_keeps_its_own_value_and_is_taken():
    stub = Release(boundaries())
    t = joint(stub)
    recovery = C.recovery_removal_values(t, "recovery")
    table, picks = C.worse(recovery)
    for i, x in enumerate(CONSTRAINED):
        for j, y in enumerate(RELATED):
            want = boundaries()(x, y)[2]
            assert want <= recovery["pushout"][i][j] < want + STEP
            assert picks[i][j] == "pushout"
    # where rail and capture coincide, removal's tie goes to pass-fail
    assert all(p == "passfail" for row in C.worse(C.recovery_removal_values(t, "removal"))[1]
               for p in row)


@pytest.mark.parametrize("jump", [0.2, -0.2], ids=["later", "earlier"])
def test_a_bracket_that_misses_on_either_side_is_widened(jump):
    # a step between two constrained slews that the straight extrapolation cannot see
    def at(x, y):
        u, rail, push = boundaries()(x, y)
        shift = jump if x >= 1.263 else 0.0
        return u + shift, rail + shift, push - shift
    stub = Release(at)
    t = joint(stub)
    assert t.stats["widenings"] >= 2
    values = {k: C.recovery_removal_values(t, k) for k in ("recovery", "removal")}
    for i, x in enumerate(CONSTRAINED):
        for j, y in enumerate(RELATED):
            u, rail, push = at(x, y)
            assert -u < values["recovery"]["passfail"][i][j] <= -u + STEP
            assert push <= values["recovery"]["pushout"][i][j] < push + STEP
            assert u <= values["removal"]["passfail"][i][j] < u + STEP
            assert rail <= values["removal"]["pushout"][i][j] < rail + STEP


def separate(stub):
    """The two searches the joint one replaced: recovery in the time the release leads the
    clock edge, removal in the time it follows, each with its two criteria and verdicts."""
    mid = VDD / 2

    def recovery_deck(index, values, tag):
        return stub.recovery_removal(CONSTRAINED[index[0]], RELATED[index[1]],
                                     [-v for v in values], f"recovery.{tag}")

    def recovery_ok(index, m, n):
        return {"passfail": [m[f"k{k}_end"] > mid for k in range(n)],
                "pushout": [m[f"k{k}_end"] > mid and m[f"k{k}_chk"] > mid for k in range(n)]}

    def removal_deck(index, values, tag):
        return stub.recovery_removal(CONSTRAINED[index[0]], RELATED[index[1]], values,
                                     f"removal.{tag}")

    def removal_ok(index, m, n):
        return {"passfail": [m[f"k{k}_end"] < mid for k in range(n)],
                "pushout": [m[f"k{k}_max"] <= 0.1 * VDD for k in range(n)]}
    tables = [C.Table(kind, [CONSTRAINED, RELATED], deck, ok, criteria=("passfail", "pushout"))
              for kind, deck, ok in (("recovery", recovery_deck, recovery_ok),
                                     ("removal", removal_deck, removal_ok))]
    C.search(tables, stub)
    return {t.name: {c: C.grid_of(t, c) for c in t.criteria} for t in tables}


@pytest.mark.parametrize("rail_after", [0.0, 0.0173], ids=["rail-at-capture", "rail-later"])
def test_the_joint_search_agrees_with_two_separate_ones_in_fewer_decks(rail_after):
    old_stub, new_stub = Release(boundaries(rail_after)), Release(boundaries(rail_after))
    old = separate(old_stub)
    t = joint(new_stub)
    for kind in ("recovery", "removal"):
        new = C.recovery_removal_values(t, kind)
        for crit in ("passfail", "pushout"):
            diff = np.array(new[crit]) - np.array(old[kind][crit])
            assert np.all(np.abs(diff) <= STEP), (kind, crit, diff)
    assert len(new_stub.decks) < len(old_stub.decks)
    if rail_after == 0.0:
        # rail and capture share their copies, so a round is 6 copies where it was 9
        assert new_stub.copies <= 0.7 * old_stub.copies, (new_stub.copies, old_stub.copies)
    else:
        assert new_stub.copies <= old_stub.copies, (new_stub.copies, old_stub.copies)


def test_one_kind_alone_starts_near_its_value_and_names_itself_in_its_decks():
    stub = Release(boundaries(rail_after=0.0173))
    x, y = CONSTRAINED[1], RELATED[2]
    u, rail, push = stub.boundaries(x, y)
    near = {"recovery": push, "removal": rail}
    tables = {kind: C.recovery_removal_table(stub, kind, [x], [y], (kind,), near=near[kind])
              for kind in ("recovery", "removal")}
    m = C.MARGIN_NS
    assert tables["recovery"].criteria == ("cleared", "pushout")
    assert tables["recovery"].mirrors == {"captured": "cleared"}
    assert tables["recovery"].wide == {"cleared": (-push - m, -push + m),
                                       "pushout": (push - m, push + m)}
    assert tables["removal"].criteria == ("cleared", "rail") and tables["removal"].mirrors == {}
    assert tables["removal"].wide == {"cleared": (rail - m, rail + m), "rail": (rail - m, rail + m)}
    C.search(list(tables.values()), stub)
    assert any(".recovery.r0" in name for name in stub.decks)
    assert any(".removal.r0" in name for name in stub.decks)
    recovery = C.recovery_removal_values(tables["recovery"], "recovery", (0, 0))
    removal = C.recovery_removal_values(tables["removal"], "removal", (0, 0))
    assert -u < recovery["passfail"] <= -u + STEP and push <= recovery["pushout"] < push + STEP
    assert u <= removal["passfail"] < u + STEP and rail <= removal["pushout"] < rail + STEP


def test_a_search_of_recovery_and_removal_refuses_other_kinds_and_a_shared_start():
    stub = Release(boundaries())
    with pytest.raises(CharError, match="kinds setup"):
        C.recovery_removal_table(stub, "rr", CONSTRAINED, RELATED, ("setup",))
    with pytest.raises(CharError, match="kinds none"):
        C.recovery_removal_table(stub, "rr", CONSTRAINED, RELATED, ())
    with pytest.raises(CharError, match="for one kind"):
        C.recovery_removal_table(stub, "rr", CONSTRAINED, RELATED, near=0.1)


def test_signs_and_mirrors_must_name_the_tables_criteria():
    runner = Edges(plane)
    with pytest.raises(CharError, match="signs or mirrors name other"):
        C.search([runner.table("a", [CONSTRAINED, RELATED], signs={"other": -1})], runner)
    with pytest.raises(CharError, match="signs or mirrors name other"):
        C.search([runner.table("a", [CONSTRAINED, RELATED], mirrors={"m": "other"})], runner)
    with pytest.raises(CharError, match="takes the name of a criterion"):
        C.search([runner.table("a", [CONSTRAINED, RELATED], mirrors={"value": "value"})], runner)
    with pytest.raises(CharError, match="has sign 2"):
        C.search([runner.table("a", [CONSTRAINED, RELATED], signs={"value": 2})], runner)


def test_a_criterion_run_the_other_way_is_floored_and_stored_in_its_own_sense():
    threshold = 0.0317             # passes at deck values at or below -threshold
    seen = {}

    def deck(index, values, tag):
        d = Deck(f"back.{tag}", "")
        seen[d.name] = list(values)
        return d

    class Runner:
        def run(self, decks, progress=True):
            return [{"back": [v <= -threshold for v in seen[d.name]]} for d in decks]
    t = C.Table("back", [[0.1]], deck, lambda index, m, n: m, criteria=("back",),
                wide=(0.0, 0.0256), floor=0.0, signs={"back": -1}, mirrors={"front": "back"})
    C.search([t], Runner())
    values = [v for vs in seen.values() for v in vs]
    assert all(v < 0 for v in values) and t.stats["widenings"] >= 1
    assert threshold <= t.values["back"][(0,)] < threshold + STEP
    # the greatest failing value, negated: the least deck value seen to fail
    assert -threshold < t.values["front"][(0,)] <= -threshold + STEP


# a recovery and removal deck on a stand-in cell
class DeckCell(Cell):
    cell = "sg13g2_dfrbp_1"
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    prof = {"outputs": {"Q": {"positive": True}, "Q_N": {"positive": False}},
            "clear": "RESET_B", "clock": "CLK", "data": "D", "clear_low": True}

    def ramp(self, slew):
        return slew / 0.6

    def clear_levels(self):
        return 0.0, VDD

    def common(self, slew):
        return dict(cell=self.cell, netlist="cell.sp", models=".lib cornerMOSlv.lib mos_tt",
                    temp="25", vdd="1.2", mid="0.6", lo="0.24", hi="0.96", slew_ns=f"{slew:g}",
                    step_ps=50, ports=self.ports)


def mid_crossing(text, source):
    line = next(x for x in text.splitlines() if x.startswith(f"{source} "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]
    times = crossings(points, VDD / 2)
    assert len(times) == 1, line
    return times[0]


def test_a_copy_is_released_its_skew_after_the_clock_edge_and_carries_every_measure():
    relaxed = 0.0873
    decks = C.ConstraintDecks(DeckCell(), lambda captured, slew: relaxed if captured else None)
    skews = [-0.1432, 0.0, 0.0611]
    deck = decks.recovery_removal(0.51636, 0.0186, skews, "r0")
    text = deck.text
    assert text.startswith("* murocor: sg13g2_dfrbp_1 recovery and removal of RESET_B against "
                           "CLK's rise\n")
    assert deck.name == "sg13g2_dfrbp_1.recovery_removal.r0.51636.c0.0186.r0"
    t_clock = mid_crossing(text, "VCLK")
    for k, s in enumerate(skews):
        assert mid_crossing(text, f"Vk{k}_RESET_B") - t_clock == pytest.approx(s, abs=1e-5)
    # the earliest release starts after the 1 ns the deck gives the clear to settle
    assert t_clock - 0.1432 - 0.51636 / 0.6 / 2 == pytest.approx(1.0, abs=1e-5)
    assert deck.measures() == [f"k{k}_{m}" for k in range(3) for m in ("end", "chk", "max")]
    at = {m: float(v) for m, v in re.findall(r"^\.measure tran (k0_\w+) .* AT=([\d.]+)n", text,
                                              re.M)}
    assert at["k0_chk"] == pytest.approx(t_clock + 1.1 * relaxed, abs=1e-5)
    start = float(re.search(r"k0_max MAX v\(k0_Q\) FROM=([\d.]+)n TO=([\d.]+)n", text).group(1))
    assert start == pytest.approx(t_clock - 0.0186 / 0.6 / 2, abs=1e-5)
    # every copy sees the same clock, its own RESET_B and loads on both outputs
    assert text.count("VCLK ") == 1 and text.count("RESET_B 0 PWL") == 3
    assert "Ck2_Q_N k2_Q_N 0 0.001p" in text
