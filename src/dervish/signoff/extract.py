"""Extraction for simulation, area and ring-node capacitances.

`extracted_netlist(block, rc)` returns a SPICE file whose top subcircuit is the block's subckt
(octal_sampler) with the schematic's port order, so a testbench `.include`s it in place of the
schematic netlist. rc=False: devices and every parasitic capacitance (ext2spice cthresh 0);
rc=True: plus the resistance of EVERY net (Magic `extresist all`: the ring nodes and ports, the
supplies vdd and vss, the trim lines and the trim stacks' nodes), cleaned by rc_cleanup. Source and
drain terminals are treated alike: the kit's tech file gives a p-diffusion contact 585 ohm and an
n-diffusion contact 185 ohm, and a device's source contacts sit on vdd or vss, so a scope without the
supplies (the phase nodes only, as before issue 36) dropped the source side's resistance and read the
ring 13 % fast (octal-sampler at tt, code 3: 1.574 GHz against 1.390 GHz with every net).
The critical nets are the ring nodes (`RingParams.ring_node`: r<k> behind an output buffer): their
capacitance sets the ring's frequency and current; the ports ph<k> are reported beside them.
Device junction and gate capacitance stay in the device models (ad/as/pd/ps on every
transistor); the figures below are the wiring capacitance.

    python -m dervish.signoff pex --block octal-sampler
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

from .flow import Design, Timer, design, ensure_layout, magic_script

_UNIT = {"": 1.0, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def pex_paths(d: Design) -> tuple[Path, Path]:
    return d.dir / f"{d.cell}.pex.c.spice", d.dir / f"{d.cell}.pex.rc.spice"


RC_TOLERANCE = 10          # extresist tolerance
# rc_cleanup's checks: per net, the RC netlist's capacitance equals the C netlist's, and so does every
# coupling between two nets, within this (fF): the values are rewritten with 6 significant digits
CAP_TOL_FF = 1e-3


def ring_nodes(p) -> list[str]:
    """The ring's own nodes, in stage order (r<k> behind an output buffer, else the ports ph<k>)."""
    return [p.ring_node(i) for i in range(p.stages)]


def port_nodes(p) -> list[str]:
    """The phase ports when they are not the ring nodes (the output buffers' outputs), else []."""
    return [f"ph{i}" for i in range(p.stages)] if p.output_buffer is not None else []


def extract_pex(d: Design, quiet: bool = False) -> tuple[Path, Path]:
    c_out, rc_out = pex_paths(d)
    rc_raw = d.dir / f"{d.cell}.pex.rc.raw.spice"
    for p in (c_out, rc_out, rc_raw):
        p.unlink(missing_ok=True)
    with Timer(f"magic extraction for simulation (C: cthresh 0; RC: extresist on every net) of {d.cell}", quiet):
        magic_script(d, "extract_pex", "extract_pex.tcl.j2", c_out=c_out.name, rc_raw=rc_raw.name,
                     tolerance=RC_TOLERANCE)
    for p in (c_out, rc_raw):
        if not p.exists():
            raise RuntimeError(f"ext2spice wrote no {p.name}; see {d.dir / 'extract_pex.log'}")
    stats = rc_cleanup(rc_raw, rc_out, c_out)
    (d.dir / "rc_stats.json").write_text(__import__("json").dumps(stats, indent=1))
    for p in (c_out, rc_out):
        check_ports(p, d.cell, d.params.ports)
    if not quiet:
        print(f"[dervish] RC netlist: {stats['resistors']} resistors on {len(stats['nets'])} nets; "
              f"{stats['floating_caps']} distributed node capacitors ({stats['floating_ff']:.1f} fF) replaced by each "
              f"net's {stats['substrate_ff']:.1f} fF to the substrate ({stats['substrate']}) in all")
    return c_out, rc_out


def _elements(path: Path):
    for ln in path.read_text(errors="replace").splitlines():
        yield ln, ln.split()


def _net(node: str) -> str:
    """The net of an extresist node (vdd.t201 -> vdd; a net's own node is its name)."""
    return node.split(".")[0]


def _is_cap(ln: str, t: list[str]) -> bool:
    return ln[:1] in ("C", "c") and len(t) >= 4


def _is_res(ln: str, t: list[str]) -> bool:
    return ln[:1] in ("R", "r") and len(t) >= 4


def _couplings(path: Path, sub: str) -> dict[tuple[str, str], float]:
    """Capacitance (fF) between every two distinct nets other than the substrate, summed over their nodes."""
    out: dict[tuple[str, str], float] = defaultdict(float)
    for ln, t in _elements(path):
        if _is_cap(ln, t):
            a, b = _net(t[1]), _net(t[2])
            if a != b and sub not in (a, b):
                out[tuple(sorted((a, b)))] += _value_ff(t[3])
    return dict(out)


def _substrate_caps(path: Path, sub: str) -> dict[str, float]:
    """Capacitance (fF) of every net to the substrate net `sub`."""
    out: dict[str, float] = defaultdict(float)
    for ln, t in _elements(path):
        if _is_cap(ln, t):
            a, b = _net(t[1]), _net(t[2])
            if (a == sub) != (b == sub):
                out[b if a == sub else a] += _value_ff(t[3])
    return dict(out)


def rc_cleanup(raw: Path, out: Path, c_netlist: Path) -> dict:
    """Make ext2spice's `extresist all` netlist a faithful RC netlist of the C netlist: the devices and the
    resistor network from the extraction, every capacitor from the C netlist.

    What ext2spice writes with extresist (read off both blocks' extractions): every device terminal on a
    resistor node of its net (`vdd.t201`); the coupling between two named nets lumped at their named nodes,
    equal to the C netlist's, but none for the nets Magic names itself (`a_761_14986#`: 406 couplings,
    3.3 fF, missing on phase-interp); for every split net its whole node capacitance a second time,
    distributed over its resistor nodes as capacitors to the substrate net (flagged **FLOATING); and a
    net's own capacitance to the substrate lumped for some nets (the ports, a few 0.01 fF above the C
    netlist's) and not at all for others. So the capacitors are the C netlist's: a coupling at each net's
    named node (a self-named net: its first node), as ext2spice places them; a net's capacitance to the
    substrate spread over its nodes in proportion to extresist's distribution (lumped at the named node
    where extresist did not split the net). Nothing is merged: every resistor stays (merging below 100 ohm
    read octal-sampler's ring 2.8 % fast once the supplies carry their resistance).
    Checks (RuntimeError otherwise): one substrate net; every net of the C netlist found; every node of a
    net reached through the net's resistors from the node its capacitance is placed on; where ext2spice
    wrote a coupling, it equals the C netlist's within CAP_TOL_FF; per net, the total equals the C
    netlist's within CAP_TOL_FF."""
    lines = list(_elements(raw))
    floating = [(ln, t) for ln, t in lines if _is_cap(ln, t) and "FLOATING" in ln]
    partners = [{_net(t[1]), _net(t[2])} for _, t in floating]
    cand = set.intersection(*partners) if partners else set()
    if len(cand) != 1:
        raise RuntimeError(f"{raw.name}: the distributed node capacitors do not share one substrate net ({sorted(cand)})")
    (sub,) = cand
    weight: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    for _, t in floating:
        node = t[2] if _net(t[1]) == sub else t[1]
        weight[_net(node)][node] += _value_ff(t[3])
    body, res, nodes = [], [], defaultdict(set)
    for ln, t in lines:
        if _is_cap(ln, t):
            continue                                   # every capacitor comes from the C netlist below
        if ln[:1] in ("X", "x"):
            for n in t[1:5]:
                nodes[_net(n)].add(n)
        if _is_res(ln, t):
            res.append(" ".join(t[:4]))
            for n in t[1:3]:
                nodes[_net(n)].add(n)
            continue
        if ln.startswith(".ends"):
            body += _c_netlist_caps(c_netlist, sub, nodes, weight)
            body += res
        body.append(ln)
    out.write_text("\n".join(body) + "\n")
    # checks
    adj = defaultdict(set)
    for r in res:
        _, a, b, _v = r.split()
        adj[a].add(b)
        adj[b].add(a)
    for net, ns in nodes.items():
        root = _anchor(net, ns)
        seen, todo = {root}, [root]
        while todo:
            u = todo.pop()
            for v in adj[u] - seen:
                seen.add(v)
                todo.append(v)
        if ns - seen:
            raise RuntimeError(f"{out.name}: {len(ns - seen)} node(s) of {net} not reached from {root} through its "
                               f"resistors (e.g. {sorted(ns - seen)[0]})")
    cc = {tuple(sorted(n.rstrip("#") for n in k)): v for k, v in _couplings(c_netlist, sub).items()}
    written = _couplings(raw, sub)
    for pair, v in written.items():
        if abs(cc.get(pair, 0.0) - v) > CAP_TOL_FF:
            raise RuntimeError(f"{raw.name}: ext2spice's {pair[0]}-{pair[1]} coupling {v:.4f} fF, the C netlist "
                               f"{cc.get(pair, 0.0):.4f} fF")
    c_tot, r_tot = defaultdict(float), defaultdict(float)
    for n, v in node_caps(c_netlist).items():
        c_tot[_net(n).rstrip("#")] += v
    for n, v in node_caps(out).items():
        r_tot[_net(n)] += v
    per_net = {}
    for net in sorted(set(c_tot) | set(r_tot)):
        if abs(c_tot[net] - r_tot[net]) > CAP_TOL_FF:
            raise RuntimeError(f"{out.name}: {net} carries {r_tot[net]:.4f} fF, the C netlist {c_tot[net]:.4f} fF")
        per_net[net] = {"c_ff": c_tot[net], "rc_ff": r_tot[net], "nodes": len(nodes.get(net, ())),
                        "resistors": sum(1 for r in res if _net(r.split()[1]) == net)}
    g = _substrate_caps(c_netlist, sub)
    return {"tolerance": RC_TOLERANCE, "resistors": len(res), "nets": sorted({_net(r.split()[1]) for r in res}),
            "substrate": sub, "floating_caps": len(floating),
            "floating_ff": sum(_value_ff(t[3]) for _, t in floating), "substrate_ff": sum(g.values()),
            "couplings": len(cc), "couplings_written_by_ext2spice": len(written), "per_net": per_net}


def _anchor(net: str, ns) -> str:
    """The node a net's lumped capacitance sits on: its named node, else (a net Magic named itself, whose
    nodes are all resistor nodes) its first node."""
    return net if net in ns or not ns else sorted(ns)[0]


def _c_netlist_caps(c_netlist: Path, sub: str, nodes: dict, weight: dict) -> list[str]:
    """Every capacitor of the C netlist on the RC netlist's nodes (rc_cleanup)."""
    out, k = [], 0
    for ln, t in _elements(c_netlist):
        if not _is_cap(ln, t):
            continue
        a, b = (_net(x).rstrip("#") for x in t[1:3])
        for n in (a, b):
            if n != sub and n not in nodes:
                raise RuntimeError(f"{c_netlist.name}: net {n} of {t[0]} is not in the RC netlist")
        v = _value_ff(t[3])
        if (a == sub) != (b == sub):
            net = b if a == sub else a
            w = weight.get(net) or {_anchor(net, nodes[net]): 1.0}
            tot = sum(w.values())
            for node, wv in sorted(w.items()):
                out.append(f"Cp{k} {node} {sub} {v * wv / tot:.6g}f")
                k += 1
        else:
            out.append(f"Cp{k} {_anchor(a, nodes.get(a, {a}))} {_anchor(b, nodes.get(b, {b}))} {v:.6g}f")
            k += 1
    return out


def subckt_ports(path: Path, cell: str) -> list[str] | None:
    """Ports of `.subckt cell` (netgen.subckt_ports, LVS's reader), None when they cannot be read."""
    from .netgen import PortsUnreadable
    from .netgen import subckt_ports as read
    try:
        return read(path, cell)
    except PortsUnreadable:
        return None


def check_ports(path: Path, cell: str, ports: list[str]):
    got = subckt_ports(path, cell)
    if got != ports:
        raise RuntimeError(f"{path.name}: .subckt {cell} ports {got}, schematic has {ports}")


def _stale(out: Path, d: Design) -> bool:
    return not out.exists() or out.stat().st_mtime < d.gds.stat().st_mtime


def extracted_netlist(block_name: str = "octal-sampler", rc: bool = True) -> Path:
    """The block's extracted netlist for simulation; builds the layout and the extraction if missing."""
    d = ensure_layout(block_name)
    c_out, rc_out = pex_paths(d)
    out = rc_out if rc else c_out
    if _stale(out, d):
        extract_pex(d)
    return out


def file_sha12(path: Path) -> str:
    """sha256[:12] of a file: how views and reports name the GDS they were made from."""
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def frozen_netlist(block_name: str = "octal-sampler", rc: bool = True) -> tuple[Path, str]:
    """The extracted netlist of the current layout, copied under its content hash to
    build/pex/<block>/ (benches key on the included file's path and content, and the layout in
    build/layout/ may be regenerated while benches run): every post-layout bench (sign-off, views,
    datasheet) includes this one copy, so the same extraction is never simulated twice.
    Returns (copy, GDS sha256[:12])."""
    import hashlib

    from .. import BUILD
    net = extracted_netlist(block_name, rc=rc)
    gds = file_sha12(ensure_layout(block_name, quiet=True).gds)
    dest_dir = BUILD / "pex" / block_name
    dest_dir.mkdir(parents=True, exist_ok=True)
    # keyed on the circuit, not the text: Magic numbers and orders the same parasitics differently from
    # run to run (measured: two extractions of one GDS differed in 511 capacitor lines, equal once
    # element names are dropped and the lines sorted)
    canon = "\n".join(sorted(" ".join(ln.split()[1:]) for ln in net.read_text().splitlines()))
    dest = dest_dir / f"{net.stem}.{hashlib.sha256(canon.encode()).hexdigest()[:12]}.spice"
    if not dest.exists():
        # nor in the order of a two-terminal element's nodes (measured: three extractions of one phase-interp
        # layout gave three such texts): a copy already holding the same circuit is that copy, so its
        # simulations are reused
        same = [p for p in sorted(dest_dir.glob(f"{net.stem}.*.spice")) if circuit(p) == circuit(net)]
        if same:
            return same[0], gds
        dest.write_bytes(net.read_bytes())
    return dest, gds


def circuit(spice: Path) -> list[str]:
    """A netlist's elements without their names, the two nodes of every R and C in sorted order, sorted:
    equal for two texts of one extracted circuit."""
    out = []
    for ln in Path(spice).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0][:1] in "RrCc" and len(t) >= 4:
            out.append(" ".join(sorted(t[1:3]) + t[3:]))
        else:
            out.append(" ".join(t[1:]))
    return sorted(out)


def _value_ff(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    suf = m.group(2).lower()
    return float(m.group(1)) * _UNIT[suf[:1] if suf else ""]


def node_caps(spice: Path) -> dict[str, float]:
    """Total capacitance (fF) on every node of a C netlist: to ground and to every other node."""
    caps: dict[str, float] = defaultdict(float)
    for ln in spice.read_text(errors="replace").splitlines():
        if ln[:1] and ln[0] in "Cc":
            t = ln.split()
            v = _value_ff(t[3])
            caps[t[1]] += v
            caps[t[2]] += v
    return dict(caps)


def _stats(caps: dict[str, float]) -> dict:
    vals = list(caps.values())
    mean = sum(vals) / len(vals)
    return {"caps_ff": caps, "mean_ff": mean, "min_ff": min(vals), "max_ff": max(vals),
            "spread_pct": 100.0 * (max(vals) - min(vals)) / mean}


def phase_caps(block_or_design: str | Design = "octal-sampler") -> dict:
    """Extracted wiring capacitance (fF) of every ring node (caps_ff, mean, min, max and the spread
    (max - min) / mean): the critical figure. With an output buffer also of every port ph<k> (the
    buffers' outputs) under "ports", same keys; without one the ring nodes are the ports ("ports" None)."""
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    c_out, _ = pex_paths(d)
    if _stale(c_out, d):
        extract_pex(d)
    caps = node_caps(c_out)
    p = d.params
    out = _stats({n: caps.get(n, 0.0) for n in ring_nodes(p)})
    out["netlist"] = c_out
    ports = port_nodes(p)
    out["ports"] = _stats({n: caps.get(n, 0.0) for n in ports}) if ports else None
    return out


def _node_key(name: str) -> int:
    return int(re.sub(r"\D", "", name))


def phase_breakdown(block_or_design: str | Design = "octal-sampler") -> dict:
    """Per ring node: the extracted wiring capacitance (fF) split by the other terminal: vss and the
    substrate, vdd, the trim lines (trim<b>, trimb<b>), the trim stacks' internal nodes (and any
    other unnamed node), each other ring node ("phases"), and with an output buffer the ports ph<k>
    (the buffers' outputs, "outputs"; its own buffer's output is outputs[ph<k + N/2>])."""
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    c_out, _ = pex_paths(d)
    if _stale(c_out, d):
        extract_pex(d)
    ports = set(port_nodes(d.params))
    out = {n: {"total": 0.0, "vss": 0.0, "vdd": 0.0, "trim": 0.0, "internal": 0.0, "phases": defaultdict(float),
               "outputs": defaultdict(float)} for n in ring_nodes(d.params)}
    for ln in c_out.read_text(errors="replace").splitlines():
        t = ln.split()
        if not (ln[:1] in ("C", "c") and len(t) >= 4):
            continue
        v = _value_ff(t[3])
        for a, b in ((t[1], t[2]), (t[2], t[1])):
            if a not in out:
                continue
            o = out[a]
            o["total"] += v
            if b in ("vss", "VSUBS", "0"):
                o["vss"] += v
            elif b == "vdd":
                o["vdd"] += v
            elif re.fullmatch(r"trimb?\d+", b):
                o["trim"] += v
            elif b in out:
                o["phases"][b] += v
            elif b in ports:
                o["outputs"][b] += v
            else:
                o["internal"] += v
    for o in out.values():
        o["phases"] = dict(sorted(o["phases"].items(), key=lambda t: _node_key(t[0])))
        o["outputs"] = dict(sorted(o["outputs"].items(), key=lambda t: _node_key(t[0])))
    return out


def area(block_or_design: str | Design = "octal-sampler") -> dict:
    """Bounding box of the layout (all drawn layers, from the GDS), um^2 and mm^2."""
    import subprocess
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    code = ("import pya\nly=pya.Layout(); ly.read(%r)\nb=ly.cell(%r).dbbox()\n"
            "print('BBOX', b.left, b.bottom, b.right, b.top)\n") % (str(d.gds), d.cell)
    script = d.dir / "bbox_kl.py"
    script.write_text(code)
    r = subprocess.run(["klayout", "-b", "-r", str(script)], capture_output=True, text=True, timeout=300)
    m = re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", r.stdout)
    if not m:
        raise RuntimeError(f"no bounding box from KLayout: {r.stdout} {r.stderr}")
    x1, y1, x2, y2 = map(float, m.groups())
    w, h = x2 - x1, y2 - y1
    return {"width_um": w, "height_um": h, "um2": w * h, "mm2": w * h * 1e-6}


def input_caps(block_or_design: str | Design = "phase-interp") -> dict:
    """The interpolator's matched nets: the wiring capacitance (fF) of every port input ph0..ph7 (its column,
    straps and contacts, to everything) with mean, min, max and spread, and of the mixing node m."""
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    c_out, _ = pex_paths(d)
    if _stale(c_out, d):
        extract_pex(d)
    caps = node_caps(c_out)
    p = d.params
    out = _stats({p.mux_in(i): caps.get(p.mux_in(i), 0.0) for i in range(8)})
    out["m_ff"] = caps.get("m", 0.0)
    out["netlist"] = c_out
    return out


def run(block: str = "octal-sampler", quiet: bool = False) -> dict:
    d = ensure_layout(block, quiet=quiet)
    c_out, rc_out = extract_pex(d, quiet)
    if not hasattr(d.params, "ring_node"):          # the interpolator: its matched nets are the port inputs
        ic = input_caps(d)
        if not quiet:
            print(f"[dervish] extracted: {rc_out} (RC), {c_out} (C)")
            print("[dervish] port input wiring capacitance: " + ", ".join(f"{k} {v:.3f} fF" for k, v in ic["caps_ff"].items())
                  + f"; mean {ic['mean_ff']:.3f} fF, spread {ic['spread_pct']:.2f} %; m {ic['m_ff']:.2f} fF")
        return {"c": c_out, "rc": rc_out, "inputs": ic}
    pc = phase_caps(d)
    if not quiet:
        print(f"[dervish] extracted: {rc_out} (RC), {c_out} (C)")
        print("[dervish] ring-node wiring capacitance: " +
              ", ".join(f"{k} {v:.2f} fF" for k, v in pc["caps_ff"].items()) +
              f"; mean {pc['mean_ff']:.2f} fF, spread {pc['spread_pct']:.2f} %")
        if pc["ports"]:
            print("[dervish] port (buffer output) wiring capacitance: " +
                  ", ".join(f"{k} {v:.2f} fF" for k, v in pc["ports"]["caps_ff"].items()) +
                  f"; mean {pc['ports']['mean_ff']:.2f} fF, spread {pc['ports']['spread_pct']:.2f} %")
    return {"c": c_out, "rc": rc_out, "phase": pc}


def phase_routing(block_or_design: str | Design = "octal-sampler", nets: list[str] | None = None) -> dict:
    """Measured drawn geometry of every ring node (or of `nets`, e.g. the ports) on the GDS (KLayout):
    per layer area (um^2), half perimeter (um) and shape count, plus the largest relative difference
    between nets per layer."""
    import json
    import subprocess
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    here = Path(__file__).parent
    names = nets or ring_nodes(d.params)
    out = d.dir / f"routing_{names[0]}.json"
    out.unlink(missing_ok=True)
    nets = ",".join(names)
    r = subprocess.run(["klayout", "-b", "-r", str(here / "netgeom_kl.py"), "-rd", f"gds={d.gds}", "-rd",
                        f"cell={d.cell}", "-rd", f"out={out}", "-rd", f"script={here}", "-rd", f"nets={nets}"],
                       capture_output=True, text=True, timeout=900)
    if r.returncode != 0 or not out.exists():
        raise RuntimeError(f"net geometry failed: {r.stdout[-2000:]} {r.stderr[-2000:]}")
    data = json.loads(out.read_text())
    spread = {}
    layers = sorted({k for v in data.values() if v for k in v})
    for layer in layers:
        for q in ("area_um2", "half_perimeter_um"):
            vals = [(v or {}).get(layer, {}).get(q, 0.0) for v in data.values()]
            mean = sum(vals) / len(vals)
            spread[(layer, q)] = 100.0 * (max(vals) - min(vals)) / mean if mean else 0.0
    return {"nets": data, "layers": layers, "spread_pct": spread}
