"""Tool tier: the area row against a second opinion. The check reads the area from the built
GDS's top-cell box (KLayout); Magic's own box of the cell (its DRC step) is the second opinion: the
GDS box holds it and exceeds it by at most the HV implant Magic generates on output (10 nm a side),
so a wrong unit, a factor of 2 or a half-built cell shows."""

import pytest

from urvik.check import layout_view

pytestmark = pytest.mark.tools


@pytest.mark.crosscheck("rrio_amp", "area_mm2")
@pytest.mark.crosscheck("ramp_gen", "area_mm2")
@pytest.mark.parametrize("block", ["rrio_amp", "ramp_gen"])
def test_area_row_equals_klayouts_bounding_box(block, tmp_path):
    from urvik import signoff
    measured, _ = layout_view(block, need_dut=False)           # what the check and the datasheet report
    area_mm2 = measured["area_mm2"]["layout"]
    x1, y1, x2, y2 = signoff.gds_bbox_um(block)                # KLayout's box of the GDS (one top cell, named block)
    w_um, h_um = x2 - x1, y2 - y1
    assert area_mm2 == pytest.approx(w_um * h_um * 1e-6, rel=1e-9, abs=1e-12)
    x1, y1, x2, y2 = signoff.drc_magic(block)["bbox_um"]       # Magic's box of the same cell
    mw, mh = x2 - x1, y2 - y1
    assert mw <= w_um + 1e-6 and mh <= h_um + 1e-6               # the GDS holds Magic's box
    assert w_um - mw <= 0.02 + 1e-6 and h_um - mh <= 0.02 + 1e-6   # and exceeds it by the implant at most
    assert 0.001 < area_mm2 < 1                                 # mm2, not um2 or m2
