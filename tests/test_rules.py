# ==============================================================================
# test_rules.py  LU.b and wide-metal spacing on layouts of known answer
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

# kit layers, written out here so that a wrong number in rules.py is caught
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
TOPMETAL2   = (134, 0)

# tie at x -1..0 and an N+ area whose far edge is 15 um from it
TIE_15 = [(ACTIV, (-1, -5, 0, 5)), (PSD, (-1.5, -5.5, 0.5, 5.5)), (ACTIV, (13, -1, 15, 1))]

# one narrow Metal1 line, so that the spacing rules have a layer and nothing wide
NARROW_M1 = [(METAL1, (0, 20, 5, 20.2))]


def write(path, shapes, cell="core", more_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, cell_shapes in [(cell, shapes), *more_cells]:
        top = layout.create_cell(name)
        for layer, (x1, y1, x2, y2) in cell_shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, **kwargs):
    figures, _ = rules.measure(write(tmp_path / "t.gds", shapes), **kwargs)
    return figures


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def printed(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.stdout.strip().splitlines())}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_lub_far_edge_at_15_um(tmp_path):
    figures = measure(tmp_path, TIE_15 + NARROW_M1)
    # the near edge is at 13 um: measuring it would give 7
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.002)
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.002)
    assert figures["lub_n_areas"] == 1
    assert figures["lub_n_ties"] == 1


def test_lub_25_um_is_violated(tmp_path):
    shapes = [(ACTIV, (-1, -5, 0, 5)), (PSD, (-1.5, -5.5, 0.5, 5.5)), (ACTIV, (23, -1, 25, 1))]
    assert measure(tmp_path, shapes + NARROW_M1)["lub_margin_um"] == pytest.approx(-5.0, abs=0.002)


def test_lub_far_corner_of_a_large_area(tmp_path):
    # near edge 5 um from the tie, far corner (25, 15) from the tie's corner (0, 1)
    shapes = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.5, -0.5, 0, 1.5)), (ACTIV, (5, 0, 25, 15))]
    figures = measure(tmp_path, shapes + NARROW_M1)
    assert figures["lub_distance_um"] == pytest.approx(math.hypot(25, 14), abs=0.002)
    assert figures["lub_margin_um"] == pytest.approx(20 - math.hypot(25, 14), abs=0.002)


def test_lub_farthest_point_between_two_ties(tmp_path):
    # the worst point is halfway, on the long edge, not at a corner of the area
    shapes = [(ACTIV, (-1, -5, 0, 5)), (ACTIV, (30, -5, 31, 5)),
              (PSD, (-1.5, -5.5, 0, 5.5)), (PSD, (30, -5.5, 31.5, 5.5)),
              (ACTIV, (2, -1, 28, 1))]
    assert measure(tmp_path, shapes + NARROW_M1)["lub_distance_um"] == pytest.approx(15, abs=0.002)


def test_lub_guard_ring_reaches_the_centre(tmp_path):
    # ring hole +-28 um, N+ area +-5 um: its centre is 28 um from the ring, its corners 23
    ring = [(ACTIV, (-30, -30, 30, -28)), (ACTIV, (-30, 28, 30, 30)),
            (ACTIV, (-30, -28, -28, 28)), (ACTIV, (28, -28, 30, 28)),
            (PSD, (-31, -31, 31, -27)), (PSD, (-31, 27, 31, 31)),
            (PSD, (-31, -27, -27, 27)), (PSD, (27, -27, 31, 27))]
    figures = measure(tmp_path, ring + [(ACTIV, (-5, -5, 5, 5))] + NARROW_M1)
    assert figures["lub_distance_um"] == pytest.approx(28, abs=0.002)
    assert figures["lub_margin_um"] == pytest.approx(-8, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_lub_worst_of_two_areas_in_either_order(tmp_path, order):
    near = [(ACTIV, (-1, -5, 0, 5)), (PSD, (-1.5, -5.5, 0.5, 5.5)), (ACTIV, (10, -1, 12, 1))]
    far = [(ACTIV, (99, 95, 100, 105)), (PSD, (98.5, 94.5, 100.5, 105.5)),
           (ACTIV, (115, 99, 117, 101))]
    figures = measure(tmp_path, (near + far)[::order] + NARROW_M1)
    assert figures["lub_margin_um"] == pytest.approx(3.0, abs=0.002)
    assert figures["lub_n_areas"] == 2
    assert figures["lub_n_ties"] == 2


def test_lub_ignores_nwell_and_its_ties(tmp_path):
    # an N+ area 40 um away inside NWell, and a pSD tap inside NWell right beside the area
    shapes = TIE_15 + [(ACTIV, (40, -1, 42, 1)), (NWELL, (38, -3, 44, 3)),
                       (ACTIV, (16, -1, 17, 1)), (PSD, (15.5, -1.5, 17.5, 1.5)),
                       (NWELL, (15.2, -2, 18, 2))]
    figures = measure(tmp_path, shapes + NARROW_M1)
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.002)
    assert figures["lub_n_areas"] == 1


def test_lub_ignores_nsd_block_and_pwell_block(tmp_path):
    shapes = TIE_15 + [(ACTIV, (40, -1, 42, 1)), (NSD_BLOCK, (39, -2, 43, 2)),
                       (ACTIV, (60, -1, 62, 1)), (PWELL_BLOCK, (59, -2, 63, 2))]
    assert measure(tmp_path, shapes + NARROW_M1)["lub_margin_um"] == pytest.approx(5.0, abs=0.002)


def test_lub_without_n_area_fails(tmp_path):
    shapes = [(ACTIV, (-1, -5, 0, 5)), (PSD, (-1.5, -5.5, 0.5, 5.5))] + NARROW_M1
    with pytest.raises(rules.RulesError, match="no N\\+ Activ"):
        measure(tmp_path, shapes)


def test_lub_without_tie_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no substrate tie"):
        measure(tmp_path, [(ACTIV, (13, -1, 15, 1))] + NARROW_M1)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, width, gap, run, x=0.0, y=0.0, other=0.3):
    # a 10 um line of the given width and a neighbour above it at x + 2
    return [(layer, (x, y, x + 10, y + width)),
            (layer, (x + 2, y + width + gap, x + 2 + run, y + width + gap + other))]


def test_m2_wide_line_020_gap_over_2_um(tmp_path):
    figures = measure(tmp_path, TIE_15 + pair(METAL2, 0.5, 0.20, 2.0))
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-9)
    assert figures["m2_5_wide_n_lines"] == 1
    assert figures["m2_5_wide_n_pairs"] >= 1
    assert "m1_wide_space_margin_um" not in figures


def test_m2_wide_line_030_gap_is_met(tmp_path):
    figures = measure(tmp_path, TIE_15 + pair(METAL2, 0.5, 0.30, 2.0))
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(0.06, abs=1e-9)


def test_m2_run_of_09_um_is_not_applicable(tmp_path):
    figures = measure(tmp_path, TIE_15 + pair(METAL2, 0.5, 0.20, 0.9))
    assert "m2_5_wide_space_margin_um" not in figures
    assert figures["m2_5_wide_n_lines"] == 1
    assert figures["m2_5_wide_n_pairs"] == 0


def test_m2_line_of_exactly_039_um_is_not_wide(tmp_path):
    figures = measure(tmp_path, TIE_15 + pair(METAL2, 0.39, 0.20, 2.0))
    assert "m2_5_wide_space_margin_um" not in figures
    assert figures["m2_5_wide_n_lines"] == 0
    figures = measure(tmp_path, TIE_15 + pair(METAL2, 0.40, 0.20, 2.0))
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-9)


def test_m3_wide10_line(tmp_path):
    # 12 um wide, 0.5 um gap over 15 um: Mn.f fails by 0.1, Mn.e holds by 0.26
    shapes = [(METAL3, (0, 0, 30, 12)), (METAL3, (5, 12.5, 20, 13))]
    figures = measure(tmp_path, TIE_15 + shapes)
    assert figures["m2_5_wide10_space_margin_um"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(0.26, abs=1e-9)

    # a 9 um run leaves only Mn.e
    shapes = [(METAL3, (0, 0, 30, 12)), (METAL3, (5, 12.5, 14, 13))]
    figures = measure(tmp_path, TIE_15 + shapes)
    assert "m2_5_wide10_space_margin_um" not in figures
    assert figures["m2_5_wide10_n_lines"] == 1
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(0.26, abs=1e-9)


def test_m1_wide_line(tmp_path):
    figures = measure(tmp_path, TIE_15 + pair(METAL1, 0.4, 0.25, 3.0, y=30))
    assert figures["m1_wide_space_margin_um"] == pytest.approx(0.03, abs=1e-9)
    assert "m2_5_wide_space_margin_um" not in figures
    # a 0.3 um line is not wider than 0.3 um
    figures = measure(tmp_path, TIE_15 + pair(METAL1, 0.3, 0.19, 3.0, y=30))
    assert "m1_wide_space_margin_um" not in figures


@pytest.mark.parametrize("gaps", [(0.30, 0.26), (0.26, 0.30)])
def test_worst_of_two_layers_in_either_order(tmp_path, gaps):
    shapes = pair(METAL2, 0.5, gaps[0], 2.0) + pair(METAL4, 0.5, gaps[1], 2.0, x=50)
    figures = measure(tmp_path, TIE_15 + shapes)
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(0.02, abs=1e-9)
    assert figures["m2_5_wide_n_lines"] == 2


@pytest.mark.parametrize("gaps", [(0.23, 0.21), (0.21, 0.23)])
def test_worst_of_two_pairs_on_one_layer_in_either_order(tmp_path, gaps):
    shapes = pair(METAL1, 0.4, gaps[0], 2.0, y=30) + pair(METAL1, 0.4, gaps[1], 2.0, x=40, y=30)
    figures = measure(tmp_path, TIE_15 + shapes)
    assert figures["m1_wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-9)


def test_topmetal2_and_its_inductor_area(tmp_path):
    shapes = [(TOPMETAL2, (0, 30, 100, 36)), (TOPMETAL2, (10, 40, 70, 42))]
    figures = measure(tmp_path, TIE_15 + shapes)
    assert figures["tm2_wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["tm2_wide_n_lines"] == 1
    # the rule is not checked in IND
    figures = measure(tmp_path, TIE_15 + shapes + [(IND, (-10, 20, 110, 50))])
    assert "tm2_wide_space_margin_um" not in figures
    assert figures["tm2_wide_n_pairs"] == 0


def test_no_metal_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no shapes on Metal1"):
        measure(tmp_path, TIE_15)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_cli_prints_margins(tmp_path):
    gds = write(tmp_path / "t.gds", TIE_15 + pair(METAL2, 0.5, 0.20, 2.0))
    out = run(gds)
    assert out.returncode == 0, out.stderr
    figures = printed(out)
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.002)
    assert figures["m2_5_wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-9)
    assert figures["tm2_wide_n_lines"] == 0
    assert "TM2.bR: not applicable" in out.stderr

    # the gate for make rules
    out = run(gds, "--fail-on-violation")
    assert out.returncode == 1
    assert "m2_5_wide_space_margin_um" in out.stderr.splitlines()[-1]


def test_cli_passes_a_clean_layout(tmp_path):
    out = run(write(tmp_path / "t.gds", TIE_15 + pair(METAL2, 0.5, 0.30, 2.0)), "--fail-on-violation")
    assert out.returncode == 0, out.stderr


def test_cli_missing_file_fails(tmp_path):
    out = run(tmp_path / "none.gds")
    assert out.returncode == 2
    assert out.stdout == ""
    assert "cannot read" in out.stderr


def test_cli_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a stream file" * 10)
    out = run(path)
    assert out.returncode == 2
    assert " = " not in out.stdout


def test_cli_layout_without_kit_layers_fails(tmp_path):
    out = run(write(tmp_path / "t.gds", [((99, 0), (0, 0, 10, 10))]))
    assert out.returncode == 2
    assert out.stdout == ""
    assert "no N+ Activ" in out.stderr


def test_cli_several_top_cells(tmp_path):
    gds = write(tmp_path / "t.gds", TIE_15 + NARROW_M1, more_cells=[("other", NARROW_M1)])
    out = run(gds)
    assert out.returncode == 2
    assert "--cell" in out.stderr
    out = run(gds, "--cell", "core")
    assert out.returncode == 0, out.stderr
    assert printed(out)["lub_margin_um"] == pytest.approx(5.0, abs=0.002)
    assert run(gds, "--cell", "nocell").returncode == 2
