from __future__ import annotations

import glob
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# shipped library whose header, units, thresholds and templates a corner's library takes
SHIPPED_LIB_OF_CORNER = {"tt": "typ_1p20V_25C"}


class KitError(RuntimeError):
    """The kit is missing, incomplete or asked for something it does not have."""


@dataclass
class Kit:
    root: Path                 # $PDK_ROOT
    name: str = KIT_NAME
    corner: str = "tt"

    @classmethod
    def from_env(cls, name: str = KIT_NAME, corner: str = "tt") -> "Kit":
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise KitError("PDK_ROOT is not set: export PDK_ROOT=<folder holding ihp-sg13g2>")
        return cls.at(Path(root), name=name, corner=corner)

    @classmethod
    def at(cls, root: Path, name: str = KIT_NAME, corner: str = "tt") -> "Kit":
        root = Path(root)
        if name != KIT_NAME:
            raise KitError(f"kit '{name}' is not supported: murocor runs on {KIT_NAME} only")
        if corner not in CORNERS:
            raise KitError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
        kit = cls(root=root, name=name, corner=corner)
        missing = [p for p in (kit.spiceinit, kit.models_dir / "cornerMOSlv.lib", kit.cells_spice,
                               kit.liberty_dir) if not p.exists()]
        if missing:
            raise KitError(f"kit {name} is missing under PDK_ROOT={root}: "
                           + ", ".join(str(p) for p in missing))
        return kit

    # paths
    @property
    def pdk_dir(self) -> Path:
        return self.root / self.name

    @property
    def spiceinit(self) -> Path:
        return self.pdk_dir / "libs.tech/ngspice/.spiceinit"

    @property
    def models_dir(self) -> Path:
        return self.pdk_dir / "libs.tech/ngspice/models"

    @property
    def osdi_dir(self) -> Path:
        return self.pdk_dir / "libs.tech/ngspice/osdi"

    @property
    def cells_spice(self) -> Path:
        return self.pdk_dir / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def liberty_dir(self) -> Path:
        return self.pdk_dir / "libs.ref/sg13g2_stdcell/lib"

    def model_lib_line(self) -> str:
        """The models line every deck carries: `.lib cornerMOSlv.lib mos_<corner>`."""
        return f".lib cornerMOSlv.lib mos_{self.corner}"

    def shipped_liberty_path(self, corner_lib: str | None = None) -> Path:
        key = corner_lib or SHIPPED_LIB_OF_CORNER.get(self.corner)
        if key is None:
            raise KitError(f"no shipped Liberty is known for corner {self.corner}")
        path = self.liberty_dir / f"sg13g2_stdcell_{key}.lib"
        if not path.exists():
            raise KitError(f"shipped Liberty {path} is missing")
        return path

    def liberty_files(self) -> list[Path]:
        return sorted(Path(p) for p in glob.glob(str(self.liberty_dir / "sg13g2_stdcell_*.lib")))

    # ngspice
    def env(self) -> dict:
        """Environment for ngspice. PDK_ROOT and PDK are set for the kit's .spiceinit, whatever
        the shell's PDK says."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root)
        env["PDK"] = self.name
        env.setdefault("OMP_NUM_THREADS", "1")
        return env

    def prepare_run_folder(self, folder: Path) -> None:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")

    def sourcepath(self) -> list[Path]:
        """Folders ngspice searches for .lib/.include, in the .spiceinit's order."""
        return [self.models_dir, self.cells_spice.parent]

    def osdi_files(self) -> list[Path]:
        text = self.spiceinit.read_text()
        out = []
        for m in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M):
            p = m.group(1).replace("$PDK_ROOT", str(self.root)).replace("$PDK", self.name)
            out.append(Path(p))
        return out

    # Liberty
    def shipped_liberty(self, corner_lib: str | None = None):
        """The shipped Liberty library group, read with liberty-parser."""
        return read_liberty(self.shipped_liberty_path(corner_lib))

    def cell_subckt_text(self, cell: str) -> str:
        from .netlist import parse_subckts
        subckts = parse_subckts(self.cells_spice.read_text())
        if cell not in subckts:
            raise KitError(f"cell {cell} is not in {self.cells_spice}")
        return subckts[cell].text


_PARSED: dict = {}


def read_liberty(path: Path):
    """Parse a Liberty file; a missing or garbled file raises KitError naming it. A file is parsed
    once a process while its size and time stamp stay the same; callers only read the result."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.exists():
        raise KitError(f"Liberty file {path} is missing")
    stat = path.stat()
    key = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if key in _PARSED:
        return _PARSED[key]
    try:
        lib = parse_liberty(path.read_text())
    except Exception as exc:  # liberty-parser raises its own parse errors
        raise KitError(f"Liberty file {path} could not be parsed: {exc}") from exc
    if getattr(lib, "group_name", None) != "library":
        raise KitError(f"Liberty file {path} holds no library group")
    _PARSED[key] = lib
    return lib


def unquote(v) -> str:
    """A Liberty value as plain text, without its quotes."""
    return str(v).strip().strip('"')


def cell_group(lib, cell: str):
    """The cell group named `cell` of a parsed library; KitError if it has none."""
    for g in lib.get_groups("cell"):
        if unquote(g.args[0]) == cell:
            return g
    raise KitError(f"cell {cell} is not in the shipped library")


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise KitError("ngspice is not on PATH")
    out = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60)
    m = re.search(r"ngspice-\S+", out.stdout)
    if not m:
        raise KitError(f"could not read ngspice's version from: {out.stdout[:200]!r}")
    return m.group(0)


def sha256_file(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()
