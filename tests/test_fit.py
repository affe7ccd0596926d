# ==============================================================================
# test_fit.py  tests of the model fit
# ==============================================================================
"""ruspeak.fit and the model bench's stage fit: synthetic stages of known parameters fitted back."""
import os
import re

import numpy as np
import pytest

from ruspeak import fit, model_bench

from tables import write_table

F = np.logspace(8, np.log10(40e9), 106)
STAGE = dict(a0=1.6, fp=8e9, fz=24.8e9, fp2=30e9)         # m = 3.1
BUMP = dict(f3=7e9, q3p=1.2, q3z=0.7)                       # +4.7 dB at 7 GHz
LIMIT = dict(a0=1.6, vlim=0.5)


def rel(a, b):
    return abs(a / b - 1)


# ---- AC shape -------------------------------------------------------------------

def test_stage_shape_fitted_back():
    shape, err = fit.fit_stage_ac(F, fit.stage_h(F, **STAGE))
    for name, value in STAGE.items():
        assert rel(shape[name], value) < 0.02, name
    assert err < 1e-3


def test_section_is_flat_with_equal_q():
    assert np.allclose(fit.stage_h(F, **STAGE, f3=5e9, q3p=0.8, q3z=0.8), fit.stage_h(F, **STAGE), rtol=1e-12)


def test_section_bump_and_dip():
    """R(j w3) = q3p / q3z: 1.2 / 0.7 lifts 7 GHz by 4.7 dB, the swapped Qs lower it as much."""
    at = np.array([7e9])
    lift = fit.stage_h(at, **STAGE, **BUMP) / fit.stage_h(at, **STAGE)
    assert abs(lift[0]) == pytest.approx(1.2 / 0.7, rel=1e-9)
    dip = fit.stage_h(at, **STAGE, f3=7e9, q3p=0.7, q3z=1.2) / fit.stage_h(at, **STAGE)
    assert abs(dip[0]) == pytest.approx(0.7 / 1.2, rel=1e-9)
    far = np.array([1e8, 4e10])
    assert np.allclose(abs(fit.stage_h(far, **STAGE, **BUMP) / fit.stage_h(far, **STAGE)), 1, atol=0.05)


def test_stage_with_section_fitted_back():
    shape, err = fit.fit_stage_ac(F, fit.stage_h(F, **STAGE, **BUMP))
    assert err < 0.01
    x = np.logspace(8, 10, 201)
    assert np.allclose(fit.stage_h(x, **shape), fit.stage_h(x, **STAGE, **BUMP), rtol=0.01)
    assert shape["f3"] == pytest.approx(7e9, rel=0.05)
    assert shape["q3p"] / shape["q3z"] == pytest.approx(1.2 / 0.7, rel=0.05)


def test_closed_form_m():
    """m = fz / fp of the fit is the stage's m: 3.1 here, 1.41 for the maximum-bandwidth coil."""
    for m in (3.1, 1.41):
        shape, _ = fit.fit_stage_ac(F, fit.stage_h(F, 1.6, 8e9, m * 8e9, 1e13))
        assert shape["fz"] / shape["fp"] == pytest.approx(m, rel=0.02)


def test_gain_factor_and_sign():
    shape, _ = fit.fit_stage_ac(F, fit.stage_h(F, **dict(STAGE, a0=3.2)))
    assert shape["a0"] == pytest.approx(3.2, rel=0.02)
    shape, _ = fit.fit_stage_ac(F, fit.stage_h(F, **dict(STAGE, a0=-1.6)))
    assert shape["a0"] == pytest.approx(-1.6, rel=0.02)


def test_pole_and_zero_not_swapped():
    """A stage whose pole and zero trade places (fp 24.8 GHz, fz 8 GHz) rises; the fit says so."""
    shape, _ = fit.fit_stage_ac(F, fit.stage_h(F, 1.6, 24.8e9, 8e9, 1e13))
    assert shape["fp"] == pytest.approx(24.8e9, rel=0.02) and shape["fz"] == pytest.approx(8e9, rel=0.02)


def test_shape_fit_refuses_bad_data():
    h = fit.stage_h(F, **STAGE)
    with pytest.raises(ValueError):
        fit.fit_stage_ac(F[F < 5e9], h[F < 5e9])                 # stops short of the band
    bad = h.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        fit.fit_stage_ac(F, bad)
    with pytest.raises(ValueError):
        fit.fit_stage_ac(F, h[:-1])                              # unequal lengths
    with pytest.raises(ValueError):                             # a notch no stage can make
        fit.fit_stage_ac(F, h * (1 - 0.9 * np.exp(-((F - 3e9) / 3e8) ** 2)))


# ---- limiting -------------------------------------------------------------------

def test_tanh_limit_fitted_back():
    x = np.linspace(0, 2.0, 201)
    y = LIMIT["vlim"] * np.tanh(LIMIT["a0"] * x / LIMIT["vlim"])
    assert fit.small_signal_gain(x, y) == pytest.approx(1.6, rel=0.02)
    vlim, flat, err = fit.fit_limit(x, y, 1.6)
    assert flat and vlim == pytest.approx(0.5, rel=0.02) and err < 0.02


def test_hard_limit_through_its_last_point():
    x = np.linspace(0, 1.0, 201)
    y = np.clip(1.6 * x, 0, 0.45)
    vlim, flat, err = fit.fit_limit(x, y, 1.6)
    assert flat and vlim == pytest.approx(0.45, rel=0.01)
    assert vlim * np.tanh(1.6 * 1.0 / vlim) == pytest.approx(0.45, rel=1e-9)
    assert 0.05 < err < 0.25                                     # the knee is harder than tanh


def test_limit_from_a_partial_curve():
    """A stage that the previous one cannot drive flat: vlim from the curve that is seen."""
    x = np.linspace(0, 0.35, 71)
    y = 0.5 * np.tanh(1.6 * x / 0.5)                              # reaches 81 % of its limit
    vlim, flat, _ = fit.fit_limit(x, y, 1.6)
    assert not flat and vlim == pytest.approx(0.5, rel=0.02)


def test_limit_of_an_inverting_stage():
    x = np.linspace(0, 2.0, 201)
    vlim, flat, _ = fit.fit_limit(x, -0.3 * np.tanh(2 * x / 0.3), -2.0)
    assert flat and vlim == pytest.approx(0.3, rel=0.02)
    x = np.linspace(-2.0, 0, 201)                                 # swept the other way
    vlim, _, _ = fit.fit_limit(x, 0.3 * np.tanh(2 * x / 0.3), 2.0)
    assert vlim == pytest.approx(0.3, rel=0.02)


def test_limit_refuses_bad_data():
    x = np.linspace(0, 2.0, 201)
    y = 0.5 * np.tanh(1.6 * x / 0.5)
    with pytest.raises(ValueError):
        fit.fit_limit(x[:5], y[:5], 1.6)
    with pytest.raises(ValueError):
        fit.fit_limit(x, np.where(x > 1, np.nan, y), 1.6)
    with pytest.raises(ValueError):
        fit.fit_limit(x, -y, 1.6)                                 # output moves against the gain's sign
    with pytest.raises(ValueError):
        fit.small_signal_gain(x, np.zeros_like(x))


# ---- termination ------------------------------------------------------------------

def test_termination_fitted_back():
    rin, cin, rcin, err = fit.fit_input(F, fit.input_h(F, 50.0, 200e-15, 25.0))
    assert rin == pytest.approx(50, rel=0.02) and cin == pytest.approx(200e-15, rel=0.02)
    assert rcin == pytest.approx(25, rel=0.02) and err < 1e-3
    rin, *_ = fit.fit_input(F, fit.input_h(F, 100.0, 200e-15, 25.0))
    assert rin == pytest.approx(100, rel=0.02)
    with pytest.raises(ValueError):
        fit.fit_input(F, 3 * fit.input_h(F, 50.0, 200e-15, 25.0))  # gain above 1: no termination


# ---- the bench's stage fit from block runs ------------------------------------------

STAGES = [dict(a0=1.9, vlim=0.45, fp=9e9, fz=25e9, fp2=40e9)] + \
         [dict(a0=1.6, vlim=0.5, fp=8e9, fz=24.8e9, fp2=60e9) for _ in range(7)] + \
         [dict(a0=1.6, vlim=0.5, fp=8e9, fz=24.8e9, fp2=60e9, section=BUMP) for _ in range(2)] + \
         [dict(a0=0.8, vlim=0.24, fp=20e9, fz=60e9, fp2=40e9)]


def synthetic_runs(folder, stages=STAGES):
    """The four files of the stage runs for a chain of known stages behind a known termination."""
    nodes = [fit.input_h(F, 50.0, 200e-15, 25.0)]
    for p in stages:
        nodes.append(nodes[-1] * fit.stage_h(F, p["a0"], p["fp"], p["fz"], p["fp2"], **p.get("section", {})))
    write_table(os.path.join(folder, "stages_ac.txt"), ("frequency", F),
           [(f"s{k}", v) for k, v in enumerate(nodes)])
    for tag, stop, step in (("fine", 10e-3, 50e-6), ("wide", 1.2, 10e-3)):
        emf = np.arange(0, stop + step / 2, step)            # the steps of benches/model_stages.sp
        v = [emf * 0.5]
        for p in stages:
            v.append(p["vlim"] * np.tanh(p["a0"] * v[-1] / p["vlim"]))
        write_table(os.path.join(folder, f"stages_{tag}.txt"), ("v-sweep", emf), [(f"s{k}", x) for k, x in enumerate(v)])
    write_table(os.path.join(folder, "stages_cm.txt"), ("c0", np.array([1.2])),
           [(f"c{k}", np.array([0.9])) for k in range(1, len(stages) + 1)])


def test_bench_fits_known_chain(tmp_path):
    synthetic_runs(tmp_path)
    cards, report, misfit = model_bench.fit_stages(str(tmp_path))
    assert len(cards) == len(STAGES) and len(report) == len(STAGES) + 1 and misfit < 1e-3
    for got, want in zip(cards, STAGES):
        for name in ("a0", "fp", "fz", "vlim"):
            assert got[name] == pytest.approx(want[name], rel=0.02), name
        if "section" in want:
            assert got["q3p"] / got["q3z"] == pytest.approx(1.2 / 0.7, rel=0.05)
    assert cards[0]["rin"] == pytest.approx(50, rel=0.02)
    assert cards[0]["vcmi"] == 1.2 and cards[1]["vcmi"] == 0.9
    lines = fit.model_cards(cards)
    assert lines[0].startswith(".model stage0 ruspeak_stage a0=1.9") and "rin=" in lines[0]
    assert " f3=" in lines[8] and " q3p=" in lines[8] and " q3z=" in lines[8]
    assert lines[10].startswith(".model stage10 ruspeak_stage a0=0.8") and "rin=" not in lines[10]


def test_bench_refuses_missing_or_garbled_runs(tmp_path):
    synthetic_runs(tmp_path)
    os.remove(tmp_path / "stages_wide.txt")
    with pytest.raises(OSError):
        model_bench.fit_stages(str(tmp_path))
    synthetic_runs(tmp_path)
    lines = (tmp_path / "stages_ac.txt").read_text().splitlines()
    lines[0] = re.sub(r"\bs7\b", "s77", lines[0])                   # column s7 renamed
    (tmp_path / "stages_ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_bench.fit_stages(str(tmp_path))
    synthetic_runs(tmp_path)
    lines = (tmp_path / "stages_fine.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "stages_fine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_bench.fit_stages(str(tmp_path))


def test_misfit_is_reported():
    """A 6 % bump 0.2 GHz wide at 3 GHz, sharper than the section's Q allows: fitted, with its
    misfit in the error."""
    h = fit.stage_h(F, **STAGE) * (1 + 0.06 * np.exp(-((F - 3e9) / 2e8) ** 2))
    _, err = fit.fit_stage_ac(F, h)
    assert 0.02 < err < fit.MAX_AC_ERROR
