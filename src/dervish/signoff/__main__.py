"""python -m dervish.signoff {layout,drc,lvs,pex,report} [--block NAME]

Exit status 0 only when the step passes (DRC: zero errors in Magic and KLayout and the guard-ring
rule holds; LVS: circuits match uniquely with equal pins and no property errors; pex: the
extracted netlists exist with the schematic's subckt and ports). A step that cannot run, or whose layout
holds nothing to judge, ends in one FAIL line naming why (exit 1)."""
from __future__ import annotations

import argparse
import subprocess
import sys
import time

from ..kit import require


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    ap = argparse.ArgumentParser(prog="python -m dervish.signoff", description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["layout", "drc", "lvs", "pex", "report"])
    ap.add_argument("--block", default="octal-sampler")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        ok = _step(a)
    except (RuntimeError, OSError, subprocess.SubprocessError) as e:
        # a tool that did not finish or is missing, a layout with nothing to judge: never a pass
        why = str(e).splitlines()[0] if str(e) else type(e).__name__
        print(f"[dervish] {a.step} {a.block}: FAIL ({why}) in {time.monotonic() - t0:.1f} s")
        return 1
    if ok is None:
        return 2
    print(f"[dervish] {a.step} {a.block}: {'PASS' if ok else 'FAIL'} in {time.monotonic() - t0:.1f} s")
    return 0 if ok else 1


def _step(a) -> bool | None:
    """Run one step; its verdict (None: the step does not apply to the block)."""
    ok = True
    if a.step == "layout":
        from .flow import build_block
        r = build_block(a.block)
        print(f"[dervish] layout: {r['gds']} and {r['mag']} (script {r['tcl']})")
    elif a.step == "drc":
        from . import drc, guardring
        from .flow import ensure_layout
        d = ensure_layout(a.block)
        m, k, g = drc.magic_drc(d), drc.klayout_drc(d), guardring.check(d)
        ok = m.clean and k.clean and g.ok
    elif a.step == "lvs":
        from . import lvs
        ok = lvs.run(a.block).match
    elif a.step == "pex":
        from . import extract
        r = extract.run(a.block)
        ar = extract.area(a.block)
        print(f"[dervish] area: {ar['width_um']:.2f} x {ar['height_um']:.2f} um = {ar['um2']:.0f} um^2 = {ar['mm2']:.5f} mm^2")
    elif a.step == "report" and __import__("dervish.blocks", fromlist=["kind"]).kind(a.block) == "interpolator":
        print(f"[dervish] {a.block}: its layout figures are in reports/{a.block}-signoff.md (make signoff BLOCK={a.block})",
              file=sys.stderr)
        return None
    elif a.step == "report":
        from . import report
        _, ok = report.write(a.block)
    return ok


if __name__ == "__main__":
    sys.exit(main())
