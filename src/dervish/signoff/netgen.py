"""netgen LVS/equivalence with the kit's setup; the verdict is parsed from comp.out, and the two
top cells' .subckt port lists are compared in order.

netgen exits 0 whether or not the netlists match, so the exit status means nothing here:
a pass needs "Final result: Circuits match uniquely.", no "Property errors were found." and
pins that match ("Cell pin lists are equivalent." or "...altered to match" for the top cell is
a pin mismatch only when the final result says so).

netgen pairs the top cells' pins by name, so it never compares the order of the ports on the
.subckt line; yet every positional instance (X line) of the block binds to that order (issue 39:
ph1/ph2, or vdd/vss, swapped on the schematic's .subckt line gave "Circuits match uniquely").
compare() therefore reads both .subckt lines itself (Magic's ext2spice writes the layout's ports
in their `port make` index order) and requires the same ports in the same order; a missing,
duplicated or unreadable .subckt line on either side is a failure, never a pass."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

from ..kit import PDK, PDK_ROOT
SETUP = PDK_ROOT / PDK / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"


@dataclass
class LvsResult:
    match: bool                 # circuits match uniquely, pins match (names and order), no property errors
    unique: bool                # "Circuits match uniquely"
    property_errors: bool
    pins_match: bool            # netgen's pin matching and the .subckt port order (port_problem empty)
    final: str                  # netgen's "Final result:" line
    report: Path
    details: list[str] = field(default_factory=list)
    port_problem: str = ""      # compare(): one line when the .subckt port lists differ or cannot be read
    netgen_pins: bool | None = None     # netgen's own pin verdict (None: not recorded apart from pins_match)

    def summary(self) -> str:
        verdict = "MATCH" if self.match else "MISMATCH"
        extra = []
        if not self.unique:
            extra.append("netlists differ")
        if self.property_errors:
            extra.append("property errors")
        if self.port_problem:
            extra.append(self.port_problem)
        netgen_pins = self.netgen_pins if self.netgen_pins is not None else (self.pins_match or bool(self.port_problem))
        if not netgen_pins:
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
                     pins_match=pins_ok, final=final, report=path, details=details, netgen_pins=pins_ok)


class PortsUnreadable(ValueError):
    """A netlist without exactly one readable `.subckt <cell> ports...` line."""


def subckt_ports(path: Path, cell: str) -> list[str]:
    """The ports of `.subckt <cell>` in `path`, in order: continuation (+) lines joined (comment lines
    between them skipped), parameters (name=value, `params:`) and inline comments ($, ;) dropped; the
    cell name is matched without case, as SPICE does. Raises PortsUnreadable when the file is missing or
    empty, or holds no such line, or two, or one without ports."""
    path = Path(path)
    if not path.is_file():
        raise PortsUnreadable(f"{path.name} missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(ln.strip() for ln in lines):
        raise PortsUnreadable(f"{path.name} is empty")
    found = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) < 2 or tok[0].lower() != ".subckt" or tok[1].lower() != cell.lower():
            continue
        words = tok[2:]
        for cont in lines[i + 1:]:
            s = cont.strip()
            if s.startswith("+"):
                words += s[1:].split()
            elif s and not s.startswith("*"):
                break
        ports = []
        for w in words:
            if "=" in w or w.lower() == "params:" or w[0] in "$;":
                break
            ports.append(w)
        found.append(ports)
    if not found:
        raise PortsUnreadable(f"{path.name} has no .subckt {cell} line")
    if len(found) > 1:
        raise PortsUnreadable(f"{path.name} defines .subckt {cell} {len(found)} times")
    if not found[0]:
        raise PortsUnreadable(f"{path.name}: .subckt {cell} has no ports")
    return found[0]


def port_order_problem(layout: list[str], schematic: list[str], shown: int = 4) -> str:
    """'' when both port lists hold the same names in the same order (without case, as SPICE); else one
    line naming the positions (counted from 1) that differ, at most `shown` of them."""
    a, b = [p.lower() for p in layout], [p.lower() for p in schematic]
    if a == b:
        return ""
    diffs = [(i + 1, x, y) for i, (x, y) in enumerate(zip_longest(layout, schematic, fillvalue="(none)"))
             if x.lower() != y.lower()]
    if sorted(a) == sorted(b):
        head = "port order differs"
    else:
        head = f"port lists differ ({len(a)} ports in the layout, {len(b)} in the schematic)"
    pos = "; ".join(f"position {i} layout {x}, schematic {y}" for i, x, y in diffs[:shown])
    more = f"; {len(diffs) - shown} more" if len(diffs) > shown else ""
    return f"{head}: {pos}{more}"


def compare_ports(netlist1: Path, cell1: str, netlist2: Path, cell2: str) -> str:
    """'' when `.subckt cell1` of netlist1 (the layout) and `.subckt cell2` of netlist2 (the schematic)
    list the same ports in the same order; else the one-line reason (also when a line cannot be read)."""
    try:
        lay = subckt_ports(netlist1, cell1)
    except PortsUnreadable as e:
        return f"layout ports unreadable: {e}"
    try:
        sch = subckt_ports(netlist2, cell2)
    except PortsUnreadable as e:
        return f"schematic ports unreadable: {e}"
    return port_order_problem(lay, sch)


def _failed(final: str, report: Path, port_problem: str = "") -> LvsResult:
    return LvsResult(False, False, False, False, final, report, port_problem=port_problem, netgen_pins=False)


def compare(netlist1: Path, cell1: str, netlist2: Path, cell2: str, workdir: Path,
            setup: Path = SETUP, timeout: float = 900) -> LvsResult:
    """netgen -batch lvs on two netlists (netlist1: the layout side), then the .subckt port order of both
    top cells (compare_ports); copies the netlists into workdir (netgen misbehaves when both sides are the
    same file). A missing netlist or setup file, a netgen that writes no comp.out or runs past `timeout` is a
    MISMATCH."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "comp.out"
    out.unlink(missing_ok=True)
    ports = compare_ports(netlist1, cell1, netlist2, cell2)
    for p in (netlist1, netlist2, setup):
        if not Path(p).is_file():
            return _failed(f"(netgen not run: {Path(p).name} missing)", out, ports)
    a, b = workdir / ("c1_" + Path(netlist1).name), workdir / ("c2_" + Path(netlist2).name)
    shutil.copy(netlist1, a)
    shutil.copy(netlist2, b)
    try:
        with open(workdir / "netgen.log", "w") as log:
            subprocess.run(["netgen", "-batch", "lvs", f"{a.name} {cell1}", f"{b.name} {cell2}", str(setup),
                            out.name, "-json"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        return _failed(f"(netgen timed out after {timeout:.0f} s)", out, ports)
    if not out.exists():
        return _failed("(netgen wrote no comp.out)", out, ports)
    res = parse_comp_out(out)
    if ports:
        res.port_problem = ports
        res.pins_match = res.match = False
    return res
