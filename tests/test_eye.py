# ==============================================================================
# test_eye.py  eye figures of PRBS records with known answers
# ==============================================================================
import numpy as np
import pytest

from ruspeak import eye, prbs

LEVEL   = 5e-3                   # +-5 mV differential at the pins: 10 mVppd
GAIN    = 40.0                   # 400 mVppd out
DELAY   = 123e-12
DT      = 0.5e-12

# long PRBS15 record
N_LONG  = 12000
LONG    = dict(warm=16, judge=N_LONG - 20)
DT_LONG = 1e-12


def output(seq=None, delay=DELAY, sigma=8e-12, gain=GAIN, dt=DT, t_lead=prbs.T_LEAD, t_bit=prbs.T_BIT):
    """(t, vo): the input's PWL delayed, scaled and smoothed by a zero-phase Gaussian of sigma."""
    seq = prbs.bits() if seq is None else seq
    tp, vp = prbs.waveform(seq, LEVEL, t_lead=t_lead, t_bit=t_bit)
    return smooth(tp, vp, len(seq), delay, sigma, gain, dt, t_lead, t_bit)


def smooth(tp, vp, n, delay=DELAY, sigma=8e-12, gain=GAIN, dt=DT, t_lead=prbs.T_LEAD, t_bit=prbs.T_BIT):
    t = np.arange(0.0, t_lead + n * t_bit + dt / 2, dt)
    v = np.interp(t - delay, tp, vp, left=0.0)
    if sigma:
        k = np.arange(-int(5 * sigma / dt), int(5 * sigma / dt) + 1) * dt
        g = np.exp(-0.5 * (k / sigma) ** 2)
        v = np.convolve(v, g / g.sum(), mode="same")
    return t, gain * v


def noisy(vo, sigma, seed=7):
    return vo + np.random.default_rng(seed).normal(0.0, sigma, len(vo))


@pytest.fixture(scope="module")
def long_record():
    seq = prbs.bits15(N_LONG)
    return (*output(seq, dt=DT_LONG), seq)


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
    # inverted eye closed by its outer opening
    s, b = eye.centre_samples(t, vo, prbs.bits(), d * 1e-12)
    height = eye.eye_height_mv(t, -vo, prbs.bits(), d * 1e-12)
    assert height == pytest.approx(-(s[b].max() - s[~b].min()) * 1e3, rel=1e-9)
    assert height == pytest.approx(-400, rel=1e-2)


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


# ------------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------------
def test_eye_height_of_clean_output():
    t, vo = output(sigma=0)
    seq = prbs.bits()
    assert eye.eye_height_mv(t, vo, seq, DELAY) == pytest.approx(400, rel=1e-9)
    assert eye.eye_height_mv(t, 2 * vo, seq, DELAY) == pytest.approx(800, rel=1e-9)
    assert eye.eye_height_mv(t, vo + 0.03, seq, DELAY) == pytest.approx(400, rel=1e-9)


def bumped(vo, t, bits, amounts):
    """vo moved by amount (V) within +-5 ps of the centre of each judged bit given."""
    out = vo.copy()
    for k, amount in zip(bits, amounts):
        centre = prbs.T_LEAD + (k + 0.5) * prbs.T_BIT + DELAY
        out[np.abs(t - centre) <= 5e-12] += amount
    return out


@pytest.mark.parametrize("dips", [(30e-3, 70e-3), (70e-3, 30e-3)])
def test_eye_height_takes_lowest_one_and_highest_zero(dips):
    t, vo = output(sigma=0)
    seq = prbs.bits()
    ones = [k for k in prbs.judged() if seq[k]]
    zeros = [k for k in prbs.judged() if not seq[k]]
    low = bumped(vo, t, [ones[10], ones[90]], [-d for d in dips])
    assert eye.eye_height_mv(t, low, seq, DELAY) == pytest.approx(330, rel=1e-6)
    high = bumped(low, t, [zeros[5], zeros[80]], [d / 2 for d in dips])
    assert eye.eye_height_mv(t, high, seq, DELAY) == pytest.approx(295, rel=1e-6)
    assert eye.errors(t, high, seq, DELAY) == 0


def test_eye_height_closed_is_negative():
    t, vo = output(sigma=0)
    seq = prbs.bits()
    ones = [k for k in prbs.judged() if seq[k]]
    closed = bumped(vo, t, [ones[40]], [-0.45])                   # to -250 mV, below every '0'
    assert eye.eye_height_mv(t, closed, seq, DELAY) == pytest.approx(-50, rel=1e-6)
    assert eye.errors(t, closed, seq, DELAY) == 1


# ------------------------------------------------------------------------------
# Eye width, worst edge
# ------------------------------------------------------------------------------
def shifted(seq, shifts):
    """PWL of seq with the edge at each bit boundary given moved late by its shift (s)."""
    tp, vp = prbs.waveform(seq, LEVEL)
    tp = tp.copy()
    for k, shift in shifts.items():
        start = prbs.T_LEAD + k * prbs.T_BIT - prbs.T_RAMP / 2
        i = int(np.argmin(np.abs(tp - start)))
        assert abs(tp[i] - start) < 1e-15 and vp[i] != vp[i + 1], f"no edge at bit {k}"
        tp[i:i + 2] += shift
    return tp, vp


@pytest.mark.parametrize("late", [(8e-12, 16e-12), (16e-12, 8e-12)])
def test_eye_width_set_by_latest_edge(late):
    seq = prbs.bits()
    edges = [k for k in range(prbs.N_WARM + 1, prbs.N_WARM + prbs.N_JUDGE) if seq[k] != seq[k - 1]]
    tp, vp = shifted(seq, {edges[20]: late[0], edges[100]: late[1]})
    t, vo = smooth(tp, vp, len(seq), sigma=0)
    # eye open from -0.5 UI + 16 ps to +0.5 UI
    assert eye.eye_ui(t, vo, seq, DELAY) == pytest.approx(1.0 - 0.16, abs=0.01)
    tp, vp = shifted(seq, {edges[20]: late[0]})
    t, vo = smooth(tp, vp, len(seq), sigma=0)
    assert eye.eye_ui(t, vo, seq, DELAY) == pytest.approx(1.0 - late[0] / prbs.T_BIT, abs=0.01)


# ------------------------------------------------------------------------------
# Judged frame
# ------------------------------------------------------------------------------
def test_frame_moves_the_judged_bits():
    seq = prbs.bits()
    sent = seq.copy()
    sent[prbs.N_WARM + 100] ^= True
    t, vo = output(seq=sent)
    assert eye.errors(t, vo, seq, DELAY) == 1
    assert eye.errors(t, vo, seq, DELAY, warm=prbs.N_WARM + 101, judge=150) == 0
    assert eye.errors(t, vo, seq, DELAY, warm=prbs.N_WARM + 100, judge=1) == 1
    assert eye.errors(t, vo, seq, DELAY, warm=0, judge=prbs.N_BITS - 2) == 1


def test_other_bit_time_and_lead_in():
    # 5 Gb/s after a 2 ns lead-in. At half the level the 50 ps ramps close 25 ps of each 200 ps bit.
    frame = dict(warm=10, judge=200, t_bit=200e-12, t_lead=2e-9)
    seq = prbs.bits(212)
    t, vo = output(seq, sigma=0, t_lead=frame["t_lead"], t_bit=frame["t_bit"])
    d = eye.delay_ps(t, vo, seq, **frame)
    assert d == pytest.approx(123, abs=2)
    assert eye.errors(t, vo, seq, DELAY, **frame) == 0
    assert eye.swing_mvppd(t, vo, seq, DELAY, **frame) == pytest.approx(400, rel=1e-9)
    assert eye.eye_height_mv(t, vo, seq, DELAY, **frame) == pytest.approx(400, rel=1e-9)
    assert eye.eye_ui(t, vo, seq, DELAY, GAIN * LEVEL / 2, **frame) == pytest.approx(0.875, abs=0.005)
    assert eye.errors(t, vo, seq, DELAY, warm=10, judge=200) > 50   # bench timing does not fit


# ------------------------------------------------------------------------------
# Long PRBS15 record with noise
# ------------------------------------------------------------------------------
def test_long_noiseless_matches_prbs7(long_record):
    t, vo, seq = long_record
    d = eye.delay_ps(t, vo, seq, **LONG)
    assert d == pytest.approx(123, abs=2)
    assert eye.errors(t, vo, seq, DELAY, **LONG) == 0
    assert eye.eye_height_mv(t, vo, seq, DELAY, **LONG) == pytest.approx(400, rel=2e-3)

    # An 8 ps Gaussian spreads each edge into its neighbouring bits only, so both records hold the
    # same worst edges.
    t7, vo7 = output()
    for threshold in (0.0, GAIN * LEVEL / 2):
        short = eye.eye_ui(t7, vo7, prbs.bits(), DELAY, threshold)
        assert eye.eye_ui(t, vo, seq, DELAY, threshold, **LONG) == pytest.approx(short, abs=0.011)


def centre_indices(t, dt):
    centres = prbs.T_LEAD + (LONG["warm"] + np.arange(LONG["judge"]) + 0.5) * prbs.T_BIT + DELAY
    index = np.rint(centres / dt).astype(int)
    assert np.allclose(t[index], centres, rtol=0, atol=1e-18)
    return index


def test_long_noisy_height_and_width(long_record):
    t, vo, seq = long_record
    b = seq[LONG["warm"]:LONG["warm"] + LONG["judge"]]
    index = centre_indices(t, DT_LONG)
    clean_width = eye.eye_ui(t, vo, seq, DELAY, **LONG)
    heights, widths = [], []
    for sigma in (10e-3, 20e-3):
        vn = noisy(vo, sigma)
        height = eye.eye_height_mv(t, vn, seq, DELAY, **LONG)

        # centres on samples, height read straight off the record
        at = vn[index]
        assert height == pytest.approx((at[b].min() - at[~b].max()) * 1e3, abs=1e-6)

        # About 6000 draws a side put each extreme near 3.7 sigma.
        assert 400 - 9.5 * sigma * 1e3 < height < 400 - 5 * sigma * 1e3
        heights.append(height)
        widths.append(eye.eye_ui(t, vn, seq, DELAY, **LONG))

    # Each eye edge moves in by about 4 sigma over the 8 mV/ps slope.
    assert clean_width - 0.2 < widths[0] < clean_width - 0.04
    assert widths[1] < widths[0] - 0.03 and heights[1] < heights[0] - 30


def test_long_noisy_delay_and_gain(long_record):
    t, vo, seq = long_record
    vn = noisy(vo, 10e-3)
    d = eye.delay_ps(t, vn, seq, **LONG)
    assert d == pytest.approx(123, abs=6)
    assert eye.errors(t, vn, seq, d * 1e-12, **LONG) == 0

    # twice the gain, noise included
    height = eye.eye_height_mv(t, vn, seq, DELAY, **LONG)
    assert eye.eye_height_mv(t, 2 * vn, seq, DELAY, **LONG) == pytest.approx(2 * height, rel=1e-9)
    for threshold in (0.0, 0.05):
        assert (eye.eye_ui(t, 2 * vn, seq, DELAY, 2 * threshold, **LONG)
                == eye.eye_ui(t, vn, seq, DELAY, threshold, **LONG))
    assert eye.eye_ui(t, vn, seq, DELAY, 0.05, **LONG) < eye.eye_ui(t, 2 * vn, seq, DELAY, 0.05, **LONG)


def test_long_record_checked_like_a_short_one(long_record):
    t, vo, seq = long_record
    end = prbs.T_LEAD + (N_LONG - 10) * prbs.T_BIT
    with pytest.raises(ValueError):
        eye.eye_ui(t[t < end], vo[t < end], seq, DELAY, **LONG)
    with pytest.raises(ValueError):
        eye.eye_height_mv(t, vo, seq[:N_LONG - 30], DELAY, **LONG)
    with pytest.raises(ValueError):
        eye.delay_ps(t, vo, seq, warm=16, judge=N_LONG)


# ------------------------------------------------------------------------------
# Fold
# ------------------------------------------------------------------------------
def test_fold_of_a_two_bit_sine():
    # A sine of period 2 UI starting at the first judged bit plus delay gives identical folds.
    t = np.arange(0.0, prbs.T_STOP + DT / 2, DT)
    start = prbs.T_LEAD + prbs.N_WARM * prbs.T_BIT + DELAY
    vo = 0.2 * np.sin(np.pi * (t - start) / prbs.T_BIT)
    phase, v = eye.fold(t, vo, DELAY)
    assert phase.shape == v.shape
    breaks = np.isnan(phase)
    assert np.count_nonzero(breaks) == prbs.N_JUDGE // 2 and breaks[-1]
    assert np.array_equal(np.isnan(v), breaks)
    assert phase[~breaks].min() == 0.0 and phase[~breaks].max() == pytest.approx(2 * prbs.T_BIT)
    assert np.allclose(v[~breaks], 0.2 * np.sin(np.pi * phase[~breaks] / prbs.T_BIT), rtol=0, atol=1e-4)
    assert np.count_nonzero(~breaks) == prbs.N_JUDGE // 2 * (int(round(2 * prbs.T_BIT / eye.PHASE_STEP)) + 1)


def test_fold_of_an_odd_span():
    # five judged bits, two and a half folds
    t, vo = output(sigma=0)
    phase, v = eye.fold(t, vo, DELAY, judge=5)
    folds = np.split(v, np.nonzero(np.isnan(phase))[0][:-1] + 1)
    assert len(folds) == 3
    n = int(round(2 * prbs.T_BIT / eye.PHASE_STEP)) + 1
    assert [np.count_nonzero(np.isfinite(f)) for f in folds] == [n, n, n // 2 + 1]
    # bit centres at 0.5 and 1.5 UI carry the judged bits
    b = prbs.bits()[prbs.N_WARM:prbs.N_WARM + 5]
    centre = np.isclose(phase % prbs.T_BIT, prbs.T_BIT / 2, rtol=0, atol=1e-15)
    assert np.allclose(v[centre & np.isfinite(v)], np.where(b, 0.2, -0.2), rtol=1e-9)


@pytest.mark.parametrize("case", ["nan", "falling", "unequal", "short", "missing", "judge", "step"])
def test_fold_refuses_garbled_input(case):
    t, vo = output()
    kwargs = {}
    if case == "nan":
        vo = vo.copy()
        vo[2000] = np.nan
    elif case == "falling":
        t = t[::-1]
    elif case == "unequal":
        vo = vo[:-1]
    elif case == "short":
        keep = t < prbs.T_LEAD + 200 * prbs.T_BIT
        t, vo = t[keep], vo[keep]
    elif case == "missing":
        t = None
    elif case == "judge":
        kwargs = dict(judge=0)
    else:
        kwargs = dict(step=0.0)
    with pytest.raises(ValueError):
        eye.fold(t, vo, DELAY, **kwargs)


# ------------------------------------------------------------------------------
# Garbled input to every figure
# ------------------------------------------------------------------------------
FIGURES = [eye.centre_samples, eye.swing_mvppd, eye.errors, eye.eye_height_mv, eye.eye_ui]


@pytest.mark.parametrize("figure", FIGURES, ids=lambda f: f.__name__)
def test_every_figure_refuses_garbled_input(figure):
    t, vo = output()
    seq = prbs.bits()
    bad = vo.copy()
    bad[1000] = np.nan
    keep = t < prbs.T_LEAD + 200 * prbs.T_BIT
    cases = [(t, bad, seq), (t[::-1], vo, seq), (t[:-1], vo, seq), (t, vo, seq[:100]),
             (t[keep], vo[keep], seq), (None, vo, seq), (t, vo, None), ([], [], seq),
             (t, vo, np.where(seq, 2, 0))]
    for args in cases:
        with pytest.raises(ValueError):
            figure(*args, DELAY)
    for frame in (dict(judge=0), dict(warm=-1), dict(warm=2.5), dict(t_bit=0.0), dict(t_bit=np.nan),
                  dict(t_lead=np.inf)):
        with pytest.raises(ValueError):
            figure(t, vo, seq, DELAY, **frame)


def test_one_value_only_refused():
    t, vo = output()
    ones = np.ones(prbs.N_BITS, dtype=bool)
    for figure in (eye.swing_mvppd, eye.eye_height_mv):
        with pytest.raises(ValueError):
            figure(t, vo, ones, DELAY)
    with pytest.raises(ValueError):
        eye.delay_ps(t, vo, ones)
