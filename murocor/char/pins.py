from __future__ import annotations

from ..spice import Deck, render
from .profile import FAST_NS, Cell, CharError, number, pwl

CAP_SLEW_NS = 0.0966      # the input slew of the capacitance runs: the shipped grid's second point
# Leakage: states are set within 6 ns; internal nodes that charge through devices in
# subthreshold settle as 1/t, so the supply current is averaged long after, over a fixed window.
LEAK_AVG_NS = (1500.0, 2000.0)
LEAK_STEP_PS = 1000


def pin_cap_deck(cell: Cell) -> Deck:
    """One copy a pin. Side states: clock low, data low, clear released, outputs cleared,
    so no edge of the pin under test changes the stored state."""
    p, V = cell.prof, cell.vdd
    r = cell.ramp(CAP_SLEW_NS)
    act, rel = cell.clear_levels()
    t_rise, settle = 3.0, 2.0
    t_fall = t_rise + r + settle + 1.0
    stop = t_fall + r + settle + 0.5
    copies = []
    for pin in p["inputs"]:
        name = f"c_{pin.lower()}"
        base = {p["clock"]: 0.0, p["data"]: 0.0}
        srcs, nodes = [], {pt: pt for pt in cell.ports}
        for other in p["outputs"]:
            nodes[other] = f"{name}_{other}"
        for q in p["inputs"]:
            nodes[q] = f"{name}_{q}"
            if q == pin:
                if q == p["clear"]:
                    # clear pin: starts active (clears), released, then asserted again: the
                    # measured edges are its release and its assertion
                    lv0, lv1 = act, rel
                else:
                    lv0, lv1 = 0.0, V
                pts = [(0, lv0), (t_rise, lv0), (t_rise + r, lv1), (t_fall, lv1),
                       (t_fall + r, lv0)]
            elif q == p["clear"]:
                pts = [(0, act), (1.0, act), (1.0 + FAST_NS, rel)]
            else:
                pts = [(0, base[q]), (1.0, base[q])]
            srcs.append(dict(pin=q, pwl=pwl(pts)))
        # rising edge of the pin's voltage first, falling second (for an active-low clear
        # the release is its rising edge)
        rising_first = not (pin == p["clear"] and not p["clear_low"])
        e1 = (t_rise, t_rise + r + settle)
        e2 = (t_fall, t_fall + r + settle)
        rise, fall = (e1, e2) if rising_first else (e2, e1)
        copies.append(dict(name=name, pin=pin, sources=srcs, nodes=nodes,
                           side_text=", ".join(f"{k}={v:g}" for k, v in base.items()
                                               if k != pin),
                           rise_from=number(rise[0]), rise_to=number(rise[1]),
                           fall_from=number(fall[0]), fall_to=number(fall[1])))
    text = render("pin_cap.sp.j2", **cell.common(CAP_SLEW_NS), copies=copies,
                  settle_ns=number(settle), stop_ns=number(stop))
    return Deck(f"{cell.cell}.pin_cap", text)


def leakage_states(cell: Cell) -> list:
    """The shipped cell's states: clear active with outputs cleared, and each stored value."""
    p = cell.prof
    pos = next(o for o, v in p["outputs"].items() if v["positive"])
    neg = [o for o, v in p["outputs"].items() if not v["positive"]]
    states = []
    for clr_active in (True, False):
        for q in ((0,) if clr_active else (0, 1)):
            for ck in (0, 1):
                for d in (0, 1):
                    states.append(dict(clear_active=clr_active, q=q, clock=ck, data=d))
    for s in states:
        terms = [("" if s["clock"] else "!") + p["clock"], ("" if s["data"] else "!") + p["data"],
                 ("!" if s["clear_active"] == p["clear_low"] else "") + p["clear"],
                 ("" if s["q"] else "!") + pos] + [("!" if s["q"] else "") + n for n in neg]
        s["when"] = "&".join(terms)
        s["name"] = f"s{'r' if s['clear_active'] else 'n'}q{s['q']}c{s['clock']}d{s['data']}"
    return states


def leakage_deck(cell: Cell) -> Deck:
    p, V = cell.prof, cell.vdd
    act, rel = cell.clear_levels()
    stop = LEAK_AVG_NS[1]
    states = []
    for s in leakage_states(cell):
        nodes = {pt: f"{s['name']}_{pt}" for pt in cell.ports}
        nodes["VDD"], nodes["VSS"] = f"VDD{s['name']}", "VSS"
        q, ck, d = s["q"], s["clock"], s["data"]
        clear = [(0, act), (0.5, act)] + ([] if s["clear_active"] else [(0.5 + FAST_NS, rel)])
        clock = [(0, 0), (1.5, 0), (1.5 + FAST_NS, V), (2.5, V), (2.5 + FAST_NS, 0)]
        if ck:
            clock += [(3.5, 0), (3.5 + FAST_NS, V)]
        data = [(0, V * q), (5.0, V * q), (5.0 + FAST_NS, V * d)]
        srcs = [dict(pin=p["clear"], pwl=pwl(clear)), dict(pin=p["clock"], pwl=pwl(clock)),
                dict(pin=p["data"], pwl=pwl(data))]
        states.append(dict(name=s["name"], when=s["when"], sources=srcs, nodes=nodes,
                           outputs=list(p["outputs"])))
    common = dict(cell.common(0.0), step_ps=LEAK_STEP_PS)
    text = render("leakage.sp.j2", **common, states=states,
                  avg_from=number(LEAK_AVG_NS[0]), stop_ns=number(stop))
    return Deck(f"{cell.cell}.leakage", text)


def pin_fields(cell: Cell, decks: list, results: list) -> tuple:
    """(capacitance of each input pin, leakage of each state) from pin_cap_deck and
    leakage_deck."""
    cap_deck, leak_deck = decks
    capm, lm = results
    prof, vdd = cell.prof, cell.vdd
    caps = {}
    for pin in prof["inputs"]:
        name = f"c_{pin.lower()}"
        # charge into the pin: the source's current is measured from + to -, so negate
        qr, qf = -capm[f"{name}_q_rise"], capm[f"{name}_q_fall"]
        caps[pin] = {"rise_pF": qr / vdd * 1e12, "fall_pF": qf / vdd * 1e12,
                     "slew_ns": CAP_SLEW_NS, "side": "clock low, data low, clear released"}
        for k in ("rise_pF", "fall_pF"):
            if not caps[pin][k] > 0:
                raise CharError(f"{cell.cell}/{pin}: {k} = {caps[pin][k]:.4g} is not positive; "
                                f"deck {cap_deck.name}")
    leak = []
    for s in leakage_states(cell):
        idd = -lm[f"{s['name']}_idd"]  # supply current out of VDD's + terminal
        pos_out = next(o for o, v in prof["outputs"].items() if v["positive"])
        qv = lm[f"{s['name']}_{pos_out}".lower()]
        want_q = s["q"]
        if (qv > vdd / 2) != bool(want_q):
            raise CharError(f"{cell.cell}: leakage state {s['when']} did not reach Q={want_q} "
                            f"(Q = {qv:.3f} V); deck {leak_deck.name}")
        leak.append({"when": s["when"], "value_pW": idd * vdd * 1e12})
    return caps, leak
