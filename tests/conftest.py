import os
import shutil
from pathlib import Path

import pytest

from murocor.kit import Kit
from murocor.spice import Deck, Runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOM_LIB = "murocor_nom_tt_1p20V_25C"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="session")
def kit():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the SPICE tests cannot run")
    return Kit.from_env()


def run_hand_deck(kit, tmp_path, name, text):
    """Run a hand-written deck outside the cache; returns its measures."""
    return Runner(kit, tmp_path, jobs=1, use_cache=False, label=name).run([Deck(name, text)])[0]


@pytest.fixture(scope="session")
def nominal_char(kit):
    """The nominal library's measured cell, made as `make run` makes it (through the cache in
    the project's build/, so after `make run` this costs seconds)."""
    from murocor.char import characterise
    from murocor.liberty import write_all
    build = ROOT / "build"
    out = characterise(kit, CELL, "nominal", build, os.cpu_count(), 1.2, 25.0)
    write_all(build, kit, [NOM_LIB])
    return out, build / "lib" / f"{NOM_LIB}.lib"


def cell_record(cell=CELL, **change) -> dict:
    """A cell record of the form char writes (build/char/{lib}/{cell}.json), with made-up
    figures: one clock-to-Q table, every input's capacitance, no leakage. Unless `measured` is
    given, every group was measured on the record's own netlist."""
    slews = [0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 2.5074]
    loads = [0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.0648, 0.1, 0.2, 0.3]
    rec = {"cell": cell, "lib": NOM_LIB, "die": "nominal", "kit": "ihp-sg13g2", "corner": "tt",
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
    rec.update(change)
    rec.setdefault("measured", {g: rec["netlist_sha256"] for g in rec["groups"]})
    return rec
