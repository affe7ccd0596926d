# ==============================================================================
# test_ctrl_fault.py  tests of the control logic bench
# ==============================================================================
"""The control logic's Icarus bench passes the clean RTL and catches a planted bug.

Runs tb/run_ctrl.sh (RTL and gate netlist). Nothing here is skipped: without iverilog, vvp or
yosys the script fails, and so do these tests.
"""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "run_ctrl.sh"
PATCH = ROOT / "tests" / "faults" / "ctrl_swap_th.patch"


def run_bench(rtl_dir):
    """Run the bench on rtl_dir; return (failures, unknowns). Fails the test on any tool error."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run(["bash", str(RUN), str(rtl_dir)], capture_output=True, text=True,
                         env=env, timeout=600)
    assert res.returncode == 0, f"run_ctrl.sh exited {res.returncode}:\n{res.stdout}\n{res.stderr}"
    lines = res.stdout.splitlines()
    figs = {}
    for name in ("failures", "unknowns"):
        hits = [int(m.group(1)) for m in (re.fullmatch(rf"{name} = (\d+)", l) for l in lines) if m]
        assert len(hits) == 1, f"expected one '{name} = N' line, got {hits}:\n{res.stdout}"
        figs[name] = hits[0]
    return figs["failures"], figs["unknowns"]


def test_clean_rtl_passes():
    failures, unknowns = run_bench(ROOT / "rtl")
    assert failures == 0
    assert unknowns == 0


def test_swapped_thermometer_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    assert PATCH.read_text().startswith("deliberate test bug:")
    res = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)],
                         capture_output=True, text=True)
    assert res.returncode == 0, f"patch did not apply:\n{res.stdout}\n{res.stderr}"
    assert (tmp_path / "rtl" / "ruspeak_ctrl.sv").read_text() != (ROOT / "rtl" / "ruspeak_ctrl.sv").read_text()
    failures, _ = run_bench(tmp_path / "rtl")
    assert failures > 0
