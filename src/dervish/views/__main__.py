"""python -m dervish.views {lef|va|datasheet|all} --block NAME"""
from __future__ import annotations

import argparse
import sys
import time

from ..kit import require


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    ap = argparse.ArgumentParser(prog="python -m dervish.views", description="hand-over views of a block")
    ap.add_argument("what", choices=("lef", "va", "datasheet", "all"))
    ap.add_argument("--block", default="octal-sampler")
    a = ap.parse_args(argv)
    from ..blocks import kind
    t0 = time.time()
    rc = 0
    if a.what in ("lef", "all"):
        from . import lef
        path = lef.write(a.block)
        probs = lef.check_block(a.block)
        print(f"[views] LEF {path}: " + ("checked against netlist ports and bounding box, OK" if not probs
                                         else "PROBLEMS: " + "; ".join(probs)))
        rc |= bool(probs)
    if a.what in ("va", "all") and kind(a.block) == "interpolator":
        from . import interp_va
        out = interp_va.build(a.block)
        print(f"[views] Verilog-A {out['va']} (OSDI {out['osdi']}), tables at "
              + ", ".join(c["label"] for c in out["data"]["corners"]))
        for c in out["compare"]:
            if "failed" in c:
                print(f"[views]   {c['cond']}: the view's run did not measure: {c['failed']}: FAIL")
            else:
                w = c["worst"]
                print(f"[views]   {c['cond']}: view - transistor, worst code: phase {w['phase_lsb']:+.3f} LSB "
                      f"(tolerance {interp_va.TOL_LSB:g}), duty {100 * w['duty']:+.2f} %-points "
                      f"(tolerance {100 * interp_va.TOL_DUTY:g}), current {100 * w['idd_rel']:+.2f} % "
                      f"(tolerance {100 * interp_va.TOL_IDD_REL:g}); DNL {c['dnl'][0]:.3f} / {c['dnl'][1]:.3f}, "
                      f"INL {c['inl'][0]:.3f} / {c['inl'][1]:.3f} LSB: {'OK' if c['ok'] else 'FAIL'}")
            rc |= not c["ok"]
        pv = out["pair"]
        print(f"[views]   beside {pv.get('trim_code', '?')}-trimmed octal-sampler view, {pv['cond']}: "
              + (f"the run did not measure: {pv['failed']}" if "failed" in pv else
                 f"{pv['freq_hz'] / 1e9:.4f} GHz, DNL {pv['dnl']:.3f} (table {pv['table_dnl']:.3f}), INL {pv['inl']:.3f} "
                 f"(table {pv['table_inl']:.3f}) LSB, worst INL/DNL difference {pv['worst_lsb']:.3f} LSB")
              + f": {'OK' if pv['ok'] else 'FAIL'}")
        rc |= not pv["ok"]
    elif a.what in ("va", "all"):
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
