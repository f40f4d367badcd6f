"""Literal line-by-line Python port of the thesis appendix m-files fro.m and mfro.m.

Kept deliberately unvectorised and unrefactored (MATLAB's 1-based loops, the hard-coded
1/15 in ff) so that the vectorised model in dervish.model can be checked against it.
"""
import math


def _wrap(g):
    if math.isnan(g):  # MATLAB carries NaN (atan(0/0)) through mod()
        return g
    x, y = g + math.pi, 2 * math.pi
    temp = x - math.floor(x / y) * y  # MATLAB mod()
    return temp - math.pi


def _atan_div(s, c):
    if c == 0:
        return math.copysign(math.pi / 2, s) if s != 0 else float("nan")
    return math.atan(s / c)


def fro(n, a1min, a1max, a1p, dcgain):
    th = 2 * math.pi / n
    a1 = [a1min + (a1max - a1min) * i / (a1p - 1) for i in range(a1p)] if a1p > 1 else [a1max]
    gain, gamma, gg1, gg3 = {}, {}, {}, {}
    for i in range(len(a1)):
        for k in range(1, n):
            t = k * th
            g1 = math.cos(t) + a1[i] * math.cos(2 * t)
            g3 = math.sin(t) + a1[i] * math.sin(2 * t)
            g2 = 1 + a1[i]
            ccc = 1 + a1[i] * math.cos(t)
            sss = -a1[i] * math.sin(t)
            gain[i, k] = -g1 / g2
            temp = _atan_div(sss, ccc)
            if ccc < 0:
                temp = temp + math.pi
            gamma[i, k] = _wrap(t - temp - math.pi)
            gg1[i, k] = g1
            gg3[i, k] = g3
    return _finish(a1, n, gain, gamma, gg1, gg3, dcgain, lambda i: (i,))


def mfro(n, f1, a1min, a1max, a1p, f2, a2min, a2max, a2p, dcgain):
    th = 2 * math.pi / n
    lin = lambda lo, hi, p: [lo + (hi - lo) * i / (p - 1) for i in range(p)] if p > 1 else [hi]
    a1 = lin(a1min, a1max, a1p)
    a2 = lin(a2min, a2max, a2p)
    gain, gamma, gg1, gg3 = {}, {}, {}, {}
    for i in range(len(a1)):
        for j in range(len(a2)):
            for k in range(1, n):
                t = k * th
                g1 = math.cos(t) + a1[i] * math.cos((1 + f1) * t) + a2[j] * math.cos((1 + f2) * t)
                g3 = math.sin(t) + a1[i] * math.sin((1 + f1) * t) + a2[j] * math.sin((1 + f2) * t)
                g2 = 1 + a1[i] + a2[j]
                ccc = 1 + a1[i] * math.cos(f1 * t) + a2[j] * math.cos(f2 * t)
                sss = -a1[i] * math.sin(f1 * t) - a2[j] * math.sin(f2 * t)
                gain[(i, j), k] = -g1 / g2
                temp = _atan_div(sss, ccc)
                if ccc < 0:
                    temp = temp + math.pi
                gamma[(i, j), k] = _wrap(t - temp - math.pi)
                gg1[(i, j), k] = g1
                gg3[(i, j), k] = g3
    idx = [(i, j) for i in range(len(a1)) for j in range(len(a2))]
    return a1, a2, _finish_idx(idx, n, gain, gamma, gg1, gg3, dcgain)


def _finish(a1, n, gain, gamma, gg1, gg3, dcgain, _):
    idx = list(range(len(a1)))
    return a1, _finish_idx(idx, n, gain, gamma, gg1, gg3, dcgain)


def _finish_idx(idx, n, gain, gamma, gg1, gg3, dcgain):
    out = {}
    for i in idx:
        g = {k: dcgain * gain[i, k] for k in range(1, n)}
        gm = {k: gamma[i, k] / math.pi for k in range(1, n)}
        pc = {}
        for k in range(1, n):
            pc[k] = 1 if (gm[k] <= 0 and gm[k] > -0.5) else 0
            if -1e-5 < gm[k] < 1e-5:
                pc[k] = -1
            if 1 - 1e-5 < gm[k] < 1 + 1e-5:
                pc[k] = -1
                g[k] = -g[k]
        mode, gtemp = 0, 1
        for k in range(1, n):
            if pc[k] != 0 and g[k] > gtemp:
                mode, gtemp = k, g[k]
        ff = 0 if mode == 0 else -1 / 15 * gg3[i, mode] / gg1[i, mode]
        out[i] = {"gain": [g[k] for k in range(1, n)], "gamma": [gm[k] for k in range(1, n)],
                  "pc": [pc[k] for k in range(1, n)], "mode": mode, "ff": ff}
    return out
