import json
import shutil
from pathlib import Path

import pytest

from murocor.files import source_commit
from murocor.kit import Kit
from murocor.spice import Deck, Runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOM_LIB = "murocor_nom_tt_1p20V_25C"
CELL = "sg13g2_dfrbp_1"
# what `make run` wrote: the tests only read it
MAIN_BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def kit():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the SPICE tests cannot run")
    return Kit.from_env()


def run_hand_deck(kit, tmp_path, name, text):
    """Run a hand-written deck outside the cache; returns its measures."""
    return Runner(kit, tmp_path, jobs=1, use_cache=False, label=name).run([Deck(name, text)])[0]


@pytest.fixture(scope="session")
def own_build(tmp_path_factory):
    """A build folder of this worker's own (pytest-xdist gives each worker its own tmp root)."""
    return tmp_path_factory.mktemp("build")


def main_job_file(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: the tests read the main job's outputs, so run `make run` "
                    "first", pytrace=False)
    return path


def main_job_json(path: Path) -> dict:
    try:
        record = json.loads(main_job_file(path).read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        pytest.fail(f"{path} is not valid JSON ({exc}): run `make run` again", pytrace=False)
    if not isinstance(record, dict):
        pytest.fail(f"{path} holds no record: run `make run` again", pytrace=False)
    return record


def expect_fresh(path: Path, what: str, found, now) -> None:
    if found != now:
        pytest.fail(f"{path} is stale: its {what} is {found!r}, the sources give {now!r} now; "
                    "run `make run` again", pytrace=False)


def main_job_char(kit, own: Path) -> Path:
    """The nominal cell's record from the main job, checked against the netlist char would
    write now (written into `own`), the sources' commit and the groups."""
    from murocor import netlist as nl
    from murocor.char.run import GROUPS
    from murocor.kit import sha256_file
    path = MAIN_BUILD / "char" / NOM_LIB / f"{CELL}.json"
    record = main_job_json(path)
    netlist = nl.write_cell_netlist(kit, CELL, nl.Offsets(), own / "netlist" / "nom" / f"{CELL}.sp",
                                    header=f"die nominal, corner {kit.corner}")
    expect_fresh(path, "netlist_sha256", record.get("netlist_sha256"), sha256_file(netlist))
    run = record.get("run")
    expect_fresh(path, "commit", run.get("commit") if isinstance(run, dict) else None,
                 source_commit())
    groups = record.get("groups")
    expect_fresh(path, "groups", sorted(groups) if isinstance(groups, list) else groups,
                 sorted(GROUPS))
    return path


def main_job_sensors(kit) -> tuple:
    """The CI-scale sensors run's folder and its rows by sensor, if the sources give the same run
    key and commit now."""
    import csv
    from murocor import sensors as S
    vdds = sorted(v for v, _ in S.supplies_from_liberty(kit))
    types, _ = S.check_request(kit, 21, vdds, 4, None)
    key = S.run_key(21, vdds, kit.corner, [t.name for t in types], 4)
    out = MAIN_BUILD / "sensors" / key
    roset = main_job_json(out / "roset.json")
    expect_fresh(out / "roset.json", "key", roset.get("key"), key)
    expect_fresh(out / "roset.json", "commit", roset.get("commit"), source_commit())
    with open(main_job_file(out / "sensitivity.csv"), newline="") as f:
        rows = {r["sensor"]: r for r in csv.DictReader(f)}
    return out, rows


@pytest.fixture(scope="session")
def nominal_char(kit, own_build):
    """The nominal library's measured cell from `make run`, with its Liberty written anew into
    this worker's own build folder (seconds, no ngspice)."""
    from murocor.liberty import write_all
    record_path = own_build / "char" / NOM_LIB / f"{CELL}.json"
    record_path.parent.mkdir(parents=True)
    shutil.copyfile(main_job_char(kit, own_build), record_path)
    merged, = write_all(own_build, kit, [NOM_LIB])
    return record_path, merged


def cell_record(cell=CELL, **change) -> dict:
    """A cell record of the form char writes (build/char/{lib}/{cell}.json), with made-up
    figures: one clock-to-Q table, every input's capacitance, no leakage. Unless `measured` is
    given, every group was measured on the record's own netlist."""
    slews = [0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 2.5074]
    loads = [0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.0648, 0.1, 0.2, 0.3]
    record = {"cell": cell, "lib": NOM_LIB, "die": "nominal", "kit": "ihp-sg13g2", "corner": "tt",
              "vdd": 1.2, "temp": 25.0, "estimate_sha256": None, "groups": ["clock", "pins"],
              "netlist_sha256": "a" * 64,
              "offsets": {"dvth_n_mV": 0.0, "dvth_p_mV": 0.0, "dl_n_nm": 0.0, "dl_p_nm": 0.0},
              "shipped_liberty": "sg13g2_stdcell_typ_1p20V_25C.lib", "leakage": [],
              "capacitance": {p: {"rise_pF": 0.002, "fall_pF": 0.002} for p in ("CLK", "D", "RESET_B")},
              "constraints": [],
              "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                        "timing_sense": "non_unate", "template": "TIMING_DELAY_7x7ds1",
                        "slews": slews, "loads": loads,
                        "tables": {"cell_rise": [[0.1 + 0.01 * i + 0.5 * c for c in loads]
                                                 for i in range(len(slews))]}}]}
    record.update(change)
    record.setdefault("measured", {g: record["netlist_sha256"] for g in record["groups"]})
    return record
