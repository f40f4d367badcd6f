"""Dominant-mode and frequency maps over a 2-D alpha sweep (thesis figs. 5-3 .. 5-13)."""
from __future__ import annotations

import numpy as np

from .fro import analyse, sweep_grid


def parse_sweep(text: str, n_paths: int) -> tuple[int, np.ndarray]:
    """'a4=0:2:41' -> (4, linspace(0, 2, 41))."""
    try:
        name, rng = text.split("=")
        name = name.strip().lower()
        if not name.startswith("a"):
            raise ValueError
        k = int(name[1:])
        lo, hi, pts = rng.split(":")
        lo, hi, pts = float(lo), float(hi), int(pts)
    except ValueError:
        raise ValueError(f"bad sweep {text!r}: expected aK=min:max:points, e.g. a4=0:2:41") from None
    if not 2 <= k <= n_paths:
        raise ValueError(f"sweep name a{k} is not a feedforward path of this ring (a2..a{n_paths})")
    if pts < 2 or lo < 0 or hi < lo:
        raise ValueError(f"bad sweep range {rng!r}: need 0 <= min <= max and >= 2 points")
    return k, np.linspace(lo, hi, pts)


def mode_map(base, sweeps: dict[int, np.ndarray], dcgain=15.0, latch_rule="mfile"):
    grid, axes = sweep_grid(base, sweeps)
    return analyse(grid, dcgain=dcgain, latch_rule=latch_rule), axes


def format_map(res, axes, keys) -> str:
    """Text map: rows = first sweep, columns = second sweep; L marks a latch."""
    dom = res.dominant
    flag_dom = np.take_along_axis(res.flag, np.clip(dom - 1, 0, None)[..., None], -1)[..., 0]
    lines = []
    if dom.ndim == 1:
        for v, d, fl in zip(axes[0], dom, flag_dom):
            lines.append(f"a{keys[0]}={v:6.3f}  mode {d}{' (latch)' if fl == -1 and d else ''}")
        return "\n".join(lines)
    k0, k1 = keys[:2]
    lines.append(f"dominant mode (rows a{k0}, columns a{k1}; L = latch, . = none)")
    lines.append(f"a{k0:<5}| " + " ".join(f"{v:4.2f}"[-4:] if i % 5 == 0 else "    "
                                        for i, v in enumerate(axes[1])))
    for i, v in enumerate(axes[0]):
        cells = []
        for j in range(len(axes[1])):
            d = int(dom[i, j])
            cells.append("   ." if d == 0 else ("   L" if flag_dom[i, j] == -1 else f"{d:4d}"))
        lines.append(f"{v:5.2f} | " + " ".join(cells))
    return "\n".join(lines)


def plot_maps(res, axes, keys, path, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if res.dominant.ndim != 2:
        raise ValueError("plots need two sweeps")
    x, y = axes[1], axes[0]
    dom = res.dominant.astype(float)
    flag_dom = np.take_along_axis(res.flag, np.clip(res.dominant - 1, 0, None)[..., None], -1)[..., 0]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4.5))
    cmap = plt.get_cmap("tab10", res.n)
    im = ax1.pcolormesh(x, y, dom, cmap=cmap, vmin=-0.5, vmax=res.n - 0.5, shading="nearest")
    ax1.contour(x, y, (flag_dom == -1).astype(float), levels=[0.5], colors="k", linewidths=1)
    fig.colorbar(im, ax=ax1, ticks=range(res.n), label="dominant mode (0 = none)")
    ax1.set_xlabel(f"a{keys[1]}"); ax1.set_ylabel(f"a{keys[0]}")
    ax1.set_title("dominant mode (black contour: latch)")
    im2 = ax2.pcolormesh(x, y, res.f_norm, shading="nearest", cmap="viridis")
    fig.colorbar(im2, ax=ax2, label="f0 / fT")
    ax2.set_xlabel(f"a{keys[1]}"); ax2.set_ylabel(f"a{keys[0]}")
    ax2.set_title("oscillation frequency (f0 / fT)")
    fig.suptitle(title or f"N={res.n}, A={res.dcgain:g}, latch rule {res.latch_rule}")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
