# ==============================================================================
# test_measure.py  tests of the ac figures
# ==============================================================================
"""ruspeak.measure: ac figures on responses with known answers (20 points a decade, as a bench sweeps)."""
import numpy as np
import pytest
from scipy.optimize import brentq

from ruspeak import measure

GHZ = 1e9
MID = 10e6                      # mid-band gain of the -3 dB points


def sweep(per_dec=20, lo=10.0, hi=40e9):
    return lo * 10 ** (np.arange(0, np.log10(hi / lo) + 1e-9, 1 / per_dec))


def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def highpass(f, fl):
    return (1j * f / fl) / (1 + 1j * f / fl)


def resonance(f, f0, q):
    s = 1j * f / f0
    return 1 / (1 + s / q + s * s)


def bandpass(f, f0, q):
    s = 1j * f / f0
    return (s / q) / (1 + s / q + s * s)


def exact_3db(hf, lo, hi):
    """The analytic f in lo..hi where |hf(f)| is |hf(10 MHz)| / sqrt(2) (one crossing there)."""
    ref = abs(hf(np.array([MID]))[0])
    g = lambda u: abs(hf(np.array([10 ** u]))[0]) / ref - 1 / np.sqrt(2)
    return 10 ** brentq(g, np.log10(lo), np.log10(hi), xtol=1e-14)


def exact_peak(hf, lo=100e6, hi=20 * GHZ):
    x = np.logspace(np.log10(lo), np.log10(hi), 200001)
    return 20 * np.log10(np.abs(hf(x)).max() / abs(hf(np.array([GHZ]))[0]))


def test_gain_single_pole():
    f = sweep()
    h = 40 * pole(f, 7 * GHZ)
    assert measure.gain_db(f, h) == pytest.approx(20 * np.log10(40 / np.sqrt(1 + (1 / 7) ** 2)), abs=1e-3)


@pytest.mark.parametrize("fp", [5 * GHZ, 7 * GHZ, 12 * GHZ])
def test_bw_single_pole(fp):
    # half power relative to |h(10 MHz)|: (1 + (10 MHz/fp)^2) / (1 + (f/fp)^2) = 1/2
    f = sweep()
    expect = np.sqrt(fp**2 + 2 * MID**2) / GHZ
    assert measure.bw_ghz(f, 40 * pole(f, fp)) == pytest.approx(expect, rel=1e-6)


def test_bw_from_mid_band_not_1ghz():
    # loss in dB growing as f^2, 3.0103 dB at 5 GHz: 5.00 GHz from the 10 MHz gain, where the
    # 1 GHz gain, already 0.12 dB down, would give 5.10 GHz
    loss_db = lambda x: measure.DB3 * (x / (5 * GHZ)) ** 2
    f = sweep()
    h = 40 * 10 ** (-loss_db(f) / 20) * np.exp(-1j * f / (20 * GHZ))
    from_1ghz = 5 * np.sqrt(1 + (GHZ / (5 * GHZ)) ** 2)
    assert from_1ghz == pytest.approx(5.099, abs=1e-3)
    assert measure.bw_ghz(f, h) == pytest.approx(5 * np.sqrt(1 + (MID / (5 * GHZ)) ** 2), rel=1e-5)
    assert measure.bw_ghz(f, h) == pytest.approx(5.000, abs=1e-3)


def test_bw_takes_first_crossing():
    # a notch-like dip below -3 dB at 3 GHz, then recovery, then the final roll-off at 10 GHz
    f = sweep()
    s = 1j * f / (3 * GHZ)
    hf = lambda x: (1 + (1j * x / 3e9) / 20 - (x / 3e9) ** 2) / (1 + (1j * x / 3e9) / 0.5 - (x / 3e9) ** 2) * pole(x, 10 * GHZ)
    assert 20 * np.log10(abs(hf(np.array([3e9]))[0] / hf(np.array([MID]))[0])) < -25
    first = exact_3db(hf, 100e6, 3 * GHZ)
    assert first == pytest.approx(1.23e9, rel=1e-2)
    assert measure.bw_ghz(f, hf(f)) == pytest.approx(first / GHZ, rel=1e-3)


def test_bw_none_raises():
    f = sweep()
    with pytest.raises(ValueError):
        measure.bw_ghz(f, pole(f, 100 * GHZ))


def test_fl_highpass():
    # relative to 10 MHz, where a 1 MHz high-pass gives 10 / sqrt(101): |HP|^2 = 0.5 * 100/101 at
    # f = fL sqrt(50/51), 990.1 kHz (1000.0 kHz from 1 GHz)
    f = sweep()
    assert measure.fl_khz(f, highpass(f, 1e6)) == pytest.approx(1000 * np.sqrt(50 / 51), rel=1e-5)
    assert measure.fl_khz(f, highpass(f, 2e3)) == pytest.approx(2, rel=1e-3)
    # a 7 GHz pole leaves 10 MHz unchanged to 1e-6
    hf = lambda x: highpass(x, 1e6) * pole(x, 7 * GHZ)
    expect = exact_3db(hf, 1e5, 1e7) / 1e3
    assert expect == pytest.approx(1000 * np.sqrt(50 / 51), abs=0.01)
    assert measure.fl_khz(f, hf(f)) == pytest.approx(expect, rel=1e-4)


def test_fl_takes_highest_crossing_below_mid_band():
    # a high-pass at 100 Hz after a shelf: |h| steps down 10x below 10 kHz, the -3 dB point is the
    # upper edge of that shelf (near 100 kHz), not the high-pass corner
    f = sweep()
    hf = lambda x: highpass(x, 1e2) * (1 + 1j * x / 1e4) / (1 + 1j * x / 1e5) / 10   # 0.1 below 10 kHz
    expect = exact_3db(hf, 2e4, MID) / 1e3
    assert 50 < expect < 200
    assert measure.fl_khz(f, hf(f)) == pytest.approx(expect, rel=1e-3)


def test_fl_none_raises():
    f = sweep()
    with pytest.raises(ValueError):
        measure.fl_khz(f, pole(f, 7 * GHZ))


def test_peaking_resonance():
    f = sweep()
    h = resonance(f, 8 * GHZ, 1.0)
    peak = 20 * np.log10(1 / np.sqrt(1 - 1 / 4))                # Q / sqrt(1 - 1/(4 Q^2)), Q = 1
    ref = 20 * np.log10(abs(resonance(np.array([GHZ]), 8 * GHZ, 1.0)[0]))
    assert measure.peaking_db(f, h) == pytest.approx(peak - ref, abs=0.02)


def test_peaking_of_falling_response_is_its_100mhz_excess():
    # a single pole at 7 GHz is 0.087 dB higher at 100 MHz than at 1 GHz: that is its peaking
    f = sweep()
    expect = 10 * np.log10((1 + 1 / 49) / (1 + (0.1 / 7) ** 2))
    assert expect == pytest.approx(0.0869, abs=1e-4)
    assert measure.peaking_db(f, pole(f, 7 * GHZ)) == pytest.approx(expect, abs=1e-4)


def test_peaking_zero_when_1ghz_is_the_top():
    f = sweep()
    assert measure.peaking_db(f, 30 * bandpass(f, GHZ, 0.3)) == 0.0


@pytest.mark.parametrize("order", [(2, 10), (10, 2)])
def test_peaking_picks_larger_of_two(order):
    # two bumps of 1 dB and 3 dB, in both orders of frequency
    def hf(x):
        h = np.ones_like(x, dtype=complex)
        for f0, height in zip(order, (10 ** (1 / 20), 10 ** (3 / 20))):
            h = h * (1 + (height - 1) * bandpass(x, f0 * GHZ, 2.0))   # bump of `height` at f0
        return h
    f = sweep()
    expect = exact_peak(hf)
    assert 2.5 < expect < 3.1                    # the 3 dB bump, less the 2 GHz bump's skirt at 1 GHz
    assert measure.peaking_db(f, hf(f)) == pytest.approx(expect, abs=0.03)


def test_peaking_above_band_not_counted():
    # Q = 5 resonance at 30 GHz: 14 dB there, but only 4.9 dB at the band's end, 20 GHz
    f = sweep()
    h = resonance(f, 30 * GHZ, 5.0)
    at20 = 20 * np.log10(abs(resonance(np.array([20 * GHZ]), 30 * GHZ, 5.0)[0]))
    assert measure.peaking_db(f, h) == pytest.approx(at20, abs=0.05)


def test_group_delay_single_pole():
    f = sweep()
    tau = measure.group_delay(f, pole(f, 7 * GHZ))
    exact = 1 / (2 * np.pi * 7 * GHZ) / (1 + (f / (7 * GHZ)) ** 2)
    assert tau[0] == pytest.approx(1 / (2 * np.pi * 7 * GHZ), rel=1e-3)     # 22.7 ps at DC
    assert np.allclose(tau[f < 20 * GHZ], exact[f < 20 * GHZ], rtol=1e-2)


def test_gd_var_highpass():
    # a first-order high-pass at fL adds fL / (2 pi f^2): 15.9 ps at 100 MHz for fL = 1 MHz
    f = sweep()
    tau = lambda x: (1 / (2 * np.pi * 1e6)) / (1 + (x / 1e6) ** 2)
    expect = (tau(100e6) - tau(5 * GHZ)) * 1e12
    assert expect == pytest.approx(15.9, abs=0.05)
    assert measure.gd_var_ps(f, highpass(f, 1e6)) == pytest.approx(expect, rel=1e-2)


def test_gd_var_pole_and_highpass():
    f = sweep()
    fp = 7 * GHZ
    tau = lambda x: (1 / (2 * np.pi * 1e6)) / (1 + (x / 1e6) ** 2) + (1 / (2 * np.pi * fp)) / (1 + (x / fp) ** 2)
    x = np.logspace(8, np.log10(5e9), 2001)
    expect = (tau(x).max() - tau(x).min()) * 1e12
    assert measure.gd_var_ps(f, highpass(f, 1e6) * pole(f, fp)) == pytest.approx(expect, rel=1e-2)


def test_gd_var_too_few_points_raises():
    f = sweep(per_dec=5)
    with pytest.raises(ValueError):
        measure.gd_var_ps(f, pole(f, 7 * GHZ))


def s11_exact(z, z0=100):
    return 20 * np.log10(abs((z - z0) / (z + z0)))


def test_s11_worst_at_top():
    # 100 ohm differential termination shunted by 125 fF differential (250 fF a side): worst at 5 GHz
    f = sweep()
    zf = lambda x: 100 / (1 + 2j * np.pi * x * 100 * 125e-15)
    ii = 1e-3 * np.exp(0.3j) * np.ones_like(f)
    vi = zf(f) * ii
    expect = s11_exact(zf(5 * GHZ))
    assert expect == pytest.approx(-14.3, abs=0.05)
    assert measure.s11_db(f, vi, ii) == pytest.approx(expect, abs=0.01)


def test_s11_worst_at_bottom():
    # 100 ohm behind a series coupling capacitor of 50 ohm reactance at 100 MHz: worst at 100 MHz
    f = sweep()
    c = 1 / (2 * np.pi * 100e6 * 50)
    zf = lambda x: 100 + 1 / (2j * np.pi * x * c)
    expect = s11_exact(zf(100e6))
    assert expect == pytest.approx(-12.30, abs=0.01)
    assert measure.s11_db(f, zf(f) * 1e-3, 1e-3 * np.ones_like(f)) == pytest.approx(expect, abs=0.01)


def test_s11_flat_mismatch():
    # 101 ohm against 100 ohm: S11 = 1/201 at every frequency, -46.06 dB; against 50 ohm it would be -9.5 dB
    f = sweep()
    assert measure.s11_db(f, 101 * np.ones_like(f), np.ones_like(f)) == pytest.approx(20 * np.log10(1 / 201), abs=1e-6)


@pytest.mark.parametrize("fn", [measure.gain_db, measure.bw_ghz, measure.fl_khz,
                                measure.peaking_db, measure.gd_var_ps])
def test_garbled_inputs_raise(fn):
    f = sweep()
    h = pole(f, 7 * GHZ) * highpass(f, 1e6)
    bad = h.copy()
    bad[100] = np.nan
    mid = (f > 20e6) & (f < 5e8)                     # neither 10 MHz nor 1 GHz
    for args in [(f[:-1], h), (f, bad), (f[::-1], h[::-1]), (f[mid], h[mid]), (f[:1], h[:1])]:
        with pytest.raises(ValueError):
            fn(*args)


def test_s11_band_not_covered_raises():
    f = sweep(hi=3e9)
    with pytest.raises(ValueError):
        measure.s11_db(f, 100 * np.ones_like(f), np.ones_like(f))
