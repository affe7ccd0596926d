# ==============================================================================
# test_model_bench.py  tests of the model bench's decks, runs and noise sizing
# ==============================================================================
import os

import numpy as np
import pytest

from ruspeak import model_bench

from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_deck_resolves_root_and_drops_the_cell_include(tmp_path):
    model_bench.write_deck("benches/model_stages.sp", str(tmp_path / "run.sp"), ROOT,
                           "header.spice", "cells.spice")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0].startswith("Ruspeak model bench")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    text = "\n".join(lines)
    assert "$ROOT" not in text and f".include {ROOT}/cells/ruspeak.spice" in text
    assert "sg13g2_stdcell" not in text and "iiref vdd iref 100u" in text


def test_deck_fills_values(tmp_path):
    model_bench.write_deck("benches/model_prbs.sp", str(tmp_path / "p.sp"), ROOT, "h.spice", None,
                           [".include src.inc"], {"TSTOP": "1.2e-06", "TAG": "p15"})
    text = (tmp_path / "p.sp").read_text()
    assert "tran 2p 1.2e-06 0 2p" in text and "wrdata model_p15.txt vo" in text
    assert "$TSTOP" not in text and "$TAG" not in text and ".include src.inc" in text


def test_run_fails_on_an_error_and_passes_a_clean_deck(tmp_path):
    (tmp_path / "good.sp").write_text("good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    model_bench.run("good.sp", str(tmp_path), "good.log")
    (tmp_path / "bad.sp").write_text("bad\nr1 a 0 1k\nv1 a 0 1\nx1 a b nosuchcell\n"
                                     ".control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        model_bench.run("bad.sp", str(tmp_path), "bad.log")


def noise_runs(folder, density, gain, shift=1.0001):
    """The noise deck's four files for a flat output density and a flat gain from the EMF (pins at
    half the EMF); the ac sweep sits a little apart from the noise sweep, as ngspice steps it."""
    f = np.logspace(4, np.log10(20e9), 254)
    fe = np.array([1e9, 7.5e9])
    for stem, ff in (("main", f), ("edges", fe)):
        write_table(os.path.join(folder, f"noise_{stem}.txt"), ("frequency", ff),
                    [("onoise_spectrum", np.full(len(ff), density))])
        fa = ff * (shift if stem == "main" else 1.0)
        fa[0], fa[-1] = ff[0], ff[-1]
        write_table(os.path.join(folder, f"ac_{stem}.txt"), ("frequency", fa),
                    [("vo", np.full(len(fa), gain, dtype=complex)), ("vi", np.full(len(fa), 0.5, dtype=complex))])


def test_noise_sizing_known_answer(tmp_path):
    """Flat output density S through a flat EMF gain G: the EMF density is S / G, sampled every
    T_HOLD it needs sigma = S / G / sqrt(2 T_HOLD); at the pins (half the EMF) the input-referred
    noise is S sqrt(band) / (2 G)."""
    noise_runs(tmp_path, 1e-6, 100.0)
    sigma, vn_in = model_bench.noise_sigma(str(tmp_path))
    assert sigma == pytest.approx(1e-6 / 100 / np.sqrt(2 * model_bench.T_HOLD), rel=1e-3)
    assert vn_in == pytest.approx(1e-6 * np.sqrt(7.5e9 - 10e3) / 200 * 1e6, rel=1e-3)
    noise_runs(tmp_path, 2e-6, 100.0)
    assert model_bench.noise_sigma(str(tmp_path))[0] == pytest.approx(2 * sigma, rel=1e-3)


def test_noise_sizing_refuses_missing_or_short_runs(tmp_path):
    noise_runs(tmp_path, 1e-6, 100.0)
    os.remove(tmp_path / "noise_edges.txt")
    with pytest.raises(OSError):
        model_bench.noise_sigma(str(tmp_path))
    noise_runs(tmp_path, 1e-6, 100.0)
    text = (tmp_path / "ac_main.txt").read_text().replace(" vo ", " vx ")
    (tmp_path / "ac_main.txt").write_text(text)
    with pytest.raises(ValueError):
        model_bench.noise_sigma(str(tmp_path))
