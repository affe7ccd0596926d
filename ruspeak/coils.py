# ==============================================================================
# coils.py  peaking-coil sizing for m = 3.1
# ==============================================================================
"""Peaking-coil sizing for m = 3.1 on the whole node capacitance.

Each stage is measured unpeaked (coils near zero) in the whole chain, so its node carries its
real load: own drain and Cgd, the next stage's input with its Miller part, the rppd, the wire
estimate. The stage's own -3 dB frequency f3 (of n_k / n_(k-1)) and its load R give
    C = 1 / (2 pi R f3)
and the coil, whose series resistance Rc = 2 pi f_q L / q adds to R, is
    L = (R + Rc)^2 C / m,  solved by fixed-point iteration (Rc << R).
m(L) = (R + Rc)^2 C / L gives the m that a coil of value L sets on that node.
"""
import math

import numpy as np

M_FLAT_GD = 3.1


def stage_f3(f, h, f_ref=100e6):
    """-3 dB (half power) frequency of h relative to its value at f_ref, the first crossing above
    f_ref, interpolated in dB against log f. Referred to 100 MHz, not to the 1 GHz of the gain
    row, so that a single pole gives back exactly its own frequency."""
    f = np.asarray(f, dtype=float)
    g = 20 * np.log10(np.abs(np.asarray(h)))
    if f.ndim != 1 or f.shape != g.shape or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("need a rising frequency axis and a transfer of the same length")
    if not (f[0] <= f_ref < f[-1]) or not np.all(np.isfinite(g)):
        raise ValueError("the sweep must cover the reference frequency with finite values")
    lf = np.log10(f)
    target = np.interp(math.log10(f_ref), lf, g) - 10 * math.log10(2)
    above = np.nonzero((f > f_ref) & (g < target))[0]
    if not len(above):
        raise ValueError("no -3 dB point above the reference frequency")
    i = above[0]
    return 10 ** np.interp(target, [g[i], g[i - 1]], [lf[i], lf[i - 1]])


def node_c(f, h_stage, r):
    """Whole-node C (F) of one unpeaked stage from its transfer h_stage and load r (ohm)."""
    if r <= 0:
        raise ValueError("load resistance must be positive")
    return 1.0 / (2 * math.pi * r * stage_f3(f, h_stage))


def coil_for(r, c, m=M_FLAT_GD, q=8.0, f_q=5e9):
    """Coil L (H) that sets m on a node of load r and capacitance c, counting its own series R."""
    if r <= 0 or c <= 0 or m <= 0 or q <= 0:
        raise ValueError("r, c, m and q must be positive")
    l = r * r * c / m
    for _ in range(50):
        l_new = (r + 2 * math.pi * f_q * l / q) ** 2 * c / m
        if abs(l_new - l) < 1e-9 * l:
            return l_new
        l = l_new
    raise ValueError("coil size did not converge")


def m_of(r, c, l, q=8.0, f_q=5e9):
    """The m that a coil of value l sets on a node of load r and capacitance c."""
    if l <= 0:
        raise ValueError("coil must be positive")
    return (r + 2 * math.pi * f_q * l / q) ** 2 * c / l
