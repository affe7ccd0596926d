# ==============================================================================
# loop.py  offset-loop gain by double injection
# ==============================================================================
"""Loop gain of the offset-cancellation loop by Middlebrook's double injection.

The loop is broken at one point (the filter output) in both legs at once, with antiphase probes,
so every quantity below is differential. At the break:
  drive side: the circuit that drives the break (the filter output), i.e. the returning signal;
  load side:  the circuit loaded by it (the feedback pair's gates), i.e. the loop's input.
Column names of the two runs (the benches' interface):
  loop_v.txt  frequency, vy = differential voltage on the load side,
                         vx = differential voltage on the drive side (the injection source's other end)
  loop_i.txt  frequency, iy = differential current into the load side,
                         ix = differential current out of the drive side,
              both currents counted in the same direction: from the drive side towards the load side.
With the drive side a source Zs and the load side an impedance Zl, the returned signal is the drive
side, so (Middlebrook 1975, his x is the load side and y the drive side):
  Tv = -vx / vy = T (1 + Zs/Zl) + Zs/Zl
  Ti = -ix / iy = T (1 + Zl/Zs) + Zl/Zs
  T  = (Tv Ti - 1) / (Tv + Ti + 2)
T is defined so that a negative-feedback loop has T positive real at DC.
"""
import numpy as np


def t_of_f(vy, vx, iy, ix):
    """Complex loop gain T from the double-injection columns named in the module docstring."""
    arrays = [np.asarray(a, dtype=complex) for a in (vy, vx, iy, ix)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1:
        raise ValueError("loop columns differ in length")
    vy, vx, iy, ix = arrays
    if not all(np.all(np.isfinite(a)) and np.all(a != 0) for a in arrays):
        raise ValueError("loop columns hold NaN, inf or zero")
    tv = -vx / vy
    ti = -ix / iy
    den = tv + ti + 2
    if np.any(den == 0):
        raise ValueError("Tv + Ti + 2 is zero: the runs do not describe one loop")
    return (tv * ti - 1) / den


def _check(f, t):
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise ValueError("frequency and T must be 1-D arrays of equal length >= 2")
    if f[0] <= 0 or not np.all(np.diff(f) > 0) or not np.all(np.isfinite(t)) or np.any(t == 0):
        raise ValueError("frequency must be positive and rising, T finite and non-zero")
    return f, t


def _crossover(f, t):
    """(log10 fc, unwrapped phase in deg at fc) at the highest unity crossing of |T|."""
    f, t = _check(f, t)
    mag = np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise ValueError(f"T at {f[0]:.3g} Hz has phase {phase[0]:.1f} deg: not a negative-feedback loop")
    if mag[-1] >= 0:
        raise ValueError("|T| >= 1 at the top of the sweep: no crossover in range")
    above = np.nonzero(mag >= 0)[0]
    if len(above) == 0:
        raise ValueError("|T| never reaches 1: no crossover")
    i = above[-1]                    # last point at or above unity; i + 1 is below
    x = np.log10(f)
    u = mag[i] / (mag[i] - mag[i + 1])
    return x[i] + u * (x[i + 1] - x[i]), phase[i] + u * (phase[i + 1] - phase[i])


def pm_deg(f, t):
    """Phase margin: 180 + phase(T) at the highest unity crossing, phase unwrapped from DC (0 deg)."""
    return 180.0 + _crossover(f, t)[1]


def fc_khz(f, t):
    """Crossover frequency (kHz): the highest unity crossing of |T|, interpolated against log f."""
    return 10 ** _crossover(f, t)[0] / 1e3


def t0_db(f, t):
    """20 log10 |T| at the lowest frequency of the sweep."""
    f, t = _check(f, t)
    return float(20 * np.log10(np.abs(t[0])))
