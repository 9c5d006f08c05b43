"""The `murocor` command and its five subcommands (the plan, section "The five commands")."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .kit import Kit, KitError

NOT_BUILT = {
    "fab": "issue 4 (`murocor fab`)",
    "estimate": "a later issue (`murocor estimate`)",
    "correlate": "a later issue (`murocor correlate`)",
}


def _not_built(name: str):
    def run(args) -> int:
        print(f"murocor {name}: not built yet; it comes with {NOT_BUILT[name]} "
              f"and stands on signoff/pending", file=sys.stderr)
        return 2
    return run


def _char(args) -> int:
    from .char import CharError, characterise
    from .netlist import NetlistError
    from .spice import SpiceError
    from .liberty import LibertyError, write_all
    cells = [c for c in args.cells.split(",") if c]
    if not cells:
        print("murocor char: error: --cells names no cell", file=sys.stderr)
        return 2
    try:
        kit = Kit.from_env(name=args.kit, corner=args.corner)
        build = Path(args.build)
        libs = set()
        for cell in cells:
            out = characterise(kit, cell, args.die, build, args.jobs, args.vdd, args.temp,
                               groups=tuple(g for g in args.groups.split(",") if g))
            libs.add(out.parent.name)
        write_all(build, kit, sorted(libs))
    except (KitError, CharError, NetlistError, SpiceError, LibertyError) as exc:
        print(f"murocor char: error: {exc}", file=sys.stderr)
        return 1
    return 0


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="murocor", description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)
    from .sensors import add_parser as add_sensors
    add_sensors(sub)
    for name in ("fab", "estimate"):
        p = sub.add_parser(name, help=f"not built yet ({NOT_BUILT[name]})")
        p.add_argument("rest", nargs=argparse.REMAINDER)
        p.set_defaults(func=_not_built(name))
    p = sub.add_parser("char", help="characterise cells: build/char/{lib}/{cell}.json, build/lib/")
    p.add_argument("--die", required=True, help="'nominal' (die estimates come with `estimate`)")
    p.add_argument("--cells", required=True, help="comma-separated kit cell names")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=1.2)
    p.add_argument("--temp", type=float, default=25.0)
    p.add_argument("--kit", default="ihp-sg13g2")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.add_argument("--build", default="build")
    p.add_argument("--groups", default="delay,constraints",
                   help="what to measure: delay (always) and constraints (setup and hold)")
    p.set_defaults(func=_char)
    p = sub.add_parser("correlate", help=f"not built yet ({NOT_BUILT['correlate']})")
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(func=_not_built("correlate"))
    return ap


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    return args.func(args)
