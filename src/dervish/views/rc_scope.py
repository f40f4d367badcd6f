"""What an RC-extracted netlist holds, read off the netlist file itself (issue 47), and the words for it.

The datasheets and the Verilog-A view used to state the scope of the RC extraction in fixed words ("the phase
nodes' wiring resistance", "every net's wiring resistance") that did not change when the extraction did. The
words now come from `read(netlist)`: the netlist's devices, capacitors and resistors, every net of its top
subcircuit, and which nets carry at least one resistor.

The netlist format is what ext2spice writes with `extresist` and `signoff.extract.rc_cleanup` keeps (read off
both blocks' extractions): a `.subckt <cell> <ports>` ... `.ends` block; devices as `X<n> d g s b <model> k=v ..`;
capacitors `C<n> a b value`; resistors `R<n> a b value`. A node is its net's name (`vdd`) or a node of the net
that extresist split, the net's name and a suffix (`vdd.t201`, `trim1.n15`, `ph0.2`); nets Magic names itself
read `a_761_14986` and `a_761_14986.t0`. A resistor belongs to the net both its nodes are (sub)nodes of; one
that joins two nets cannot be attributed and is an error, as is a missing file, a file without `.subckt`, an
element this reader does not know and a resistor line without two nodes (a scope that cannot be read is not
stated)."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

# an extresist node of a net: <net>.<suffix>, the suffix a letter run and a number (t201, n15) or a number (2)
_SUB_NODE = re.compile(r"^(?P<net>.+)\.(?P<suffix>[A-Za-z]*\d+)$")
# a net Magic named itself (from its lower-left corner): a_761_14986, a_-12_300
_MAGIC_NAMED = re.compile(r"^[A-Za-z]_-?\d+_-?\d+#?$")
# element letters: two-terminal passives and the devices this reader counts
_TWO_TERMINAL = {"R": "resistors", "C": "capacitors"}
_DEVICES = {"X", "M", "D", "Q", "J"}
_FIXED_NODES = {"M": 4, "D": 2, "Q": 3, "J": 3}

NOT_RECORDED = "scope not recorded"


class ScopeError(RuntimeError):
    """The netlist's RC scope cannot be read (missing file, no subcircuit, a resistor of no single net)."""


def net_of(node: str) -> str:
    """The net a node belongs to: vdd.t201 -> vdd, trim1.n15 -> trim1, a_761_14986.t0 -> a_761_14986, vdd -> vdd."""
    m = _SUB_NODE.match(node)
    return m.group("net") if m else node


def _lines(text: str) -> list[str]:
    """Logical lines: continuation lines (`+ ...`) joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise ScopeError("a continuation line (+) before any element")
            out[-1] += " " + ln[1:].strip()
            continue
        out.append(ln)
    return out


def _nodes(tokens: list[str]) -> list[str]:
    """The nodes of one element line (its name is tokens[0])."""
    kind = tokens[0][0].upper()
    if kind in _TWO_TERMINAL:
        if len(tokens) < 4:
            raise ScopeError(f"{tokens[0]}: fewer than two nodes and a value: {' '.join(tokens)!r}")
        return tokens[1:3]
    if kind == "X":
        args = [t for t in tokens[1:] if "=" not in t]
        if len(args) < 2:
            raise ScopeError(f"{tokens[0]}: no nodes and subcircuit name: {' '.join(tokens)!r}")
        return args[:-1]
    n = _FIXED_NODES[kind]
    if len(tokens) < n + 2:
        raise ScopeError(f"{tokens[0]}: fewer than {n} nodes and a model: {' '.join(tokens)!r}")
    return tokens[1:1 + n]


def read(netlist: str | Path, cell: str | None = None) -> dict:
    """The RC scope of an extracted netlist, as plain data (stored with a report's data and read back there):
    {"netlist": file name, "subckt", "ports", "devices", "capacitors", "resistors", "nets": every net of the
    subcircuit (sorted), "resistor_nets": {net: resistor count} (ports first, then by name), "bare_nets": the
    nets without a resistor, "capacitor_nets": how many nets carry a capacitor}.
    `cell`: the subcircuit to read; None: the file's only one. ScopeError when it cannot be read."""
    path = Path(netlist)
    if not path.is_file():
        raise ScopeError(f"{path}: no such netlist file; its RC scope cannot be read")
    lines = _lines(path.read_text(errors="replace"))
    subckts = [ln.split()[1] for ln in lines if ln.lower().startswith(".subckt") and len(ln.split()) > 1]
    if not subckts:
        raise ScopeError(f"{path.name}: holds no .subckt; not an extracted netlist")
    if cell is None:
        if len(subckts) > 1:
            raise ScopeError(f"{path.name}: {len(subckts)} subcircuits ({', '.join(subckts)}); name the one to read")
        cell = subckts[0]
    elif cell not in subckts:
        raise ScopeError(f"{path.name}: no .subckt {cell} (it holds {', '.join(subckts)})")
    inside, ended, ports = False, False, []
    nets: set[str] = set()
    cap_nets: set[str] = set()
    per_net: Counter = Counter()
    count = Counter()
    for ln in lines:
        t = ln.split()
        low = t[0].lower()
        if low == ".subckt":
            if len(t) > 1 and t[1] == cell:
                inside, ports = True, [p for p in t[2:] if "=" not in p]
                nets.update(ports)
            continue
        if low == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if not inside or t[0].startswith("."):
            continue
        kind = t[0][0].upper()
        if kind not in _TWO_TERMINAL and kind not in _DEVICES:
            raise ScopeError(f"{path.name}: element {t[0]} is neither a resistor, a capacitor nor a device; "
                             "its nodes cannot be read")
        nodes = _nodes(t)
        owners = [net_of(n) for n in nodes]
        nets.update(owners)
        if kind == "R":
            if owners[0] != owners[1]:
                raise ScopeError(f"{path.name}: resistor {t[0]} joins {nodes[0]} ({owners[0]}) and {nodes[1]} "
                                 f"({owners[1]}): it belongs to no single net")
            per_net[owners[0]] += 1
            count["resistors"] += 1
        elif kind == "C":
            cap_nets.update(owners)
            count["capacitors"] += 1
        else:
            count["devices"] += 1
    if not ended:
        raise ScopeError(f"{path.name}: .subckt {cell} has no .ends")
    order = {p: i for i, p in enumerate(ports)}

    def key(n):
        return (0, order[n], "") if n in order else (1, 0, _natural(n))
    return {"netlist": path.name, "subckt": cell, "ports": ports, "devices": count["devices"],
            "capacitors": count["capacitors"], "resistors": count["resistors"],
            "nets": sorted(nets, key=key),
            "resistor_nets": {n: per_net[n] for n in sorted(per_net, key=key)},
            "bare_nets": [n for n in sorted(nets, key=key) if n not in per_net],
            "capacitor_nets": len(cap_nets & nets)}


def _natural(name: str):
    return [int(s) if s.isdigit() else s for s in re.split(r"(\d+)", name)]


def magic_named(net: str) -> bool:
    return bool(_MAGIC_NAMED.match(net))


def _check(scope) -> dict:
    if not isinstance(scope, dict) or "resistor_nets" not in scope:
        raise ScopeError(f"{NOT_RECORDED}: the RC netlist's scope was not read off the netlist ({scope!r})")
    return scope


def _families(counts: dict[str, int | None]) -> list[str]:
    """`r0..r7 115 each` for nets that differ only in their first number (a contiguous run of three or more with the
    same count each; a count None: the names alone, `r0..r7`); every other net by itself: `vdd 1794`. In the order
    of `counts`, a run where its first member stands. Every net of `counts` is named or inside a run."""
    groups: dict[tuple, list[tuple[int, str]]] = {}
    out: dict[str, str] = {}

    def one(n):
        return n if counts[n] is None else f"{n} {counts[n]}"
    for n, c in counts.items():
        m = re.match(r"^(\D*)(\d+)(.*)$", n)
        if m:
            groups.setdefault((m.group(1), m.group(3), c), []).append((int(m.group(2)), n))
        else:
            out[n] = one(n)
    for (_, _, c), members in groups.items():
        members.sort()
        runs: list[list[tuple[int, str]]] = []
        for i, n in members:             # contiguous runs of the first number
            if runs and i == runs[-1][-1][0] + 1:
                runs[-1].append((i, n))
            else:
                runs.append([(i, n)])
        for run in runs:
            if len(run) >= 3:
                out[run[0][1]] = f"{run[0][1]}..{run[-1][1]}" + ("" if c is None else f" {c} each")
            else:
                for _, n in run:
                    out[n] = one(n)
    return [out[n] for n in counts if n in out]


def listing(scope: dict) -> str:
    """Per net, its resistor count: the nets the designer named one by one (runs of numbered nets with equal
    counts as `r0..r7 115 each`), the nets Magic named itself together."""
    s = _check(scope)
    named = {n: c for n, c in s["resistor_nets"].items() if not magic_named(n)}
    magic = {n: c for n, c in s["resistor_nets"].items() if magic_named(n)}
    parts = _families(named)
    if magic:
        lo, hi = min(magic.values()), max(magic.values())
        parts.append(f"{len(magic)} net{'s' if len(magic) > 1 else ''} Magic named itself (a_<x>_<y>) "
                     + (f"{lo} each" if lo == hi else f"{sum(magic.values())} in all, {lo}..{hi} each"))
    return ", ".join(parts)


def bare_listing(scope: dict) -> str:
    """The nets without a resistor, every one named (runs of numbered nets as `r0..r7`)."""
    return ", ".join(_families({n: None for n in _check(scope)["bare_nets"]}))


def _n(k: int, word: str) -> str:
    return f"{k} {word}{'' if k == 1 else 's'}"


def words(scope: dict) -> str:
    """The scope in a datasheet's words, every figure from `scope`: the devices, the capacitors, and on which nets
    the wiring resistance is (every net, or K of L and then the nets without it, each named)."""
    s = _check(scope)
    n_all, n_r, bare = len(s["nets"]), len(s["resistor_nets"]), s["bare_nets"]
    where = (f"on every one of the netlist's {n_all} nets" if not bare else
             f"on {n_r} of the netlist's {n_all} nets only" if n_r else f"on none of the netlist's {n_all} nets")
    text = (f"{_n(s['devices'], 'device')}, wiring capacitance ({_n(s['capacitors'], 'capacitor')} on "
            f"{_n(s['capacitor_nets'], 'net')}) and wiring resistance {where} ({_n(s['resistors'], 'resistor')}"
            + (f": {listing(s)}" if n_r else "") + ")")
    if bare:
        text += f"; nets without a resistor: {bare_listing(s)}"
    return text


def short_words(scope: dict) -> str:
    """The scope in a few words (a view's header, a datasheet's description): on which nets the wiring resistance
    is, the nets without it named."""
    s = _check(scope)
    n_all, n_r, bare = len(s["nets"]), len(s["resistor_nets"]), s["bare_nets"]
    if not bare:
        return (f"devices, wiring capacitance and the wiring resistance of every net ({_n(s['resistors'], 'resistor')} "
                f"on all {n_all} nets)")
    if not n_r:
        return f"devices and wiring capacitance, no wiring resistance (no resistor on any of its {n_all} nets)"
    return (f"devices, wiring capacitance and wiring resistance on {n_r} of its {n_all} nets only "
            f"({_n(s['resistors'], 'resistor')}; nets without a resistor: {bare_listing(s)})")



def read_off(scope: dict, netlist: str | Path) -> str:
    """"read off that netlist" when the scope was read off the netlist a report names (its file name, no provenance
    recorded), else "read off `<file>`" (and `note` says why)."""
    s = _check(scope)
    if s["netlist"] == Path(str(netlist)).name and not s.get("provenance"):
        return "read off that netlist"
    return f"read off `{s['netlist']}`"


def note(scope: dict, netlist: str | Path) -> str:
    """The sentence that goes with `read_off` when the scope is not plainly the named netlist's: read off another
    file (named, with the provenance the data records), or a provenance recorded with it; else ""."""
    s = _check(scope)
    prov = s.get("provenance")
    if s["netlist"] != Path(str(netlist)).name:
        return f" The scope was read off `{s['netlist']}`, not off `{Path(str(netlist)).name}`" + (
            f": {prov}." if prov else " (no provenance recorded).")
    return f" The scope: {prov}." if prov else ""


def provenance(scope: dict, netlist: str | Path) -> str:
    """`note` in brackets, for a parenthesis (a view's header): "" or ` [<note>]`."""
    n = note(scope, netlist).strip()
    return f" [{n.rstrip('.')}]" if n else ""
