"""python -m dervish.views {lef|va|datasheet|all} --block NAME"""
from __future__ import annotations

import argparse
import sys
import time


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dervish.views", description="hand-over views of a block")
    ap.add_argument("what", choices=("lef", "va", "datasheet", "all"))
    ap.add_argument("--block", default="octal-sampler")
    a = ap.parse_args(argv)
    t0 = time.time()
    rc = 0
    if a.what in ("lef", "all"):
        from . import lef
        path = lef.write(a.block)
        probs = lef.check_block(a.block)
        print(f"[views] LEF {path}: " + ("checked against netlist ports and bounding box, OK" if not probs
                                         else "PROBLEMS: " + "; ".join(probs)))
        rc |= bool(probs)
    if a.what in ("va", "all"):
        from . import veriloga
        out = veriloga.build(a.block)
        ft = out["fit"]
        print(f"[views] Verilog-A {out['va']} (OSDI {out['osdi']}); frequency fit over {ft['n']} runs: "
              f"rms {ft['rms_pct']:.2f} %, worst {ft['max_pct']:.2f} %")
        for c in out["compare"]:
            print(f"[views]   {c['cond']}: transistor {c['f_tr_hz'] / 1e9:.4f} GHz, view {c['f_va_hz'] / 1e9:.4f} GHz, "
                  f"error {c['err_pct']:+.2f} % (tolerance {c['tol_pct']:g} %), phase order "
                  f"{'same' if c['order_va'] == c['order_tr'] else 'DIFFERENT'}: {'OK' if c['ok'] else 'FAIL'}")
            rc |= not c["ok"]
    if a.what in ("datasheet", "all"):
        from . import datasheet
        print(f"[views] datasheet {datasheet.write(a.block)}")
    print(f"[views] done in {time.time() - t0:.0f} s")
    return int(rc)


if __name__ == "__main__":
    sys.exit(main())
