"""Liberty from measured points: build/char/{lib}/{cell}.json -> build/lib/{lib}/{cell}.lib and
the merged build/lib/{lib}.lib (`make lib`, or `python -m murocor.liberty`).

Header, units, thresholds, nom_*, operating_conditions and templates come from the shipped library
of the corner; pins, function, the ff group and area from its cell group (the shipped library has
no pg_pin groups, and none are written). Every table value, capacitance and leakage figure comes
from the cell's JSON, that is from murocor's own ngspice runs. No table, capacitance or power
figure is copied from the shipped library; its wire-load models are left out.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .cmdline import build_folder, guarded, parser
from .files import write_atomic
from .kit import Kit, KitError, cell_group, read_liberty, unquote

# library attributes not taken from the shipped header: its own provenance, and the wire-load
# models, which murocor does not measure
SKIP_LIB_ATTRS = {"comment", "date", "revision", "default_wire_load", "default_wire_load_area",
                  "default_wire_load_capacitance", "default_wire_load_mode",
                  "default_wire_load_resistance", "default_wire_load_selection"}
SKIP_LIB_GROUPS = {"wire_load", "wire_load_selection", "cell"}
# pin attributes that are figures, not structure: ours are written in their place or left out
SKIP_PIN_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance",
                  "rise_capacitance_range", "fall_capacitance_range"}
TIMING_ATTRS = ("related_pin", "sdf_edges", "timing_sense", "timing_type", "when", "sdf_cond")
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# fields of every cell record that must agree before cells are merged into one library
MERGE_KEYS = ("lib", "die", "kit", "corner", "vdd", "temp", "estimate_sha256", "offsets",
              "shipped_liberty")


class LibertyError(RuntimeError):
    pass


def _val(v) -> str:
    """A liberty-parser attribute value as Liberty text (quoted strings stay quoted)."""
    from liberty.types import EscapedString
    if isinstance(v, EscapedString):
        return f'"{v.value}"'
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return f"{v:.10g}"
    return str(v)


def _attr_lines(group, skip=(), indent="  ") -> list:
    out = []
    for a in group.attributes:
        if a.name in skip:
            continue
        if isinstance(a.value, list):
            out.append(f"{indent}{a.name} ({', '.join(_val(x) for x in a.value)});")
        else:
            out.append(f"{indent}{a.name} : {_val(a.value)};")
    return out


def _group_text(group, indent="  ") -> list:
    args = ", ".join(_val(a) for a in group.args)
    out = [f"{indent}{group.group_name} ({args}) {{"]
    out += _attr_lines(group, indent=indent + "  ")
    for g in group.groups:
        out += _group_text(g, indent + "  ")
    out.append(f"{indent}}}")
    return out


def _num(x: float) -> str:
    if not math.isfinite(x):
        raise LibertyError(f"{x} is not a number the library can hold")
    return f"{x:.6g}"


_strip = unquote


def _table(name: str, template: str, arc: dict, grid: list, shipped, indent: str) -> list:
    """A 2-D table in the template's own axis order (variable_1 is index_1)."""
    from .char.profile import template_axes
    axes = template_axes(shipped, template)
    order = [k for k, _ in axes["order"]]
    slews, loads = arc["slews"], arc["loads"]
    if order == ["slew", "load"]:
        i1, i2, vals = slews, loads, grid
    elif order == ["load", "slew"]:
        i1, i2 = loads, slews
        vals = [[grid[i][j] for i in range(len(slews))] for j in range(len(loads))]
    else:
        raise LibertyError(f"template {template}: axes {order} are not (slew, load)")
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise LibertyError(f"{arc['related_pin']} to {arc['pin']} {name}: {len(vals)} rows of "
                           f"{[len(r) for r in vals]} values for {len(i1)} x {len(i2)} points")
    rows = [f'{indent}    "{", ".join(_num(v) for v in r)}"' for r in vals]
    return ([f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(_num(v) for v in i1)}");',
             f'{indent}  index_2 ("{", ".join(_num(v) for v in i2)}");',
             f"{indent}  values ( \\"]
            + [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
            + [f"{indent}  );", f"{indent}}}"])


def held_groups(rec: dict) -> list:
    """The record's groups, once each is known to have been measured on the record's own
    netlist. A record whose groups carry two netlists or more is refused, so no library ever mixes
    them."""
    from .char.run import GROUPS
    groups, measured = rec["groups"], rec["measured"]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise LibertyError(f"unknown group(s) {unknown} in a cell record")
    if not groups:
        raise LibertyError(f"{rec['cell']}: the record holds no group")
    if sorted(measured) != sorted(groups):
        raise LibertyError(f"{rec['cell']}: groups {groups} but netlist hashes for "
                           f"{sorted(measured)}")
    hashes = sorted(set(measured.values()))
    if len(hashes) > 1:
        by = ", ".join(f"{g} {measured[g][:12]}" for g in GROUPS if g in measured)
        raise LibertyError(f"{rec['cell']}: groups measured on {len(hashes)} netlists ({by}); "
                           "one library never mixes netlists")
    if hashes and hashes[0] != rec["netlist_sha256"]:
        raise LibertyError(f"{rec['cell']}: groups measured on netlist {hashes[0][:12]}, the "
                           f"record's is {rec['netlist_sha256'][:12]}")
    return groups


def cell_text(rec: dict, shipped) -> list:
    """The Liberty cell group of one measured cell: only what its groups hold."""
    from .char.profile import CharError
    from .char.run import arc_group, con_group
    name = rec["cell"]
    groups = held_groups(rec)
    try:
        stray = [a for a in rec["arcs"] if arc_group(a) not in groups]
        extra = ([f"{a['related_pin']} to {a['pin']} arc" for a in stray]
                 + (["capacitance"] if rec["capacitance"] and "pins" not in groups else [])
                 + (["leakage"] if rec.get("leakage") and "pins" not in groups else [])
                 + [f"{c['timing_type']} of {c['pin']}" for c in rec.get("constraints", [])
                    if con_group(c) not in groups])
    except CharError as exc:
        raise LibertyError(f"{name}: {exc}") from None
    if extra:
        raise LibertyError(f"{name}: holds {', '.join(extra)} outside its groups {groups}")
    try:
        kit_cell = cell_group(shipped, name)
    except KitError as exc:
        raise LibertyError(str(exc))
    I = "  "
    out = [f"{I}cell ({name}) {{"]
    for a in kit_cell.attributes:
        if a.name in ("area", "cell_footprint", "dont_use", "dont_touch"):
            out += _attr_lines_from([a], I * 2)
    leak = rec.get("leakage") or []
    for l in leak:
        if not l["value_pW"] >= 0:
            raise LibertyError(f"{name}: leakage of state {l['when']} is {l['value_pW']} pW, "
                               "not zero or above")
    if leak:
        out.append(f"{I * 2}cell_leakage_power : {_num(sum(l['value_pW'] for l in leak) / len(leak))};")
        for l in leak:
            out += [f"{I * 2}leakage_power () {{", f"{I * 3}value : {_num(l['value_pW'])};",
                    f'{I * 3}when : "{l["when"]}";', f"{I * 2}}}"]
    arcs_by_pin: dict = {}
    for a in rec["arcs"]:
        arcs_by_pin.setdefault(a["pin"], []).append(a)
    for pin in kit_cell.get_groups("pin"):
        pname = _strip(pin.args[0])
        out.append(f"{I * 2}pin ({pname}) {{")
        out += _attr_lines(pin, skip=SKIP_PIN_ATTRS, indent=I * 3)
        cap = rec["capacitance"].get(pname)
        if _strip(pin["direction"]) == "input" and "pins" in groups:
            if cap is None:
                raise LibertyError(f"{name}/{pname}: no measured capacitance")
            if not (cap["rise_pF"] > 0 and cap["fall_pF"] > 0):
                raise LibertyError(f"{name}/{pname}: capacitance {cap['rise_pF']} / "
                                   f"{cap['fall_pF']} pF is not positive")
            c = (cap["rise_pF"] + cap["fall_pF"]) / 2
            out += [f"{I * 3}capacitance : {_num(c)};",
                    f"{I * 3}rise_capacitance : {_num(cap['rise_pF'])};",
                    f"{I * 3}fall_capacitance : {_num(cap['fall_pF'])};"]
        for con in [c for c in rec.get("constraints", []) if c["pin"] == pname]:
            out += _constraint_text(con, pin, shipped, I * 3)
        for arc in arcs_by_pin.get(pname, []):
            kit_t = _kit_timing(pin, arc)
            out.append(f"{I * 3}timing () {{")
            for k in TIMING_ATTRS:
                v = arc.get(k) if k in ("related_pin", "timing_sense", "timing_type") else None
                if v is not None:
                    out.append(f'{I * 4}{k} : {_q(k, v)};')
                elif kit_t is not None and kit_t.get(k) is not None:
                    out.append(f"{I * 4}{k} : {_val(kit_t[k])};")
            for tab in TABLE_ORDER:
                if tab in arc["tables"]:
                    out += _table(tab, arc["template"], arc, arc["tables"][tab], shipped, I * 4)
            out.append(f"{I * 3}}}")
        out.append(f"{I * 2}}}")
    for g in kit_cell.groups:
        if g.group_name in ("ff", "latch", "statetable"):
            out += _group_text(g, I * 2)
    out.append(f"{I}}}")
    return out


def _constraint_text(con: dict, pin, shipped, indent: str) -> list:
    """A constraint timing group (setup, hold, recovery, removal, min_pulse_width): tables in
    the template's own axis order (index_1 is the constrained pin's transition for
    CONSTRAINT_4x4; design review L3); a pulse-width template has that axis alone."""
    from .char.profile import constraint_axes
    ax = constraint_axes(shipped, con["template"])
    kit_t = _kit_timing(pin, con)
    out = [f"{indent}timing () {{", f'{indent}  related_pin : "{con["related_pin"]}";']
    if kit_t is not None and kit_t.get("sdf_edges") is not None:
        out.append(f"{indent}  sdf_edges : {_val(kit_t['sdf_edges'])};")
    out.append(f"{indent}  timing_type : {con['timing_type']};")
    for tab in ("rise_constraint", "fall_constraint"):
        if tab not in con["tables"]:
            continue
        grid = con["tables"][tab]        # grid[constrained][related], or one row
        cs = con["constrained_slews"]
        if ax["order"] == ["constrained"]:
            if len(grid) != len(cs) or any(isinstance(v, list) for v in grid):
                raise LibertyError(f"{con['pin']} {con['timing_type']} {tab}: {len(grid)} values "
                                   f"for {len(cs)} points")
            out += [f"{indent}  {tab} ({con['template']}) {{",
                    f'{indent}    index_1 ("{", ".join(_num(v) for v in cs)}");',
                    f'{indent}    values ("{", ".join(_num(v) for v in grid)}");',
                    f"{indent}  }}"]
            continue
        rs = con["related_slews"]
        if ax["order"] == ["constrained", "related"]:
            i1, i2, vals = cs, rs, grid
        else:
            i1, i2 = rs, cs
            vals = [[grid[i][j] for i in range(len(cs))] for j in range(len(rs))]
        rows = [f'{indent}    "{", ".join(_num(v) for v in r)}"' for r in vals]
        out += [f"{indent}  {tab} ({con['template']}) {{",
                f'{indent}    index_1 ("{", ".join(_num(v) for v in i1)}");',
                f'{indent}    index_2 ("{", ".join(_num(v) for v in i2)}");',
                f"{indent}    values ( \\"]
        out += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out += [f"{indent}    );", f"{indent}  }}"]
    out.append(f"{indent}}}")
    return out


def _q(k: str, v: str) -> str:
    return f'"{v}"' if k in ("related_pin", "when", "sdf_cond") else v


def _attr_lines_from(attrs, indent) -> list:
    out = []
    for a in attrs:
        out.append(f"{indent}{a.name} : {_val(a.value)};")
    return out


def _kit_timing(pin, arc):
    for t in pin.get_groups("timing"):
        if (_strip(t["related_pin"]) == arc["related_pin"]
                and _strip(t["timing_type"]) == arc["timing_type"]):
            return t
    return None


def groups_note(records: list) -> str:
    """Which of char's groups the library holds, and which were left out."""
    from .char.run import GROUP_CONTENTS, GROUPS

    def held(groups) -> str:
        unknown = [g for g in groups if g not in GROUPS]
        if unknown:
            raise LibertyError(f"unknown group(s) {unknown} in a cell record")
        kept = "; ".join(f"{g} ({GROUP_CONTENTS[g]})" for g in GROUPS if g in groups)
        out = [f"{g} ({GROUP_CONTENTS[g]})" for g in GROUPS if g not in groups]
        return kept + (f"; left out: {'; '.join(out)}" if out else "")
    per = {r["cell"]: held(r["groups"]) for r in records}
    if len(set(per.values())) == 1:
        return "groups: " + next(iter(per.values()))
    return "groups by cell: " + " | ".join(f"{c}: {v}" for c, v in per.items())


def library_text(lib_name: str, records: list, shipped, generator: str) -> str:
    note = groups_note(records)
    out = [f"/* {lib_name}: generated by {generator} from murocor's own ngspice runs",
           f"   ({', '.join(r['cell'] for r in records)}). Do not edit; rerun `make lib`.",
           f"   {note} */",
           f"library ({lib_name}) {{",
           f'  comment : "murocor: measured with ngspice on {records[0]["kit"]}, corner '
           f'{records[0]["corner"]}, die {records[0]["die"]}; {note}";']
    out += _attr_lines(shipped, skip=SKIP_LIB_ATTRS)
    for g in shipped.groups:
        if g.group_name in SKIP_LIB_GROUPS:
            continue
        out += _group_text(g, "  ")
    for r in records:
        out += cell_text(r, shipped)
    out.append("}")
    return "\n".join(out) + "\n"


def _check_same(records: list, files: list) -> None:
    first = records[0]
    for f, r in zip(files[1:], records[1:]):
        for k in MERGE_KEYS:
            if r.get(k) != first.get(k):
                raise LibertyError(f"{f} ({r['cell']}) and {files[0]} ({first['cell']}) disagree "
                                   f"on {k} ({r.get(k)!r} against {first.get(k)!r}): not merged")


def load_record(path: Path) -> dict:
    try:
        rec = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing")
    except ValueError as exc:
        raise LibertyError(f"{path} is not valid JSON: {exc}")
    if not isinstance(rec, dict):
        raise LibertyError(f"{path} holds no cell record")
    for k in ("cell", "lib", "arcs", "capacitance", "kit", "corner", "die", "groups", "measured",
              "netlist_sha256"):
        if k not in rec:
            raise LibertyError(f"{path} has no '{k}'")
    return rec


def _library_texts(char_dir: Path, lib: str, kit: Kit) -> dict:
    """{cell or None for the merged library: Liberty text} of one library, from its JSON."""
    files = sorted((char_dir / lib).glob("*.json"))
    if not files:
        raise LibertyError(f"{char_dir / lib} holds no cell")
    records = [load_record(f) for f in files]
    for f, r in zip(files, records):
        if r["lib"] != lib:
            raise LibertyError(f"{f} belongs to library {r['lib']}, not {lib}")
    _check_same(records, files)
    if records[0]["corner"] != kit.corner:
        kit = Kit.at(kit.root, corner=records[0]["corner"])
    shipped = kit.shipped_liberty()
    gen = "murocor.liberty (python -m murocor.liberty)"
    texts = {}
    for f, r in zip(files, records):
        try:
            texts[r["cell"]] = library_text(lib, [r], shipped, gen)
        except LibertyError as exc:
            raise LibertyError(f"{f}: {exc}") from None
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as exc:
            raise LibertyError(f"{f}: garbled cell record ({type(exc).__name__}: {exc})") from None
    texts[None] = library_text(lib, records, shipped, gen)
    return texts


def _remove_library(build: Path, lib: str) -> list:
    gone = []
    for p in [build / "lib" / f"{lib}.lib", *sorted((build / "lib" / lib).glob("*.lib"))]:
        if p.exists():
            p.unlink()
            gone.append(p)
    return gone


def write_all(build: Path, kit: Kit, libs: list | None = None, stream=None) -> list:
    """Rewrite build/lib/{lib}/{cell}.lib and build/lib/{lib}.lib for every measured library.
    A library that can't be written is removed, so that nothing reads Liberty its JSON no longer
    matches; so is the Liberty of a library or cell whose JSON is gone."""
    stream = stream if stream is not None else sys.stderr
    char_dir = build / "char"
    if libs is None:
        libs = sorted(p.name for p in char_dir.iterdir() if p.is_dir()) if char_dir.exists() else []
        for old in sorted((build / "lib").glob("*.lib")):
            if old.stem not in libs:
                for p in _remove_library(build, old.stem):
                    print(f"[lib] removed {p}: no JSON under {char_dir / old.stem}", file=stream)
    if not libs:
        raise LibertyError(f"nothing measured under {char_dir}: run `murocor char` first")
    written = []
    for lib in libs:
        try:
            texts = _library_texts(char_dir, lib, kit)
        except (LibertyError, KitError) as exc:
            gone = _remove_library(build, lib)
            note = f"; removed {', '.join(str(p) for p in gone)}" if gone else ""
            raise LibertyError(f"{exc}{note}") from None
        for old in sorted((build / "lib" / lib).glob("*.lib")):
            if old.stem not in texts:
                old.unlink()
        for cell, text in texts.items():
            if cell is not None:
                write_atomic(build / "lib" / lib / f"{cell}.lib", text)
        merged = build / "lib" / f"{lib}.lib"
        write_atomic(merged, texts[None])
        print(f"[lib] {merged}: {len(texts) - 1} cell(s)", file=stream)
        written.append(merged)
    return written


def main(argv=None) -> int:
    ap = parser("python -m murocor.liberty",
                description="Rewrite and merge Liberty from build/char/*/*.json")
    ap.add_argument("--build", default="build", help="the build folder char wrote to")
    ap.add_argument("--lib", action="append", help="only this library (repeatable)")
    a = ap.parse_args(argv)

    def go() -> int:
        write_all(build_folder(a.build), Kit.from_env(), a.lib)
        return 0
    return guarded("murocor lib", go, (LibertyError, KitError))


if __name__ == "__main__":
    sys.exit(main())
