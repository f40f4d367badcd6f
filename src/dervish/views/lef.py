"""LEF view: Magic's `lef write` on the generated layout, with pin directions and uses set as
Magic port properties first (templates/views/lef.tcl.j2), and a checker that holds the LEF against
the netlist's ports and the layout's bounding box.

    python -m dervish.views lef --block octal-sampler      # writes blocks/<block>/<cell>.lef
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import blocks
from ..generators.params import RingParams
from . import build_dir, env

SIZE_TOL_UM = 0.005          # one LEF database unit of Magic's output (0.005 um)


def pin_roles(p) -> dict[str, tuple[str, str]]:
    """{port: (LEF DIRECTION, LEF USE)} for a block, in the schematic's port order: a ring block
    (RingParams: the phases are its outputs) or the phase interpolator (InterpParams: the phases and the
    code bits are its inputs, out its output)."""
    ring = isinstance(p, RingParams)
    roles = {}
    for name in p.ports:
        if name == "vdd":
            roles[name] = ("INOUT", "POWER")
        elif name == "vss":
            roles[name] = ("INOUT", "GROUND")
        elif name.startswith("ph"):
            roles[name] = ("OUTPUT" if ring else "INPUT", "SIGNAL")
        elif (ring and name.startswith("trim")) or (not ring and re.fullmatch(r"c\d+", name)):
            roles[name] = ("INPUT", "SIGNAL")
        elif not ring and name == "out":
            roles[name] = ("OUTPUT", "SIGNAL")
        else:
            raise ValueError(f"no LEF role for port {name}")
    return roles


_MAGIC_CLASS = {"INOUT": "inout", "OUTPUT": "output", "INPUT": "input"}


def load(block: str):
    """A block's configuration, ring or interpolator (both have .dir, .params, .netlist_path)."""
    if blocks.kind(block) == "ring":
        return blocks.load(block)
    from ..benches.interp import load as load_interp
    return load_interp(block)


def lef_path(block: str) -> Path:
    b = load(block)
    return b.dir / f"{b.params.subckt}.lef"


def write(block: str = "octal-sampler", quiet: bool = False, dest: Path | None = None) -> Path:
    """Build (or reuse) the layout, write its LEF with Magic, copy it to `dest` (default
    blocks/<block>/<cell>.lef, the committed view)."""
    from ..layout.magic import run_magic
    from ..signoff.flow import Timer, ensure_layout
    d = ensure_layout(block, quiet=quiet)
    out = build_dir(block)
    roles = pin_roles(d.params)
    lef = out / f"{d.cell}.lef"
    lef.unlink(missing_ok=True)
    pins = [{"name": n, "cls": _MAGIC_CLASS[dr], "use": u.lower()} for n, (dr, u) in roles.items()]
    tcl = out / "lef.tcl"
    tcl.write_text(env().get_template("lef.tcl.j2").render(cell=d.cell, mag=str(d.mag.with_suffix("")),
                                                          lef=lef.name, pins=pins))
    log = out / "lef.log"
    with Timer(f"magic lef write for {d.cell}", quiet):
        run_magic(tcl, out, log)
    text = log.read_text(errors="replace")
    if "VIEWS-ERROR" in text or not lef.exists():
        raise RuntimeError(f"LEF not written cleanly; see {log}")
    dest = Path(dest or lef_path(block))
    shutil.copy(lef, dest)
    return dest


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    layers: list[str] = field(default_factory=list)
    rects: int = 0


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float]
    origin: tuple[float, float]
    pins: dict[str, LefPin]
    obs_layers: list[str]


def parse(path: Path) -> LefMacro:
    """The first MACRO of a LEF file: SIZE, ORIGIN, pins (direction, use, port layers), OBS layers."""
    lines = [ln.strip() for ln in Path(path).read_text().splitlines()]
    name, size, origin = None, None, (0.0, 0.0)
    pins: dict[str, LefPin] = {}
    obs: list[str] = []
    cur: LefPin | None = None
    in_obs = False
    for ln in lines:
        t = ln.rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO" and name is None:
            name = t[1]
        elif t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "ORIGIN":
            origin = (float(t[1]), float(t[2]))
        elif t[0] == "PIN":
            cur = pins.setdefault(t[1], LefPin(t[1]))
        elif t[0] == "END" and cur is not None and len(t) > 1 and t[1] == cur.name:
            cur = None
        elif t[0] == "DIRECTION" and cur is not None:
            cur.direction = t[1]
        elif t[0] == "USE" and cur is not None:
            cur.use = t[1]
        elif t[0] == "OBS":
            in_obs = True
        elif t[0] == "END" and in_obs and len(t) == 1:
            in_obs = False
        elif t[0] == "LAYER":
            if cur is not None:
                cur.layers.append(t[1])
            elif in_obs:
                obs.append(t[1])
        elif t[0] in ("RECT", "POLYGON") and cur is not None:
            cur.rects += 1
    if name is None or size is None:
        raise ValueError(f"{path}: no MACRO with a SIZE")
    return LefMacro(name=name, size=size, origin=origin, pins=pins, obs_layers=obs)


def netlist_ports(spice: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    if not m:
        raise ValueError(f"{spice}: no .subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]


METAL = {"met1", "met2", "met3", "met4", "met5", "li1"}


def check(lef: Path, netlist: Path, cell: str, bbox_um: tuple[float, float],
          roles: dict[str, tuple[str, str]]) -> list[str]:
    """Problems of a LEF against the netlist's ports, the expected roles and the layout's
    bounding box (width, height in um); empty when it agrees."""
    m = parse(lef)
    ports = netlist_ports(netlist, cell)
    probs = []
    if m.name != cell:
        probs.append(f"MACRO {m.name}, netlist cell {cell}")
    missing = [p for p in ports if p not in m.pins]
    extra = [p for p in m.pins if p not in ports]
    if missing:
        probs.append(f"netlist ports without a LEF pin: {missing}")
    if extra:
        probs.append(f"LEF pins that are no netlist port: {extra}")
    for name, pin in m.pins.items():
        if name in roles:
            d, u = roles[name]
            if (pin.direction, pin.use) != (d, u):
                probs.append(f"pin {name}: DIRECTION {pin.direction or '-'} USE {pin.use or '-'}, expected {d} {u}")
        if not pin.rects or not set(pin.layers) & METAL:
            probs.append(f"pin {name}: no shape on metal (layers {pin.layers})")
    for i, (got, want) in enumerate(zip(m.size, bbox_um)):
        if abs(got - want) > SIZE_TOL_UM:
            probs.append(f"SIZE {'width' if i == 0 else 'height'} {got:.3f} um, layout bounding box {want:.3f} um")
    return probs


def check_block(block: str = "octal-sampler", lef: Path | None = None) -> list[str]:
    from ..signoff.extract import area
    b = load(block)
    a = area(block)
    return check(lef or lef_path(block), b.netlist_path, b.params.subckt, (a["width_um"], a["height_um"]),
                 pin_roles(b.params))
