# ==============================================================================
# test_stage_model.py  the Verilog-A stage against its closed forms
# ==============================================================================
import os
import subprocess

import numpy as np
import pytest

from ruspeak import fit, wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = dict(a0=1.6, vlim=0.3, fp=8e9, fz=24.8e9, fp2=30e9)
SECTION = dict(f3=7e9, q3p=1.2, q3z=0.7)
TERM = dict(rin=50.0, cin=200e-15, rcin=25.0)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("va") / "ruspeak_stage.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "ruspeak_stage.va"), "-o", str(out)],
                   check=True, capture_output=True)
    return str(out)


def simulate(folder, osdi, card, analysis, columns):
    """One stage behind 50 ohm a side, driven by a differential EMF vd around 0.9 V."""
    deck = f"""stage test
.model stg ruspeak_stage {card}
vcm cm 0 0.9
vd d 0 dc 0 ac 1
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 50
rsn sn inn 50
n1 inp inn outp outn stg
.control
pre_osdi {osdi}
{analysis}
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata out.txt {columns}
.endc
.end
"""
    (folder / "t.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True)
    assert log.returncode == 0 and "unrecognized" not in log.stdout + log.stderr
    return wrdata.read(folder / "out.txt")


def card(**p):
    return " ".join(f"{k}={v:g}" for k, v in p.items())


def test_ac_is_the_closed_form(osdi, tmp_path):
    d = simulate(tmp_path, osdi, card(**STAGE, **TERM), "ac dec 20 1e8 4e10", "vi vo")
    f = d["frequency"]
    assert np.allclose(d["vo"] / d["vi"], fit.stage_h(f, 1.6, 8e9, 24.8e9, 30e9), rtol=1e-4)
    assert np.allclose(d["vi"], fit.input_h(f, 50.0, 200e-15, 25.0), rtol=1e-4)


def test_ac_with_section_is_the_closed_form(osdi, tmp_path):
    d = simulate(tmp_path, osdi, card(**STAGE, **SECTION), "ac dec 20 1e8 4e10", "vi vo")
    f = d["frequency"]
    h = fit.stage_h(f, 1.6, 8e9, 24.8e9, 30e9, **SECTION)
    assert np.allclose(d["vo"] / d["vi"], h, rtol=1e-4)
    assert np.max(np.abs(h / fit.stage_h(f, 1.6, 8e9, 24.8e9, 30e9))) > 1.6       # the section is there


def test_dc_is_the_tanh(osdi, tmp_path):
    d = simulate(tmp_path, osdi, card(**STAGE), "dc vd -1 1 0.05", "vi vo")
    assert np.allclose(d["vo"], 0.3 * np.tanh(1.6 * d["vi"] / 0.3), rtol=2e-3, atol=1e-6)   # reltol 1e-3


def test_common_modes(osdi, tmp_path):
    d = simulate(tmp_path, osdi, card(**STAGE, vcmi=0.9, vcmo=0.7), "op",
                 "v(outp) v(outn) v(inp)")
    assert d["v(outp)"][0] == pytest.approx(0.7) and d["v(outn)"][0] == pytest.approx(0.7)
    assert d["v(inp)"][0] == pytest.approx(0.9)
