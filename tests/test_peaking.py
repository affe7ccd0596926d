# ==============================================================================
# test_peaking.py  tests of the closed-form peaked stage
# ==============================================================================
"""ruspeak.peaking: the closed-form shunt-peaked stage, and the measures run on it."""
import numpy as np
import pytest

from ruspeak import measure, peaking


@pytest.mark.parametrize("m, closed, quoted, digits", [
    # the specification quotes 1.85, 1.72 and 1.6; its note quotes 1.849 at m = 1.41, but the
    # closed form there is 1.8478 (sqrt(2 + sqrt 2) = 1.84776 at m = sqrt 2), 1.848 to 3 decimals
    (1.41, 1.848, 1.85, 2),
    (2.41, 1.723, 1.72, 2),
    (3.1, 1.573, 1.6, 1),
])
def test_extension(m, closed, quoted, digits):
    ext = peaking.extension(m)
    assert round(ext, 3) == closed
    assert round(ext, digits) == quoted


def test_extension_limits():
    assert peaking.extension(np.sqrt(2)) == pytest.approx(np.sqrt(2 + np.sqrt(2)), abs=1e-9)
    assert peaking.extension(1e9) == pytest.approx(1.0, abs=1e-6)      # no inductor: the RC corner
    with pytest.raises(ValueError):
        peaking.extension(0)


def test_peak():
    assert peaking.peak_db(1.41) == pytest.approx(1.5, abs=0.05)        # 19 %, not 3 %
    assert peaking.peak_db(2.0) == pytest.approx(0.25, abs=0.01)        # about 3 %
    assert peaking.peak_db(3.1) == 0.0


def test_group_delay_closed_form_and_measure_agree():
    # tau(0) = R C - L / R = R C (1 - 1/m); the numerical group delay of z_norm matches the closed form
    x = np.logspace(-3, 1, 81)
    for m in (1.41, 2.41, 3.1):
        tau = measure.group_delay(x / (2 * np.pi), peaking.z_norm(x, m))     # R C = 1 s
        assert np.allclose(tau, peaking.gd_norm(x, m), rtol=1e-3, atol=1e-4)
        assert peaking.gd_norm(0.0, m) == pytest.approx(1 - 1 / m)


def test_group_delay_flattest_at_3_1():
    # m = 3.1 is the maximally flat delay (the x^2 term 3/m - 1 + 1/m^3 vanishes at m = 3.104):
    # from DC to the RC corner it varies by 0.063 R C, against 0.12 at 2.41 and 0.81 at 1.41
    x = np.linspace(0, 1, 1001)
    var = {m: np.ptp(peaking.gd_norm(x, m)) for m in (1.41, 2.41, 3.1)}
    assert var[3.1] == pytest.approx(0.063, abs=0.002)
    assert var[2.41] == pytest.approx(0.119, abs=0.002)
    assert var[1.41] == pytest.approx(0.814, abs=0.005)
    assert abs(3 / 3.1 - 1 + 1 / 3.1**3) < 2e-3


def test_single_pole_bandwidth_and_delay():
    # a single pole at fp: the -3 dB frequency is fp (from DC) and the delay at DC is 1 / (2 pi fp)
    fp = 7e9
    f = 10 * 10 ** np.arange(0, 9.6, 0.05)
    h = 1 / (1 + 1j * f / fp)
    tau = measure.group_delay(f, h)
    assert tau[0] * 1e12 == pytest.approx(1e12 / (2 * np.pi * fp), rel=1e-3)     # 22.74 ps
    # relative to 10 MHz the measure reads sqrt(fp^2 + 2 (10 MHz)^2); from DC it is fp
    assert measure.bw_ghz(f, h) == pytest.approx(np.sqrt(49 + 2e-4), rel=1e-5)


def test_highpass_delay_and_corner():
    # a first-order high-pass at fL = 1 MHz adds fL / (2 pi f^2): 16 ps at 100 MHz
    fl = 1e6
    f = 10 * 10 ** np.arange(0, 9.6, 0.05)
    h = (1j * f / fl) / (1 + 1j * f / fl)
    tau = measure.group_delay(f, h)
    i = np.argmin(abs(f - 1e8))
    assert tau[i] * 1e12 == pytest.approx(fl / (2 * np.pi * f[i] ** 2) * 1e12, rel=1e-3)
    assert fl / (2 * np.pi * 1e8**2) * 1e12 == pytest.approx(16, abs=0.1)
    assert measure.gd_var_ps(f, h) == pytest.approx(15.9, abs=0.1)
    assert measure.fl_khz(f, h) == pytest.approx(1000 * np.sqrt(50 / 51), rel=1e-4)   # from 10 MHz


def test_stage_delay_variation_in_ps():
    # one stage with a 7 GHz -3 dB point (R C = extension / (2 pi 7 GHz)): group-delay variation
    # 100 MHz..5 GHz by the measure against the closed form, and m = 3.1 far flatter than m = 1.41
    f = 10 * 10 ** np.arange(0, 9.61, 0.02)
    out = {}
    for m in (1.41, 3.1):
        rc = peaking.extension(m) / (2 * np.pi * 7e9)
        x = 2 * np.pi * f * rc
        band = np.linspace(2 * np.pi * 1e8 * rc, 2 * np.pi * 5e9 * rc, 4001)
        expect = np.ptp(peaking.gd_norm(band, m)) * rc * 1e12
        out[m] = measure.gd_var_ps(f, peaking.z_norm(x, m))
        assert out[m] == pytest.approx(expect, rel=1e-2)
    assert out[3.1] == pytest.approx(3.24, abs=0.05) and out[1.41] == pytest.approx(34.1, abs=0.3)


@pytest.mark.parametrize("m, expect", [(2.41, 12.0), (3.1, 0.46)])
def test_five_stage_chain_delay_variation(m, expect):
    # five identical stages whose cascade has its -3 dB point at 7 GHz: 12.0 ps of group-delay
    # variation over 100 MHz..5 GHz at m = 2.41, 0.46 ps at m = 3.1
    from scipy.optimize import brentq
    f = 10 * 10 ** np.arange(0, 9.61, 0.02)
    chain = lambda x, rc: peaking.z_norm(2 * np.pi * x * rc, m) ** 5
    rc = 10 ** brentq(lambda u: abs(chain(7e9, 10**u)) ** 2 - 0.5, -13, -9)
    assert measure.gd_var_ps(f, chain(f, rc)) == pytest.approx(expect, abs=0.02)
