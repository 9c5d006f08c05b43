from __future__ import annotations

import re
from dataclasses import dataclass, field, asdict
from pathlib import Path

from .files import write_atomic

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PARAMS = ("dvth_n_mV", "dvth_p_mV", "dl_n_nm", "dl_p_nm")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Offsets:
    """Global offsets of one die (mV, nm)."""
    dvth_n_mV: float = 0.0
    dvth_p_mV: float = 0.0
    dl_n_nm: float = 0.0
    dl_p_nm: float = 0.0

    def vth_mV(self, kind: str) -> float:
        return self.dvth_n_mV if kind == "n" else self.dvth_p_mV

    def l_nm(self, kind: str) -> float:
        return self.dl_n_nm if kind == "n" else self.dl_p_nm

    def is_zero(self) -> bool:
        return all(v == 0.0 for v in asdict(self).values())

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass
class Device:
    inst: str          # the kit's instance name without its leading X, e.g. "N11"
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: list       # [(name, value-string)] in the kit's order
    line_no: int

    def param(self, name: str) -> str:
        for k, v in self.params:
            if k.lower() == name.lower():
                return v
        raise NetlistError(f"device X{self.inst} has no parameter {name}")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list                      # body lines, continuation lines joined
    devices: list = field(default_factory=list)

    @property
    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, ".ends"])


_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix, e.g. '130.00n' -> 1.3e-07."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[afpnumkgt])?[a-zA-Z]*\s*",
                     text, re.I)
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _logical_lines(text: str):
    """Lines with '+' continuations joined; comments dropped. Yields (line_no, line)."""
    buf, start = None, 0
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if buf is None:
                raise NetlistError(f"line {i}: continuation with nothing before it")
            buf += " " + line.lstrip()[1:].strip()
            continue
        if buf is not None:
            yield start, buf
        buf, start = line.strip(), i
    if buf is not None:
        yield start, buf


def parse_subckts(text: str) -> dict:
    """Every `.subckt` of a SPICE file, with its MOS devices parsed."""
    out, current = {}, None
    for line_no, line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"line {line_no}: .subckt without a name")
            ports = [p for p in words[2:] if "=" not in p]
            current = Subckt(name=words[1], ports=ports, lines=[])
        elif low.startswith(".ends"):
            if current is None:
                raise NetlistError(f"line {line_no}: .ends outside a .subckt")
            out[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
            words = line.split()
            if words[0][0] in "xX":
                model = next((w for w in words[1:] if "=" not in w and w.lower() in MOS_MODELS),
                             None)
                if model is not None:
                    at = words.index(model)
                    if at != 5:
                        raise NetlistError(f"line {line_no}: MOS instance {words[0]} has {at - 1} "
                                           "nodes, not 4")
                    params = []
                    for word in words[at + 1:]:
                        if "=" not in word:
                            raise NetlistError(f"line {line_no}: unexpected token {word!r} in "
                                               f"{words[0]}")
                        k, v = word.split("=", 1)
                        params.append((k, v))
                    current.devices.append(Device(inst=words[0][1:],
                                                  kind=MOS_MODELS[model.lower()], drain=words[1],
                                                  gate=words[2], source=words[3], bulk=words[4],
                                                  model=model, params=params, line_no=line_no))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return out


def _format(x: float) -> str:
    return f"{x:.6g}"


def _device_lines(device: Device, dvth_mV: float, dl_nm: float) -> list:
    """The series gate source and the edited instance for one device."""
    inner_gate = f"{device.inst}_g"
    # the NMOS source lowers the gate and the PMOS source raises it, so a positive dvth weakens both
    volts = _format(dvth_mV * 1e-3)
    if device.kind == "n":
        source = f"V{device.inst}_vt {device.gate} {inner_gate} DC {volts}"
    else:
        source = f"V{device.inst}_vt {inner_gate} {device.gate} DC {volts}"
    params = []
    for k, v in device.params:
        if k.lower() == "l":
            l_nm = spice_number(v) * 1e9 + dl_nm
            if l_nm <= 0:
                raise NetlistError(f"X{device.inst}: l + dl = {l_nm:.3f} nm is not positive")
            v = f"{_format(l_nm)}n"
        params.append(f"{k}={v}")
    instance = (f"X{device.inst} {device.drain} {inner_gate} {device.source} {device.bulk} "
                f"{device.model} {' '.join(params)}")
    return [source, instance]


def _rewrite(sub: Subckt, name: str, per_device) -> str:
    """Rewrite every MOS instance of `sub`; other lines are kept as the kit has them."""
    by_name = {f"x{d.inst}".lower(): d for d in sub.devices}
    out, done = [f".subckt {name} {' '.join(sub.ports)}"], 0
    for line in sub.lines:
        device = by_name.get(line.split()[0].lower())
        if device is None:
            out.append(line)
            continue
        dvth, dl = per_device(device)
        out.extend(_device_lines(device, dvth, dl))
        done += 1
    if done != len(sub.devices):
        raise NetlistError(f"{sub.name}: rewrote {done} of {len(sub.devices)} devices")
    out.append(".ends")
    return "\n".join(out)


def cell_subckt(sub: Subckt, offsets: Offsets, name: str | None = None) -> str:
    """Per-cell form: the kit's name and ports, one global offset per device type."""
    return _rewrite(sub, name or sub.name,
                    lambda d: (offsets.vth_mV(d.kind), offsets.l_nm(d.kind)))


def flat_subckt(sub: Subckt, name: str, per_transistor: dict, offsets: Offsets = Offsets()) -> str:
    """Flat form: one value a transistor. per_transistor maps the kit's instance name (e.g. 'N11')
    to (dvth_mV, dl_nm), added to the global offsets. An unknown instance name is an error."""
    known = {d.inst for d in sub.devices}
    unknown = set(per_transistor) - known
    if unknown:
        raise NetlistError(f"{sub.name} has no device(s) {', '.join(sorted(unknown))}")

    def value(d):
        dvth, dl = per_transistor.get(d.inst, (0.0, 0.0))
        return offsets.vth_mV(d.kind) + dvth, offsets.l_nm(d.kind) + dl
    return _rewrite(sub, name, value)


def write_cell_netlist(kit, cell: str, offsets: Offsets, path: Path, header: str = "") -> Path:
    """Write the cell's rewritten .subckt alone to `path`, under a header giving its offsets."""
    text = cell_subckt(kit_subckt(kit, cell), offsets)
    head = [f"* {cell}: written by murocor.netlist (generated; do not edit)",
            f"* global offsets: " + ", ".join(f"{k}={v:g}" for k, v in offsets.as_dict().items())]
    if header:
        head += [f"* {h}" for h in header.splitlines()]
    write_atomic(path, "\n".join(head) + "\n" + text + "\n")
    return path


def kit_subckt(kit, cell: str) -> Subckt:
    try:
        subs = parse_subckts(kit.cells_spice.read_text())
    except NetlistError as exc:
        raise NetlistError(f"{kit.cells_spice}: {exc}") from None
    if cell not in subs:
        raise NetlistError(f"cell {cell} is not in {kit.cells_spice}")
    return subs[cell]
