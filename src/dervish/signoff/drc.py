"""Design-rule checks of a generated layout: Magic (drc(full)) and KLayout (the kit's
sky130A_mr.drc with FEOL, BEOL and off-grid checks). Density and fill rules are not run: the
block is not a finished tile (the _mr deck holds no density rules; fill is a chip-level step).
A layout with no transistor (no cell, no paint) holds nothing to judge: both checks raise NothingToJudge
rather than report zero errors.

    python -m dervish.signoff drc --block octal-sampler
"""
from __future__ import annotations

import os
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import PDK, PDK_ROOT
from .flow import Design, NothingToJudge, Timer, ensure_layout, magic_script

CONTENTS_SCRIPT = Path(__file__).with_name("contents_kl.py")
KLAYOUT_DECK = PDK_ROOT / PDK / "libs.tech" / "klayout" / "drc" / f"{PDK}_mr.drc"
KLAYOUT_THREADS = int(os.environ.get("DERVISH_KLAYOUT_THREADS", "2"))   # the CI machine may have 2 cores


@dataclass
class DrcResult:
    tool: str
    count: int
    rules: dict[str, int] = field(default_factory=dict)     # rule -> violations
    report: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        top = ", ".join(f"{r}: {n}" for r, n in sorted(self.rules.items(), key=lambda t: -t[1])[:6])
        return f"{self.tool} DRC: {self.count} error(s){' (' + top + ')' if top else ''}"


def magic_drc(d: Design, quiet: bool = False) -> DrcResult:
    with Timer(f"magic DRC (drc(full)) of {d.cell} in {d.dir.name}", quiet) as t:
        log = magic_script(d, "drc", "drc.tcl.j2", quiet=quiet)
    text = log.read_text(errors="replace")
    # a cell without transistor paint holds nothing to judge: a failure, never "0 error(s)"
    bbox = re.search(r"^DERVISH_DRC_BBOX <(.*)>$", text, flags=re.M)
    paint = re.search(r"^DERVISH_DRC_PAINT <(.*)>$", text, flags=re.M)
    if not bbox or not paint:
        raise RuntimeError(f"Magic DRC did not report what {d.cell} holds (bounding box, paint); see {log}")
    if not any("mos" in layer for layer in paint.group(1).split()):
        raise NothingToJudge(f"Magic DRC of {d.cell} in {d.dir}: nothing to judge (no transistor; bounding box "
                             f"{bbox.group(1)}, paint: {paint.group(1) or 'none'}); see {log}")
    m = re.search(r"^DERVISH_DRC_TOTAL <(.*)>$", text, flags=re.M)
    if not m or not m.group(1).strip().isdigit():
        raise RuntimeError(f"Magic DRC gave no count (`drc list count total`); see {log}")
    rules = {why.strip(): int(n) for n, why in re.findall(r"^DERVISH_DRC_RULE (\d+) :: (.*)$", text, flags=re.M)}
    res = DrcResult("magic", int(m.group(1)), rules, log, t.seconds)
    if res.count == 0 and rules:
        raise RuntimeError(f"Magic DRC count 0 but rules listed; see {log}")
    if not quiet:
        print(f"[dervish] {res.summary()}")
    return res


def klayout_drc(d: Design, quiet: bool = False, threads: int = KLAYOUT_THREADS) -> DrcResult:
    report = d.dir / "klayout_drc.xml"
    log = d.dir / "klayout_drc.log"
    report.unlink(missing_ok=True)
    if not KLAYOUT_DECK.is_file():
        raise RuntimeError(f"no KLayout DRC deck {KLAYOUT_DECK}")
    # contents_kl.py runs first in the same process and prints what the top cell holds (DERVISH_CONTENTS)
    cmd = ["klayout", "-b", "-rm", str(CONTENTS_SCRIPT), "-r", str(KLAYOUT_DECK), "-rd", f"input={d.gds}",
           "-rd", f"top_cell={d.cell}",
           "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
           "-rd", f"thr={threads}"]
    with Timer(f"KLayout DRC ({KLAYOUT_DECK.name}: feol, beol, offgrid; {threads} threads) of {d.cell} in {d.dir.name}",
               quiet) as t:
        with open(log, "w") as fh:
            r = subprocess.run(cmd, cwd=d.dir, stdout=fh, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    c = re.search(r"^DERVISH_CONTENTS cell=([01]) shapes=(\d+) gates=(\d+)$", text, flags=re.M)
    if not c:
        raise RuntimeError(f"KLayout did not report what {d.cell} holds in {d.gds}; see {log}")
    if c.group(1) != "1" or int(c.group(3)) == 0:
        raise NothingToJudge(f"KLayout DRC of {d.gds}: nothing to judge ("
                             + (f"no cell {d.cell}" if c.group(1) != "1" else
                                f"no transistor gate in {d.cell}; {c.group(2)} shapes") + f"); see {log}")
    if r.returncode != 0 or not report.exists():
        raise RuntimeError(f"KLayout DRC did not finish (exit {r.returncode}); see {log}")
    res = DrcResult("klayout", *parse_klayout_report(report), report=report, seconds=t.seconds)
    if not quiet:
        print(f"[dervish] {res.summary()}")
    return res


def parse_klayout_report(report: Path) -> tuple[int, dict[str, int]]:
    """Count <item> entries of a KLayout report database, per category."""
    root = ET.parse(report).getroot()
    items = root.find("items")
    cats = Counter()
    n = 0
    if items is not None:
        for it in items.findall("item"):
            n += 1
            cats[(it.findtext("category") or "?").strip("'")] += 1
    # the raw text count, as the brief defines it, must agree with the parsed one
    raw = report.read_text(errors="replace").count("<item>")
    if raw != n:
        raise RuntimeError(f"{report}: {raw} <item> tags but {n} parsed items")
    return n, dict(cats)


def run(block: str = "octal-sampler", quiet: bool = False) -> dict[str, DrcResult]:
    d = ensure_layout(block, quiet=quiet)
    return {"magic": magic_drc(d, quiet), "klayout": klayout_drc(d, quiet)}
