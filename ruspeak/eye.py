# ==============================================================================
# eye.py  delay, swing, errors and eye opening of a PRBS record
# ==============================================================================
import numpy as np

from .prbs import N_JUDGE, N_WARM, T_BIT, T_LEAD

# Judged bit k (warm <= k < warm + judge) is sampled at t_lead + (k + 0.5) t_bit + delay plus a
# phase. The frame defaults to the prbs bench.
DELAY_MAX  = 500e-12
DELAY_STEP = 1e-12
PHASE_STEP = 0.5e-12

# samples interpolated at once, to bound memory on a long record
BLOCK      = 1 << 21


# ------------------------------------------------------------------------------
# Input checks and sampling
# ------------------------------------------------------------------------------
def _record(t, vo):
    t = np.asarray(t, dtype=float)
    vo = np.asarray(vo, dtype=float)
    if t.ndim != 1 or t.shape != vo.shape or len(t) < 2:
        raise ValueError("t and vo must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vo)) and np.all(np.diff(t) > 0)):
        raise ValueError("t must rise strictly; t and vo must be finite")
    return t, vo


def _frame(warm, judge, t_bit, t_lead):
    if not (int(warm) == warm >= 0 and int(judge) == judge >= 1):
        raise ValueError(f"warm {warm} and judge {judge} must be whole numbers, judge at least 1")
    if not (np.isfinite(t_bit) and t_bit > 0 and np.isfinite(t_lead)):
        raise ValueError(f"bit time {t_bit} must be positive and lead-in {t_lead} finite")
    return int(warm), int(judge)


def _check(t, vo, seq, warm, judge, t_bit, t_lead):
    t, vo = _record(t, vo)
    warm, judge = _frame(warm, judge, t_bit, t_lead)
    seq = np.asarray(seq)
    if seq.ndim != 1 or not np.all((seq == 0) | (seq == 1)):
        raise ValueError("seq must be a 1-D sequence of 0 and 1")
    if len(seq) < warm + judge:
        raise ValueError(f"{len(seq)} bits given, {warm + judge} needed")
    return t, vo, seq[warm:warm + judge].astype(bool)


def _both(b):
    if b.all() or not b.any():
        raise ValueError("judged bits hold one value only")


def _centres(offset, warm, judge, t_bit, t_lead):
    """Sample times of the judged bits at offset from the start of each bit."""
    return t_lead + (warm + np.arange(judge)) * t_bit + offset


def _sample(t, vo, times):
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"samples {times[0]:.4g}..{times[-1]:.4g} s fall outside the record "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, vo)


def _blocks(t, vo, times, shifts):
    """vo at times + each shift, as (first row, rows) blocks of one row per shift."""
    rows = max(1, BLOCK // len(times))
    for i in range(0, len(shifts), rows):
        yield i, np.interp(shifts[i:i + rows, None] + times[None, :], t, vo)


def _right(s, b):
    """Decisions that are right: vo > 0 for a '1', vo < 0 for a '0'."""
    return np.where(b, s > 0, s < 0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def delay_ps(t, vo, seq, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD):
    """Chain delay (ps), searched over 0..DELAY_MAX in DELAY_STEP steps as far as the record
    reaches: the delay of most agreeing centre decisions in either polarity, and among those the
    largest vertical opening in that polarity. Ties take the middle of the flat top."""
    t, vo, b = _check(t, vo, seq, warm, judge, t_bit, t_lead)
    _both(b)
    centres = _centres(0.5 * t_bit, warm, judge, t_bit, t_lead)
    if centres[0] < t[0]:
        raise ValueError(f"record starts at {t[0]:.4g} s, after the first judged bit")
    last = t[-1] - centres[-1]
    if last < 0:
        raise ValueError("record ends before the judged bits")
    delays = np.arange(0.0, min(DELAY_MAX, last) + DELAY_STEP / 2, DELAY_STEP)
    delays = delays[centres[-1] + delays <= t[-1]]

    agree = np.empty(len(delays))
    opening = np.empty(len(delays))
    for i, s in _blocks(t, vo, centres, delays):
        ones, zeros = s[:, b], s[:, ~b]
        agree[i:i + len(s)] = np.count_nonzero(_right(s, b), axis=1)
        opening[i:i + len(s)] = np.maximum(ones.min(axis=1) - zeros.max(axis=1),
                                           zeros.min(axis=1) - ones.max(axis=1))

    score = np.maximum(agree, len(b) - agree)
    top = score == score.max()
    best = opening[top].max()
    good = top & (opening >= best - 1e-9 * abs(best))
    first = int(np.argmax(good))
    run = first
    while run + 1 < len(good) and good[run + 1]:
        run += 1
    return float(delays[(first + run) // 2]) * 1e12


def centre_samples(t, vo, seq, delay, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD):
    """vo at the centres of the judged bits for delay (s), and those bits."""
    t, vo, b = _check(t, vo, seq, warm, judge, t_bit, t_lead)
    return _sample(t, vo, _centres(0.5 * t_bit + delay, warm, judge, t_bit, t_lead)), b


def swing_mvppd(t, vo, seq, delay, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD):
    """Mean vo over judged '1' bits minus mean over judged '0' bits at the centres, in mV."""
    s, b = centre_samples(t, vo, seq, delay, warm=warm, judge=judge, t_bit=t_bit, t_lead=t_lead)
    _both(b)
    return float(s[b].mean() - s[~b].mean()) * 1e3


def errors(t, vo, seq, delay, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD):
    """Judged bits whose sign of vo at the centre is wrong (vo = 0 counts as wrong)."""
    s, b = centre_samples(t, vo, seq, delay, warm=warm, judge=judge, t_bit=t_bit, t_lead=t_lead)
    return int(len(b) - np.count_nonzero(_right(s, b)))


def eye_height_mv(t, vo, seq, delay, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD):
    """Vertical opening at the centres (mV): the lowest judged '1' minus the highest judged '0'.

    The polarity is fixed ('1' is vo > 0), as in errors. An inverted output therefore gives a
    negative height, and is never reported as an open eye."""
    s, b = centre_samples(t, vo, seq, delay, warm=warm, judge=judge, t_bit=t_bit, t_lead=t_lead)
    _both(b)
    return float(s[b].min() - s[~b].max()) * 1e3


def eye_ui(t, vo, seq, delay, threshold=0.0, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT,
           t_lead=T_LEAD):
    """Horizontal opening (UI): the width of the run of sampling phases, around the centre, at
    which every judged bit is right with |vo| > threshold. Phases span +-1 UI in PHASE_STEP steps,
    and each open phase counts one step of width. A phase off the record counts as closed."""
    t, vo, b = _check(t, vo, seq, warm, judge, t_bit, t_lead)
    centres = _centres(0.5 * t_bit + delay, warm, judge, t_bit, t_lead)
    _sample(t, vo, centres)
    n = int(round(t_bit / PHASE_STEP))
    phases = np.arange(-n, n + 1) * PHASE_STEP
    on = (centres[0] + phases >= t[0]) & (centres[-1] + phases <= t[-1])

    good = np.zeros(len(phases), dtype=bool)
    inside = phases[on]
    first = int(np.argmax(on))
    for i, s in _blocks(t, vo, centres, inside):
        good[first + i:first + i + len(s)] = np.all(_right(s, b) & (np.abs(s) > threshold), axis=1)

    if not good[n]:
        return 0.0
    closed_left = np.nonzero(~good[:n])[0]
    closed_right = np.nonzero(~good[n:])[0]
    lo = closed_left[-1] + 1 if len(closed_left) else 0
    hi = n + closed_right[0] - 1 if len(closed_right) else len(good) - 1
    return (hi - lo + 1) * PHASE_STEP / t_bit


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------
def fold(t, vo, delay, *, warm=N_WARM, judge=N_JUDGE, t_bit=T_BIT, t_lead=T_LEAD,
         step=PHASE_STEP):
    """(phase, vo) of the judged span folded every 2 UI from the start of the first judged bit
    plus delay. Each fold runs from phase 0 to 2 UI and ends in a NaN, so a plotted line breaks
    there."""
    t, vo = _record(t, vo)
    warm, judge = _frame(warm, judge, t_bit, t_lead)
    if not (np.isfinite(step) and 0 < step <= t_bit):
        raise ValueError(f"step {step} must be positive and at most one bit")
    start = t_lead + warm * t_bit + delay
    stop = start + judge * t_bit
    _sample(t, vo, np.array([start, stop]))

    n = int(round(2 * t_bit / step))
    phase = np.append(np.linspace(0.0, 2 * t_bit, n + 1), np.nan)
    folds = (judge + 1) // 2
    times = start + 2 * t_bit * np.arange(folds)[:, None] + phase[None, :]

    # the last fold of an odd span is half a fold
    keep = np.isfinite(times) & (times <= stop + 1e-3 * step)
    value = np.full(times.shape, np.nan)
    value[keep] = np.interp(times[keep], t, vo)
    return np.tile(phase, folds), value.ravel()
