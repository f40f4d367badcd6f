"""netgen LVS/equivalence with the kit's setup; the verdict is parsed from comp.out.

netgen exits 0 whether or not the netlists match, so the exit status means nothing here:
a pass needs "Final result: Circuits match uniquely.", no "Property errors were found." and
pins that match ("Cell pin lists are equivalent." or "...altered to match" for the top cell is
a pin mismatch only when the final result says so)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
SETUP = PDK_ROOT / PDK / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"


@dataclass
class LvsResult:
    match: bool                 # circuits match uniquely, pins match, no property errors
    unique: bool                # "Circuits match uniquely"
    property_errors: bool
    pins_match: bool
    final: str                  # netgen's "Final result:" line
    report: Path
    details: list[str] = field(default_factory=list)

    def summary(self) -> str:
        verdict = "MATCH" if self.match else "MISMATCH"
        extra = []
        if not self.unique:
            extra.append("netlists differ")
        if self.property_errors:
            extra.append("property errors")
        if not self.pins_match:
            extra.append("pins differ")
        return f"{verdict} ({'; '.join(extra) or 'unique, pins equal, no property errors'}): {self.final}"


def parse_comp_out(path: Path) -> LvsResult:
    text = path.read_text(errors="replace")
    finals = re.findall(r"^Final result:\s*(.*)$", text, flags=re.M)
    final = finals[-1].strip() if finals else "(no final result: netgen did not finish)"
    unique = final.startswith("Circuits match uniquely")
    prop = "Property errors were found" in text or "with property errors" in text
    pins_ok = "failed pin matching" not in text and "Top level cell failed" not in text
    details = [ln for ln in text.splitlines() if "(delta=" in ln or "Mismatch" in ln or "no matching" in ln][:40]
    return LvsResult(match=unique and not prop and pins_ok, unique=unique, property_errors=prop,
                     pins_match=pins_ok, final=final, report=path, details=details)


def compare(netlist1: Path, cell1: str, netlist2: Path, cell2: str, workdir: Path,
            setup: Path = SETUP, timeout: float = 900) -> LvsResult:
    """netgen -batch lvs on two netlists; copies them into workdir (netgen misbehaves when both
    sides are the same file)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    a, b = workdir / ("c1_" + Path(netlist1).name), workdir / ("c2_" + Path(netlist2).name)
    shutil.copy(netlist1, a)
    shutil.copy(netlist2, b)
    out = workdir / "comp.out"
    out.unlink(missing_ok=True)
    with open(workdir / "netgen.log", "w") as log:
        subprocess.run(["netgen", "-batch", "lvs", f"{a.name} {cell1}", f"{b.name} {cell2}", str(setup),
                        out.name, "-json"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if not out.exists():
        return LvsResult(False, False, False, False, "(netgen wrote no comp.out)", out)
    return parse_comp_out(out)
