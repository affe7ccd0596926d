# ==============================================================================
# test_loop.py  tests of the loop-gain measure
# ==============================================================================
"""ruspeak.loop: Middlebrook double injection on a loop model with known T, and the margin measures.

The model at the break: the drive side is a Thevenin source E = -A(s) v_load behind Zs, the load
side an impedance Zl to ground, so the true loop gain is T = A Zl / (Zs + Zl). The four probe
quantities are solved from that circuit, not from the formula under test.
"""
import numpy as np
import pytest

from ruspeak import loop


def sweep(per_dec=20, lo=10.0, hi=1e9):
    return lo * 10 ** (np.arange(0, np.log10(hi / lo) + 1e-9, 1 / per_dec))


def probes(a, zs, zl):
    """(vy, vx, iy, ix) of the two injection runs for forward gain a, drive impedance zs and load zl."""
    # voltage injection of 1 V between drive (x) and load (y): v_load = v_drive + 1,
    # v_drive = -a v_load - zs v_load / zl
    vy = 1 / (1 + a + zs / zl)
    vx = vy - 1
    # current injection of 1 A into the joined node: (-a v - v) / zs + 1 = v / zl
    v = 1 / (1 / zl + (1 + a) / zs)
    iy = v / zl                    # into the load side
    ix = -(1 + a) * v / zs         # out of the drive side, towards the load
    return vy, vx, iy, ix


def one_pole(f, t0, fp):
    return t0 / (1 + 1j * f / fp)


def test_one_pole_loaded_break():
    # T = 10 / (1 + s / 2 pi 10 kHz) with the break loaded: Zs = 1 kohm, Zl = 4 kohm, A = 12.5 / (...)
    f = sweep()
    t = loop.t_of_f(*probes(one_pole(f, 12.5, 1e4), 1e3, 4e3))
    assert np.allclose(t, one_pole(f, 10, 1e4), rtol=1e-9)
    assert loop.t0_db(f, t) == pytest.approx(20.0, abs=1e-3)
    assert loop.pm_deg(f, t) == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.05)
    assert loop.pm_deg(f, t) == pytest.approx(95.74, abs=0.05)
    assert loop.fc_khz(f, t) == pytest.approx(10 * np.sqrt(99), rel=2e-3)


def test_voltage_injection_alone_is_wrong_here():
    # Tv = -vx / vy = A + Zs/Zl = 12.75 at DC: 1.9 dB above T; the double injection removes it
    f = sweep()
    vy, vx, iy, ix = probes(one_pole(f, 12.5, 1e4), 1e3, 4e3)
    assert loop.t0_db(f, -vx / vy) == pytest.approx(20 * np.log10(12.75), abs=1e-3)


def test_swapped_sides_raise():
    # the drive and load columns exchanged give T' = -0.48 at DC: not a negative-feedback loop
    f = sweep()
    vy, vx, iy, ix = probes(one_pole(f, 12.5, 1e4), 1e3, 4e3)
    with pytest.raises(ValueError):
        loop.pm_deg(f, loop.t_of_f(vx, vy, ix, iy))


def two_pole_margin(t0, f1, f2):
    """Closed form: |T| = 1 where (1 + u/f1^2)(1 + u/f2^2) = t0^2, u = f^2; margin there."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - t0**2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2))


def test_two_pole_loop_with_capacitive_load():
    # A = 100 / (1 + s / 2 pi 1 kHz) into Zs = 100 kohm driving a 15.9 pF load (pole at 100 kHz)
    f = sweep()
    c = 1 / (2 * np.pi * 1e5 * 1e5)
    t = loop.t_of_f(*probes(one_pole(f, 100, 1e3), 1e5, 1 / (2j * np.pi * f * c)))
    fc, pm = two_pole_margin(100, 1e3, 1e5)
    assert pm == pytest.approx(52, abs=1.0)
    assert loop.pm_deg(f, t) == pytest.approx(pm, abs=0.1)
    assert loop.fc_khz(f, t) == pytest.approx(fc / 1e3, rel=2e-3)
    assert loop.t0_db(f, t) == pytest.approx(40.0, abs=1e-3)


def test_highest_of_several_crossings():
    # a one-pole loop that crosses unity at 10 kHz, then a resonant bump lifts |T| above 1 again
    # near 100 kHz: the margin is read at the highest crossing
    def tf(x):
        s = 1j * x / 1e5
        return one_pole(x, 10, 1e3) * (1 + 29 * (s / 5) / (1 + s / 5 + s * s))
    f = sweep(per_dec=200)
    t = tf(f)
    mag = np.abs(t)
    assert np.count_nonzero(np.diff(np.sign(mag - 1))) == 3
    from scipy.optimize import brentq
    fc = brentq(lambda x: abs(tf(np.array([x]))[0]) - 1, 1.05e5, 1e6)
    pm = 180 - np.degrees(np.arctan(fc / 1e3)) + np.degrees(np.angle(tf(np.array([fc]))[0] / one_pole(np.array([fc]), 10, 1e3)[0]))
    assert loop.fc_khz(f, t) == pytest.approx(fc / 1e3, rel=1e-3)
    assert loop.pm_deg(f, t) == pytest.approx(pm, abs=0.2)


def test_never_crossing_raises():
    f = sweep()
    with pytest.raises(ValueError):
        loop.pm_deg(f, one_pole(f, 0.5, 1e4))
    with pytest.raises(ValueError):
        loop.fc_khz(f, one_pole(f, 1e12, 1.0))           # 1000 at 1 GHz, the top of the sweep


def test_positive_feedback_raises():
    f = sweep()
    with pytest.raises(ValueError):
        loop.pm_deg(f, -one_pole(f, 10, 1e4))


def test_garbled_raises():
    f = sweep()
    t = one_pole(f, 10, 1e4)
    bad = t.copy()
    bad[3] = np.nan
    for args in [(f[:-1], t), (f, bad), (f[::-1], t)]:
        with pytest.raises(ValueError):
            loop.pm_deg(*args)
    vy, vx, iy, ix = probes(one_pole(f, 12.5, 1e4), 1e3, 4e3)
    with pytest.raises(ValueError):
        loop.t_of_f(vy[:-1], vx, iy, ix)
    with pytest.raises(ValueError):
        loop.t_of_f(vy, vx, iy * 0, ix)
