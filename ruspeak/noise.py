# ==============================================================================
# noise.py  integrated and input-referred noise of the chain
# ==============================================================================
import math

import numpy as np

from . import measure

# 10 kHz lies below the offset loop's low corner; 7.5 GHz is 0.75 of the 10 Gb/s bit rate.
BAND = (10e3, 7.5e9)
EDGE_TOL = 1e-9                # relative: a sweep point this close to a band edge is on it


def _check(f, density):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise ValueError("noise density is complex, a real density is expected")
    density = density.astype(float)
    if f.ndim != 1 or len(f) < 2 or density.shape != f.shape:
        raise ValueError("frequency and density must be 1-D arrays of equal length >= 2")
    if not np.all(np.isfinite(f)) or f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise ValueError("frequency must be positive, finite and rise strictly")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density holds NaN, inf or a negative value")
    return f, density


def rms(f, density, lo, hi):
    """Rms (V) of a noise density (V/sqrt(Hz)) over lo..hi.

    The power density is integrated by the trapezoid rule against linear frequency. An edge that
    falls between sweep points is interpolated linearly in power; both edges must be covered.
    """
    f, density = _check(f, density)
    if not 0 < lo < hi:
        raise ValueError(f"band {lo:.4g}..{hi:.4g} Hz is empty or reversed")
    if f[0] > lo * (1 + EDGE_TOL) or f[-1] < hi * (1 - EDGE_TOL):
        raise ValueError(f"sweep {f[0]:.4g}..{f[-1]:.4g} Hz does not cover {lo:.4g}..{hi:.4g} Hz")
    power = density**2
    inside = (f > lo) & (f < hi)
    x = np.concatenate([[lo], f[inside], [hi]])
    y = np.concatenate([[np.interp(lo, f, power)], power[inside], [np.interp(hi, f, power)]])
    total = float(np.trapezoid(y, x))
    if not total > 0:
        raise ValueError("no noise power in the band")
    return math.sqrt(total)


def output_mv(f, density):
    """Output rms noise (mV) over BAND."""
    return rms(f, density, *BAND) * 1e3


def input_referred_uv(f, density, f_ac, h):
    """Output rms noise over BAND divided by |h| at 1 GHz (uV), h being the gain from the input
    pins to the output on the sweep f_ac. The gain is measure.gain_db's, as the ac bench reads it."""
    gain = 10 ** (measure.gain_db(f_ac, h) / 20)
    return rms(f, density, *BAND) / gain * 1e6
