from __future__ import annotations

import argparse
import sys

from .cmdline import HelpFormatter, add_run_options, build_folder, guarded
from .kit import Kit, KitError

NOT_BUILT = {"correlate": "STA on the die libraries against transistor-level failing points"}


def _not_built(name: str):
    def run(args) -> int:
        print(f"murocor {name}: not built yet; it stands on signoff/pending", file=sys.stderr)
        return 2
    return run


def _char(args) -> int:
    from .char.profile import CharError
    from .char.run import characterise, check_request
    from .netlist import NetlistError
    from .spice import SpiceError
    from .liberty import LibertyError, write_all

    def run() -> int:
        cells = [c.strip() for c in args.cells.split(",") if c.strip()]
        groups = tuple(g.strip() for g in args.groups.split(","))
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        check_request(kit, cells, args.die, args.vdd, args.temp, groups)
        build = build_folder(args.build)
        libs = set()
        for cell in cells:
            out = characterise(kit, cell, args.die, build, args.jobs, args.vdd, args.temp,
                               groups=groups)
            libs.add(out.parent.name)
        write_all(build, kit, sorted(libs))
        return 0
    return guarded("murocor char", run, (KitError, CharError, NetlistError, SpiceError, LibertyError))


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(
        prog="murocor", description="Ring-oscillator sensors, per-die parameter estimates and "
        "per-die Liberty on IHP SG13G2, with ngspice. The commands run in the order listed, each "
        "reading what the one before wrote.")
    sub = ap.add_subparsers(dest="command", required=True, metavar="command")
    from .sensors import add_parser as add_sensors
    add_sensors(sub)
    from .fab import add_parser as add_fab
    add_fab(sub)
    from .estimate.run import add_parser as add_estimate
    add_estimate(sub)
    fmt = HelpFormatter
    p = sub.add_parser("char", formatter_class=fmt,
                       help="characterise cells: build/char/{lib}/{cell}.json, build/lib/",
                       description="Characterise kit cells with ngspice and write Liberty: "
                       "build/char/{lib}/{cell}.json, build/lib/{lib}/{cell}.lib and the merged "
                       "build/lib/{lib}.lib. Every option is checked before the first deck.")
    p.add_argument("--die", required=True,
                   help="'nominal', the only value accepted today (char of a die estimate is not "
                   "built yet)")
    p.add_argument("--cells", required=True, help="comma-separated kit cell names")
    p.add_argument("--vdd", type=float, default=1.2, help="supply, V: that of the corner's "
                   "shipped library")
    p.add_argument("--temp", type=float, default=25.0, help="temperature, C: that of the "
                   "corner's shipped library")
    p.add_argument("--groups", default="clock,reset,pins,constraints,recovery,pulse",
                   help="comma-separated groups to measure: clock (clock-to-Q arcs), reset "
                   "(RESET_B to Q and Q_N, the clear and preset arcs), pins (pin capacitance "
                   "and leakage), constraints (setup and hold), recovery (recovery and removal "
                   "on RESET_B), pulse (min_pulse_width on CLK and RESET_B); delay stands for "
                   "clock,reset,pins. Groups already measured on the same cell netlist are kept, "
                   "the others dropped")
    add_run_options(p)
    p.set_defaults(func=_char)
    _add_not_built(sub, "correlate")
    return ap


def _add_not_built(sub, name: str) -> None:
    text = f"not built yet, on signoff/pending: {NOT_BUILT[name]}; exits 2"
    p = sub.add_parser(name, help=text, description=f"murocor {name}: {text}. Any option is "
                       "accepted and ignored.")
    p.set_defaults(func=_not_built(name), takes_anything=True)


def main(argv=None) -> int:
    ap = build_parser()
    args, extra = ap.parse_known_args(argv)
    if extra and not getattr(args, "takes_anything", False):
        ap.error(f"unrecognized arguments: {' '.join(extra)}")
    return args.func(args)
