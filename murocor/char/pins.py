from __future__ import annotations

from ..spice import Deck, render
from .profile import FAST_NS, Cell, CharError, number, pwl

CAP_SLEW_NS = 0.0966      # second point of the shipped slew axis
# The states are set within 6 ns, but internal nodes that charge through devices in subthreshold
# settle as 1/t. The supply current is therefore averaged long after, over a fixed window.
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
        sources, nodes = [], {port: port for port in cell.ports}
        for output in p["outputs"]:
            nodes[output] = f"{name}_{output}"
        for other in p["inputs"]:
            nodes[other] = f"{name}_{other}"
            if other == pin:
                # the clear pin is measured on its release and on its assertion
                start, end = (act, rel) if other == p["clear"] else (0.0, V)
                pts = [(0, start), (t_rise, start), (t_rise + r, end), (t_fall, end),
                       (t_fall + r, start)]
            elif other == p["clear"]:
                pts = [(0, act), (1.0, act), (1.0 + FAST_NS, rel)]
            else:
                pts = [(0, base[other]), (1.0, base[other])]
            sources.append(dict(pin=other, pwl=pwl(pts)))

        # an active-high clear falls first
        rising_first = not (pin == p["clear"] and not p["clear_low"])
        first = (t_rise, t_rise + r + settle)
        second = (t_fall, t_fall + r + settle)
        rise, fall = (first, second) if rising_first else (second, first)
        copies.append(dict(name=name, pin=pin, sources=sources, nodes=nodes,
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
        nodes = {port: f"{s['name']}_{port}" for port in cell.ports}
        nodes["VDD"], nodes["VSS"] = f"VDD{s['name']}", "VSS"
        q, ck, d = s["q"], s["clock"], s["data"]
        clear = [(0, act), (0.5, act)] + ([] if s["clear_active"] else [(0.5 + FAST_NS, rel)])
        clock = [(0, 0), (1.5, 0), (1.5 + FAST_NS, V), (2.5, V), (2.5 + FAST_NS, 0)]
        if ck:
            clock += [(3.5, 0), (3.5 + FAST_NS, V)]
        data = [(0, V * q), (5.0, V * q), (5.0 + FAST_NS, V * d)]
        sources = [dict(pin=p["clear"], pwl=pwl(clear)), dict(pin=p["clock"], pwl=pwl(clock)),
                   dict(pin=p["data"], pwl=pwl(data))]
        states.append(dict(name=s["name"], when=s["when"], sources=sources, nodes=nodes,
                           outputs=list(p["outputs"])))
    common = dict(cell.common(0.0), step_ps=LEAK_STEP_PS)
    text = render("leakage.sp.j2", **common, states=states,
                  avg_from=number(LEAK_AVG_NS[0]), stop_ns=number(stop))
    return Deck(f"{cell.cell}.leakage", text)


def pin_fields(cell: Cell, decks: list, results: list) -> tuple:
    """(capacitance of each input pin, leakage of each state) from pin_cap_deck and
    leakage_deck."""
    cap_deck, leak_deck = decks
    cap_measures, leak_measures = results
    prof, vdd = cell.prof, cell.vdd
    capacitance = {}
    for pin in prof["inputs"]:
        name = f"c_{pin.lower()}"
        # ngspice gives a source's current from + to -, so the charge into the pin is negated
        rise, fall = -cap_measures[f"{name}_q_rise"], cap_measures[f"{name}_q_fall"]
        capacitance[pin] = {"rise_pF": rise / vdd * 1e12, "fall_pF": fall / vdd * 1e12,
                            "slew_ns": CAP_SLEW_NS, "side": "clock low, data low, clear released"}
        for k in ("rise_pF", "fall_pF"):
            if not capacitance[pin][k] > 0:
                raise CharError(f"{cell.cell}/{pin}: {k} = {capacitance[pin][k]:.4g} is not "
                                f"positive; deck {cap_deck.name}")
    leakage = []
    pos = next(o for o, v in prof["outputs"].items() if v["positive"])
    for s in leakage_states(cell):
        idd = -leak_measures[f"{s['name']}_idd"]  # out of VDD's + terminal
        q_volts = leak_measures[f"{s['name']}_{pos}".lower()]
        if (q_volts > vdd / 2) != bool(s["q"]):
            raise CharError(f"{cell.cell}: leakage state {s['when']} did not reach Q={s['q']} "
                            f"(Q = {q_volts:.3f} V); deck {leak_deck.name}")
        leakage.append({"when": s["when"], "value_pW": idd * vdd * 1e12})
    return capacitance, leakage
