# ==============================================================================
# test_post.py  tests of the bench post-processing
# ==============================================================================
"""ruspeak.post run as the benches run it, in a subprocess, on files written here from known responses."""
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from ruspeak import prbs

from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def post(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(env_dir)
    run = subprocess.run([sys.executable, "-m", "ruspeak.post", *args], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    figs = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figs[name] = float(value)
    return run.returncode, figs, run.stderr


def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def chain(f):
    # 40 dB with a 1 MHz high-pass, a Q = 0.8 pair at 9 GHz and a 12 GHz pole
    s = 1j * f / 9e9
    return 100 * (1j * f / 1e6) / (1 + 1j * f / 1e6) / (1 + s / 0.8 + s * s) * pole(f, 12e9)


def zin(f):
    return 100 / (1 + 2j * np.pi * f * 100 * 125e-15)


def write_ac(folder, garble=False):
    f = 10 * 10 ** np.arange(0, np.log10(4e9) + 1e-9, 0.05)
    vi = 0.5 * zin(f) / (zin(f) + 100)               # 1 V differential source behind 100 ohm
    cols = [("vo", vi * chain(f)), ("vi", vi), ("ii", vi / zin(f)),
            ("n1", vi * 3 * pole(f, 20e9)), ("n2", vi * 9 * pole(f, 20e9) * pole(f, 15e9))]
    write_table(folder / "ac_main.txt", ("frequency", f), cols)
    fe = np.array([10e6, 100e6, 5e9])
    vie = 0.5 * zin(fe) / (zin(fe) + 100)
    write_table(folder / "ac_edges.txt", ("frequency", fe),
                [("vo", vie * chain(fe)), ("vi", vie), ("ii", vie / zin(fe)),
                 ("n1", vie * 3 * pole(fe, 20e9)), ("n2", vie * 9 * pole(fe, 20e9) * pole(fe, 15e9))])
    if garble:
        text = (folder / "ac_main.txt").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (folder / "ac_main.txt").write_text("\n".join(text) + "\n")


def half_power(hf, lo, hi):
    ref = abs(hf(10e6))
    return 10 ** brentq(lambda u: abs(hf(10**u)) / ref - 2**-0.5, np.log10(lo), np.log10(hi))


def test_ac(tmp_path):
    write_ac(tmp_path)
    code, figs, err = post("ac", "--dir", str(tmp_path), "--plot", str(tmp_path / "ac.png"))
    assert code == 0, err
    assert list(figs) == ["gain_db", "bw_ghz", "peaking_db", "gd_var_ps", "fl_khz", "s11_db",
                          "bw_n1_ghz", "bw_n2_ghz"]
    assert figs["gain_db"] == pytest.approx(20 * np.log10(abs(chain(1e9))), abs=0.005)
    assert figs["bw_ghz"] == pytest.approx(half_power(chain, 2e9, 3e10) / 1e9, rel=1e-3)
    x = np.logspace(8, np.log10(2e10), 100001)
    assert figs["peaking_db"] == pytest.approx(20 * np.log10(np.abs(chain(x)).max() / abs(chain(1e9))), abs=0.01)
    assert figs["fl_khz"] == pytest.approx(half_power(chain, 1e5, 1e8) / 1e3, rel=1e-3)
    s11 = 20 * np.log10(abs((zin(5e9) - 100) / (zin(5e9) + 100)))
    assert figs["s11_db"] == pytest.approx(s11, abs=0.01)
    assert figs["bw_n1_ghz"] == pytest.approx(np.sqrt(400 + 2e-4), rel=1e-4)
    assert figs["bw_n2_ghz"] == pytest.approx(half_power(lambda u: pole(u, 20e9) * pole(u, 15e9), 2e9, 3e10) / 1e9, rel=1e-3)
    assert 5 < figs["gd_var_ps"] < 40
    assert (tmp_path / "ac.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_ac_from_signoff_dir(tmp_path):
    write_ac(tmp_path)
    code, figs, err = post("ac", env_dir=tmp_path)
    assert code == 0, err
    assert len(figs) == 8


def test_ac_garbled_fails(tmp_path):
    write_ac(tmp_path, garble=True)
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "ac_main.txt" in err


def test_ac_edges_are_simulated_points(tmp_path):
    from ruspeak.post import with_edges
    write_ac(tmp_path)
    fe = np.array([10e6, 100e6, 5e9])
    marked = [("vo", np.array([5 + 0j, 7 + 0j, 9 + 0j])), ("vi", fe + 0j), ("ii", fe + 0j),
              ("n1", fe + 0j), ("n2", fe + 0j)]
    write_table(tmp_path / "ac_edges.txt", ("frequency", fe), marked)
    d = with_edges(str(tmp_path), ["frequency", "vo"], ["vo"], edges=(10e6, 100e6, 5e9))
    assert np.all(np.diff(d["frequency"]) > 0)
    at = {f: v for f, v in zip(d["frequency"], d["vo"])}
    assert at[10e6] == 5 and at[100e6] == 7 and at[5e9] == 9    # in place of the main sweep's own points
    (tmp_path / "ac_edges.txt").unlink()
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "ac_edges.txt" in err


@pytest.mark.parametrize("edges, missing", [((10e6, 100e6), "5e+09"), ((100e6, 5e9), "1e+07")])
def test_ac_edges_without_a_point_fail(tmp_path, edges, missing):
    write_ac(tmp_path)
    fe = np.array(edges)
    write_table(tmp_path / "ac_edges.txt", ("frequency", fe),
                [("vo", fe + 0j), ("vi", fe + 0j), ("ii", fe + 0j), ("n1", fe + 0j), ("n2", fe + 0j)])
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and f"no simulated point at {missing} Hz" in err


def test_ac_edges_with_other_columns_fail(tmp_path):
    write_ac(tmp_path)
    fe = np.array([100e6, 5e9])
    write_table(tmp_path / "ac_edges.txt", ("frequency", fe),
                [("vo", fe + 0j), ("vi", fe + 0j), ("ii", fe + 0j)])
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "different columns" in err


def test_ac_missing_fails(tmp_path):
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {}


def test_no_folder_fails():
    code, figs, err = post("ac")
    assert code != 0 and figs == {} and "SIGNOFF_DIR" in err


def write_plain(folder, f, make):
    write_table(folder / "ac_main.txt", ("frequency", f), make(f))
    fe = np.array([10e6, 100e6, 5e9])
    write_table(folder / "ac_edges.txt", ("frequency", fe), make(fe))


def test_ac_unmeasurable_figure_not_printed(tmp_path):
    # no high-pass: fl_khz cannot be measured; the others print, the run fails
    f = 10 * 10 ** np.arange(0, np.log10(4e10) + 1e-9, 0.05)
    write_plain(tmp_path, f, lambda f: [("vo", 0.5 * 50 * pole(f, 7e9)), ("vi", np.full(len(f), 0.5 + 0j)),
                                        ("ii", np.full(len(f), 0.5 / 100.5 + 0j))])
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and "fl_khz" not in figs and "fl_khz" in err
    assert figs["bw_ghz"] == pytest.approx(np.sqrt(49 + 2e-4), rel=1e-4)


def test_ac_real_vo_fails(tmp_path):
    f = 10 * 10 ** np.arange(0, np.log10(4e10) + 1e-9, 0.05)
    write_plain(tmp_path, f, lambda f: [("vo", np.abs(0.5 * 50 * pole(f, 7e9))), ("vi", np.full(len(f), 0.5 + 0j)),
                                        ("ii", np.full(len(f), 0.005 + 0j))])
    code, figs, err = post("ac", "--dir", str(tmp_path))
    assert code != 0 and figs == {}


def resistive_input(z):
    """vi and ii of a resistive differential input z driven from 1 V behind 100 ohm."""
    def make(f):
        vi = np.full(len(f), z / (z + 100) + 0j)
        return [("vi", vi), ("ii", vi / z)]
    return make


def test_s11(tmp_path):
    f = 10 ** np.arange(7, np.log10(2e10) + 1e-9, 0.025)
    write_plain(tmp_path, f, resistive_input(101.0))
    code, figs, err = post("s11", "--dir", str(tmp_path))
    assert code == 0, err
    assert list(figs) == ["s11_db"]
    assert figs["s11_db"] == pytest.approx(20 * np.log10(1 / 201), abs=0.01)
    write_plain(tmp_path, f, resistive_input(50.0))
    code, figs, err = post("s11", "--dir", str(tmp_path))
    assert code == 0, err
    assert figs["s11_db"] == pytest.approx(-9.54, abs=0.005)


def test_s11_missing_column_fails(tmp_path):
    f = 10 ** np.arange(7, np.log10(2e10) + 1e-9, 0.025)
    write_plain(tmp_path, f, lambda f: resistive_input(100.0)(f)[:1])
    code, figs, err = post("s11", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "no column ii" in err


def test_s11_without_upper_edge_fails(tmp_path):
    # ngspice 45 writes one point for `ac lin 2 100e6 5e9`
    f = 10 ** np.arange(7, np.log10(2e10) + 1e-9, 0.025)
    write_plain(tmp_path, f, resistive_input(100.0))
    write_table(tmp_path / "ac_edges.txt", ("frequency", np.array([100e6])), resistive_input(100.0)(np.array([100e6])))
    code, figs, err = post("s11", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "5e+09" in err


def test_loop(tmp_path):
    # T = 10 / (1 + s / 2 pi 10 kHz) through a loaded break (Zs = 1 kohm, Zl = 4 kohm), as in test_loop
    f = 10 * 10 ** np.arange(0, 8.0001, 0.05)
    a = 12.5 * pole(f, 1e4)
    zs, zl = 1e3, 4e3
    vy = 1 / (1 + a + zs / zl)
    v = 1 / (1 / zl + (1 + a) / zs)
    write_table(tmp_path / "loop_v.txt", ("frequency", f), [("vy", vy), ("vx", vy - 1)])
    write_table(tmp_path / "loop_i.txt", ("frequency", f), [("iy", v / zl), ("ix", -(1 + a) * v / zs)])
    code, figs, err = post("loop", "--dir", str(tmp_path), "--plot", str(tmp_path / "loop.png"))
    assert code == 0, err
    assert figs == pytest.approx({"pm_deg": 95.74, "t0_db": 20.0, "fc_khz": 99.5}, abs=0.05)
    # the current run swept differently: fails
    write_table(tmp_path / "loop_i.txt", ("frequency", f[1:]), [("iy", (v / zl)[1:]), ("ix", (-(1 + a) * v / zs)[1:])])
    code, figs, err = post("loop", "--dir", str(tmp_path))
    assert code != 0 and figs == {}


def test_prbs(tmp_path):
    # the source's bits, delayed 123 ps, 400 mVppd, edges smoothed by a zero-phase Gaussian of 10 ps
    dt = 1e-12
    t = np.arange(0, prbs.T_STOP + dt / 2, dt)
    tp, vp = prbs.waveform(prbs.bits(), 0.2)
    v = np.interp(t - 123e-12, tp, vp, left=0.0)
    k = np.arange(-50, 51) * dt
    g = np.exp(-0.5 * (k / 10e-12) ** 2)
    v = np.convolve(v, g / g.sum(), mode="same")
    vi = np.interp(t, tp, vp / 40, left=0.0)                 # 10 mVppd at the pins, no delay
    write_table(tmp_path / "prbs.txt", ("time", t), [("vo", v), ("vi", vi)])
    code, figs, err = post("prbs", "--dir", str(tmp_path), "--plot", str(tmp_path / "eye.png"))
    assert code == 0, err
    assert list(figs) == ["vin_mvppd", "swing_mvppd", "errors", "eye_ui", "delay_ps"]
    assert figs["vin_mvppd"] == pytest.approx(10, rel=1e-3)
    assert figs["swing_mvppd"] == pytest.approx(400, rel=1e-2)
    assert figs["errors"] == 0
    assert figs["delay_ps"] == pytest.approx(123, abs=2)
    assert 0.9 < figs["eye_ui"] <= 1.0
    assert (tmp_path / "eye.png").stat().st_size > 1000
    # inverted output: every judged bit wrong, still printed (it was measured), exit 0
    write_table(tmp_path / "prbs.txt", ("time", t), [("vo", -v), ("vi", vi)])
    code, figs, err = post("prbs", "--dir", str(tmp_path))
    assert figs["errors"] == 254 and figs["eye_ui"] == 0
    # the input column missing: fails, nothing printed
    write_table(tmp_path / "prbs.txt", ("time", t), [("vo", v)])
    code, figs, err = post("prbs", "--dir", str(tmp_path))
    assert code != 0 and figs == {} and "vi" in err
    # the record ends early: fails, nothing printed
    keep = t < prbs.T_LEAD + 100 * prbs.T_BIT
    write_table(tmp_path / "prbs.txt", ("time", t[keep]), [("vo", v[keep]), ("vi", vi[keep])])
    code, figs, err = post("prbs", "--dir", str(tmp_path))
    assert code != 0 and figs == {}
