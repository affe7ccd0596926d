# ==============================================================================
# measure.py  small-signal figures of the ac bench
# ==============================================================================
"""Small-signal figures of the ac bench.

Each function takes the frequency array f (Hz, rising) and complex responses, returns one float,
and raises ValueError when the figure cannot be measured (band not covered, no crossing).
Gain and peaking are relative to the response at F_REF = 1 GHz, the -3 dB points to the mid-band
gain at F_MID = 10 MHz, above the offset loop's corner and below the roll-off; both are
interpolated in dB against log f. The -3 dB points are the half-power points, 1/sqrt(2) of
|h(10 MHz)|.
"""
import numpy as np
import skrf
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

F_REF = 1e9                    # gain and peaking
F_MID = 10e6                   # mid-band gain, both -3 dB points
DB3 = 10 * np.log10(2)         # "-3 dB" is half power: |h| = |h(10 MHz)| / sqrt(2), 3.0103 dB
BAND_PEAK = (100e6, 20e9)      # peaking band
BAND_GD = (100e6, 5e9)         # group-delay variation band
BAND_S11 = (100e6, 5e9)        # input match band
MIN_GD_POINTS = 10             # fewer points than this in BAND_GD is too coarse to measure


def _check(f, *hs):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2:
        raise ValueError("frequency must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(f)) or f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise ValueError("frequency must be positive, finite and rise strictly")
    out = [f]
    for h in hs:
        h = np.asarray(h, dtype=complex)
        if h.shape != f.shape:
            raise ValueError(f"response has {h.shape} points, frequency {f.shape}")
        if not np.all(np.isfinite(h)) or np.any(h == 0):
            raise ValueError("response holds NaN, inf or zero")
        out.append(h)
    return out


def _covers(f, lo, hi):
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise ValueError(f"sweep {f[0]:.3g}..{f[-1]:.3g} Hz does not cover {lo:.3g}..{hi:.3g} Hz")


def _band(f, y, lo, hi):
    """y at the points of f inside lo..hi plus y interpolated (against log f) at lo and hi."""
    _covers(f, lo, hi)
    inside = (f > lo) & (f < hi)
    ends = np.interp(np.log10([lo, hi]), np.log10(f), y)
    return np.concatenate([ends, y[inside]])


def _db(h):
    return 20 * np.log10(np.abs(h))


def _ref_db(f, h, f_ref=F_REF):
    _covers(f, f_ref, f_ref)
    return float(np.interp(np.log10(f_ref), np.log10(f), _db(h)))


def _crossing(f, h, downwards):
    """f where 20 log10 |h| first falls DB3 below its 10 MHz value, searching up (downwards=False)
    or down (downwards=True) from 10 MHz. The bracketing samples come from the sweep; the root
    between them is found on a cubic spline of dB against log f (brentq)."""
    x, db = np.log10(f), _db(h)
    rel = db - _ref_db(f, h, F_MID)
    side = np.nonzero(f < F_MID)[0][::-1] if downwards else np.nonzero(f > F_MID)[0]
    hit = [i for i in side if rel[i] <= -DB3]
    if not hit:
        raise ValueError(f"no -3 dB crossing {'below' if downwards else 'above'} 10 MHz in the sweep")
    i = hit[0]
    j = i + 1 if downwards else i - 1                # the sample before it, on the 10 MHz side
    if (downwards and f[j] > F_MID) or (not downwards and f[j] < F_MID):
        j = None                                     # bracket from 10 MHz itself
    x0 = np.log10(F_MID) if j is None else x[j]
    spline = CubicSpline(x, rel)
    return 10 ** brentq(lambda u: spline(u) + DB3, *sorted((x0, x[i])), xtol=1e-12)


def gain_db(f, h):
    """20 log10 |h| at 1 GHz."""
    f, h = _check(f, h)
    return _ref_db(f, h)


def bw_ghz(f, h):
    """Upper -3 dB frequency (GHz) relative to |h(10 MHz)|: the first crossing above 10 MHz."""
    f, h = _check(f, h)
    return _crossing(f, h, downwards=False) / 1e9


def fl_khz(f, h):
    """Lower -3 dB frequency (kHz) relative to |h(10 MHz)|: the first crossing going down from 10 MHz."""
    f, h = _check(f, h)
    return _crossing(f, h, downwards=True) / 1e3


def peaking_db(f, h):
    """Largest 20 log10 |h| over 100 MHz..20 GHz (ends interpolated) minus the 1 GHz value (0 if nothing rises above)."""
    f, h = _check(f, h)
    return max(0.0, float(np.max(_band(f, _db(h), *BAND_PEAK))) - _ref_db(f, h))


def group_delay(f, h):
    """Group delay tau = -d(phase)/d(omega) in seconds at each point of f.

    The unwrapped phase is differentiated against ln f (uniform on a log sweep) on a cubic spline
    through the samples, and divided by omega: d/domega = 1/(2 pi f) d/dln f.
    """
    f, h = _check(f, h)
    if len(f) < 4:
        raise ValueError("group delay needs at least 4 points")
    phase = np.unwrap(np.angle(h))
    return -CubicSpline(np.log(f), phase).derivative()(np.log(f)) / (2 * np.pi * f)


def gd_var_ps(f, h):
    """Largest minus smallest group delay (ps) over 100 MHz..5 GHz (ends interpolated)."""
    f, h = _check(f, h)
    _covers(f, *BAND_GD)
    band = (f >= BAND_GD[0]) & (f <= BAND_GD[1])
    if np.count_nonzero(band) < MIN_GD_POINTS:
        raise ValueError(f"only {np.count_nonzero(band)} points in 100 MHz..5 GHz, need {MIN_GD_POINTS}")
    tau = _band(f, group_delay(f, h), *BAND_GD)
    return float(np.max(tau) - np.min(tau)) * 1e12


def s11_db(f, vi, ii, z0=100.0):
    """Worst (largest) 20 log10 |S11| over 100 MHz..5 GHz (ends interpolated) of Zdiff = vi / ii against z0 (100 ohm).

    vi is the differential input voltage, ii the current into pin inp with inn driven in antiphase.
    The conversion Z -> S is scikit-rf's, on a one-port Network.
    """
    f, vi, ii = _check(f, vi, ii)
    _covers(f, *BAND_S11)
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                       z=(vi / ii).reshape(-1, 1, 1), z0=z0)
    return float(np.max(_band(f, net.s_db[:, 0, 0], *BAND_S11)))
