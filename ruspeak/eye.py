"""Eye figures of the prbs bench from the differential output vo(t) and the known bit sequence.

The output of judged bit k is sampled at T_LEAD + (k + 0.5) T_BIT + delay, where delay is the
chain's delay, searched over 0..500 ps in 1 ps steps (as far as the record reaches).
"""
import numpy as np

from .prbs import N_JUDGE, N_WARM, T_BIT, T_LEAD

DELAY_MAX = 500e-12
DELAY_STEP = 1e-12
PHASE_STEP = 0.5e-12


def _check(t, vo, seq):
    t = np.asarray(t, dtype=float)
    vo = np.asarray(vo, dtype=float)
    seq = np.asarray(seq, dtype=bool)
    if t.ndim != 1 or t.shape != vo.shape or len(t) < 2:
        raise ValueError("t and vo must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vo)) and np.all(np.diff(t) > 0)):
        raise ValueError("t must rise strictly; t and vo must be finite")
    if len(seq) < N_WARM + N_JUDGE:
        raise ValueError(f"{len(seq)} bits given, {N_WARM + N_JUDGE} needed")
    return t, vo, seq[N_WARM:N_WARM + N_JUDGE]


def _centres(offset):
    """Sample times of the judged bits at offset from the start of each bit."""
    return T_LEAD + (N_WARM + np.arange(N_JUDGE)) * T_BIT + offset


def _sample(t, vo, times):
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"samples {times[0]:.4g}..{times[-1]:.4g} s fall outside the record "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, vo)


def _right(s, b):
    """Decisions that are right: vo > 0 for a '1', vo < 0 for a '0'."""
    return np.where(b, s > 0, s < 0)


def delay_ps(t, vo, seq):
    """Chain delay (ps): the delay of most agreeing centre decisions in either polarity (sign
    cross-correlation with the bit sequence), and among those the largest vertical opening
    (lowest '1' minus highest '0', or the reverse for an inverted output); the middle of a flat top.
    """
    t, vo, b = _check(t, vo, seq)
    if b.all() or not b.any():
        raise ValueError("judged bits hold one value only")
    last = t[-1] - _centres(0.5 * T_BIT)[-1]
    delays = np.arange(0.0, min(DELAY_MAX, last) + DELAY_STEP / 2, DELAY_STEP)
    if len(delays) == 0:
        raise ValueError("record ends before the judged bits")
    keys = []
    for d in delays:
        s = _sample(t, vo, _centres(0.5 * T_BIT + d))
        agree = np.count_nonzero(_right(s, b))
        opening = max(s[b].min() - s[~b].max(), s[~b].min() - s[b].max())
        keys.append((max(agree, N_JUDGE - agree), opening))
    keys = np.array(keys)
    top = keys[:, 0] == keys[:, 0].max()
    best = keys[top, 1].max()
    good = top & (keys[:, 1] >= best - 1e-9 * abs(best))
    first = int(np.argmax(good))
    run = first
    while run + 1 < len(good) and good[run + 1]:
        run += 1
    return float(delays[(first + run) // 2]) * 1e12


def centre_samples(t, vo, seq, delay):
    """vo at the centres of the judged bits for delay (s), and those bits."""
    t, vo, b = _check(t, vo, seq)
    return _sample(t, vo, _centres(0.5 * T_BIT + delay)), b


def swing_mvppd(t, vo, seq, delay):
    """Mean vo over judged '1' bits minus mean over judged '0' bits at the centres, in mV."""
    s, b = centre_samples(t, vo, seq, delay)
    if b.all() or not b.any():
        raise ValueError("judged bits hold one value only")
    return float(s[b].mean() - s[~b].mean()) * 1e3


def errors(t, vo, seq, delay):
    """Judged bits whose sign of vo at the centre is wrong (0 at vo = 0 counts as wrong)."""
    s, b = centre_samples(t, vo, seq, delay)
    return int(N_JUDGE - np.count_nonzero(_right(s, b)))


def eye_ui(t, vo, seq, delay, threshold=0.0):
    """Horizontal opening (UI): the width of the run of sampling phases, around the centre, at which
    every judged bit is right with |vo| > threshold. Phases span +-1 UI in PHASE_STEP steps; the
    width is the number of open phases times the step."""
    t, vo, b = _check(t, vo, seq)
    _sample(t, vo, _centres(0.5 * T_BIT + delay))        # the centre itself must be on the record
    n = int(round(T_BIT / PHASE_STEP))
    offsets = np.arange(-n, n + 1) * PHASE_STEP
    ok = np.zeros(len(offsets), dtype=bool)
    for i, p in enumerate(offsets):
        times = _centres(0.5 * T_BIT + delay + p)
        if times[0] < t[0] or times[-1] > t[-1]:
            continue                            # off the record: counted as closed
        s = np.interp(times, t, vo)
        ok[i] = np.all(_right(s, b) & (np.abs(s) > threshold))
    if not ok[n]:
        return 0.0
    lo, hi = n, n
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return (hi - lo + 1) * PHASE_STEP / T_BIT       # each phase stands for one step of width
