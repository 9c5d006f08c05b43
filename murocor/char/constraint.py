from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..spice import Deck, render
from .profile import FAST_NS, Cell, CharError, number, pwl

# search limits
COPIES = 3                # copies of the cell a deck: each round splits its bracket 4 ways
RESOLUTION_PS = 0.1
MARGIN_NS = 0.0128        # half-width of a bracket taken from measured neighbours,
TREND_SHARE = 0.25        # or this share of the step they predict, if more
FIRST_STEP_NS = 0.2048    # half-width of a step from one point, where no trend is known
WIDEN = 4                 # a bracket that misses grows this many times, on the side it missed
MAX_ROUNDS = 14           # a point's decks, widenings included
MAX_WIDENINGS = 5
WIDE_NS = 0.8192          # first point of a table: +-0.82 ns (pulse widths 0 .. 0.41 ns)

# deck windows and criteria
END_NS = 4.0              # every deck ends this long after its last edge under test
PUSHOUT = 0.10            # relaxed clock-to-Q plus 10%
RAIL_SHARE = 0.10         # removal: Q within 10% of its rail
CONSTRAINT_LOAD_PF = 0.001   # every output, as the delay tables' first load
READY_NS = 2.6            # set-up pulses are over and the data is set by then

# Recovery and removal share one search, whose skew is the clear release's 50% point after the
# clock edge's. Q stays cleared and near its rail from some skew up, but captures D in time from
# some skew down, so pushout is searched in the negated skew. Recovery's pass-fail is the cleared
# boundary read from its failing side.
RR_SIGNS = {"cleared": 1, "rail": 1, "pushout": -1}
RR_MIRRORS = {"captured": "cleared"}
RR_READS = {"recovery": {"passfail": "captured", "pushout": "pushout"},
            "removal": {"passfail": "cleared", "pushout": "rail"}}
RR_KIND_SIGNS = {"recovery": -1, "removal": 1}   # each kind's skew in the deck's sense

# (kind, data edge): (stored level before the edge, captured level)
SH_CASES = {("setup", "rise"): (0, 1), ("setup", "fall"): (1, 0),
            ("hold", "rise"): (1, 0), ("hold", "fall"): (0, 1)}


# the search
class PointSearch:
    """The bisection of one table point. Values below the threshold fail and values at or
    above it pass; `lo` is the greatest value seen to fail, `hi` the least seen to pass. Each
    round tries COPIES values inside the bracket. A bracket that turns out to lie wholly on one
    side of the threshold is widened on that side and counted."""

    def __init__(self, name: str, lo: float, hi: float, floor: float | None = None,
                 copies: int = COPIES):
        if not hi > lo:
            raise CharError(f"{name}: bracket {lo:g} .. {hi:g} ns is empty")
        self.name = name
        self.a, self.b = lo, hi
        self.floor = floor
        self.copies = copies
        self.lo = self.hi = None
        self.rounds = 0
        self.widenings = 0

    @property
    def done(self) -> bool:
        return (self.lo is not None and self.hi is not None
                and self.hi - self.lo <= RESOLUTION_PS * 1e-3 * (1 + 1e-9))

    @property
    def value(self) -> float:
        if not self.done:
            raise CharError(f"{self.name}: the search has not ended")
        return self.hi

    def values(self) -> list:
        known = self.lo is not None and self.hi is not None
        a, b = (self.lo, self.hi) if known else (self.a, self.b)
        if self.floor is not None and a < self.floor:
            a = self.floor
        if not b > a:
            raise CharError(f"{self.name}: passes at {b:g} ns, at its least value {self.floor:g}")
        return [float(v) for v in np.linspace(a, b, self.copies + 2)[1:-1]]

    def update(self, values: list, ok: list, deck: str) -> None:
        if len(ok) != len(values):
            raise CharError(f"deck {deck}: {len(ok)} results for {len(values)} values")
        seen = ([(self.lo, False)] if self.lo is not None else []) + list(zip(values, ok)) \
            + ([(self.hi, True)] if self.hi is not None else [])
        seen.sort(key=lambda p: p[0])
        verdicts = [o for _, o in seen]
        first = verdicts.index(True) if True in verdicts else len(verdicts)
        if not all(verdicts[first:]):
            raise CharError(f"deck {deck}: pass/fail is not monotone in the value: "
                            + ", ".join(f"{v * 1e3:.2f} ps {'pass' if o else 'fail'}"
                                        for v, o in seen))
        self.rounds += 1
        width = self.b - self.a
        if first == 0:
            self.hi = seen[0][0]
            self.a, self.b = self.hi - WIDEN * width, self.hi
            self.widenings += 1
        elif first == len(seen):
            self.lo = seen[-1][0]
            self.a, self.b = self.lo, self.lo + WIDEN * width
            self.widenings += 1
        else:
            self.lo, self.hi = seen[first - 1][0], seen[first][0]
        if self.widenings > MAX_WIDENINGS:
            raise CharError(f"deck {deck}: {self.name} missed its bracket {self.widenings} times; "
                            f"last seen {'all pass' if first == 0 else 'all fail'}")
        if self.rounds >= MAX_ROUNDS and not self.done:
            raise CharError(f"{self.name} did not reach {RESOLUTION_PS} ps in {MAX_ROUNDS} rounds "
                            f"(deck {deck})")


@dataclass
class Table:
    """One table to search: its axes (one or two), the deck of a point and its verdicts.
    deck(index, values, tag) -> Deck; verdicts(index, measures, count) -> {criterion: [bool]}.
    A table of several criteria (recovery and removal) searches each to its own value, and one
    deck serves them all, its copies shared where their brackets coincide.

    A criterion of sign -1 passes at or below its threshold in the deck's values: it is
    bisected, bracketed, floored and stored in the opposite sense, and the deck gets its values
    negated. `wide` is one first bracket or {criterion: bracket}. `mirrors` ({name: criterion})
    also stores, under name, the criterion's greatest failing value negated: the least value at
    which the opposite verdict holds, read the other way."""
    name: str
    axes: list
    deck: object
    verdicts: object
    criteria: tuple = ("value",)
    wide: tuple | dict = (-WIDE_NS, WIDE_NS)
    floor: float | None = None
    signs: dict = field(default_factory=dict)
    mirrors: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)     # {criterion or mirror: {index: value}}
    stats: dict = field(default_factory=lambda: {"decks": 0, "widenings": 0, "points": 0})

    def sign(self, criterion: str) -> int:
        sign = self.signs.get(criterion, 1)
        if sign not in (1, -1):
            raise CharError(f"{self.name}: criterion {criterion} has sign {sign!r}, not 1 or -1")
        return sign

    def indices(self) -> list:
        if len(self.axes) == 1:
            return [(i,) for i in range(len(self.axes[0]))]
        return [(i, j) for i in range(len(self.axes[0])) for j in range(len(self.axes[1]))]

    def sources(self, index: tuple) -> list:
        """The neighbours a point's bracket comes from: the point before it on each axis."""
        out = []
        for axis, k in enumerate(index):
            if k:
                src = list(index)
                src[axis] -= 1
                out.append(tuple(src))
        return out

    def ready(self, index: tuple) -> bool:
        return all(src in self.values.get(c, {}) for c in self.criteria
                   for src in self.sources(index))

    def bracket(self, index: tuple, criterion: str = "value") -> tuple:
        """Inside the table, the plane through the three measured corners behind the point;
        along its first row or column, a straight step from the last two points; one step
        from the first point, FIRST_STEP_NS either side of it. The half-width is MARGIN_NS, or
        TREND_SHARE of the step where that is more, rounded up to whole rounds."""
        got = self.values.get(criterion, {})
        src = self.sources(index)
        if not src:
            return self.wide[criterion] if isinstance(self.wide, dict) else self.wide
        if len(src) == 2:
            (i, j) = index
            near = [got[(i - 1, j)], got[(i, j - 1)]]
            pred = near[0] + near[1] - got[(i - 1, j - 1)]
            half = max(MARGIN_NS, TREND_SHARE * min(abs(pred - v) for v in near))
        else:
            axis = next(a for a, k in enumerate(index) if k)
            x = self.axes[axis]
            k = index[axis]
            v1 = got[src[0]]
            if k >= 2:
                back = list(index)
                back[axis] -= 2
                v2 = got[tuple(back)]
                pred = v1 + (v1 - v2) / (x[k - 1] - x[k - 2]) * (x[k] - x[k - 1])
                half = max(MARGIN_NS, TREND_SHARE * abs(pred - v1))
            else:
                pred, half = v1, FIRST_STEP_NS
        # a width of 0.1 ps times a power of the split, so no round is spent on a remainder
        unit = RESOLUTION_PS * 1e-3
        width = unit * (COPIES + 1) ** math.ceil(math.log(2 * half / unit, COPIES + 1) - 1e-9)
        return pred - width / 2, pred + width / 2


def search(tables: list, runner, stream=None) -> dict:
    """Every point of every table to RESOLUTION_PS: {table name: {criterion: {index: value}}}.
    A point starts once the points behind it are measured; the points under way run one deck
    each a round, so every round is one batch."""
    names = [t.name for t in tables]
    if len(set(names)) != len(names):
        raise CharError(f"tables repeat: {names}")
    for t in tables:
        unknown = sorted((set(t.signs) | set(t.mirrors.values())) - set(t.criteria))
        if unknown:
            raise CharError(f"{t.name}: signs or mirrors name {', '.join(unknown)}, not among "
                            f"its criteria {', '.join(t.criteria)}")
        if set(t.mirrors) & set(t.criteria):
            raise CharError(f"{t.name}: a mirror takes the name of a criterion "
                            f"({', '.join(sorted(set(t.mirrors) & set(t.criteria)))})")
    waiting = {(t.name, index): (t, index) for t in tables for index in t.indices()}
    total, active, rounds = len(waiting), {}, 0
    while waiting or active:
        for key in list(waiting):
            table, index = waiting[key]
            if table.ready(index):
                at = ",".join(number(table.axes[a][i]) for a, i in enumerate(index))
                active[key] = (table, index, {
                    c: PointSearch(f"{table.name}{'' if c == 'value' else '.' + c} at {at}",
                                   *table.bracket(index, c), table.floor)
                    for c in table.criteria})
                del waiting[key]
        if not active:
            raise CharError("constraint search: no point can start")

        # one deck a point under way
        decks, started = [], []
        for key, (table, index, bisections) in active.items():
            values = sorted({table.sign(c) * v for c, b in bisections.items() if not b.done
                             for v in b.values()})
            deck = table.deck(index, values,
                              f"r{max(b.rounds for b in bisections.values())}")
            decks.append(deck)
            started.append((key, values, deck))
        results = runner.run(decks, progress=False)
        rounds += 1

        for (key, values, deck), measures in zip(started, results):
            table, index, bisections = active[key]
            verdicts = table.verdicts(index, measures, len(values))
            for c, bisection in bisections.items():
                if not bisection.done:
                    sign = table.sign(c)
                    bisection.update([sign * v for v in values], verdicts[c], deck.name)
            table.stats["decks"] += 1
            if all(b.done for b in bisections.values()):
                for c, bisection in bisections.items():
                    table.values.setdefault(c, {})[index] = bisection.value
                    table.stats["widenings"] += bisection.widenings
                for name, c in table.mirrors.items():
                    table.values.setdefault(name, {})[index] = -bisections[c].lo
                table.stats["points"] += 1
                del active[key]
        if stream is not None:
            done = total - len(waiting) - len(active)
            print(f"[char] constraint round {rounds}: {len(decks)} decks, {done} of {total} "
                  f"points done, {sum(t.stats['widenings'] for t in tables)} widenings",
                  file=stream, flush=True)
    return {t.name: {c: dict(v) for c, v in t.values.items()} for t in tables}


def grid_of(table: Table, criterion: str = "value") -> list:
    """The table's values as Liberty's rows: [constrained][related], or one list."""
    got = table.values[criterion]
    if len(table.axes) == 1:
        return [got[(i,)] for i in range(len(table.axes[0]))]
    return [[got[(i, j)] for j in range(len(table.axes[1]))] for i in range(len(table.axes[0]))]


# waveforms
def edge_points(t50: float, ramp: float, v0: float, v1: float) -> list:
    return [(t50 - ramp / 2, v0), (t50 + ramp / 2, v1)]


def pulse_points(t50: float, width: float, ramp: float, base: float, peak: float) -> list:
    """A pulse from `base` whose 50% points lie `width` apart, each edge with the slope of a
    full ramp of `ramp`. Narrower than its ramp it is a triangle that stops short of `peak`;
    a flat top is drawn only when it lasts, because ngspice takes a zero-length top as an edge
    that never turns."""
    if not width > 0:
        raise CharError(f"pulse width {width:g} ns is not above zero")
    start = t50 - ramp / 2
    if width - ramp > 1e-6:
        return [(start, base), (start + ramp, peak), (t50 + width - ramp / 2, peak),
                (t50 + width + ramp / 2, base)]
    share = 0.5 + width / (2 * ramp)
    return [(start, base), (t50 + width / 2, base + (peak - base) * share),
            (t50 + width + ramp / 2, base)]


# decks
class ConstraintDecks:
    """The decks of one cell's constraint searches: one copy of the cell a value, outputs at
    CONSTRAINT_LOAD_PF. `relaxed(captured, clock slew)` is the clock-to-Q the pushout is
    measured against."""

    def __init__(self, cell: Cell, relaxed=None):
        self.cell = cell
        self.relaxed = relaxed
        p = cell.prof
        self.pos = next(o for o, v in p["outputs"].items() if v["positive"])

    def _deck(self, name: str, title: str, unit: str, values: list, notes: list, shared: dict,
              own: list, measures: list, stop: float, slew: float) -> Deck:
        """own: one {pin: pwl points} a copy; measures: lines after `.measure tran`."""
        c, p = self.cell, self.cell.prof
        copies = []
        for k, pins in enumerate(own):
            copy = f"k{k}"
            nodes = {port: port for port in c.ports}
            for pin in pins:
                nodes[pin] = f"{copy}_{pin}"
            for output in p["outputs"]:
                nodes[output] = f"{copy}_{output}"
            copies.append(dict(name=copy, nodes=nodes, loaded=[nodes[o] for o in p["outputs"]],
                               sources=[dict(pin=pin, pwl=pwl(pts)) for pin, pts in pins.items()]))
        text = render("constraint.sp.j2", **c.common(slew), title=title, unit=unit,
                      values=", ".join(f"{v:.6f}" for v in values), notes=notes,
                      shared=[dict(pin=pin, pwl=pwl(pts)) for pin, pts in shared.items()],
                      copies=copies, load=number(CONSTRAINT_LOAD_PF), measures=measures,
                      stop_ns=number(stop))
        return Deck(name, text)

    def _find(self, k: int, what: str, at: float) -> str:
        return f"k{k}_{what} FIND v(k{k}_{self.pos}) AT={number(at)}n"

    # setup and hold on the data pin
    def setup_hold(self, kind: str, edge: str, dslew: float, cslew: float, skews: list,
                   tag: str) -> tuple:
        """(deck, captured level). Setup: the data edge's 50% point comes `skew` before the clock
        edge's; hold: `skew` after it. A fast clock pulse first stores the level opposite to the
        one the edge under test captures."""
        c, p, V = self.cell, self.cell.prof, self.cell.vdd
        data_ramp, clock_ramp = c.ramp(dslew), c.ramp(cslew)
        stored, captured = SH_CASES[(kind, edge)]
        act, rel = c.clear_levels()
        sign = -1 if kind == "setup" else 1
        lead = max([clock_ramp / 2] + [-sign * s + data_ramp / 2 for s in skews])
        trail = max([clock_ramp / 2] + [sign * s + data_ramp / 2 for s in skews])
        t_clock = READY_NS + lead
        stop = t_clock + trail + END_NS
        t_check = t_clock + (1 + PUSHOUT) * self.relaxed(captured, cslew)
        before = V * (stored if kind == "setup" else captured)
        shared = {p["clear"]: [(0, act), (0.5, act), (0.5 + FAST_NS, rel)],
                  p["clock"]: [(0, 0), (1.0, 0), (1.0 + FAST_NS, V), (2.0, V), (2.0 + FAST_NS, 0)]
                  + edge_points(t_clock, clock_ramp, 0, V)}
        own = []
        for s in skews:
            pts = [(0, V * stored)]
            if kind == "hold":
                pts += [(2.1, V * stored), (2.1 + FAST_NS, before)]
            own.append({p["data"]: pts + edge_points(t_clock + sign * s, data_ramp, before,
                                                     V - before)})
        measures = [m for k in range(len(skews)) for m in
                    (self._find(k, "end", stop - 0.1), self._find(k, "chk", t_check))]
        notes = [f"{p['data']} slew {dslew:g} ns, {p['clock']} slew {cslew:g} ns (20-80%); the "
                 f"copy's {p['data']} edge reaches 50% {'before' if kind == 'setup' else 'after'} "
                 f"the {p['clock']} edge's 50% point by its skew.",
                 f"A copy passes when its {self.pos} ends at {captured} and has crossed 50% by "
                 f"{number(t_check)} ns (the relaxed clock-to-Q plus {PUSHOUT:.0%})."]
        deck = self._deck(f"{c.cell}.{kind}_{edge}.d{dslew:g}.c{cslew:g}.{tag}",
                          f"{kind} of {p['data']} ({p['data']} {edge}) against {p['clock']}'s "
                          "rise", "skew (ns)", skews, notes, shared, own, measures, stop, cslew)
        return deck, captured

    # recovery and removal on the clear pin
    def recovery_removal(self, rslew: float, cslew: float, skews: list, tag: str) -> Deck:
        """The clear pin is released with its 50% point `skew` after the clock edge's (before
        it when negative), D held at 1, Q cleared before. Every copy carries the measures of
        all three criteria of RR_SIGNS."""
        c, p, V = self.cell, self.cell.prof, self.cell.vdd
        clear_ramp, clock_ramp = c.ramp(rslew), c.ramp(cslew)
        act, rel = c.clear_levels()
        lead = max([clock_ramp / 2] + [-s + clear_ramp / 2 for s in skews])
        trail = max([clock_ramp / 2] + [s + clear_ramp / 2 for s in skews])
        t_clock = 1.0 + lead
        stop = t_clock + trail + END_NS
        t_end = stop - 0.1
        t_check = t_clock + (1 + PUSHOUT) * self.relaxed(1, cslew)
        t_from = t_clock - clock_ramp / 2
        shared = {p["data"]: [(0, V)],
                  p["clock"]: [(0, 0)] + edge_points(t_clock, clock_ramp, 0, V)}
        own = [{p["clear"]: [(0, act)] + edge_points(t_clock + s, clear_ramp, act, rel)}
               for s in skews]
        measures = [m for k in range(len(skews)) for m in
                    (self._find(k, "end", t_end), self._find(k, "chk", t_check),
                     f"k{k}_max MAX v(k{k}_{self.pos}) FROM={number(t_from)}n "
                     f"TO={number(t_end)}n")]
        notes = [f"{p['clear']} slew {rslew:g} ns, {p['clock']} slew {cslew:g} ns (20-80%); "
                 f"{p['data']} at 1; the copy's {p['clear']} release reaches 50% its skew after "
                 f"the {p['clock']} edge's 50% point, before it when the skew is negative.",
                 f"Recovery: a copy passes when {self.pos} ends at 1 (pass-fail) and has also "
                 f"crossed 50% by {number(t_check)} ns, the relaxed clock-to-Q plus "
                 f"{PUSHOUT:.0%} (pushout).",
                 f"Removal: a copy passes when {self.pos} ends at 0 (pass-fail) and stays within "
                 f"{RAIL_SHARE:.0%} of its rail from {number(t_from)} ns (pushout)."]
        return self._deck(f"{c.cell}.recovery_removal.r{rslew:g}.c{cslew:g}.{tag}",
                          f"recovery and removal of {p['clear']} against {p['clock']}'s rise",
                          "skew (ns)", skews, notes, shared, own, measures, stop, cslew)

    def recovery_removal_ok(self, measures: dict, n: int) -> dict:
        """Each copy's verdict on the criteria of RR_SIGNS, in the deck's sense of the skew."""
        end = [measures[f"k{k}_end"] for k in range(n)]
        mid = self.cell.mid
        return {"cleared": [v < mid for v in end],
                "rail": [measures[f"k{k}_max"] <= RAIL_SHARE * self.cell.vdd for k in range(n)],
                "pushout": [v > mid and measures[f"k{k}_chk"] > mid for k, v in enumerate(end)]}

    # pulse widths
    PULSES = {  # case: (pin, level of the pulse, level of the other pin, final Q of a long pulse)
        "clock_high.d1": ("clock", 1, 1, 1), "clock_high.d0": ("clock", 1, 0, 0),
        "clock_low.d1": ("clock", 0, 1, 1), "clock_low.d0": ("clock", 0, 0, 0),
        "clear.clock1": ("clear", None, 1, 0), "clear.clock0": ("clear", None, 0, 0)}

    def pulse(self, case: str, slew: float, widths: list, tag: str) -> Deck:
        """Clock pulses: D (the other level) is set before the pulse and Q holds the other
        value; the pulse passes when Q ends at D. Clear pulses: Q holds 1 and the clock rests at
        the case's level; the pulse passes when Q ends at 0."""
        c, p, V = self.cell, self.cell.prof, self.cell.vdd
        which, level, other, final = self.PULSES[case]
        ramp = c.ramp(slew)
        act, rel = c.clear_levels()
        t50 = READY_NS + ramp / 2
        stop = t50 + max(widths) + ramp / 2 + END_NS
        clear = [(0, act), (0.5, act), (0.5 + FAST_NS, rel)]
        if which == "clock":
            rest = 0 if level == 1 else V
            # Q starts opposite to D, so a 1 is stored first where D ends at 0
            clock = [(0, rest)]
            if other == 0:
                clock += [(1.0, rest), (1.0 + FAST_NS, V - rest), (2.0, V - rest),
                          (2.0 + FAST_NS, rest)]
            data = [(0, V)] + ([(2.1, V), (2.1 + FAST_NS, 0)] if other == 0 else [])
            shared = {p["clear"]: clear, p["data"]: data}
            own = [{p["clock"]: clock + pulse_points(t50, w, ramp, rest, V - rest)}
                   for w in widths]
            title = f"{p['clock']} {'high' if level else 'low'} pulse, {p['data']} at {other}"
        else:
            clock = [(0, 0), (1.0, 0), (1.0 + FAST_NS, V)]
            if other == 0:
                clock += [(2.0, V), (2.0 + FAST_NS, 0)]
            shared = {p["data"]: [(0, V)], p["clock"]: clock}
            own = [{p["clear"]: clear + pulse_points(t50, w, ramp, rel, act)} for w in widths]
            title = f"{p['clear']} pulse, {p['clock']} at {other}"
        measures = [self._find(k, "end", stop - 0.1) for k in range(len(widths))]
        notes = [f"slew {slew:g} ns (20-80%) on both edges; width between the 50% points.",
                 f"A copy passes when {self.pos} ends at {final}, as after a long pulse."]
        return self._deck(f"{c.cell}.pulse.{case}.s{slew:g}.{tag}", title, "width (ns)",
                          widths, notes, shared, own, measures, stop, slew)

    def pulse_ok(self, case: str, measures: dict, n: int) -> dict:
        final = self.PULSES[case][3]
        mid = self.cell.mid
        return {"value": [(measures[f"k{k}_end"] > mid) == bool(final) for k in range(n)]}


def passes(measures: dict, k: int, captured: int, vdd: float) -> bool:
    """A setup or hold copy passes when its output ends at the captured level and had crossed
    50% by the check time (for a falling output: below, for a rising one: above)."""
    end, check = measures[f"k{k}_end"], measures[f"k{k}_chk"]
    mid = vdd / 2
    return (end > mid and check > mid) if captured else (end < mid and check < mid)


# the tables of a cell
def setup_hold_tables(decks: ConstraintDecks, constrained: list, related: list) -> list:
    tables = []
    for (kind, edge), (_, captured) in SH_CASES.items():
        def deck(index, values, tag, kind=kind, edge=edge):
            return decks.setup_hold(kind, edge, constrained[index[0]], related[index[1]], values,
                                    tag)[0]

        def ok(index, measures, n, captured=captured):
            return {"value": [passes(measures, k, captured, decks.cell.vdd) for k in range(n)]}
        tables.append(Table(f"{kind}_{edge}", [constrained, related], deck, ok))
    return tables


def recovery_removal_table(decks: ConstraintDecks, name: str, constrained: list, related: list,
                           kinds: tuple = ("recovery", "removal"),
                           near: float | None = None) -> Table:
    """One search of the criteria that `kinds` read (RR_READS). With `near`, a value of the one
    kind named, in that kind's sense, every criterion's first bracket lies MARGIN_NS either side
    of it. A search of one kind names it in its decks' tags, so that a recovery and a removal
    point at the same slews can run in one batch."""
    unknown = [kind for kind in kinds if kind not in RR_READS]
    if unknown or not kinds:
        raise CharError(f"{name}: kinds {', '.join(kinds) or 'none'}; recovery and removal are "
                        "the kinds of this search")
    wanted = {RR_MIRRORS.get(key, key) for kind in kinds for key in RR_READS[kind].values()}
    criteria = tuple(c for c in RR_SIGNS if c in wanted)
    mirrors = {m: c for m, c in RR_MIRRORS.items()
               if any(m in RR_READS[kind].values() for kind in kinds)}
    wide = (-WIDE_NS, WIDE_NS)
    if near is not None:
        if len(kinds) != 1:
            raise CharError(f"{name}: a first bracket near {near:g} ns is for one kind, not "
                            f"{', '.join(kinds)}")
        centre = {c: RR_SIGNS[c] * RR_KIND_SIGNS[kinds[0]] * near for c in criteria}
        wide = {c: (v - MARGIN_NS, v + MARGIN_NS) for c, v in centre.items()}

    both = set(kinds) == set(RR_READS)

    def deck(index, values, tag):
        return decks.recovery_removal(constrained[index[0]], related[index[1]], values,
                                      tag if both else f"{kinds[0]}.{tag}")

    def ok(index, measures, n):
        return decks.recovery_removal_ok(measures, n)
    return Table(name, [constrained, related], deck, ok, criteria=criteria, wide=wide,
                 signs={c: RR_SIGNS[c] for c in criteria}, mirrors=mirrors)


def recovery_removal_values(table: Table, kind: str, index: tuple | None = None) -> dict:
    """{passfail, pushout} of one kind from a searched table: grids, or one point's values."""
    if index is None:
        return {name: grid_of(table, key) for name, key in RR_READS[kind].items()}
    return {name: table.values[key][index] for name, key in RR_READS[kind].items()}


def pulse_cases(prof: dict, pin: str, table: str) -> list:
    """The cases of ConstraintDecks.PULSES whose worst one min_pulse_width table holds: the
    clock's rise_constraint is its high pulse and fall_constraint its low pulse, at either data
    level; the clear pin's table is its active level, at either clock level."""
    if pin == prof["clock"] and table in ("rise_constraint", "fall_constraint"):
        level = "high" if table == "rise_constraint" else "low"
        return [f"clock_{level}.d1", f"clock_{level}.d0"]
    if pin == prof["clear"] and table == ("fall_constraint" if prof["clear_low"]
                                          else "rise_constraint"):
        return ["clear.clock1", "clear.clock0"]
    raise CharError(f"{prof['cell']} {pin} min_pulse_width {table} is not a table char measures")


def pulse_tables(decks: ConstraintDecks, cases: list, slews: list) -> list:
    tables = []
    for case in cases:
        def deck(index, values, tag, case=case):
            return decks.pulse(case, slews[index[0]], values, tag)

        def ok(index, measures, n, case=case):
            return decks.pulse_ok(case, measures, n)
        tables.append(Table(f"pulse.{case}", [slews], deck, ok, wide=(0.0, WIDE_NS / 2),
                            floor=0.0))
    return tables


def worse(grids: dict) -> tuple:
    """The greater value at each point of tables of one shape, and the name it came from.
    Ties go to the first name in sorted order, so the pick does not depend on the order the
    tables come in."""
    if not grids:
        raise CharError("no table to pick from")
    names = sorted(grids)
    shapes = {name: np.shape(grids[name]) for name in names}
    if len(set(shapes.values())) != 1:
        raise CharError(f"tables of different shapes: {shapes}")
    flat = {name: np.ravel(np.asarray(grids[name], dtype=float)) for name in names}
    pick = [max(names, key=lambda name: (flat[name][k], -names.index(name)))
            for k in range(len(flat[names[0]]))]
    values = np.array([flat[name][k] for k, name in enumerate(pick)])
    shape = shapes[names[0]]
    return values.reshape(shape).tolist(), np.array(pick, dtype=object).reshape(shape).tolist()


# a cell's constraint groups
def _definition(kind: str, pos: str) -> str:
    if kind in ("setup", "hold"):
        return (f"least {kind} skew (data 50% to clock 50%) at which {pos} ends at the captured "
                f"level and crosses 50% within the relaxed clock-to-Q plus {PUSHOUT:.0%}")
    if kind == "recovery":
        return ("least time from the clear release's 50% point to the clock edge's at which "
                f"{pos} captures D = 1: pass-fail, {pos} does not end at 0, the failing side of "
                f"removal's pass-fail boundary in the decks they share; pushout, {pos} ends at 1 "
                f"and crosses 50% within the relaxed clock-to-Q plus {PUSHOUT:.0%}; the greater "
                "is written")
    if kind == "removal":
        return ("least time from the clock edge's 50% point to the clear release's at which "
                f"{pos} stays cleared with D = 1: pass-fail, {pos} ends at 0, searched in the "
                f"decks recovery shares; pushout, {pos} stays within {RAIL_SHARE:.0%} of its "
                "rail; the greater is written")
    return ("least width between the pulse's 50% points, each edge with the slope of its slew "
            "(a triangle short of the far rail when narrower than the ramp), after which the "
            "cell ends as after a long pulse; the worst case is written")


def measure(cell: Cell, shipped, runner, groups: tuple, grids: dict, stream) -> list:
    """The constraint groups of `groups` that the shipped cell has, as records for the cell's
    JSON. grids: {group: {'constrained': [...], 'related': [...]}}."""
    from . import delay
    from .profile import pulse_width_arcs, recovery_removal_arcs, setup_hold_arcs
    p = cell.prof
    want = {"constraints": setup_hold_arcs(p) if "constraints" in groups else [],
            "recovery": recovery_removal_arcs(p) if "recovery" in groups else [],
            "pulse": pulse_width_arcs(p) if "pulse" in groups else []}
    related = sorted({s for g in ("constraints", "recovery") if want[g]
                      for s in grids[g]["related"]})

    # relaxed clock-to-Q at each related slew
    relaxed_decks = [delay.clk_to_q_deck(cell, slew, [CONSTRAINT_LOAD_PF], ".relaxed")
                     for slew in related]
    relaxed_runs = dict(zip(related, runner.run(relaxed_decks))) if relaxed_decks else {}
    pos = next(o for o, v in p["outputs"].items() if v["positive"])

    def relaxed(captured, slew):
        edge = "rise" if captured else "fall"
        return relaxed_runs[slew][f"l0_{pos}_cell_{edge}".lower()] * delay.NS
    decks = ConstraintDecks(cell, relaxed)
    tables = []
    if want["constraints"]:
        tables += setup_hold_tables(decks, grids["constraints"]["constrained"],
                                    grids["constraints"]["related"])
    if want["recovery"]:
        tables.append(recovery_removal_table(decks, "recovery_removal",
                                             grids["recovery"]["constrained"],
                                             grids["recovery"]["related"]))
    cases = {(c["pin"], tab): pulse_cases(p, c["pin"], tab)
             for c in want["pulse"] for tab in c["tables"]}
    if cases:
        tables += pulse_tables(decks, [k for v in cases.values() for k in v],
                               grids["pulse"]["constrained"])
    points = sum(len(t.indices()) for t in tables)
    print(f"[char] {cell.cell}: {len(tables)} constraint tables, {points} points, {COPIES} copies "
          f"a deck, to {RESOLUTION_PS} ps", file=stream, flush=True)
    search(tables, runner, stream)
    by_name = {t.name: t for t in tables}

    def stats(names):
        return {n: dict(by_name[n].stats) for n in names}

    # records
    out = []
    for c in want["constraints"]:
        kind = "setup" if c["timing_type"].startswith("setup") else "hold"
        names = {tab: f"{kind}_{tab.split('_')[0]}" for tab in c["tables"]}
        axes = grids["constraints"]
        out.append(dict(c, template=axes["template"], constrained_slews=axes["constrained"],
                        related_slews=axes["related"],
                        tables={tab: grid_of(by_name[n]) for tab, n in names.items()},
                        definition=_definition(kind, pos) + f"; bisected to {RESOLUTION_PS} ps; "
                        f"outputs at {CONSTRAINT_LOAD_PF} pF", search=stats(names.values())))
    for c in want["recovery"]:
        kind = c["timing_type"].split("_")[0]
        axes = grids["recovery"]
        criteria = recovery_removal_values(by_name["recovery_removal"], kind)
        table, pick = worse(criteria)
        out.append(dict(c, template=axes["template"], constrained_slews=axes["constrained"],
                        related_slews=axes["related"],
                        tables={tab: table for tab in c["tables"]}, criteria=criteria,
                        taken_from=pick,
                        definition=_definition(kind, pos) + f"; bisected to {RESOLUTION_PS} ps; "
                        f"outputs at {CONSTRAINT_LOAD_PF} pF",
                        search=stats(["recovery_removal"])))
    for c in want["pulse"]:
        tables_out, by_case, picks, names = {}, {}, {}, []
        for tab in c["tables"]:
            grids_case = {case: grid_of(by_name[f"pulse.{case}"])
                          for case in cases[(c["pin"], tab)]}
            tables_out[tab], picks[tab] = worse(grids_case)
            by_case.update(grids_case)
            names += [f"pulse.{case}" for case in grids_case]
        out.append(dict(c, template=grids["pulse"]["template"],
                        constrained_slews=grids["pulse"]["constrained"], tables=tables_out,
                        cases=by_case, taken_from=picks,
                        definition=_definition("pulse", pos) + f"; bisected to {RESOLUTION_PS} "
                        f"ps; outputs at {CONSTRAINT_LOAD_PF} pF", search=stats(names)))
    return out
