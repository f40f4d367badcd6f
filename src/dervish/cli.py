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


def _alpha_with_names(text):
    return text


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


def main(argv=None) -> int:
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        if not getattr(args, "func", None):
            raise UsageError("give a command: " + ", ".join(sorted(parser._subparsers._group_actions[0].choices)))
        return int(args.func(args) or 0)
    except UsageError as e:
        print(f"dervish: error: {e}", file=sys.stderr)
        return 2



# ---------------------------------------------------------------- netlist
def cmd_netlist(args):
    from . import blocks
    from .generators import ParamError, RingParams, TrimParams, netlist
    try:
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


if __name__ == "__main__":
    sys.exit(main())
