"""Tool tier, ramp_gen: the spec check at the block's CI corners (transistor-level ramp, the
behavioural converter on its waveform), the hand analysis behind the frozen table, and bad input
at the command line. About a minute on two cores."""

import numpy as np
import pytest

from urvik import BLOCKS, BUILD, spec
from urvik.check import run_check
from urvik.hand import load_block_module

from test_cli import one_error_line, urvik

pytestmark = pytest.mark.tools
RG = BLOCKS / "ramp_gen"


@pytest.fixture(scope="module")
def ci_check():
    box = []
    res = run_check("ramp_gen", "ci", BUILD, progress=False, outcome_out=box)
    return res, box[0]


def test_ci_check_meets_every_row_or_lists_it_unmet(ci_check):
    """Every row passes at the CI corners, or it is in the unmet list (failing or not measured in
    this view): nothing fails unlisted."""
    from urvik import unmet
    res, _ = ci_check
    s = spec.load(RG / "spec.yaml")
    assert not res.failures, res.failures
    rows = {r.name: r for r in res.rows}
    assert set(rows) == {r.name for r in s.rows}
    assert {r.corner for r in rows.values() if r.corner} <= {c for r in rows.values() for c in r.per_corner}
    listed = {e.key for e in unmet.load()}
    unlisted = [(name, r.status, r.worst, r.limit, r.corner, r.note) for name, r in rows.items()
                if r.status != "PASS" and unmet.key_of("ramp_gen", "row", name, "schematic") not in listed]
    assert not unlisted, unlisted
    assert list(rows["area_mm2"].per_corner) == ["layout"]   # the layout's bounding box, built from its script
    assert len(rows["ramp_end_v"].per_corner) == 5           # the three kit CI corners and ll/hh


def test_ci_values_are_physical_and_agree_between_ngspice_and_the_converter(ci_check):
    res, outcome = ci_check
    assert len(outcome.runs) == 5
    for run in outcome.runs:
        v = run.values
        assert 0.3 < v["ramp_start_v"] < v["ramp_end_v"] < run.corner.vdd_v - 0.3
        assert v["v_code0"] < v["v_code63"] < v["v_code64"] < v["v_code127"] < v["v_code128"] < v["v_code191"] \
            < v["v_code192"] < v["v_code255"]
        for k in (63, 127, 191):
            assert v[f"w_code{k}_lsb"] == pytest.approx(1, abs=0.1), (run.corner.name, k)
        for k in (64, 128, 192):
            assert abs(v[f"t_err{k}_clk"]) < 1, (run.corner.name, k)
        # the converter's INL (input sweep in Python) and the ramp's INL (meas in ngspice) are the same
        # quantity found two ways
        assert v["inl_lsb"] == pytest.approx(v["ramp_inl_lsb"], abs=0.05), run.corner.name
        assert v["adc_lsb_mv"] == pytest.approx(v["lsb_mv"], rel=0.01)
        assert 50 < v["idd_buf_ua"] < 200 and v["idd_gen_ua"] > 5
    tt = {r.corner.name: r for r in outcome.runs}["tt_27C_3v3"].values
    data = np.loadtxt(outcome.runs[0].workdir / "ramp.txt", skiprows=1)
    assert data.shape[1] == 2 and len(data) > 1000
    assert tt["slope_nom_err_pct"] < 5


def test_hand_analysis_is_behind_the_frozen_table():
    from urvik import hand
    res = hand.run("ramp_gen", None, BUILD, progress=False, write_report=False)
    # the committed report is this analysis (tests never rewrite it: `urvik hand` does)
    assert hand.render_report(res, load_block_module("ramp_gen", "hand")) == (RG / "hand_report.md").read_text()
    s = spec.load(RG / "spec.yaml")
    frozen = {}
    for line in (RG / "milestone1.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 7 and cells[2][:1].isdigit():
            frozen[cells[0]] = float(cells[2].split()[0])
    for r in s.rows:
        f = res.figure(r.hand)
        # the milestone recorded the hand analysis the limits were set against. A redesign may
        # improve a figure (issue 13's 2.5/20 mirror copies: more output resistance, slope error
        # 0.068 -> 0.048 %) but not lose more than 10 % of it (some figures lean on the buffer's
        # sizing, which its own redesign may move); and a figure that "improves" by more than half
        # is a broken analysis (a zeroed or mis-scaled term), not a better circuit
        ref = frozen[r.name]
        slack = 0.1 * abs(ref) + 1e-3
        assert r.limit.margin(f.worst) >= r.limit.margin(ref) - slack, (r.name, f.worst, ref)
        if abs(ref) > 1e-3:
            assert abs(f.worst - ref) <= 0.5 * abs(ref) + 1e-3, (r.name, f.worst, ref)
        assert r.limit.passes(f.worst), (r.name, f.worst)
    assert len(res.per_corner) == 21


def test_check_with_an_unknown_corner_is_one_line():
    p = urvik("-q", "check", "ramp_gen", "--corners", "tt_27C_3v3,zz_27C_3v3")
    assert p.returncode == 2 and "unknown process corner 'zz'" in one_error_line(p)
