"""Extraction for simulation, area and ring-node capacitances.

`extracted_netlist(block, rc)` returns a SPICE file whose top subcircuit is the block's subckt
(octal_sampler) with the schematic's port order, so a testbench `.include`s it in place of the
schematic netlist. rc=False: devices and every parasitic capacitance (ext2spice cthresh 0);
rc=True: plus the resistance of the ring nodes and the ports (extresist on r0.. and ph0.. with an
output buffer, on ph0.. without one: then the ring nodes are the ports), cleaned by rc_cleanup.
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
RC_MERGE_OHM = 100.0       # nodes joined by less than this are merged (a few 0.1 ps on a device terminal)
# per net, the RC netlist's capacitance must equal the C netlist's within the larger of these: extresist
# moves a few 0.01 .. 0.1 fF between a net's coupling and its substrate capacitance, which is within 2 %
# on a ring node (~30 fF) but not on a buffered port (~1.2 fF, measured 0.05 fF = 4 %)
CAP_TOL = 0.02
CAP_TOL_FF = 0.1


def ring_nodes(p) -> list[str]:
    """The ring's own nodes, in stage order (r<k> behind an output buffer, else the ports ph<k>)."""
    return [p.ring_node(i) for i in range(p.stages)]


def port_nodes(p) -> list[str]:
    """The phase ports when they are not the ring nodes (the output buffers' outputs), else []."""
    return [f"ph{i}" for i in range(p.stages)] if p.output_buffer is not None else []


def rc_nets(d: Design) -> list[str]:
    """Nets whose resistance goes into the RC netlist: the ring nodes and the buffered ports (a ring), or
    the signal path (the interpolator: InterpParams.rc_nets)."""
    if hasattr(d.params, "rc_nets"):
        return d.params.rc_nets()
    return ring_nodes(d.params) + port_nodes(d.params)


def extract_pex(d: Design, quiet: bool = False) -> tuple[Path, Path]:
    c_out, rc_out = pex_paths(d)
    rc_raw = d.dir / f"{d.cell}.pex.rc.raw.spice"
    for p in (c_out, rc_out, rc_raw):
        p.unlink(missing_ok=True)
    with Timer(f"magic extraction for simulation (C: cthresh 0; RC: extresist on {' '.join(rc_nets(d))}) of {d.cell}",
               quiet):
        magic_script(d, "extract_pex", "extract_pex.tcl.j2", c_out=c_out.name, rc_raw=rc_raw.name,
                     rc_nets=rc_nets(d), tolerance=RC_TOLERANCE)
    for p in (c_out, rc_raw):
        if not p.exists():
            raise RuntimeError(f"ext2spice wrote no {p.name}; see {d.dir / 'extract_pex.log'}")
    stats = rc_cleanup(rc_raw, rc_out, c_out, rc_nets(d), d.params.ports)
    (d.dir / "rc_stats.json").write_text(__import__("json").dumps(stats, indent=1))
    for p in (c_out, rc_out):
        check_ports(p, d.cell, d.params.ports)
    if not quiet:
        print(f"[dervish] RC netlist: {stats['resistors']} resistors ({stats['resistors_raw']} from extresist), "
              f"{stats['dropped_caps']} duplicate capacitors ({stats['dropped_ff']:.1f} fF) removed")
    return c_out, rc_out


def _elements(path: Path):
    for ln in path.read_text(errors="replace").splitlines():
        yield ln, ln.split()


def rc_cleanup(raw: Path, out: Path, c_netlist: Path, nets: list[str], ports: list[str],
               merge_ohm: float = RC_MERGE_OHM) -> dict:
    """Make ext2spice's extresist netlist a faithful RC netlist of the C netlist:

    1. ext2spice keeps every net's lumped capacitors (at the net's port node) and also writes the
       node capacitance that extresist distributed over the resistor nodes, as capacitors to the
       substrate net (flagged "**FLOATING"): the same capacitance twice. The distributed copies are
       removed; per net they must equal the net's coupling capacitance in the C netlist.
    2. Nodes joined by a resistor below merge_ohm are merged (the net's own node - the port, or an
       internal net's named node such as r0 - keeps its name): the resistance left is the contact and
       poly resistance on the way to each device terminal.
    3. Checks: every resistor node of a net is reached from its named node through resistors, and every
       net's total capacitance equals the C netlist's within 2 % or 0.1 fF, whichever is larger
       (extresist moves a few 0.01 .. 0.1 fF of a net's substrate capacitance; per net in rc_stats.json)."""
    cnet = node_caps(c_netlist)
    lines = list(_elements(raw))
    is_sub = lambda n: any(n.startswith(x + ".") for x in nets)
    dropped = defaultdict(float)
    kept = []
    for ln, t in lines:
        if ln[:1] in ("C", "c") and len(t) >= 4 and "FLOATING" in ln and (is_sub(t[1]) or is_sub(t[2])):
            dropped[(t[1] if is_sub(t[1]) else t[2]).split(".")[0]] += _value_ff(t[3])
            continue
        kept.append((ln, t))
    # merge nodes across small resistors
    parent: dict[str, str] = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    res = [(t[1], t[2], float(t[3])) for ln, t in kept if ln[:1] in ("R", "r") and len(t) >= 4]
    named = set(ports) | set(nets)
    for a, b, v in sorted(res, key=lambda r: r[2]):
        if v >= merge_ohm:
            break
        ra, rb = find(a), find(b)
        if ra != rb:
            if rb in named:
                ra, rb = rb, ra
            parent[rb] = ra
    rkept: dict[tuple[str, str], float] = {}
    body = []
    for ln, t in kept:
        c = ln[:1]
        if c in ("R", "r") and len(t) >= 4:
            a, b = sorted((find(t[1]), find(t[2])))
            if a != b:
                v = float(t[3])
                rkept[(a, b)] = v if (a, b) not in rkept else rkept[(a, b)] * v / (rkept[(a, b)] + v)
            continue
        if c in ("X", "x"):
            body.append(" ".join([t[0]] + [find(n) for n in t[1:5]] + t[5:]))
        elif c in ("C", "c") and len(t) >= 4:
            body.append(" ".join([t[0], find(t[1]), find(t[2])] + t[3:]))
        elif ln.startswith(".ends"):
            body += [f"R{k} {a} {b} {v:.4f}" for k, ((a, b), v) in enumerate(sorted(rkept.items()))]
            body.append(ln)
        else:
            body.append(ln)
    out.write_text("\n".join(body) + "\n")
    # checks
    adj = defaultdict(set)
    for a, b in rkept:
        adj[a].add(b)
        adj[b].add(a)
    rcap = node_caps(out)
    check = {}
    for net in nets:
        seen, todo = {net}, [net]
        while todo:
            u = todo.pop()
            for v in adj[u] - seen:
                seen.add(v)
                todo.append(v)
        subs = {n for pair in rkept for n in pair if n == net or n.startswith(net + ".")}
        if subs - seen:
            raise RuntimeError(f"{out.name}: {len(subs - seen)} resistor nodes of {net} are not reached from its node")
        total = sum(v for n, v in rcap.items() if n == net or n.startswith(net + "."))
        tol = max(CAP_TOL * cnet.get(net, 0.0), CAP_TOL_FF)
        check[net] = {"c_ff": cnet.get(net, 0.0), "rc_ff": total, "dropped_ff": dropped[net],
                      "coupling_ff": cnet.get(net, 0.0) - _gnd_part(c_netlist, net)}
        if abs(total - cnet.get(net, 0.0)) > tol:
            raise RuntimeError(f"{out.name}: {net} carries {total:.2f} fF, the C netlist {cnet.get(net, 0):.2f} fF")
        if abs(dropped[net] - (cnet.get(net, 0.0) - _gnd_part(c_netlist, net))) > tol:
            raise RuntimeError(f"{raw.name}: the distributed capacitance of {net} ({dropped[net]:.2f} fF) is not the "
                               f"duplicate ext2spice is known to write")
    return {"resistors_raw": len(res), "resistors": len(rkept), "merge_ohm": merge_ohm, "tolerance": RC_TOLERANCE,
            "dropped_caps": sum(1 for ln, t in lines if "FLOATING" in ln and ln[:1] in ("C", "c")
                                and (is_sub(t[1]) or is_sub(t[2]))),
            "dropped_ff": sum(dropped.values()), "nets": nets, "per_net": check}


def _gnd_part(c_netlist: Path, net: str) -> float:
    """capacitance of a net to the substrate node (fF) in a C netlist; ext2spice names the substrate
    after the p-tap ring's net (vss)"""
    g = 0.0
    for ln, t in _elements(c_netlist):
        if ln[:1] in ("C", "c") and len(t) >= 4 and net in (t[1], t[2]):
            if (t[2] if t[1] == net else t[1]) in ("vss", "VSUBS", "0"):
                g += _value_ff(t[3])
    return g


def subckt_ports(path: Path, cell: str) -> list[str] | None:
    """Ports of `.subckt cell` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    return m.group(1).split() if m else None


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
    if hasattr(d.params, "rc_nets"):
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
