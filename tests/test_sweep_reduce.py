"""Fast tier: the reductions of the CM and swing sweeps (no EDA tool)."""

import pytest

from urvik.corners import Corner
from urvik.hand import load_block_module

benches = load_block_module("rrio_amp", "benches")


def test_contiguous_fraction_interpolates_the_bound_crossing():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    gain = [50.0, 70.0, 80.0, 70.0, 40.0]
    # crossings of 60: 0.5 (between 50 and 70) and 3 + 10/30 (between 70 and 40); span 4
    frac = benches.contiguous_fraction(xs, gain, 60.0, 4.0, 2.0)
    assert frac == pytest.approx(100 * (3 + 1 / 3 - 0.5) / 4)


def test_contiguous_fraction_takes_only_the_run_around_the_centre():
    xs = [0, 1, 2, 3, 4, 5, 6]
    gain = [70, 70, 50, 70, 70, 50, 70]   # passing islands at the ends do not count
    frac = benches.contiguous_fraction(xs, gain, 60.0, 6.0, 3.5)
    assert frac == pytest.approx(100 * (4.5 - 2.5) / 6)
    assert benches.contiguous_fraction(xs, [50] * 7, 60.0, 6.0, 3.0) == 0.0


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_swing_grid_is_fine_at_the_rails_and_has_no_gap(vdd):
    c = Corner("tt", 27, vdd)
    pts = benches.swing_points(c)
    steps = [b - a for a, b in zip(pts, pts[1:])]
    assert max(steps) <= benches.SWING_MID_STEP_V + 1e-9
    assert pts[0] == pytest.approx(benches.SWING_STEP_V)
    assert pts[-1] == pytest.approx(vdd - benches.SWING_STEP_V)
    fine = [s for a, s in zip(pts, steps) if a < benches.SWING_EDGE_V - 1e-9 or a > vdd - benches.SWING_EDGE_V]
    assert max(fine) <= benches.SWING_STEP_V + 1e-9
    assert vdd / 2 in pts
