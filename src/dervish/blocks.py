"""Named blocks: blocks/<name>/block.yaml is the one source of each block's parameters."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import REPO
from .generators.params import ParamError, RingParams, TrimParams

BLOCKS_DIR = REPO / "blocks"


@dataclass(frozen=True)
class Load:
    wn: float
    wp: float
    l: float
    cout_ff: float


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


def names() -> list[str]:
    return sorted(p.parent.name for p in BLOCKS_DIR.glob("*/block.yaml"))


def params_from_dict(name: str, ring: dict) -> RingParams:
    ring = dict(ring)
    trim = ring.pop("trim", None)
    return RingParams(name=name, trim=TrimParams(**trim) if trim else None,
                      alpha=tuple(ring.pop("alpha")), **ring)


def load(name: str) -> Block:
    path = BLOCKS_DIR / name / "block.yaml"
    if not path.exists():
        raise ParamError(f"unknown block {name!r}; known: {', '.join(names())}")
    raw = yaml.safe_load(path.read_text())
    params = params_from_dict(name, raw["ring"])
    return Block(name=name, dir=path.parent, params=params, load=Load(**raw["load"]),
                 bench=raw.get("bench", {}), raw=raw)
