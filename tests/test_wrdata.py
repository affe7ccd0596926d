# ==============================================================================
# test_wrdata.py  tests of the wrdata reader
# ==============================================================================
"""ruspeak.wrdata: the ngspice wrdata reader, on a real ngspice table and on garbled files."""
import os

import numpy as np
import pytest

from ruspeak import wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_reads_ngspice_table():
    # rc_ac.txt: ngspice 45 output of cases/rc_ac.cir, 1 kohm and 1 pF driven by 1 V ac
    d = wrdata.read(os.path.join(CASES, "rc_ac.txt"))
    assert list(d) == ["frequency", "vo", "ii"]
    f = d["frequency"]
    assert len(f) == 7 and f[0] == 1e6 and f[-1] == 1e9
    vo = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
    assert np.iscomplexobj(d["vo"]) and np.allclose(d["vo"], vo, rtol=1e-9)
    assert np.allclose(d["ii"], -(1 - vo) / 1e3, rtol=1e-9)     # i(v1): into its + pin


def test_real_and_complex_columns(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" time vo a a\n 0 1 2 3\n 1e-12 -4 5 -6\n")
    d = wrdata.read(p)
    assert not np.iscomplexobj(d["vo"]) and list(d["vo"]) == [1, -4]
    assert list(d["a"]) == [2 + 3j, 5 - 6j]


@pytest.mark.parametrize("text", [
    "",                                                  # empty
    "\n  \n",                                            # blank only
    " frequency vo vo\n",                                # no data rows
    " 1 2 3\n 2 3 4\n",                                  # no header
    " frequency vo vo\n 1 2 3\n 2 3\n",                  # short row
    " frequency vo vo\n 1 2 3\n 2 3 4 5\n",              # long row
    " frequency vo vo\n 1 2 3\n 2 x 4\n",                # non-numeric token
    " frequency vo vo\n 1 2 3\n 2 nan 4\n",              # NaN
    " frequency vo vo\n 1 2 3\n 2 inf 4\n",              # inf
    " frequency vo vo vo\n 1 2 3 4\n 2 3 4 5\n",         # a name three times
    " frequency vo vi vo\n 1 2 3 4\n 2 3 4 5\n",         # a name split apart
    " frequency vo\n 2 1\n 1 1\n",                       # falling scale
    " frequency vo\n 1 1\n 1 2\n",                       # repeated scale point
    " frequency frequency vo\n 1 0 1\n 2 0 2\n",         # complex scale
])
def test_garbled_raises(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        wrdata.read(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        wrdata.read(tmp_path / "none.txt")
