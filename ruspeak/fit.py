# ==============================================================================
# fit.py  stage parameters of the behavioural model
# ==============================================================================
"""Stage parameters of the behavioural model from the transistor chain's stage runs.

A stage is model/ruspeak_stage.va: u = vlim tanh(a0 x / vlim) into a shunt-peaked node, a
second pole and a second-order section that is flat far from w3,
    H(s) = a0 (1 + s/wz) / ((1 + s/wp + s^2/(wp wz)) (1 + s/wp2)) R(s)
    R(s) = (1 + s/(q3z w3) + s^2/w3^2) / (1 + s/(q3p w3) + s^2/w3^2)
R(s) holds what the next cell's feedback pair and neutralising caps do to a node ratio: a bump
(q3p > q3z) or a dip near w3. Every function raises ValueError when it cannot fit (too few points,
NaN, no limiting, a fit that misses its data).
"""
import numpy as np
from scipy.optimize import brentq, least_squares

BAND_AC = (100e6, 10e9)        # the AC shape is fitted here, twice the 5 GHz row
R_SOURCE = 50.0                # source resistance a side
MAX_AC_ERROR = 0.10            # beyond this |fit / data - 1| in BAND_AC the shape is no stage's
SECTION_F = (1e9, BAND_AC[1])  # w3 / 2 pi stays where the data shows what the section does
SECTION_Q = (0.3, 3.0)         # q3p and q3z: no sharp resonance beyond the data
MAX_DC_ERROR = 0.25            # largest |fit - y| over vlim accepted on the transfer
FLAT_SHARE = 0.2               # end of the DC sweep where the transfer must be flat
FLAT_SLOPE = 0.1               # flat: slope below this share of a0


def stage_h(f, a0, fp, fz, fp2=np.inf, f3=1e10, q3p=1.0, q3z=1.0):
    """Small-signal response of a model stage at f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wp, wz, wp2, w3 = 2 * np.pi * fp, 2 * np.pi * fz, 2 * np.pi * fp2, 2 * np.pi * f3
    section = (1 + s / (q3z * w3) + (s / w3) ** 2) / (1 + s / (q3p * w3) + (s / w3) ** 2)
    return a0 * (1 + s / wz) / ((1 + s / wp + s ** 2 / (wp * wz)) * (1 + s / wp2)) * section


def input_h(f, rin, cin, rcin, rs=R_SOURCE):
    """Pin voltage over source EMF, both differential, for rin in parallel with cin and its
    series resistance rcin, a side."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = 1 / (1 / rin + 1 / (rcin + 1 / (s * cin)))
    return z / (z + rs)


def _finite(name, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.ndim != 1 or len(a) == 0:
            raise ValueError(f"{name}: 1-D data expected")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: NaN or inf in the data")
        out.append(a)
    if len({len(a) for a in out}) != 1:
        raise ValueError(f"{name}: arrays of unequal length")
    return out


def _in_band(f, h, band):
    f, h = _finite("ac", np.asarray(f, dtype=float), np.asarray(h, dtype=complex))
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"sweep {f[0]:.3g}..{f[-1]:.3g} Hz does not cover {band[0]:.3g}..{band[1]:.3g} Hz")
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < 8:
        raise ValueError("fewer than 8 points in the fitting band")
    if np.any(h[keep] == 0):
        raise ValueError("zero response in the fitting band")
    return f[keep], h[keep]


def fit_stage_ac(f, h, band=BAND_AC):
    """(shape, error): the stage shape that best fits h in band, as the keyword arguments of
    stage_h (a0, fp, fz, fp2, f3, q3p, q3z), the log of magnitude and the phase weighted equally
    at every point; error is the largest |fit / h - 1| there."""
    f, h = _in_band(f, h, band)
    a_start = float(np.real(h[0]))
    if a_start == 0:
        raise ValueError("no gain at the band's lower edge")
    names = ("fp", "fz", "fp2", "f3", "q3p", "q3z")

    def shape(p):
        return dict(a0=a_start * p[0], **dict(zip(names, 10 ** np.asarray(p[1:]))))

    def residual(p):
        e = stage_h(f, **shape(p)) / h
        return np.concatenate([np.log(np.abs(e)), np.angle(e)])

    lq, hq = np.log10(SECTION_Q)
    lower = [0.2, 8.0, 8.0, 9.0, np.log10(SECTION_F[0]), lq, lq]
    upper = [5.0, 12.5, 13.0, 13.0, np.log10(SECTION_F[1]), hq, hq]
    best = None
    for fp0, fz0 in ((5e9, 15e9), (10e9, 30e9), (20e9, 60e9)):
        for f30 in (3e9, 6e9, 9e9):
            r = least_squares(residual, [1.0, np.log10(fp0), np.log10(fz0), 11.0, np.log10(f30), 0.0, 0.0],
                              bounds=(lower, upper))
            if best is None or r.cost < best.cost:
                best = r
    fitted = shape(best.x)
    error = float(np.max(np.abs(stage_h(f, **fitted) / h - 1)))
    if error > MAX_AC_ERROR:
        raise ValueError(f"stage shape misses the data by {error:.1%} in the band")
    return {k: float(v) for k, v in fitted.items()}, error


def fit_limit(x, y, a0):
    """(vlim, flat, error): the limited swing of y = vlim tanh(a0 x / vlim) for a stage's DC
    transfer, with the small-signal gain a0 held and the points mirrored through the origin. The
    tanh passes through the transfer's last point, the hardest drive that the chain gives the
    stage, so the limited levels agree where the stage works. flat says whether the transfer has
    flattened there (over its last FLAT_SHARE of input its slope is below FLAT_SLOPE of a0).
    error is the largest |fit - y| over vlim: the cells limit harder than tanh, so it measures the
    knee's shape."""
    x, y = _finite("transfer", np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    if len(x) < 8:
        raise ValueError("transfer: fewer than 8 points")
    if not np.isfinite(a0) or a0 == 0:
        raise ValueError("transfer: no small-signal gain given")
    order = np.argsort(np.abs(x))
    ax = np.abs(x[order])
    ay = y[order] * np.sign(a0) * np.where(x[order] < 0, -1, 1)
    end = ax >= (1 - FLAT_SHARE) * ax[-1]
    if np.count_nonzero(end) < 2 or np.ptp(ax[end]) == 0:
        raise ValueError("transfer: too few points at the end of the sweep")
    g = abs(a0)
    x_end, y_end = ax[-1], ay[-1]
    if not 0 < y_end < g * x_end:
        raise ValueError(f"transfer: last point {y_end:.4g} V is not compressed below a0 x = {g * x_end:.4g} V")
    flat = abs(np.polyfit(ax[end], ay[end], 1)[0]) <= FLAT_SLOPE * g
    vlim = brentq(lambda v: v * np.tanh(g * x_end / v) - y_end, y_end, 1e3 * y_end)
    error = float(np.max(np.abs(vlim * np.tanh(g * ax / vlim) - ay)) / vlim)
    if error > MAX_DC_ERROR:
        raise ValueError(f"tanh misses the transfer by {error:.1%} of vlim")
    return float(vlim), bool(flat), error


def small_signal_gain(x, y, span=0.1):
    """Slope of a DC transfer through the origin from its points with |y| below span of its
    largest |y|: the DC gain that the AC fit's a0 must agree with."""
    x, y = _finite("transfer", np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    top = np.max(np.abs(y))
    keep = (np.abs(y) <= span * top) & (x != 0)
    if np.count_nonzero(keep) < 3 or top == 0:
        raise ValueError("transfer: fewer than 3 points near the origin")
    return float(np.sum(x[keep] * y[keep]) / np.sum(x[keep] ** 2))


def fit_input(f, h, rs=R_SOURCE, band=BAND_AC):
    """(rin, cin, rcin, error): the termination a side from the pins' response to the source EMF."""
    f, h = _in_band(f, h, band)
    low = float(np.abs(h[0]))
    if not 0 < low < 1:
        raise ValueError(f"pins over EMF is {low:.3g} at {f[0]:.3g} Hz, not between 0 and 1")
    rin0 = rs * low / (1 - low)

    def residual(p):
        e = input_h(f, rin0 * p[0], 10 ** p[1], 10 ** p[2], rs) / h - 1
        return np.concatenate([e.real, e.imag])

    r = least_squares(residual, [1.0, -13.0, 1.0], bounds=([0.2, -16.0, -2.0], [5.0, -10.0, 4.0]))
    rin, cin, rcin = rin0 * r.x[0], 10 ** r.x[1], 10 ** r.x[2]
    error = float(np.max(np.abs(input_h(f, rin, cin, rcin, rs) / h - 1)))
    if error > MAX_AC_ERROR:
        raise ValueError(f"termination misses the data by {error:.1%} in the band")
    return rin, cin, rcin, error


def model_cards(stages):
    """.model lines (stage0, stage1, ...) from a list of dicts of ruspeak_stage parameters."""
    lines = []
    for k, p in enumerate(stages):
        words = " ".join(f"{name}={p[name]:.6g}" for name in
                         ("a0", "vlim", "fp", "fz", "fp2", "f3", "q3p", "q3z", "vcmi", "vcmo", "rin", "cin", "rcin")
                         if name in p)
        lines.append(f".model stage{k} ruspeak_stage {words}")
    return lines
