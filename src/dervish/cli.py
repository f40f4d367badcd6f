"""Command line: `dervish <command> ...`. Bad input: one line on stderr, exit 2."""
from __future__ import annotations

import argparse
import json
import sys


class UsageError(Exception):
    """Bad input from the user: reported in one line, exit status 2."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, never a usage dump
        raise UsageError(message)


def parse_floats(text: str, what: str) -> list[float]:
    try:
        return [float(t) for t in text.replace(" ", "").split(",") if t != ""]
    except ValueError:
        raise UsageError(f"{what} must be comma-separated numbers, got {text!r}") from None


# ---------------------------------------------------------------- mode / modemap
def _alpha_from_args(args) -> list[float]:
    if args.alpha is not None and (args.stages is not None or args.ff is not None):
        raise UsageError("give either --alpha or --stages/--ff, not both")
    if args.alpha is not None:
        return parse_floats(args.alpha, "--alpha")
    if args.stages is None:
        raise UsageError("give --alpha a1,...,aN-1 or --stages N [--ff A]")
    from .model import single_ff_vector
    try:
        return single_ff_vector(args.stages, args.ff or 0.0)
    except ValueError as e:
        raise UsageError(str(e)) from None


def cmd_mode(args):
    from .model import analyse
    alpha = _alpha_from_args(args)
    try:
        res = analyse(alpha, dcgain=args.dcgain, latch_rule=args.latch_rule)
    except ValueError as e:
        raise UsageError(str(e)) from None
    out = res.scalar()
    if args.json:
        print(json.dumps(out))
        return 0
    names = {1: "admissible", 0: "-", -1: "LATCH"}
    print(f"alpha = {alpha}  N = {res.n}  DC gain = {args.dcgain:g}  latch rule = {args.latch_rule}")
    print(f"{'mode':>4} {'theta/pi':>9} {'gain':>9} {'gamma/pi':>9}  flag")
    for m in out["modes"]:
        print(f"{m['k']:>4} {2 * m['k'] / res.n:9.4f} {m['gain']:9.4f} {m['gamma']:9.4f}  {names[m['flag']]}")
    print(f"dominant mode: {out['dominant']}  f0/fT = {out['f_norm']:.4f}  margin = {out['margin']:.3f}")
    return 0


def cmd_modemap(args):
    import numpy as np

    from .model.modemap import format_map, mode_map, parse_sweep
    base = parse_floats(args.alpha, "--alpha") if args.alpha else None
    if base is None:
        raise UsageError("--alpha is required (names like a4 allowed for swept paths)")
    if not args.sweep:
        raise UsageError("give at least one --sweep aK=min:max:points")
    sweeps = {}
    try:
        for s in args.sweep:
            k, vals = parse_sweep(s, len(base))
            sweeps[k] = vals
    except ValueError as e:
        raise UsageError(str(e)) from None
    try:
        res, axes = mode_map(base, sweeps, dcgain=args.dcgain, latch_rule=args.latch_rule)
    except ValueError as e:
        raise UsageError(str(e)) from None
    keys = list(sweeps)
    print(format_map(res, axes, keys))
    vals, counts = np.unique(res.dominant, return_counts=True)
    print("mode counts: " + ", ".join(f"mode {v}: {c}" for v, c in zip(vals, counts)))
    if args.output:
        if len(keys) != 2:
            raise UsageError("-o needs exactly two sweeps")
        from pathlib import Path
        from .model.modemap import plot_maps
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        plot_maps(res, axes, keys, args.output)
        print(f"wrote {args.output}")
    return 0


def build_parser():
    p = _Parser(prog="dervish", description=__doc__)
    sub = p.add_subparsers(dest="cmd", parser_class=_Parser)

    m = sub.add_parser("mode", help="mode model for one alpha vector")
    m.add_argument("--alpha")
    m.add_argument("--stages", type=int)
    m.add_argument("--ff", type=float)
    m.add_argument("--dcgain", type=float, default=15.0)
    m.add_argument("--latch-rule", choices=["mfile", "physical"], default="mfile")
    m.add_argument("--json", action="store_true")
    m.set_defaults(func=cmd_mode)

    mm = sub.add_parser("modemap", help="dominant-mode map over swept paths")
    mm.add_argument("--alpha", type=lambda s: ",".join("0" if t.strip().lower().startswith("a") else t
                                                       for t in s.split(",")))
    mm.add_argument("--sweep", action="append")
    mm.add_argument("--dcgain", type=float, default=15.0)
    mm.add_argument("--latch-rule", choices=["mfile", "physical"], default="mfile")
    mm.add_argument("-o", "--output")
    mm.set_defaults(func=cmd_modemap)

    for register in _EXTRA_COMMANDS:
        register(sub)
    return p


_EXTRA_COMMANDS = []


def check_kit() -> None:
    """Every command starts here: the process kit $PDK_ROOT/$PDK must exist (the benches, layout and
    sign-off read their models and rule decks from it)."""
    from .kit import missing
    why = missing()
    if why:
        raise UsageError(why)


def main(argv=None) -> int:
    from .generators.params import ParamError
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        if not getattr(args, "func", None):
            raise UsageError("give a command: " + ", ".join(sorted(parser._subparsers._group_actions[0].choices)))
        check_kit()
        return int(args.func(args) or 0)
    except (UsageError, ParamError) as e:
        print(f"dervish: error: {str(e).splitlines()[0] if str(e) else type(e).__name__}", file=sys.stderr)
        return 2



# ---------------------------------------------------------------- netlist
def cmd_netlist(args):
    from . import blocks
    from .generators import ParamError, RingParams, TrimParams, netlist
    try:
        if args.block and args.block in blocks.all_names() and blocks.kind(args.block) == "interpolator":
            from .benches.interp import load as load_interp
            from .generators import interp_netlist
            if any(v is not None for v in (args.stages, args.alpha, args.wn, args.wp, args.l)):
                raise UsageError("give a block name or --stages/--alpha/..., not both")
            text = interp_netlist(load_interp(args.block).params, backend=args.backend)
            if args.output:
                from pathlib import Path
                Path(args.output).parent.mkdir(parents=True, exist_ok=True)
                Path(args.output).write_text(text)
                print(f"wrote {args.output}")
            else:
                sys.stdout.write(text)
            return 0
        if args.block:
            if any(v is not None for v in (args.stages, args.alpha, args.wn, args.wp, args.l)):
                raise UsageError("give a block name or --stages/--alpha/..., not both")
            p = blocks.load(args.block).params
        else:
            if args.stages is None or args.alpha is None:
                raise UsageError("give a block name, or --stages N --alpha a1,... [--wn --wp --l --fingers]")
            kw = {k: getattr(args, k) for k in ("wn", "wp", "l", "fingers") if getattr(args, k) is not None}
            trim = TrimParams(bits=args.trim_bits, path=args.trim_path) if args.trim_bits else None
            p = RingParams(name=args.name, stages=args.stages, alpha=tuple(parse_floats(args.alpha, "--alpha")),
                           trim=trim, **kw)
        text = netlist(p, backend=args.backend)
    except ParamError as e:
        raise UsageError(str(e)) from None
    if args.output:
        from pathlib import Path
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        print(f"wrote {args.output}  realised alpha {[round(a, 4) for a in p.realised_alpha(0)]}")
    else:
        sys.stdout.write(text)
    return 0


def _register_netlist(sub):
    n = sub.add_parser("netlist", help="SKY130 netlist of a named block or an ad-hoc ring")
    n.add_argument("block", nargs="?")
    n.add_argument("--backend", default="auto")
    n.add_argument("-o", "--output")
    n.add_argument("--stages", type=int)
    n.add_argument("--alpha")
    n.add_argument("--wn", type=float)
    n.add_argument("--wp", type=float)
    n.add_argument("--l", type=float)
    n.add_argument("--fingers", type=int)
    n.add_argument("--trim-bits", type=int, default=0)
    n.add_argument("--trim-path", type=int, default=2)
    n.add_argument("--name", default="ring")
    n.set_defaults(func=cmd_netlist)


_EXTRA_COMMANDS.append(_register_netlist)



# ---------------------------------------------------------------- sim
def cmd_sim(args):
    from . import blocks
    from .benches.conditions import PROCESS, Condition
    from .benches.tran import run_starts
    from .generators import ParamError
    if args.corner not in PROCESS:
        raise UsageError(f"unknown corner {args.corner!r} (choose {', '.join(PROCESS)})")
    if not 1.0 <= args.vdd <= 2.0:
        raise UsageError("--vdd must be within 1.0 .. 2.0 V for 1.8 V devices")
    try:
        b = blocks.load(args.block)
        p = b.params
        if args.set:
            kv = {}
            for item in args.set.split(","):
                if "=" not in item:
                    raise UsageError(f"--set wants aK=value pairs, got {item!r}")
                k, v = item.split("=", 1)
                kv[k.strip()] = float(v)
            p = p.with_alpha(**kv)
        if args.code is not None and args.code not in p.codes:
            raise UsageError(f"trim code {args.code} out of range {p.codes.start}..{p.codes.stop - 1}")
    except (ParamError, ValueError) as e:
        raise UsageError(str(e)) from None
    cond = Condition(args.corner, args.vdd, args.temp)
    net = None
    if args.netlist:
        from pathlib import Path
        net = Path(args.netlist).resolve()
        if not net.exists():
            raise UsageError(f"no such netlist {net}")
    res = run_starts(b, cond, seeds=args.seeds, code=args.code, p=p, what=f"sim {args.block}", netlist=net,
                     tstop_ns=args.tstop)
    keys = ("seed", "mode", "phases", "latched", "freq_hz", "duty", "spacing_deg", "idd_a")
    if args.json:
        print(json.dumps([{k: r[k] for k in keys} | {"status": r["status"], "step_deg": r["step_deg"]}
                          for r in res]))
        return 0
    print(f"{p.name} {cond.label} code {b.nominal_code if args.code is None else args.code} "
          f"realised alpha {[round(a, 3) for a in p.realised_alpha(b.nominal_code if args.code is None else args.code)]}")
    print(f"{'start':>10} {'status':>11} {'mode':>4} {'phases':>6} {'f (GHz)':>8} {'duty min..max (%)':>18} "
          f"{'spacing err max (deg)':>21} {'Idd (mA)':>8}")
    for r in res:
        duty = f"{100 * min(r['duty']):.1f}..{100 * max(r['duty']):.1f}"
        sp = f"{max(abs(x) for x in r['spacing_err_deg']):.2f}" if r["spacing_err_deg"] else "-"
        print(f"{str(r['seed']):>10} {r['status']:>11} {r['mode']:>4} {r['phases']:>6} {r['freq_hz'] / 1e9:8.3f} "
              f"{duty:>18} {sp:>21} {r['idd_a'] * 1e3:8.3f}")
    return 0


def _register_sim(sub):
    s = sub.add_parser("sim", help="start-up transients: mode per start state")
    s.add_argument("block")
    s.add_argument("--corner", default="tt")
    s.add_argument("--vdd", type=float, default=1.8)
    s.add_argument("--temp", type=float, default=27)
    s.add_argument("--seeds", type=int, default=8)
    s.add_argument("--set")
    s.add_argument("--code", type=int)
    s.add_argument("--netlist", help="simulate this netlist (same subckt and ports), e.g. an extracted one")
    s.add_argument("--tstop", type=float, help="transient length in ns (default from block.yaml)")
    s.add_argument("--json", action="store_true")
    s.set_defaults(func=cmd_sim)


_EXTRA_COMMANDS.append(_register_sim)



# ---------------------------------------------------------------- check
def cmd_check(args):
    from . import blocks
    from .spec.check import ALL_ROWS, run
    from pathlib import Path
    if args.block not in blocks.all_names():
        raise UsageError(f"unknown block {args.block!r}")
    if not (blocks.BLOCKS_DIR / args.block / "spec.yaml").exists():
        raise UsageError(f"block {args.block!r} has no spec.yaml")
    if blocks.kind(args.block) == "interpolator":
        from .spec import interp_check
        if args.form not in interp_check.FORMS or args.config:
            raise UsageError(f"{args.block}: forms {', '.join(interp_check.FORMS)} (no --config yet)")
        inet = Path(args.netlist).resolve() if args.netlist else None
        if inet is not None and not inet.exists():
            raise UsageError(f"no such netlist {inet}")
        only = [r.strip() for r in args.rows.split(",")] if args.rows else None
        if only and any(r not in interp_check.ALL_ROWS for r in only):
            raise UsageError(f"unknown row(s) (rows: {', '.join(interp_check.ALL_ROWS)})")
        return interp_check.run(args.block, args.form, only=only, as_json=args.json,
                                report=Path(args.report) if args.report else None, netlist=inet)
    only = None
    if args.rows:
        only = [r.strip() for r in args.rows.split(",")]
        bad = [r for r in only if r not in ALL_ROWS]
        if bad:
            raise UsageError(f"unknown row(s) {', '.join(bad)} (rows: {', '.join(ALL_ROWS)})")
    net = Path(args.netlist).resolve() if args.netlist else None
    if net is not None and not net.exists():
        raise UsageError(f"no such netlist {net}")
    cfg = Path(args.config).resolve() if args.config else None
    if cfg is not None and not cfg.exists():
        raise UsageError(f"no such configuration {cfg}")
    if cfg is not None:
        blocks.load(args.block, cfg)        # a bad configuration is a one-line error (ParamError), before any run
    return run(args.block, args.form, netlist=net, only=only, as_json=args.json,
               report=Path(args.report) if args.report else None, config=cfg)


def _register_check(sub):
    c = sub.add_parser("check", help="hold measured figures against blocks/<name>/spec.yaml")
    c.add_argument("block")
    c.add_argument("--form", choices=["short", "full", "post"], default="short")
    c.add_argument("--rows", help="comma-separated subset of rows")
    c.add_argument("--netlist", help="check this netlist (e.g. an extracted one) instead of the generated block")
    c.add_argument("--config", help="a candidate configuration of the block (YAML like block.yaml) instead of block.yaml")
    c.add_argument("--report", help="also write the table as Markdown here")
    c.add_argument("--json", action="store_true")
    c.set_defaults(func=cmd_check)


_EXTRA_COMMANDS.append(_register_check)



# ---------------------------------------------------------------- accept
def cmd_accept(args):
    from .benches.acceptance import run_all
    for p in run_all(args.form):
        print(f"wrote {p}")
    return 0


def _register_accept(sub):
    a = sub.add_parser("accept", help="model-versus-simulation acceptance benches (full form writes reports/)")
    a.add_argument("--form", choices=["short", "full"], default="short")
    a.set_defaults(func=cmd_accept)


_EXTRA_COMMANDS.append(_register_accept)



# ---------------------------------------------------------------- unmet
def cmd_unmet(args):
    from .spec.unmet import run
    return run(release=args.release, as_json=args.json)


def _register_unmet(sub):
    u = sub.add_parser("unmet", help="everything not met yet: spec rows, deliverables, planted faults (reads files only)")
    u.add_argument("--release", action="store_true", help="exit 1 while a row stands that is not out of reach")
    u.add_argument("--json", action="store_true")
    u.set_defaults(func=cmd_unmet)


_EXTRA_COMMANDS.append(_register_unmet)


if __name__ == "__main__":
    sys.exit(main())
