# ==============================================================================
# test_prbs.py  PRBS7 and PRBS15 sequences and their PWL sources
# ==============================================================================
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ruspeak import eye, prbs, wrdata


def test_prbs7_sequence():
    b = prbs.bits(3 * 127).astype(int)
    assert np.array_equal(b[:127], b[127:254]) and np.array_equal(b[:127], b[254:])
    assert all(not np.array_equal(b[:127], np.roll(b[:127], k)) for k in range(1, 127))
    assert b[:127].sum() == 64                                   # 64 ones, 63 zeros a period
    assert np.array_equal(b[7:], b[:-7] ^ b[1:-6])               # x^7 + x^6 + 1: b[n] = b[n-7] ^ b[n-6]
    assert list(b[:8]) == [0, 0, 0, 0, 0, 0, 1, 0]               # seed all ones: 1^1 six times, then 1
    runs = [len(r) for r in re.findall(r"1+|0+", "".join(map(str, b[:127])) * 2)]
    assert max(runs) == 7


def test_prbs15_sequence():
    period = 32767
    b = prbs.bits15(2 * period).astype(int)
    one = b[:period]
    assert np.array_equal(one, b[period:])
    # a shorter period would divide 32767 (7 x 31 x 151)
    assert all(not np.array_equal(one, np.roll(one, k)) for k in (1, 7, 31, 151, 217, 1057, 4681))
    assert one.sum() == 16384 and period - one.sum() == 16383
    assert np.array_equal(b[15:], b[:-15] ^ b[1:-14])           # b[n] = b[n-15] ^ b[n-14]
    runs = re.findall(r"1+|0+", "".join(map(str, one)) * 2)
    assert max(len(r) for r in runs if r[0] == "1") == 15
    assert max(len(r) for r in runs if r[0] == "0") == 14
    assert np.count_nonzero(one != np.roll(one, 1)) == 16384     # 2^14 runs a period


def test_prbs15_first_bits():
    # With the seed all ones, b[n] = 1 ^ 1 = 0 for n < 14 and b[14] = 1 ^ b[0] = 1. After that
    # b[n] = b[n-15] ^ b[n-14] stays 0 until b[28] = b[13] ^ b[14].
    assert list(prbs.bits15(20).astype(int)) == [0] * 14 + [1] + [0] * 5
    assert list(prbs.bits15(30).astype(int)[20:]) == [0] * 8 + [1, 1]


def test_prbs7_unchanged_by_prbs15():
    assert not np.array_equal(prbs.bits(300), prbs.bits15(300))
    assert list(prbs.bits(8).astype(int)) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_timing_constants():
    assert prbs.T_STOP == pytest.approx(1e-9 + 272 * 100e-12)
    assert prbs.N_JUDGE == 2 * 127 and prbs.N_WARM == 16
    assert list(prbs.judged()[[0, -1]]) == [16, 269]


def parse_include(lines):
    """{source name: (node, times, values)} from the include file's lines."""
    out, name = {}, None
    for line in lines:
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            nums = line[1:].replace(")", " ").split()
            out[name][1].extend(float(x) for x in nums)
            continue
        m = re.fullmatch(r"(\w+) (\w+) 0 pwl\(", line)
        assert m, line
        name = m.group(1)
        out[name] = (m.group(2), [])
    return {k: (node, np.array(v[0::2]), np.array(v[1::2])) for k, (node, v) in out.items()}


def test_pwl_lines():
    lines = prbs.pwl_lines(20e-3)
    assert "python3 -m ruspeak.prbs" in lines[1] and "do not edit" in lines[1]
    assert all(len(l[1:].replace(")", "").split()) <= 20 for l in lines if l.startswith("+"))
    src = parse_include(lines)
    assert set(src) == {"vdata_p", "vdata_n"}
    (np_, tp, vp), (nn, tn, vn) = src["vdata_p"], src["vdata_n"]
    assert (np_, nn) == ("datap", "datan")
    assert np.array_equal(tp, tn) and np.allclose(vn, -vp)
    assert np.all(np.diff(tp) > 0) and tp[-1] < prbs.T_STOP
    assert set(np.round(vp[2:], 9)) == {0.005, -0.005}          # +-5 mV a side: 20 mVppd EMF
    b = prbs.bits()
    k = np.arange(len(b))
    # zero through the lead-in, then each bit at its level at its centre, '1' positive on datap
    assert np.interp(prbs.T_LEAD - 26e-12, tp, vp) == 0.0
    assert np.allclose(np.interp(prbs.T_LEAD + (k + 0.5) * prbs.T_BIT, tp, vp), np.where(b, 5e-3, -5e-3))
    # 20-80 % in 30 ps, centred on the boundary: at the boundary +-15 ps the ramp is at -+0.6 of the level
    edge = np.nonzero(b[1:] != b[:-1])[0][0] + 1
    tb = prbs.T_LEAD + edge * prbs.T_BIT
    v_from, v_to = (5e-3 if b[edge - 1] else -5e-3), (5e-3 if b[edge] else -5e-3)
    assert np.interp(tb, tp, vp) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(tb - 15e-12, tp, vp) == pytest.approx(v_from + 0.2 * (v_to - v_from), abs=1e-9)
    assert np.interp(tb + 15e-12, tp, vp) == pytest.approx(v_from + 0.8 * (v_to - v_from), abs=1e-9)
    assert np.interp(tb + 25e-12, tp, vp) == pytest.approx(v_to, abs=1e-12)
    assert np.interp(tb - 25e-12, tp, vp) == pytest.approx(v_from, abs=1e-12)


def test_module_entry_writes_include():
    run = subprocess.run([sys.executable, "-m", "ruspeak.prbs"], capture_output=True, text=True, check=True)
    assert run.stdout.splitlines() == prbs.pwl_lines()


def test_include_runs_in_ngspice(tmp_path):
    # the include file as ngspice reads it: the differential source carries the bits, 19 mVppd
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "prbs7_src.inc").write_text("\n".join(prbs.pwl_lines()) + "\n")
    (tmp_path / "deck.cir").write_text(
        "* reads the PRBS7 include\n.include prbs7_src.inc\nrp datap 0 1meg\nrn datan 0 1meg\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
        f"tran 1p {prbs.T_STOP:.6g}\nlet vo = v(datap) - v(datan)\nwrdata out.txt vo\n.endc\n.end\n")
    run = subprocess.run([ngspice, "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    d = wrdata.read(tmp_path / "out.txt")
    t, vo, b = d["time"], d["vo"], prbs.bits()
    assert eye.errors(t, vo, b, 0.0) == 0
    assert eye.swing_mvppd(t, vo, b, 0.0) == pytest.approx(19.0, rel=1e-6)


def test_pwl_sources_of_a_short_sequence():
    # 1 1 0 1 0 0 at 8 mVppd EMF (+-2 mV a side) has edges at bits 2, 3 and 4
    lines = prbs.pwl_sources([1, 1, 0, 1, 0, 0], 8e-3)
    assert lines[:2] == ["vdata_p datap 0 pwl(",
                         "+ 0 0 9.75e-10 0 1.025e-09 0.002 1.175e-09 0.002 1.225e-09 -0.002 1.275e-09 -0.002 "
                         "1.325e-09 0.002 1.375e-09 0.002 1.425e-09 -0.002"]
    src = parse_include(lines)
    (_, tp, vp), (_, tn, vn) = src["vdata_p"], src["vdata_n"]
    assert np.array_equal(tp, tn) and np.array_equal(vn, -vp)

    # lead-in 0.5 ns, bit time 200 ps, ramp 40 ps
    src = parse_include(prbs.pwl_sources([0, 0, 1, 0], 20e-3, t_lead=0.5e-9, t_bit=200e-12, t_ramp=40e-12))
    _, tp, vp = src["vdata_p"]
    assert np.allclose(tp * 1e12, [0, 480, 520, 880, 920, 1080, 1120], rtol=0, atol=1e-6)
    assert np.allclose(vp * 1e3, [0, 0, -5, -5, 5, 5, -5], rtol=0, atol=1e-9)


def test_pwl_sources_of_a_long_record():
    b = prbs.bits15(12000)
    lines = prbs.pwl_sources(b, 19e-3)
    assert max(len(line) for line in lines) <= prbs.LINE_MAX
    assert len(lines) < 600                                      # packed, not 10 points a line
    src = parse_include(lines)
    _, tp, vp = src["vdata_p"]
    transitions = np.count_nonzero(b[1:] != b[:-1])
    assert 5800 < transitions < 6200 and len(tp) == 3 + 2 * transitions
    t, v = prbs.waveform(b, 19e-3 / 4)
    assert np.allclose(tp, t, rtol=1e-11, atol=0) and np.array_equal(vp, v)

    short = prbs.pwl_sources(b[:500], 19e-3, per_line=7)
    assert max(len(line[1:].replace(")", "").split()) for line in short if line.startswith("+")) == 14


@pytest.mark.parametrize("kwargs", [dict(seq=[]), dict(seq=[0, 2, 1]), dict(seq=[[0, 1]]),
                                    dict(amp_pp=0.0), dict(amp_pp=np.nan), dict(t_ramp=100e-12),
                                    dict(t_ramp=0.0), dict(t_lead=20e-12)])
def test_pwl_sources_refuses_garbled_input(kwargs):
    args = dict(seq=[0, 1, 1, 0], amp_pp=10e-3) | kwargs
    with pytest.raises(ValueError):
        prbs.pwl_sources(args.pop("seq"), args.pop("amp_pp"), **args)


def test_long_include_runs_in_ngspice(tmp_path):
    # the packed lines of a 3000-bit PRBS15 as ngspice reads them
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    n = 3000
    b = prbs.bits15(n)
    stop = prbs.T_LEAD + n * prbs.T_BIT
    (tmp_path / "prbs15_src.inc").write_text("* PRBS15\n" + "\n".join(prbs.pwl_sources(b, 19e-3)) + "\n")
    (tmp_path / "deck.cir").write_text(
        "* reads the PRBS15 include\n.include prbs15_src.inc\nrp datap 0 1meg\nrn datan 0 1meg\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
        f"tran 10p {stop:.6g}\nlet vo = v(datap) - v(datan)\nwrdata out.txt vo\n.endc\n.end\n")
    run = subprocess.run([ngspice, "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    d = wrdata.read(tmp_path / "out.txt")
    frame = dict(warm=0, judge=n)
    assert eye.errors(d["time"], d["vo"], b, 0.0, **frame) == 0
    assert eye.eye_height_mv(d["time"], d["vo"], b, 0.0, **frame) == pytest.approx(19.0, rel=1e-6)
