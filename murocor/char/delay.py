from __future__ import annotations

from ..spice import Deck, render
from .profile import FAST_NS, SETTLE_NS, Cell, CharError, number, pwl

NS = 1e9


def clk_to_q_deck(cell: Cell, slew_ns: float, loads: list, tag: str = "") -> Deck:
    p = cell.prof
    r, V = cell.ramp(slew_ns), cell.vdd
    act, rel = cell.clear_levels()
    t_release, t_first = 0.5, 2.0
    t_first_end = t_first + r
    t_fall = t_first_end + SETTLE_NS
    t_fall_end = t_fall + r
    t_data = t_fall_end + SETTLE_NS / 2
    t_second = t_fall_end + SETTLE_NS
    stop = t_second + r + SETTLE_NS
    clock = pwl([(0, 0), (t_first, 0), (t_first_end, V), (t_fall, V), (t_fall_end, 0),
                 (t_second, 0), (t_second + r, V)])
    data = pwl([(0, V), (t_data, V), (t_data + FAST_NS, 0)])
    clear = pwl([(0, act), (t_release, act), (t_release + FAST_NS, rel)])
    copies = []
    for j, load in enumerate(loads):
        name = f"l{j}"
        nodes = {port: port for port in cell.ports}
        measures = []
        for out, output in p["outputs"].items():
            nodes[out] = f"{name}_{out}"
            first = "RISE" if output["positive"] else "FALL"
            second = "FALL" if output["positive"] else "RISE"
            measures += [dict(name=f"{name}_{out}", node=nodes[out], dir=first, clock_rise=1),
                         dict(name=f"{name}_{out}", node=nodes[out], dir=second, clock_rise=2)]
        copies.append(dict(name=name, nodes=nodes, loaded=[nodes[o] for o in p["outputs"]],
                           load=number(load), meas=measures))
    text = render("clk_to_q.sp.j2", **cell.common(slew_ns), clock=p["clock"], data=p["data"],
                  clear=p["clear"], clock_pwl=clock, data_pwl=data, clear_pwl=clear,
                  copies=copies, stop_ns=number(stop))
    return Deck(f"{cell.cell}.clk_to_q.s{slew_ns:g}{tag}", text)


SIDES = [(0, 0), (0, 1), (1, 0), (1, 1)]     # (clock level, data level)


def reset_deck(cell: Cell, slew_ns: float, loads: list, arcs: dict) -> Deck:
    """arcs: output -> 'RISE' or 'FALL', the edge the shipped cell's clear/preset arc has."""
    p = cell.prof
    r, V = cell.ramp(slew_ns), cell.vdd
    act, rel = cell.clear_levels()
    t_release, t_capture = 0.5, 1.5
    t_side = t_capture + FAST_NS + SETTLE_NS / 2
    t_assert = t_side + FAST_NS + SETTLE_NS
    stop = t_assert + r + SETTLE_NS
    clear = pwl([(0, act), (t_release, act), (t_release + FAST_NS, rel), (t_assert, rel),
                 (t_assert + r, act)])
    sides, copies = [], []
    for ck, d in SIDES:
        side = f"c{ck}d{d}"
        clock = [(0, 0), (t_capture, 0), (t_capture + FAST_NS, V)]
        if ck == 0:
            clock += [(t_side, V), (t_side + FAST_NS, 0)]
        data = [(0, V)] + ([(t_side, V), (t_side + FAST_NS, 0)] if d == 0 else [])
        sides.append(dict(name=side, clock_pwl=pwl(clock), data_pwl=pwl(data)))
        for j, load in enumerate(loads):
            name = f"{side}_l{j}"
            nodes = {port: port for port in cell.ports}
            nodes[p["clock"]] = f"{p['clock']}{side}"
            nodes[p["data"]] = f"{p['data']}{side}"
            for out in p["outputs"]:
                nodes[out] = f"{name}_{out}"
            measures = [dict(name=f"{name}_{out}", node=nodes[out], dir=edge)
                        for out, edge in arcs.items()]
            copies.append(dict(name=name, nodes=nodes, loaded=[nodes[o] for o in p["outputs"]],
                               load=number(load), meas=measures))
    text = render("reset_to_q.sp.j2", **cell.common(slew_ns), clock=p["clock"],
                  data=p["data"], clear=p["clear"], clear_pwl=clear,
                  clear_dir="FALL" if p["clear_low"] else "RISE", sides=sides,
                  copies=copies, stop_ns=number(stop))
    return Deck(f"{cell.cell}.clear.s{slew_ns:g}", text)


def slowest(values: dict) -> str:
    """The side state with the greatest delay or transition, since Liberty's table takes the
    slowest side state its `when` allows. Ties go to the first name in sorted order."""
    if not values:
        raise CharError("no side state to pick from")
    return max(sorted(values), key=lambda k: values[k])


def clock_fields(clk_arcs: dict, template: str, slews: list, loads: list, results: list) -> list:
    """The clock-to-Q arcs from the decks of clk_to_q_deck, one a slew."""
    arcs_out = []
    for out_pin, a in clk_arcs.items():
        tables = {}
        for tab in a["tables"]:
            tables[tab] = [[measures[f"l{j}_{out_pin}_{tab}".lower()] * NS
                            for j in range(len(loads))] for measures in results]
        arcs_out.append(dict(pin=out_pin, related_pin=a["related_pin"],
                             timing_type=a["timing_type"], timing_sense=a["timing_sense"],
                             template=template, slews=slews, loads=loads, tables=tables,
                             loading="every output of the cell carries the table's load"))
    return arcs_out


def reset_fields(clr_arcs: dict, template: str, slews: list, loads: list, results: list) -> list:
    """The clear and preset arcs from the decks of reset_deck: at each point the slowest side
    state, with every side state kept in 'by_side'."""
    arcs_out = []
    for out_pin, a in clr_arcs.items():
        tables, by_side = {}, {}
        for tab in a["tables"]:
            grid = []
            for measures in results:
                row = []
                for j in range(len(loads)):
                    values = {f"c{ck}d{d}": measures[f"c{ck}d{d}_l{j}_{out_pin}_{tab}".lower()] * NS
                              for ck, d in SIDES}
                    row.append(values[slowest(values)])
                    by_side.setdefault(tab, []).append(values)
                grid.append(row)
            tables[tab] = grid
        arcs_out.append(dict(pin=out_pin, related_pin=a["related_pin"],
                             timing_type=a["timing_type"], timing_sense=a["timing_sense"],
                             template=template, slews=slews, loads=loads, tables=tables,
                             loading="every output of the cell carries the table's load",
                             side_states="the slowest of (CLK, D) = (0,0), (0,1), (1,0), "
                                         "(1,1) at each point; every side state is in "
                                         "'by_side'",
                             by_side=by_side))
    return arcs_out
