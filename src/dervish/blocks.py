"""Named blocks: blocks/<name>/block.yaml is the one source of each block's parameters."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import REPO
from .generators.params import OutputBuffer, ParamError, RingParams, TrimParams

BLOCKS_DIR = REPO / "blocks"


@dataclass(frozen=True)
class Load:
    wn: float
    wp: float
    l: float
    cout_ff: float
    # "shared": the sampler buffers sit on the block's vdd (i(vdd) counts them too);
    # "separate": they have their own bench rail, so i(vdd) is the block's own supply current
    supply: str = "shared"

    def __post_init__(self):
        if self.supply not in ("shared", "separate"):
            raise ParamError(f"load supply must be 'shared' or 'separate', not {self.supply!r}")

    @property
    def rail(self) -> str:
        return "vdd" if self.supply == "shared" else "vload"


@dataclass(frozen=True)
class Block:
    name: str
    dir: Path
    params: RingParams
    load: Load
    bench: dict
    raw: dict

    @property
    def netlist_path(self) -> Path:
        return self.dir / f"{self.name}.spice"

    @property
    def nominal_code(self) -> int:
        return int(self.bench.get("nominal_code", 0))

    @property
    def intended_mode(self) -> int | None:
        return self.raw.get("intended_mode")


def kind(name: str) -> str:
    """A block's kind: "ring" (an FRO/MFRO, the default) or "interpolator" (blocks/phase-interp)."""
    path = BLOCKS_DIR / name / "block.yaml"
    return str(_read_yaml(path).get("kind", "ring")) if path.exists() else "ring"


def names() -> list[str]:
    """The ring blocks (every bench, generator test and layout of a ring takes these)."""
    return [n for n in all_names() if kind(n) == "ring"]


def all_names() -> list[str]:
    """Every block: the rings and the blocks beside them (phase-interp)."""
    return sorted(p.parent.name for p in BLOCKS_DIR.glob("*/block.yaml"))


def params_from_dict(name: str, ring: dict) -> RingParams:
    ring = dict(ring)
    trim = ring.pop("trim", None)
    ob = ring.pop("output_buffer", None)
    return RingParams(name=name, trim=TrimParams(**trim) if trim else None,
                      output_buffer=OutputBuffer(**ob) if ob else None,
                      alpha=tuple(ring.pop("alpha")), **ring)


def _merge(base: dict, over: dict) -> dict:
    out = dict(base)
    for k, v in over.items():
        out[k] = _merge(base[k], v) if isinstance(v, dict) and isinstance(base.get(k), dict) else v
    return out


def load(name: str, config: Path | None = None) -> Block:
    """blocks/<name>/block.yaml, or another configuration of the same block (a design candidate)."""
    path = Path(config) if config else BLOCKS_DIR / name / "block.yaml"
    if not path.exists():
        if config:
            raise ParamError(f"no such configuration {path}")
        raise ParamError(f"unknown block {name!r}; known: {', '.join(all_names())}")
    if config is None and kind(name) != "ring":
        raise ParamError(f"{name} is not a ring block (kind {kind(name)}); its benches read it (dervish.benches.interp)")
    raw = _read_yaml(path)
    if "based_on" in raw:           # a candidate: only what differs from the block's own configuration
        base_path = path.parent / str(raw.pop("based_on"))
        if not base_path.is_file():
            raise ParamError(f"{path}: based_on names {base_path}, which does not exist")
        raw = _merge(_read_yaml(base_path), raw)
    try:
        params = params_from_dict(name, raw["ring"])
        return Block(name=name, dir=path.parent, params=params, load=Load(**raw["load"]),
                     bench=raw.get("bench", {}), raw=raw)
    except KeyError as e:
        raise ParamError(f"{path}: no {e.args[0]!r} section") from None
    except TypeError as e:
        raise ParamError(f"{path}: {e}") from None


def _read_yaml(path: Path) -> dict:
    """A configuration file as a mapping; malformed YAML is a ParamError naming the file and line."""
    try:
        raw = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" line {mark.line + 1}" if mark is not None else ""
        raise ParamError(f"{path}:{where} malformed YAML ({getattr(e, 'problem', None) or type(e).__name__})") from None
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: not a YAML mapping of block parameters")
    return raw
