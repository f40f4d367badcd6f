"""The project's guard-ring rule (KLayout/pya on the GDS; the rule itself is in guardring_kl.py):
every NMOS gate inside a closed p-tap ring (tap + psdm, with closed li and met1) tied to vss,
every PMOS gate inside a closed n-well tap ring (tap + nsdm in nwell, closed li and met1) tied
to vdd. Fails on a missing ring, a ring with a gap, or a ring not tied to its supply, and on a layout
with nothing to judge (no NMOS or no PMOS gate): "no gates" is never OK."""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .flow import Design, Timer, ensure_layout

SCRIPT = Path(__file__).with_name("guardring_kl.py")


@dataclass
class GuardRingResult:
    ok: bool
    data: dict
    report: Path
    seconds: float

    @property
    def messages(self) -> list[str]:
        return self.data["p"]["messages"] + self.data["n"]["messages"]

    def summary(self) -> str:
        def part(k):
            d = self.data[k]
            rings = d["rings"]
            return (f"{d['kind']}: {d['devices']} gates, {len(rings)} ring(s) "
                    f"{'tied to ' + d['supply'] if rings and all(r['tied'] for r in rings) else ''}".rstrip())
        return f"guard rings {'OK' if self.ok else 'FAIL'} ({part('p')}; {part('n')})" + \
            ("" if self.ok else ": " + "; ".join(self.messages))


def check(d: Design, quiet: bool = False) -> GuardRingResult:
    out = d.dir / "guardring.json"
    out.unlink(missing_ok=True)
    log = d.dir / "guardring.log"
    with Timer(f"guard-ring rule of {d.cell} in {d.dir.name}", quiet) as t:
        with open(log, "w") as fh:
            r = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={d.gds}", "-rd", f"cell={d.cell}",
                                "-rd", f"out={out}", "-rd", f"script={SCRIPT.parent}"], stdout=fh, stderr=subprocess.STDOUT, timeout=900)
    if r.returncode != 0 or not out.exists():
        raise RuntimeError(f"guard-ring check did not finish (exit {r.returncode}); see {log}")
    data = json.loads(out.read_text())
    # OK only as the script's own verdict, for both kinds, each with gates to judge (a missing or garbled
    # entry is not OK)
    parts = [data.get(k) if isinstance(data.get(k), dict) else {} for k in ("p", "n")]
    ok = data.get("ok") is True and all(p.get("ok") is True and (p.get("devices") or 0) > 0 for p in parts)
    res = GuardRingResult(ok, data, out, t.seconds)
    if not quiet:
        print(f"[dervish] {res.summary()}")
    return res


def run(block: str = "octal-sampler", quiet: bool = False) -> GuardRingResult:
    return check(ensure_layout(block, quiet=quiet), quiet)
