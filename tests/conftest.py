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
