import argparse
import copy
import csv
import io
import json
import re
from pathlib import Path

import pytest

from murocor.cli import build_parser
from murocor.cmdline import default_jobs

ROOT = Path(__file__).resolve().parents[1]
MANUAL = ROOT / "doc" / "manual.rst"
SHARED = "every command"
COMMANDS = ("sensors", "fab", "estimate", "char")


class ManualError(ValueError):
    pass


def list_tables(text: str) -> dict:
    """{title: rows} of every titled list-table; a row is a list of cell texts."""
    tables = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        m = re.match(r"\.\. list-table::\s*(.*\S)\s*$", lines[i])
        i += 1
        if not m:
            continue
        title = m.group(1)
        if title in tables:
            raise ManualError(f"two tables are titled {title!r}")
        rows = []
        while i < len(lines) and (not lines[i].strip() or lines[i].startswith("   ")):
            line = lines[i]
            i += 1
            if not line.strip() or line.lstrip().startswith(":"):
                continue
            row = re.match(r"   \* - (.*)$", line)
            cell = re.match(r"     - (.*)$", line)
            more = re.match(r"       (\S.*)$", line)
            if row:
                rows.append([row.group(1)])
            elif cell and rows:
                rows[-1].append(cell.group(1))
            elif more and rows:
                rows[-1][-1] += " " + more.group(1)
            else:
                raise ManualError(f"table {title!r}: can't read the line {line!r}")
        widths = {len(r) for r in rows}
        if not rows or len(widths) != 1:
            raise ManualError(f"table {title!r}: rows of {sorted(widths)} cells")
        tables[title] = rows
    return tables


def manual_tables() -> dict:
    return list_tables(MANUAL.read_text())


def body(table: list, title: str, header: list) -> list:
    if table[0] != header:
        raise ManualError(f"table {title!r}: header {table[0]}, not {header}")
    return table[1:]


# options
def subparsers(parser: argparse.ArgumentParser) -> dict:
    actions = [a for a in parser._actions if isinstance(a, argparse._SubParsersAction)]
    return dict(actions[0].choices)


def options_of(parser: argparse.ArgumentParser) -> dict:
    return {a.option_strings[-1]: a for a in parser._actions
            if a.option_strings and a.dest != "help"}


def default_says(action: argparse.Action, cell: str) -> str | None:
    """Why the manual's default cell does not give the action's default, or None."""
    literal = re.fullmatch(r"``([^`]+)``", cell.strip())
    if action.required:
        return None if cell == "required" else f"{cell!r}: the option is required"
    if action.default is False:
        return None if cell == "off" else f"{cell!r}: a switch, off by default"
    if action.dest == "jobs":
        ok = cell == "the core count" and action.default == default_jobs()
        return None if ok else f"{cell!r}: the default is the core count"
    if action.default is None:
        return None if not literal else f"{cell!r}: there is no default value"
    if not literal:
        return f"{cell!r}: give the default {action.default!r} as a literal"
    text = literal.group(1)
    value = action.default
    if isinstance(value, list):
        return None if text == ",".join(map(str, value)) else f"{cell!r} is not {value!r}"
    if isinstance(value, float):
        try:
            return None if float(text) == value else f"{cell!r} is not {value!r}"
        except ValueError:
            return f"{cell!r} is not the number {value!r}"
    return None if text == str(value) else f"{cell!r} is not {value!r}"


def compare_options(parser: argparse.ArgumentParser, tables: dict,
                    commands=COMMANDS) -> list:
    """Every difference between the commands' options and the manual's tables."""
    problems = []
    shared = body(tables[SHARED], SHARED, ["option", "default", "meaning"])
    for name in commands:
        title = f"murocor {name}"
        if title not in tables:
            problems.append(f"the manual has no table {title!r}")
            continue
        rows = body(tables[title], title, ["option", "default", "meaning"]) + shared
        documented = {}
        for row in rows:
            m = re.match(r"``(--[a-z][a-z0-9-]*)", row[0])
            if not m:
                problems.append(f"{title}: {row[0]!r} names no option")
                continue
            documented[m.group(1)] = row[1]
        actions = options_of(subparsers(parser)[name])
        for option in sorted(set(actions) - set(documented)):
            problems.append(f"{title}: {option} is not in the manual")
        for option in sorted(set(documented) - set(actions)):
            problems.append(f"{title}: the manual gives {option}, which the command lacks")
        for option in sorted(set(actions) & set(documented)):
            why = default_says(actions[option], documented[option])
            if why:
                problems.append(f"{title}: {option} default {why}")
    return problems


def test_the_manual_gives_every_option_with_its_default():
    assert compare_options(build_parser(), manual_tables()) == []


def test_an_option_the_manual_lacks_is_named():
    parser = build_parser()
    subparsers(parser)["fab"].add_argument("--dies-per-wafer", type=int, default=2)
    assert compare_options(parser, manual_tables()) == [
        "murocor fab: --dies-per-wafer is not in the manual"]


def test_an_option_the_command_lacks_is_named():
    tables = manual_tables()
    tables["murocor char"] = tables["murocor char"] + [["``--slew NS``", "``0.1``", "a slew"]]
    assert compare_options(build_parser(), tables) == [
        "murocor char: the manual gives --slew, which the command lacks"]


@pytest.mark.parametrize("option, cell", [
    ("--seed", "``12``"), ("--sigma-g-vth", "``35.5``"), ("--global-only", "on"),
    ("--instances", "``20``"), ("--seed", "11"), ("--sigma-g-l", "``one``")])
def test_a_wrong_default_is_named(option, cell):
    tables = copy.deepcopy(manual_tables())
    for row in tables["murocor fab"]:
        if row[0].startswith(f"``{option}"):
            row[1] = cell
    problems = compare_options(build_parser(), tables)
    assert len(problems) == 1 and problems[0].startswith(f"murocor fab: {option} default")


def test_a_command_without_a_table_is_named():
    tables = manual_tables()
    del tables["murocor estimate"]
    assert compare_options(build_parser(), tables) == [
        "the manual has no table 'murocor estimate'"]


@pytest.mark.parametrize("text, says", [
    (".. list-table:: t\n   :header-rows: 1\n\n   * - a\n     - b\n   * - c\n", "rows of [1, 2]"),
    (".. list-table:: t\n\n   * - a\n   x\n", "can't read the line"),
    (".. list-table:: t\n\nplain text\n", "rows of []"),
    (".. list-table:: t\n\n   * - a\n\n.. list-table:: t\n\n   * - b\n", "two tables"),
])
def test_a_garbled_table_fails(text, says):
    with pytest.raises(ManualError, match=re.escape(says)):
        list_tables(text)


# file columns and keys
def expand(names: list) -> set:
    """Column names with {p} for each parameter and {level} for -1 and +1 sigma_G."""
    from murocor.sensors import PARAMS
    out = set()
    for name in names:
        forms = [name]
        if "{p}" in name:
            forms = [f.replace("{p}", p) for f in forms for p in PARAMS]
        if "{level}" in name:
            forms = [f.replace("{level}", x) for f in forms for x in ("-1", "+1")]
        out.update(forms)
    return out


def file_tables(tables: dict) -> dict:
    """{path pattern: documented names} of every table titled by a file under build/, est/ or
    models/."""
    out = {}
    for title, rows in tables.items():
        if not re.match(r"(build|est|models)/", title):
            continue
        names = []
        for row in body(rows, title, rows[0])[0:]:
            m = re.fullmatch(r"``([^`]+)``", row[0].strip())
            if not m:
                raise ManualError(f"table {title!r}: {row[0]!r} is not a column or key")
            names.append(m.group(1))
        out[title] = names
    return out


def pattern_to_regex(pattern: str) -> re.Pattern:
    parts = re.split(r"(\{[a-z]+\})", pattern)
    text = "".join({"{k}": r"\d+"}.get(p, r"[^/]+") if p.startswith("{") else re.escape(p)
                   for p in parts)
    return re.compile(text + r"\Z")


def find_file(pattern: str) -> Path | None:
    regex = pattern_to_regex(pattern)
    top = ROOT / pattern.split("/")[0]
    found = sorted(p for p in top.rglob("*") if p.is_file()
                   and regex.match(p.relative_to(ROOT).as_posix()))
    return found[0] if found else None


def names_in(path: Path) -> set:
    if path.suffix == ".csv":
        return set(next(csv.reader(io.StringIO(path.read_text()))))
    data = json.loads(path.read_text())
    if isinstance(data, list):
        data = data[0]
    return set(data)


# Files that `make run` writes or the project commits; the others are made after the tests run.
MADE_BY_RUN = ("build/sensors/", "build/fab/", "est/", "models/", "build/char/",
               "build/model/{key}/check.json")


def test_the_manual_gives_every_column_and_key_of_the_files_make_run_writes():
    tables = file_tables(manual_tables())
    checked = [p for p in tables if p.startswith(MADE_BY_RUN)]
    assert len(checked) >= 9
    problems = []
    for pattern in checked:
        path = find_file(pattern)
        if path is None:
            problems.append(f"{pattern}: no such file; run `make run`")
            continue
        have, documented = names_in(path), expand(tables[pattern])
        for name in sorted(have - documented):
            problems.append(f"{pattern}: {name} is in {path.relative_to(ROOT)}, not in the manual")
        for name in sorted(documented - have):
            problems.append(f"{pattern}: the manual gives {name}, {path.relative_to(ROOT)} lacks it")
    assert problems == []


def test_a_file_pattern_matches_only_its_own_files():
    regex = pattern_to_regex("est/die{k}.json")
    assert regex.match("est/die2.json")
    assert not regex.match("est/die2.inverse.json")
    assert not regex.match("est/main/estimation/mle/die2.json")
    regex = pattern_to_regex("build/fab/{campaign}/die{k}.csv")
    assert regex.match("build/fab/c3-i20-s11-r35-3f9a2c/die1.csv")
    assert not regex.match("build/fab/c3/x/die1.csv")


def test_a_column_pattern_expands_over_parameters_and_levels():
    assert expand(["dF_{p}_{level}"]) >= {"dF_vth_n_-1", "dF_l_p_+1"}
    assert len(expand(["dF_{p}_{level}", "k_{p}"])) == 12


# package layout
def module_imports() -> dict:
    """{top-level unit of murocor: units it imports}; a unit is a module or a package."""
    import ast
    package = ROOT / "murocor"
    out = {}
    for path in package.rglob("*.py"):
        parts = path.relative_to(package).parts
        unit = parts[0].removesuffix(".py")
        if unit == "__init__":
            continue
        names = out.setdefault(unit, set())
        for node in ast.walk(ast.parse(path.read_text())):
            if not isinstance(node, ast.ImportFrom):
                continue
            if node.level == 0:
                if not (node.module or "").startswith("murocor."):
                    continue
                target = node.module.split(".")[1:]
            else:
                base = list(parts[:-1])
                base = base[:len(base) - (node.level - 1)]
                target = base + (node.module.split(".") if node.module else [])
                if not target:
                    target = [node.names[0].name]
            if target[0] != unit:
                names.add(target[0])
    return out


def layout_rows(tables: dict) -> list:
    rows = body(tables["Modules, from the top"], "Modules, from the top", ["module", "contains"])
    out = []
    for row in rows:
        units = [re.sub(r"^murocor/", "", name.strip()).removesuffix(".py").rstrip("/")
                 for name in row[0].split(",")]
        out.append(units)
    return out


def layout_problems(rows: list, imports: dict) -> list:
    rank = {unit: i for i, row in enumerate(rows) for unit in row}
    problems = [f"{unit} is not in the manual's layout" for unit in sorted(set(imports) - set(rank))]
    problems += [f"the manual's layout names {unit}, which is not in murocor/"
                 for unit in sorted(set(rank) - set(imports))]
    for unit, names in sorted(imports.items()):
        for name in sorted(names):
            if unit in rank and name in rank and rank[name] <= rank[unit]:
                problems.append(f"{unit} imports {name}, which the manual puts above it or beside it")
    return problems


def test_the_manual_states_the_package_layout_as_the_code_has_it():
    assert layout_problems(layout_rows(manual_tables()), module_imports()) == []


def test_an_import_up_the_layout_or_a_missing_module_is_named():
    rows = [["cli"], ["fab", "sensors"], ["kit"]]
    imports = {"cli": {"fab"}, "fab": {"sensors", "kit"}, "sensors": {"kit"}, "kit": {"cli"},
               "extra": set()}
    assert layout_problems(rows, imports) == [
        "extra is not in the manual's layout",
        "fab imports sensors, which the manual puts above it or beside it",
        "kit imports cli, which the manual puts above it or beside it"]
