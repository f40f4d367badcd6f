"""A block's spec table as data: rows with limit, the brief's figure, unit and conditions."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from ..blocks import BLOCKS_DIR


@dataclass(frozen=True)
class Row:
    id: str
    name: str
    brief: str
    limit: dict
    unit: str
    conditions: str

    def limit_text(self) -> str:
        f = fmt_value
        if "equals" in self.limit:
            return f"= {self.limit['equals']}"
        parts = []
        if "min" in self.limit:
            parts.append(f">= {f(self.limit['min'], self.unit)}")
        if "max" in self.limit:
            parts.append(f"<= {f(self.limit['max'], self.unit)}")
        return " and ".join(parts)

    def judge(self, value) -> tuple[bool, float | None]:
        """(pass, margin) where margin is the relative distance to the nearest limit (>0 inside)."""
        if "equals" in self.limit:
            return (value == self.limit["equals"]), None
        lo, hi = self.limit.get("min"), self.limit.get("max")
        vals = value if isinstance(value, (tuple, list)) else (value, value)
        vmin, vmax = min(vals), max(vals)
        margins = []
        ok = True
        if lo is not None:
            ok &= vmin >= lo
            margins.append((vmin - lo) / abs(lo))
        if hi is not None:
            ok &= vmax <= hi
            margins.append((hi - vmax) / abs(hi))
        return bool(ok), min(margins)


def fmt_value(v, unit: str) -> str:
    if isinstance(v, (tuple, list)):
        return " .. ".join(fmt_value(x, unit) for x in v)
    if v is None:
        return "-"
    if unit == "Hz":
        return f"{v / 1e9:.3f} GHz"
    if unit == "A":
        return f"{v * 1e3:.3f} mA"
    if unit == "s rms":
        return f"{v * 1e12:.3f} ps rms"
    if unit == "deg rms":
        return f"{v:.3f} deg rms"
    if unit == "LSB":
        return f"{v:.3f} LSB"
    if unit == "mm^2":
        return f"{v:.5f} mm^2"
    if unit == "" and isinstance(v, float) and v <= 1.0 and v >= 0.0:
        return f"{v * 100:.2f} %" if v < 1 else f"{v:.3f}"
    if isinstance(v, float):
        return f"{v:.3f}"
    return str(v)


def load(block: str, root: Path | None = None) -> list[Row]:
    """blocks/<block>/spec.yaml's rows (of the repository at `root`, default this one)."""
    blocks_dir = Path(root) / "blocks" if root is not None else BLOCKS_DIR
    data = yaml.safe_load((blocks_dir / block / "spec.yaml").read_text())
    def num(v):  # YAML 1.1 reads 1.5e9 (no exponent sign) as text: insist on numbers
        return v if isinstance(v, (int, float)) else float(v)
    return [Row(id=r["id"], name=r["name"], brief=r["brief"], limit={k: num(v) for k, v in r["limit"].items()},
                unit=r.get("unit", ""),
                conditions=r["conditions"].strip()) for r in data["rows"]]
