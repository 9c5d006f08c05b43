"""Liberty from measured points: build/char/{lib}/{cell}.json -> build/lib/{lib}/{cell}.lib and
the merged build/lib/{lib}.lib (`make lib`, or `python -m murocor.liberty`).

Header, units, thresholds, nom_*, operating_conditions and templates come from the shipped library
of the corner; pins, function, the ff group and area from its cell group (the shipped library has
no pg_pin groups, and none are written). Every table value, capacitance and leakage figure comes
from the cell's JSON, that is from murocor's own ngspice runs. No table, capacitance or power
figure is copied from the shipped library; its wire-load models are left out.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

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
    return f"{x:.6g}"


_strip = unquote


def _table(name: str, template: str, arc: dict, grid: list, shipped, indent: str) -> list:
    """A 2-D table in the template's own axis order (variable_1 is index_1)."""
    from .char import template_axes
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
        raise LibertyError(f"table {name}: {len(vals)} rows for {len(i1)} x {len(i2)} points")
    rows = [f'{indent}    "{", ".join(_num(v) for v in r)}"' for r in vals]
    return ([f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(_num(v) for v in i1)}");',
             f'{indent}  index_2 ("{", ".join(_num(v) for v in i2)}");',
             f"{indent}  values ( \\"]
            + [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
            + [f"{indent}  );", f"{indent}}}"])


def cell_text(rec: dict, shipped) -> list:
    """The Liberty cell group of one measured cell."""
    name = rec["cell"]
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
        if _strip(pin["direction"]) == "input":
            if cap is None:
                raise LibertyError(f"{name}/{pname}: no measured capacitance")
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
    """A setup or hold timing group: tables in the template's own axis order (index_1 is the
    constrained pin's transition for CONSTRAINT_4x4; design review L3)."""
    from .char import constraint_axes
    ax = constraint_axes(shipped, con["template"])
    kit_t = _kit_timing(pin, con)
    out = [f"{indent}timing () {{", f'{indent}  related_pin : "{con["related_pin"]}";']
    if kit_t is not None and kit_t.get("sdf_edges") is not None:
        out.append(f"{indent}  sdf_edges : {_val(kit_t['sdf_edges'])};")
    out.append(f"{indent}  timing_type : {con['timing_type']};")
    for tab in ("rise_constraint", "fall_constraint"):
        if tab not in con["tables"]:
            continue
        grid = con["tables"][tab]        # grid[constrained][related]
        cs, rs = con["constrained_slews"], con["related_slews"]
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


def library_text(lib_name: str, records: list, shipped, generator: str) -> str:
    out = [f"/* {lib_name}: generated by {generator} from murocor's own ngspice runs",
           f"   ({', '.join(r['cell'] for r in records)}). Do not edit; rerun `make lib`. */",
           f"library ({lib_name}) {{",
           f'  comment : "murocor: measured with ngspice on {records[0]["kit"]}, corner '
           f'{records[0]["corner"]}, die {records[0]["die"]}";']
    out += _attr_lines(shipped, skip=SKIP_LIB_ATTRS)
    for g in shipped.groups:
        if g.group_name in SKIP_LIB_GROUPS:
            continue
        out += _group_text(g, "  ")
    for r in records:
        out += cell_text(r, shipped)
    out.append("}")
    return "\n".join(out) + "\n"


def _check_same(records: list) -> None:
    first = records[0]
    for r in records[1:]:
        for k in MERGE_KEYS:
            if r.get(k) != first.get(k):
                raise LibertyError(f"cells {first['cell']} and {r['cell']} disagree on {k} "
                                   f"({first.get(k)!r} against {r.get(k)!r}): not merged")


def load_record(path: Path) -> dict:
    try:
        rec = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing")
    except ValueError as exc:
        raise LibertyError(f"{path} is not valid JSON: {exc}")
    for k in ("cell", "lib", "arcs", "capacitance", "kit", "corner", "die"):
        if k not in rec:
            raise LibertyError(f"{path} has no '{k}'")
    return rec


def write_all(build: Path, kit: Kit, libs: list | None = None, stream=None) -> list:
    """Rewrite build/lib/{lib}/{cell}.lib and build/lib/{lib}.lib for every measured library."""
    stream = stream if stream is not None else sys.stderr
    char_dir = build / "char"
    if libs is None:
        libs = sorted(p.name for p in char_dir.iterdir() if p.is_dir()) if char_dir.exists() else []
    if not libs:
        raise LibertyError(f"nothing measured under {char_dir}: run `murocor char` first")
    written = []
    for lib in libs:
        files = sorted((char_dir / lib).glob("*.json"))
        if not files:
            raise LibertyError(f"{char_dir / lib} holds no cell")
        records = [load_record(f) for f in files]
        for f, r in zip(files, records):
            if r["lib"] != lib:
                raise LibertyError(f"{f} belongs to library {r['lib']}, not {lib}")
        _check_same(records)
        if records[0]["corner"] != kit.corner:
            kit = Kit.at(kit.root, corner=records[0]["corner"])
        shipped = kit.shipped_liberty()
        gen = "murocor.liberty (python -m murocor.liberty)"
        for r in records:
            p = build / "lib" / lib / f"{r['cell']}.lib"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(library_text(lib, [r], shipped, gen))
        merged = build / "lib" / f"{lib}.lib"
        merged.write_text(library_text(lib, records, shipped, gen))
        print(f"[lib] {merged}: {len(records)} cell(s)", file=stream)
        written.append(merged)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m murocor.liberty",
                                 description="Rewrite and merge Liberty from build/char/*/*.json")
    ap.add_argument("--build", default="build", type=Path)
    ap.add_argument("--lib", action="append", help="only this library (repeatable)")
    a = ap.parse_args(argv)
    try:
        write_all(a.build, Kit.from_env(), a.lib)
    except (LibertyError, KitError) as exc:
        print(f"murocor lib: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
