"""Large-signal (static) latch patterns: what the small-signal model cannot see.

Treat every inverter as a switch: node i is pulled up by the paths whose input is low and down by
the paths whose input is high, each with strength a_k (n and p sized for equal drive). A binary
pattern x_0..x_(N-1) is a static latch when every node is held by a strict majority:
sum of a_k over inputs opposing x_i's level minus the rest exceeds `margin` at every node. The
small-signal model ranks growth rates from the symmetric operating point; a pattern found here is a
second stable state the ring can fall into from a large start (docs/mode-model.md, "Static latches").
"""
from __future__ import annotations

from itertools import product


def static_latch_patterns(alpha, margin: float = 0.0) -> list[tuple[str, float]]:
    a = {k: v for k, v in enumerate(alpha, start=1) if v > 0}
    n = len(alpha) + 1
    out = []
    for bits in product((0, 1), repeat=n):
        worst = float("inf")
        for i in range(n):
            up = sum(v for k, v in a.items() if bits[(i - k) % n] == 0)
            dn = sum(v for k, v in a.items() if bits[(i - k) % n] == 1)
            worst = min(worst, (up - dn) if bits[i] else (dn - up))
            if worst <= margin:
                break
        if worst > margin:
            out.append(("".join(map(str, bits)), worst))
    return out
