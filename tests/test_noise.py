# ==============================================================================
# test_noise.py  integrated and input-referred noise on known densities
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from ruspeak import noise

from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
S = 2e-9                       # white density, V/sqrt(Hz)
TOP = 7.5e9
EDGES = np.array([1e9, TOP])


def sweep(per_dec=40, lo=10e3, hi=20e9):
    """The bench's frequencies: a log sweep with the exact 1 GHz and 7.5 GHz points added."""
    f = lo * 10 ** (np.arange(0, np.log10(hi / lo) + 1e-9, 1 / per_dec))
    return np.union1d(f, EDGES)


def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def one_pole_rms(fc, lo, hi):
    # white S through a one-pole low-pass at fc: power S^2 fc (atan(hi / fc) - atan(lo / fc))
    return S * math.sqrt(fc * (math.atan(hi / fc) - math.atan(lo / fc)))


# ---- rms ---------------------------------------------------------------------------

@pytest.mark.parametrize("fc", [1e9, 5e9, 20e9])
def test_one_pole_white(fc):
    f = sweep()
    closed = S * math.sqrt(fc * math.atan(TOP / fc))
    assert one_pole_rms(fc, 10e3, TOP) == pytest.approx(closed, rel=1e-5)     # nothing below 10 kHz
    assert noise.rms(f, S * np.abs(pole(f, fc)), 10e3, TOP) == pytest.approx(closed, rel=1e-3)


def test_one_pole_lower_edge():
    # 1 GHz to 7.5 GHz at fc = 5 GHz holds 0.80 of the power from 0: a lost lower edge shows
    f = sweep()
    expect = one_pole_rms(5e9, 1e9, TOP)
    assert (expect / one_pole_rms(5e9, 0, TOP)) ** 2 == pytest.approx(0.7991, abs=1e-4)
    assert noise.rms(f, S * np.abs(pole(f, 5e9)), 1e9, TOP) == pytest.approx(expect, rel=1e-3)


def test_flat_density_edges_between_points():
    f = sweep()
    lo, hi = 1.234e6, 3.3e9
    assert not np.any(np.isin([lo, hi], f))
    assert noise.rms(f, np.full(len(f), S), lo, hi) == pytest.approx(S * math.sqrt(hi - lo), rel=1e-12)


def test_edges_interpolated_in_power():
    # power a + b f is exact under the trapezoid, also from edges that fall between points
    f = sweep(per_dec=5)
    a, b = S**2, S**2 / 1e9
    lo, hi = 3.3e5, 4.4e9
    expect = math.sqrt(a * (hi - lo) + b / 2 * (hi**2 - lo**2))
    assert noise.rms(f, np.sqrt(a + b * f), lo, hi) == pytest.approx(expect, rel=1e-9)


def test_factor_of_two_in_density():
    f = sweep()
    d = S * np.abs(pole(f, 5e9))
    closed = S * math.sqrt(5e9 * math.atan(TOP / 5e9))
    assert noise.rms(f, 2 * d, 10e3, TOP) == pytest.approx(2 * closed, rel=1e-3)
    assert noise.rms(f, math.sqrt(2) * d, 10e3, TOP) == pytest.approx(math.sqrt(2) * closed, rel=1e-3)


@pytest.mark.parametrize("lo, hi", [(TOP, 10e3), (1e9, 1e9), (0, TOP), (-1e3, TOP)])
def test_swapped_or_empty_band_raises(lo, hi):
    f = sweep()
    with pytest.raises(ValueError):
        noise.rms(f, np.full(len(f), S), lo, hi)


@pytest.mark.parametrize("lo, hi", [(10e3, 7e9), (20e3, 20e9)])
def test_band_not_covered_raises(lo, hi):
    f = sweep(lo=lo, hi=hi)
    f = f[(f >= lo) & (f <= hi)]
    with pytest.raises(ValueError):
        noise.rms(f, np.full(len(f), S), 10e3, TOP)


def test_garbled_density_raises():
    f = sweep()
    d = np.full(len(f), S)
    nan, negative = d.copy(), d.copy()
    nan[50] = np.nan
    negative[50] = -S
    for args in [(f, nan), (f, negative), (f, d + 0j), (f[:-1], d), (f[::-1], d),
                 (f, np.zeros(len(f))), (f[:1], d[:1])]:
        with pytest.raises(ValueError):
            noise.rms(*args, 10e3, TOP)


# ---- input-referred -------------------------------------------------------------

def test_input_referred():
    # 90 x through an 8 GHz pole: |h(1 GHz)| = 90 / sqrt(1 + 1/64)
    f = sweep()
    h = 90 * pole(f, 8e9)
    out = one_pole_rms(6e9, 10e3, TOP)
    d = S * np.abs(pole(f, 6e9))
    assert noise.output_mv(f, d) == pytest.approx(out * 1e3, rel=1e-3)
    assert noise.input_referred_uv(f, d, f, h) == pytest.approx(out / (90 / math.sqrt(1 + 1 / 64)) * 1e6, rel=1e-3)


def test_input_referred_gain_not_covering_1ghz_raises():
    f = sweep()
    low = f[f < 0.9e9]
    with pytest.raises(ValueError):
        noise.input_referred_uv(f, np.full(len(f), S), low, 90 * pole(low, 8e9))


# ---- post, noise mode -----------------------------------------------------------

def write_bench(folder, hi=20e9, edges=EDGES, density_name="onoise_spectrum", garble=None):
    """The bench's four files: 90 x through an 8 GHz pole, white S at the output through 6 GHz."""
    main = 10e3 * 10 ** (np.arange(0, np.log10(hi / 10e3) + 1e-9, 1 / 40))
    for tag, f in (("main", main), ("edges", edges)):
        vi = np.full(len(f), 0.5 + 0j)
        write_table(folder / f"ac_{tag}.txt", ("frequency", f), [("vo", vi * 90 * pole(f, 8e9)), ("vi", vi)])
        write_table(folder / f"noise_{tag}.txt", ("frequency", f), [(density_name, S * np.abs(pole(f, 6e9)))])
    if garble:
        text = (folder / "noise_main.txt").read_text().splitlines()
        text[100] = garble(text[100])
        (folder / "noise_main.txt").write_text("\n".join(text) + "\n")


def post(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    run = subprocess.run([sys.executable, "-m", "ruspeak.post", "noise", "--dir", str(folder)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    figs = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, {k: float(v) for k, v in figs.items()}, run.stderr


def test_post_noise(tmp_path):
    write_bench(tmp_path)
    code, figs, err = post(tmp_path)
    assert code == 0, err
    assert list(figs) == ["vn_in_uv", "vo_noise_mv", "gain_db"]
    gain = 90 / math.sqrt(1 + 1 / 64)
    out = one_pole_rms(6e9, 10e3, TOP)
    assert figs["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.005)
    assert figs["vo_noise_mv"] == pytest.approx(out * 1e3, rel=2e-3)
    assert figs["vn_in_uv"] == pytest.approx(out / gain * 1e6, rel=2e-3)


def test_post_noise_missing_column(tmp_path):
    write_bench(tmp_path, density_name="inoise_spectrum")
    code, figs, err = post(tmp_path)
    assert code != 0 and figs == {} and "onoise_spectrum" in err


def test_post_noise_nan(tmp_path):
    write_bench(tmp_path, garble=lambda line: line.replace(line.split()[1], "nan"))
    code, figs, err = post(tmp_path)
    assert code != 0 and figs == {} and "noise_main.txt" in err


def test_post_noise_short_sweep(tmp_path):
    write_bench(tmp_path, hi=7e9, edges=np.array([1e9, 7e9]))
    code, figs, err = post(tmp_path)
    assert code != 0 and figs == {}
    assert "no simulated point at 7.5e+09 Hz" in err


def test_post_noise_missing_edges(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "noise_edges.txt").unlink()
    code, figs, err = post(tmp_path)
    assert code != 0 and figs == {} and "noise_edges.txt" in err
