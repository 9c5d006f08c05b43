from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .cmdline import build_folder, guarded, parser
from .files import write_atomic
from .kit import Kit, KitError, cell_group, unquote

# shipped provenance and wire-load models, left out
SKIP_LIB_ATTRS = {"comment", "date", "revision", "default_wire_load", "default_wire_load_area",
                  "default_wire_load_capacitance", "default_wire_load_mode",
                  "default_wire_load_resistance", "default_wire_load_selection"}
SKIP_LIB_GROUPS = {"wire_load", "wire_load_selection", "cell"}
# shipped pin figures, replaced by measured ones
SKIP_PIN_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance",
                  "rise_capacitance_range", "fall_capacitance_range"}
TIMING_ATTRS = ("related_pin", "sdf_edges", "timing_sense", "timing_type", "when", "sdf_cond")
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# must agree across the cells of one library
MERGE_KEYS = ("lib", "die", "kit", "corner", "vdd", "temp", "estimate_sha256", "offsets",
              "shipped_liberty")


class LibertyError(RuntimeError):
    pass


def _value_text(value) -> str:
    """A liberty-parser attribute value as Liberty text (quoted strings stay quoted)."""
    from liberty.types import EscapedString
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.10g}"
    return str(value)


def _attr_lines(group, skip=(), indent="  ") -> list:
    out = []
    for attribute in group.attributes:
        if attribute.name in skip:
            continue
        if isinstance(attribute.value, list):
            out.append(f"{indent}{attribute.name} "
                       f"({', '.join(_value_text(x) for x in attribute.value)});")
        else:
            out.append(f"{indent}{attribute.name} : {_value_text(attribute.value)};")
    return out


def _group_text(group, indent="  ") -> list:
    args = ", ".join(_value_text(a) for a in group.args)
    out = [f"{indent}{group.group_name} ({args}) {{"]
    out += _attr_lines(group, indent=indent + "  ")
    for child in group.groups:
        out += _group_text(child, indent + "  ")
    out.append(f"{indent}}}")
    return out


def _number(x: float) -> str:
    if not math.isfinite(x):
        raise LibertyError(f"{x} is not a number the library can hold")
    return f"{x:.6g}"


def _table(name: str, template: str, arc: dict, grid: list, shipped, indent: str) -> list:
    """A 2-D table in the template's own axis order (variable_1 is index_1)."""
    from .char.profile import template_axes
    axes = template_axes(shipped, template)
    order = [k for k, _ in axes["order"]]
    slews, loads = arc["slews"], arc["loads"]
    if order == ["slew", "load"]:
        index_1, index_2, values = slews, loads, grid
    elif order == ["load", "slew"]:
        index_1, index_2 = loads, slews
        values = [[grid[i][j] for i in range(len(slews))] for j in range(len(loads))]
    else:
        raise LibertyError(f"template {template}: axes {order} are not (slew, load)")
    if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise LibertyError(f"{arc['related_pin']} to {arc['pin']} {name}: {len(values)} rows of "
                           f"{[len(r) for r in values]} values for {len(index_1)} x "
                           f"{len(index_2)} points")
    rows = [f'{indent}    "{", ".join(_number(v) for v in r)}"' for r in values]
    return ([f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(_number(v) for v in index_1)}");',
             f'{indent}  index_2 ("{", ".join(_number(v) for v in index_2)}");',
             f"{indent}  values ( \\"]
            + [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
            + [f"{indent}  );", f"{indent}}}"])


def held_groups(record: dict) -> list:
    """The record's groups, once every one is known to be measured on the record's netlist.
    A record whose groups carry two netlists or more is refused."""
    from .char.run import GROUPS
    groups, measured = record["groups"], record["measured"]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise LibertyError(f"unknown group(s) {unknown} in a cell record")
    if not groups:
        raise LibertyError(f"{record['cell']}: the record holds no group")
    if sorted(measured) != sorted(groups):
        raise LibertyError(f"{record['cell']}: groups {groups} but netlist hashes for "
                           f"{sorted(measured)}")
    hashes = sorted(set(measured.values()))
    if len(hashes) > 1:
        listing = ", ".join(f"{g} {measured[g][:12]}" for g in GROUPS if g in measured)
        raise LibertyError(f"{record['cell']}: groups measured on {len(hashes)} netlists "
                           f"({listing}); one library never mixes netlists")
    if hashes and hashes[0] != record["netlist_sha256"]:
        raise LibertyError(f"{record['cell']}: groups measured on netlist {hashes[0][:12]}, the "
                           f"record's is {record['netlist_sha256'][:12]}")
    return groups


def cell_text(record: dict, shipped) -> list:
    """The Liberty cell group of one measured cell, holding only what its groups hold."""
    from .char.profile import CharError
    from .char.run import arc_group, con_group
    name = record["cell"]
    groups = held_groups(record)
    try:
        stray = [a for a in record["arcs"] if arc_group(a) not in groups]
        extra = ([f"{a['related_pin']} to {a['pin']} arc" for a in stray]
                 + (["capacitance"] if record["capacitance"] and "pins" not in groups else [])
                 + (["leakage"] if record.get("leakage") and "pins" not in groups else [])
                 + [f"{c['timing_type']} of {c['pin']}" for c in record.get("constraints", [])
                    if con_group(c) not in groups])
    except CharError as exc:
        raise LibertyError(f"{name}: {exc}") from None
    if extra:
        raise LibertyError(f"{name}: holds {', '.join(extra)} outside its groups {groups}")
    try:
        shipped_cell = cell_group(shipped, name)
    except KitError as exc:
        raise LibertyError(str(exc))
    pad = "  "
    out = [f"{pad}cell ({name}) {{"]
    for attribute in shipped_cell.attributes:
        if attribute.name in ("area", "cell_footprint", "dont_use", "dont_touch"):
            out += _attr_lines_from([attribute], pad * 2)

    # leakage
    leakage = record.get("leakage") or []
    for state in leakage:
        if not state["value_pW"] >= 0:
            raise LibertyError(f"{name}: leakage of state {state['when']} is "
                               f"{state['value_pW']} pW, not zero or above")
    if leakage:
        mean = sum(state["value_pW"] for state in leakage) / len(leakage)
        out.append(f"{pad * 2}cell_leakage_power : {_number(mean)};")
        for state in leakage:
            out += [f"{pad * 2}leakage_power () {{",
                    f"{pad * 3}value : {_number(state['value_pW'])};",
                    f'{pad * 3}when : "{state["when"]}";', f"{pad * 2}}}"]

    # pins
    arcs_by_pin: dict = {}
    for arc in record["arcs"]:
        arcs_by_pin.setdefault(arc["pin"], []).append(arc)
    for pin in shipped_cell.get_groups("pin"):
        pin_name = unquote(pin.args[0])
        out.append(f"{pad * 2}pin ({pin_name}) {{")
        out += _attr_lines(pin, skip=SKIP_PIN_ATTRS, indent=pad * 3)
        capacitance = record["capacitance"].get(pin_name)
        if unquote(pin["direction"]) == "input" and "pins" in groups:
            if capacitance is None:
                raise LibertyError(f"{name}/{pin_name}: no measured capacitance")
            rise, fall = capacitance["rise_pF"], capacitance["fall_pF"]
            if not (rise > 0 and fall > 0):
                raise LibertyError(f"{name}/{pin_name}: capacitance {rise} / {fall} pF is not "
                                   "positive")
            out += [f"{pad * 3}capacitance : {_number((rise + fall) / 2)};",
                    f"{pad * 3}rise_capacitance : {_number(rise)};",
                    f"{pad * 3}fall_capacitance : {_number(fall)};"]
        for constraint in [c for c in record.get("constraints", []) if c["pin"] == pin_name]:
            out += _constraint_text(constraint, pin, shipped, pad * 3)
        for arc in arcs_by_pin.get(pin_name, []):
            shipped_timing = _shipped_timing(pin, arc)
            out.append(f"{pad * 3}timing () {{")
            for key in TIMING_ATTRS:
                from_arc = key in ("related_pin", "timing_sense", "timing_type")
                value = arc.get(key) if from_arc else None
                if value is not None:
                    out.append(f'{pad * 4}{key} : {_quoted(key, value)};')
                elif shipped_timing is not None and shipped_timing.get(key) is not None:
                    out.append(f"{pad * 4}{key} : {_value_text(shipped_timing[key])};")
            for table in TABLE_ORDER:
                if table in arc["tables"]:
                    out += _table(table, arc["template"], arc, arc["tables"][table], shipped,
                                  pad * 4)
            out.append(f"{pad * 3}}}")
        out.append(f"{pad * 2}}}")

    for group in shipped_cell.groups:
        if group.group_name in ("ff", "latch", "statetable"):
            out += _group_text(group, pad * 2)
    out.append(f"{pad}}}")
    return out


def _constraint_text(constraint: dict, pin, shipped, indent: str) -> list:
    """A setup, hold, recovery, removal or min_pulse_width timing group. Its tables follow the
    template's own axis order, and a pulse-width template has the constrained axis alone."""
    from .char.profile import constraint_axes
    axes = constraint_axes(shipped, constraint["template"])
    shipped_timing = _shipped_timing(pin, constraint)
    out = [f"{indent}timing () {{", f'{indent}  related_pin : "{constraint["related_pin"]}";']
    if shipped_timing is not None and shipped_timing.get("sdf_edges") is not None:
        out.append(f"{indent}  sdf_edges : {_value_text(shipped_timing['sdf_edges'])};")
    out.append(f"{indent}  timing_type : {constraint['timing_type']};")
    for table in ("rise_constraint", "fall_constraint"):
        if table not in constraint["tables"]:
            continue
        grid = constraint["tables"][table]        # [constrained][related], or one row
        constrained = constraint["constrained_slews"]
        if axes["order"] == ["constrained"]:
            if len(grid) != len(constrained) or any(isinstance(v, list) for v in grid):
                raise LibertyError(f"{constraint['pin']} {constraint['timing_type']} {table}: "
                                   f"{len(grid)} values for {len(constrained)} points")
            out += [f"{indent}  {table} ({constraint['template']}) {{",
                    f'{indent}    index_1 ("{", ".join(_number(v) for v in constrained)}");',
                    f'{indent}    values ("{", ".join(_number(v) for v in grid)}");',
                    f"{indent}  }}"]
            continue
        related = constraint["related_slews"]
        if axes["order"] == ["constrained", "related"]:
            index_1, index_2, values = constrained, related, grid
        else:
            index_1, index_2 = related, constrained
            values = [[grid[i][j] for i in range(len(constrained))] for j in range(len(related))]
        rows = [f'{indent}    "{", ".join(_number(v) for v in r)}"' for r in values]
        out += [f"{indent}  {table} ({constraint['template']}) {{",
                f'{indent}    index_1 ("{", ".join(_number(v) for v in index_1)}");',
                f'{indent}    index_2 ("{", ".join(_number(v) for v in index_2)}");',
                f"{indent}    values ( \\"]
        out += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out += [f"{indent}    );", f"{indent}  }}"]
    out.append(f"{indent}}}")
    return out


def _quoted(key: str, value: str) -> str:
    return f'"{value}"' if key in ("related_pin", "when", "sdf_cond") else value


def _attr_lines_from(attributes, indent) -> list:
    return [f"{indent}{a.name} : {_value_text(a.value)};" for a in attributes]


def _shipped_timing(pin, arc):
    for timing in pin.get_groups("timing"):
        if (unquote(timing["related_pin"]) == arc["related_pin"]
                and unquote(timing["timing_type"]) == arc["timing_type"]):
            return timing
    return None


def groups_note(records: list) -> str:
    """Which of char's groups the library holds, and which were left out."""
    from .char.run import GROUP_CONTENTS, GROUPS

    def held(groups) -> str:
        unknown = [g for g in groups if g not in GROUPS]
        if unknown:
            raise LibertyError(f"unknown group(s) {unknown} in a cell record")
        kept = "; ".join(f"{g} ({GROUP_CONTENTS[g]})" for g in GROUPS if g in groups)
        left = [f"{g} ({GROUP_CONTENTS[g]})" for g in GROUPS if g not in groups]
        return kept + (f"; left out: {'; '.join(left)}" if left else "")
    by_cell = {r["cell"]: held(r["groups"]) for r in records}
    if len(set(by_cell.values())) == 1:
        return "groups: " + next(iter(by_cell.values()))
    return "groups by cell: " + " | ".join(f"{c}: {v}" for c, v in by_cell.items())


def library_text(lib_name: str, records: list, shipped, generator: str) -> str:
    note = groups_note(records)
    out = [f"/* {lib_name}: generated by {generator} from murocor's own ngspice runs",
           f"   ({', '.join(r['cell'] for r in records)}). Do not edit; rerun `make lib`.",
           f"   {note} */",
           f"library ({lib_name}) {{",
           f'  comment : "murocor: measured with ngspice on {records[0]["kit"]}, corner '
           f'{records[0]["corner"]}, die {records[0]["die"]}; {note}";']
    out += _attr_lines(shipped, skip=SKIP_LIB_ATTRS)
    for group in shipped.groups:
        if group.group_name in SKIP_LIB_GROUPS:
            continue
        out += _group_text(group, "  ")
    for record in records:
        out += cell_text(record, shipped)
    out.append("}")
    return "\n".join(out) + "\n"


def _check_same(records: list, files: list) -> None:
    first = records[0]
    for path, record in zip(files[1:], records[1:]):
        for key in MERGE_KEYS:
            if record.get(key) != first.get(key):
                raise LibertyError(f"{path} ({record['cell']}) and {files[0]} ({first['cell']}) "
                                   f"disagree on {key} ({record.get(key)!r} against "
                                   f"{first.get(key)!r}): not merged")


def load_record(path: Path) -> dict:
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing")
    except ValueError as exc:
        raise LibertyError(f"{path} is not valid JSON: {exc}")
    if not isinstance(record, dict):
        raise LibertyError(f"{path} holds no cell record")
    for key in ("cell", "lib", "arcs", "capacitance", "kit", "corner", "die", "groups", "measured",
                "netlist_sha256"):
        if key not in record:
            raise LibertyError(f"{path} has no '{key}'")
    return record


def _library_texts(char_dir: Path, lib: str, kit: Kit) -> dict:
    """{cell, or None for the merged library: Liberty text} of one library."""
    files = sorted((char_dir / lib).glob("*.json"))
    if not files:
        raise LibertyError(f"{char_dir / lib} holds no cell")
    records = [load_record(f) for f in files]
    for path, record in zip(files, records):
        if record["lib"] != lib:
            raise LibertyError(f"{path} belongs to library {record['lib']}, not {lib}")
    _check_same(records, files)
    if records[0]["corner"] != kit.corner:
        kit = Kit.at(kit.root, corner=records[0]["corner"])
    shipped = kit.shipped_liberty()
    generator = "murocor.liberty (python -m murocor.liberty)"
    texts = {}
    for path, record in zip(files, records):
        try:
            texts[record["cell"]] = library_text(lib, [record], shipped, generator)
        except LibertyError as exc:
            raise LibertyError(f"{path}: {exc}") from None
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as exc:
            raise LibertyError(f"{path}: garbled cell record "
                               f"({type(exc).__name__}: {exc})") from None
    texts[None] = library_text(lib, records, shipped, generator)
    return texts


def _remove_library(build: Path, lib: str) -> list:
    gone = []
    for path in [build / "lib" / f"{lib}.lib", *sorted((build / "lib" / lib).glob("*.lib"))]:
        if path.exists():
            path.unlink()
            gone.append(path)
    return gone


def write_all(build: Path, kit: Kit, libs: list | None = None, stream=None) -> list:
    """Rewrite build/lib/{lib}/{cell}.lib and build/lib/{lib}.lib for every measured library,
    and return the merged files. A library that can't be written is removed, and so is the
    Liberty of a library or cell whose JSON is gone, to avoid Liberty that no longer matches its
    JSON."""
    stream = stream if stream is not None else sys.stderr
    char_dir = build / "char"
    if libs is None:
        libs = sorted(p.name for p in char_dir.iterdir() if p.is_dir()) if char_dir.exists() else []
        for old in sorted((build / "lib").glob("*.lib")):
            if old.stem not in libs:
                for path in _remove_library(build, old.stem):
                    print(f"[lib] removed {path}: no JSON under {char_dir / old.stem}", file=stream)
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
    args = ap.parse_args(argv)

    def go() -> int:
        write_all(build_folder(args.build), Kit.from_env(), args.lib)
        return 0
    return guarded("murocor lib", go, (LibertyError, KitError))


if __name__ == "__main__":
    sys.exit(main())
