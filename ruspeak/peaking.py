# ==============================================================================
# peaking.py  closed-form shunt-peaked stage
# ==============================================================================
"""The closed-form shunt-peaked stage: load R in series with L, shunted by the node's C.

  Z(s) = R (1 + s L/R) / (1 + s R C + s^2 L C),   m = R C / (L/R) = R^2 C / L.
With x = omega R C (frequency over the RC corner 1/(2 pi R C)) and s L/R = j x / m, s^2 L C = -x^2 / m:
  Z / R = (1 + j x/m) / (1 - x^2/m + j x)
  tau / (R C) = (1 + x^2/m) / ((1 - x^2/m)^2 + x^2) - (1/m) / (1 + x^2/m^2)    (group delay)
"""
import numpy as np
from scipy.optimize import brentq


def z_norm(x, m):
    """Z / R at x = omega R C."""
    x = np.asarray(x, dtype=float)
    return (1 + 1j * x / m) / (1 - x**2 / m + 1j * x)


def gd_norm(x, m):
    """Group delay over R C at x = omega R C (closed form; R C - L/R at DC)."""
    x = np.asarray(x, dtype=float)
    return (1 + x**2 / m) / ((1 - x**2 / m) ** 2 + x**2) - (1 / m) / (1 + x**2 / m**2)


def extension(m):
    """-3 dB frequency of |Z| over the RC corner 1/(2 pi R C), found with brentq."""
    if not m > 0:
        raise ValueError(f"m = {m}: must be positive")
    return brentq(lambda x: abs(z_norm(x, m)) ** 2 - 0.5, 1e-3, 1e3, xtol=1e-12)


def peak_db(m):
    """Largest 20 log10 |Z / R| over frequency (0 when |Z| never rises above R)."""
    x = np.logspace(-3, 2, 20001)
    return max(0.0, float(np.max(20 * np.log10(np.abs(z_norm(x, m))))))
