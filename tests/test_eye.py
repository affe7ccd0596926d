"""ruspeak.eye: delay, swing, errors and horizontal opening on outputs built from the known input."""
import numpy as np
import pytest

from ruspeak import eye, prbs

LEVEL = 5e-3                     # +-5 mV differential at the pins: 10 mVppd
GAIN = 40.0                      # 400 mVppd out
DELAY = 123e-12
DT = 0.5e-12


def output(seq=None, delay=DELAY, sigma=8e-12, gain=GAIN):
    """(t, vo): the input's PWL delayed, scaled and smoothed by a zero-phase Gaussian of sigma."""
    seq = prbs.bits() if seq is None else seq
    tp, vp = prbs.waveform(seq, LEVEL)
    t = np.arange(0.0, prbs.T_STOP + DT / 2, DT)
    v = np.interp(t - delay, tp, vp, left=0.0)
    if sigma:
        k = np.arange(-int(5 * sigma / DT), int(5 * sigma / DT) + 1) * DT
        g = np.exp(-0.5 * (k / sigma) ** 2)
        v = np.convolve(v, g / g.sum(), mode="same")
    return t, gain * v


def figures(t, vo, seq=None):
    seq = prbs.bits() if seq is None else seq
    d = eye.delay_ps(t, vo, seq)
    return d, eye.swing_mvppd(t, vo, seq, d * 1e-12), eye.errors(t, vo, seq, d * 1e-12)


def test_delayed_smoothed_output():
    d, swing, err = figures(*output())
    assert d == pytest.approx(123, abs=2)
    assert swing == pytest.approx(2 * LEVEL * GAIN * 1e3, rel=1e-2)         # 400 mVppd
    assert err == 0


def test_double_swing_caught():
    _, swing, _ = figures(*output(gain=2 * GAIN))
    assert swing == pytest.approx(800, rel=1e-2)


@pytest.mark.parametrize("delay", [40e-12, 210e-12])
def test_other_delays(delay):
    d, _, err = figures(*output(delay=delay, sigma=12e-12))
    assert d == pytest.approx(delay * 1e12, abs=2) and err == 0


def test_one_flipped_bit():
    seq = prbs.bits()
    sent = seq.copy()
    sent[prbs.N_WARM + 100] = ~sent[prbs.N_WARM + 100]
    d, _, err = figures(*output(seq=sent), seq)
    assert d == pytest.approx(123, abs=2)
    assert err == 1


def test_flipped_bits_outside_judged_span_not_counted():
    seq = prbs.bits()
    sent = seq.copy()
    sent[[3, prbs.N_WARM - 1, prbs.N_WARM + prbs.N_JUDGE]] ^= True
    assert figures(*output(seq=sent), seq)[2] == 0


def test_inverted_output():
    t, vo = output()
    d, swing, err = figures(t, -vo)
    assert err == 254
    assert swing == pytest.approx(-400, rel=1e-2)
    assert eye.eye_ui(t, -vo, prbs.bits(), d * 1e-12) == 0.0


def test_eye_width_of_linear_ramps():
    # the PWL itself, delayed: crossings at the boundaries, so the eye is the whole UI at threshold 0;
    # at |vo| > half the level it is open except +-12.5 ps around each crossing: 0.75 UI
    t, vo = output(sigma=0)
    seq = prbs.bits()
    d = eye.delay_ps(t, vo, seq)
    assert d == pytest.approx(123, abs=2)
    assert eye.eye_ui(t, vo, seq, d * 1e-12) == pytest.approx(1.0, abs=0.01)
    assert eye.eye_ui(t, vo, seq, d * 1e-12, threshold=GAIN * LEVEL / 2) == pytest.approx(0.75, abs=0.01)
    assert eye.eye_ui(t, vo, seq, d * 1e-12, threshold=2 * GAIN * LEVEL) == 0.0


def test_eye_width_shrinks_with_smoothing():
    seq = prbs.bits()
    widths = []
    for sigma in (5e-12, 20e-12):
        t, vo = output(sigma=sigma)
        d = eye.delay_ps(t, vo, seq)
        widths.append(eye.eye_ui(t, vo, seq, d * 1e-12, threshold=GAIN * LEVEL / 2))
    assert 0.5 < widths[1] < widths[0] < 0.76


def test_short_record_raises():
    t, vo = output()
    keep = t < prbs.T_LEAD + 200 * prbs.T_BIT
    with pytest.raises(ValueError):
        eye.delay_ps(t[keep], vo[keep], prbs.bits())
    with pytest.raises(ValueError):
        eye.swing_mvppd(t[keep], vo[keep], prbs.bits(), DELAY)


def test_garbled_raises():
    t, vo = output()
    seq = prbs.bits()
    bad = vo.copy()
    bad[1000] = np.nan
    for args in [(t, bad, seq), (t[::-1], vo, seq), (t[:-1], vo, seq), (t, vo, seq[:100])]:
        with pytest.raises(ValueError):
            eye.delay_ps(*args)
        with pytest.raises(ValueError):
            eye.errors(*args, DELAY)
