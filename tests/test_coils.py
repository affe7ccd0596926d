# ==============================================================================
# test_coils.py  tests of the coil sizing
# ==============================================================================
"""Coil sizing: known RC stages give back their C, the m = 3.1 coil and its m."""
import math
import subprocess
import sys

import numpy as np
import pytest

from ruspeak import coils


def _pole(f, fp):
    return 1.0 / (1 + 1j * f / fp)


F = np.logspace(7, 11, 801)


def test_node_c_of_a_single_pole():
    r, c = 200.0, 100e-15
    fp = 1 / (2 * math.pi * r * c)
    assert coils.node_c(F, 2.0 * _pole(F, fp), r) == pytest.approx(c, rel=2e-3)
    # twice the R on the same pole is half the C: a factor of 2 is caught
    assert coils.node_c(F, _pole(F, fp), 2 * r) == pytest.approx(c / 2, rel=2e-3)


def test_coil_for_m_3p1_counts_its_series_resistance():
    r, c = 232.0, 80e-15
    l = coils.coil_for(r, c)
    rc = 2 * math.pi * 5e9 * l / 8
    assert (r + rc) ** 2 * c / l == pytest.approx(3.1, rel=1e-6)
    assert l == pytest.approx(1.459e-9, rel=5e-3)          # the figure of cells/ruspeak.spice, l1
    assert l > r * r * c / 3.1                               # the coil's own R raises L
    assert coils.m_of(r, c, l) == pytest.approx(3.1, rel=1e-6)
    assert coils.m_of(r, c, l / 2) == pytest.approx(2 * 3.1, rel=0.05)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        coils.coil_for(-1, 1e-13)
    with pytest.raises(ValueError):
        coils.m_of(100, 1e-13, 0)
    with pytest.raises(ValueError):
        coils.node_c(F, np.ones_like(F, dtype=complex), 100.0)   # no -3 dB point


def _write_chain(path, rs, cs, ls):
    """ac.txt of a chain of single-pole stages with loads rs and node capacitances cs, the loads
    as real columns rl<k> (ohm) and the coils in use ls (H) as real columns lc<k>, as
    benches/coils.sp writes it."""
    h = np.ones_like(F, dtype=complex)
    cols = {"vi": h.copy()}
    for k, (r, c) in enumerate(zip(rs, cs), start=1):
        h = h * 1.9 * _pole(F, 1 / (2 * math.pi * r * c))
        cols[f"n{k}"] = h.copy()
    reals = {f"rl{k}": np.full_like(F, r) for k, r in enumerate(rs)}
    reals.update({f"lc{k}": np.full_like(F, l) for k, l in enumerate(ls)})
    names = ["frequency"] + [n for n in cols for _ in (0, 1)] + list(reals)
    rows = [[f] + [v for n in cols for v in (cols[n][i].real, cols[n][i].imag)]
            + [reals[n][i] for n in reals] for i, f in enumerate(F)]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in rows:
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_post_coils_prints_each_stage(tmp_path):
    rs, cs = [100.0, 232.0], [90e-15, 80e-15]
    _write_chain(tmp_path / "ac.txt", rs, cs, [0.6e-9, 1.459e-9])
    out = subprocess.run([sys.executable, "-m", "ruspeak.post", "coils", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.strip().splitlines())
    assert float(figs["r1_ohm"]) == pytest.approx(232, rel=1e-6)
    assert float(figs["c0_ff"]) == pytest.approx(90, rel=5e-3)
    assert float(figs["c1_ff"]) == pytest.approx(80, rel=5e-3)
    assert float(figs["m1"]) == pytest.approx(3.1, rel=1e-2)
    # the worst of both stages, whichever is larger: stage 0's coil is twice its fit here
    m0 = float(figs["m0"])
    assert m0 == pytest.approx(3.1 / 2, rel=0.05)
    assert float(figs["m_min"]) == pytest.approx(m0) and float(figs["m_max"]) == pytest.approx(float(figs["m1"]))


def test_post_coils_fails_on_missing_stage(tmp_path):
    _write_chain(tmp_path / "ac.txt", [100.0], [90e-15], [0.3e-9, 1.459e-9])
    out = subprocess.run([sys.executable, "-m", "ruspeak.post", "coils", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode != 0
    assert "n2" in out.stderr


def test_post_coils_worst_in_the_other_order(tmp_path):
    _write_chain(tmp_path / "ac.txt", [100.0, 232.0], [90e-15, 80e-15], [0.3e-9, 2.9e-9])
    out = subprocess.run([sys.executable, "-m", "ruspeak.post", "coils", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.strip().splitlines())}
    assert figs["m1"] < figs["m0"]
    assert figs["m_min"] == pytest.approx(figs["m1"]) and figs["m_max"] == pytest.approx(figs["m0"])


def test_post_coils_fails_on_a_complex_or_missing_coil_column(tmp_path):
    _write_chain(tmp_path / "ac.txt", [100.0], [90e-15], [])
    out = subprocess.run([sys.executable, "-m", "ruspeak.post", "coils", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "lc0" in out.stderr


def test_post_coils_fails_without_a_load_column(tmp_path):
    _write_chain(tmp_path / "ac.txt", [100.0, 232.0], [90e-15, 80e-15], [0.6e-9, 1.459e-9])
    text = (tmp_path / "ac.txt").read_text().replace("rl1", "rx1", 1)
    (tmp_path / "ac.txt").write_text(text)
    out = subprocess.run([sys.executable, "-m", "ruspeak.post", "coils", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "rl1" in out.stderr
