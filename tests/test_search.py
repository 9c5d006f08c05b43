"""The setup and hold search offline: the pass rule of one copy, the bracket of one round, and the
whole bisection against a stand-in runner whose pass/fail edge is known."""
import pytest

from murocor import char as ch
from murocor.spice import Deck

VDD = 1.2


@pytest.mark.parametrize("end, chk, captured, ok", [
    pytest.param(1.19, 0.61, 1, True, id="rise-passes"),
    pytest.param(1.19, 0.59, 1, False, id="rise-late"),
    pytest.param(0.59, 0.61, 1, False, id="rise-falls-back"),
    pytest.param(0.61, 0.61, 1, True, id="rise-just-above"),
    pytest.param(0.01, 0.59, 0, True, id="fall-passes"),
    pytest.param(0.01, 0.61, 0, False, id="fall-late"),
    pytest.param(0.61, 0.59, 0, False, id="fall-rises-back"),
    pytest.param(0.59, 0.59, 0, True, id="fall-just-below"),
])
def test_a_copy_passes_at_the_captured_level_in_time_and_at_its_end(end, chk, captured, ok):
    assert ch.passes({"k3_end": end, "k3_chk": chk}, 3, captured, VDD) is ok


def test_next_bracket():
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


# the least passing skew (ns) of each case at each (data slew, clock slew); every value differs,
# so a swapped kind, edge or axis lands on another one
EDGE = {("setup", "rise"): 0.0123, ("setup", "fall"): -0.0456,
        ("hold", "rise"): 0.2031, ("hold", "fall"): -0.1177}
SLEWS_D, SLEWS_C = [0.1, 0.9], [0.05, 0.4]


def edge_at(kind, edge, ds, cs):
    return EDGE[(kind, edge)] + 0.3 * ds - 0.7 * cs


class FakeCell:
    """Stands in for CellChar: remembers each deck's skews and answers for them."""
    vdd = VDD

    def __init__(self, edge=edge_at):
        self.edge = edge
        self.decks = {}

    def setup_hold_deck(self, kind, edge, ds, cs, skews, relaxed_ns, tag):
        capt = ch.CellChar.SH_CASES[(kind, edge)][1]
        name = f"{kind}_{edge}.d{ds:g}.c{cs:g}.{tag}"
        assert name not in self.decks
        self.decks[name] = (kind, edge, ds, cs, list(skews), capt)
        return Deck(name, ""), capt


class FakeRunner:
    def __init__(self, cell, flip=None):
        self.cell = cell
        self.flip = flip
        self.batches = 0

    def run(self, decks):
        self.batches += 1
        out = []
        for d in decks:
            kind, edge, ds, cs, skews, capt = self.cell.decks[d.name]
            m = {}
            for k, s in enumerate(skews):
                ok = s >= self.cell.edge(kind, edge, ds, cs)
                if self.flip is not None:
                    ok = self.flip(k, ok)
                level = VDD * (capt if ok else 1 - capt)
                m[f"k{k}_end"], m[f"k{k}_chk"] = level, level
            out.append(m)
        return out


def _search(cell, runner):
    return ch.measure_setup_hold(cell, runner, SLEWS_D, SLEWS_C, lambda capt, cs: 0.1)


def test_bisection_finds_each_edge_to_a_tenth_of_a_picosecond():
    cell = FakeCell()
    runner = FakeRunner(cell)
    grids = _search(cell, runner)
    assert set(grids) == set(EDGE)
    for (kind, edge), grid in grids.items():
        for i, ds in enumerate(SLEWS_D):
            for j, cs in enumerate(SLEWS_C):
                want = edge_at(kind, edge, ds, cs)
                assert want <= grid[i][j] <= want + ch.RESOLUTION_PS * 1e-3, (kind, edge, ds, cs)
    # from +-3 ns, 16 intervals a round: 4 rounds reach 0.1 ps
    assert runner.batches == 4


def test_one_edge_at_12_3_ps():
    cell = FakeCell(edge=lambda *a: 0.0123)
    for grid in _search(cell, FakeRunner(cell)).values():
        for row in grid:
            for v in row:
                assert 0.0123 <= v <= 0.0124


def test_a_runner_that_never_passes_raises_naming_the_deck():
    cell = FakeCell(edge=lambda *a: 10.0)
    with pytest.raises(ch.CharError, match=r"deck setup_rise\.d0\.1\.c0\.05\.r0: no skew"):
        _search(cell, FakeRunner(cell))


def test_a_search_that_does_not_narrow_in_its_rounds_raises(monkeypatch):
    monkeypatch.setattr(ch, "MAX_ROUNDS", 3)
    cell = FakeCell()
    with pytest.raises(ch.CharError, match="did not reach 0.1 ps in 3 rounds"):
        _search(cell, FakeRunner(cell))


def test_a_non_monotone_pattern_stops_the_search():
    cell = FakeCell()
    with pytest.raises(ch.CharError, match="not monotone"):
        _search(cell, FakeRunner(cell, flip=lambda k, ok: ok if k != 14 else False))
