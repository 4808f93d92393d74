"""Fast tier: how the spec check turns bench values into row results - a figure missing at one
corner is never covered by the corners that passed."""

import math

import pytest

from urvik import BLOCKS, BUILD, spec
from urvik.bench import Bench, BenchRun, NotMeasured, Outcome, worst_of
from urvik.check import evaluate
from urvik.corners import parse

S = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
LOOP = Bench("loopgain", "x.sch", ("dc_gain_db", "pm_deg", "gain_margin_db"), lambda w: [])


def run(corner, **values):
    return BenchRun(LOOP, parse(corner), values, [], BUILD, 0)


def rows(res):
    return {r.name: r for r in res.rows}


def test_a_not_measured_corner_makes_the_row_not_measured_with_its_reason():
    out = Outcome(runs=[run("tt_27C_3v3", gain_margin_db=12.0),
                        run("ss_125C_3v0", gain_margin_db=NotMeasured("phase stays above -180 deg"))])
    gm = rows(evaluate(S, out, "ci"))["gain_margin_db"]
    assert gm.status == "NOT MEASURED" and gm.worst == 12.0 and gm.corner == "tt_27C_3v3"
    assert gm.unmeasured == {"ss_125C_3v0": "phase stays above -180 deg"} and "above -180" in gm.note


def test_a_plain_nan_is_not_measured_too():
    out = Outcome(runs=[run("tt_27C_3v3", pm_deg=65.0), run("ss_125C_3v0", pm_deg=math.nan)])
    assert rows(evaluate(S, out, "ci"))["pm_deg"].status == "NOT MEASURED"


def test_a_failing_figure_beats_a_missing_one():
    out = Outcome(runs=[run("tt_27C_3v3", pm_deg=59.0), run("ss_125C_3v0", pm_deg=NotMeasured("x"))])
    assert rows(evaluate(S, out, "ci"))["pm_deg"].status == "FAIL"


def test_a_failed_run_leaves_its_benchs_rows_unmeasured_at_that_corner():
    out = Outcome(runs=[run("tt_27C_3v3", dc_gain_db=90.0, pm_deg=65.0, gain_margin_db=12.0)],
                  failures=["loopgain @ ss_125C_3v0: singular matrix"], failed=[("loopgain", "ss_125C_3v0")])
    r = rows(evaluate(S, out, "ci"))
    for name in ("dc_gain_db", "pm_deg", "gain_margin_db", "ugb_mhz"):      # every row the real bench measures
        assert r[name].status == "NOT MEASURED", name
        assert "ss_125C_3v0" in r[name].unmeasured
    assert r["iq_ua"].status == "NOT MEASURED" and not r["iq_ua"].unmeasured   # nothing reported it at all


def test_every_corner_measured_and_passing_passes():
    out = Outcome(runs=[run("tt_27C_3v3", pm_deg=65.0), run("ss_125C_3v0", pm_deg=61.0)])
    pm = rows(evaluate(S, out, "ci"))["pm_deg"]
    assert pm.status == "PASS" and pm.worst == 61.0 and pm.corner == "ss_125C_3v0"


def test_another_netlist_gets_no_row_of_our_layout():
    res = evaluate(S, Outcome(), "ci", drop=("area_mm2",))
    assert "area_mm2" not in rows(res) and "area_mm2" in res.dropped


def test_values_beside_a_row():
    out = Outcome(runs=[BenchRun(LOOP, parse("tt_27C_3v3"), {"dc_gain_db": 90.0, "dc_gain_cm_ends_db": 70.0}, [], BUILD, 0),
                        BenchRun(LOOP, parse("ss_125C_3v0"), {"dc_gain_db": 85.0, "dc_gain_cm_ends_db": 75.0}, [], BUILD, 0)])
    dc = rows(evaluate(S, out, "ci"))["dc_gain_db"]
    assert dc.worst == 85.0 and dc.beside["dc_gain_cm_ends_db"] == [70.0, "tt_27C_3v3"]


def test_worst_of_keeps_a_nan_wherever_it_is():
    nm = NotMeasured("why")
    assert math.isnan(worst_of([5.0, nm])) and math.isnan(worst_of([nm, 5.0]))
    assert worst_of([5.0, 3.0]) == 3.0 and worst_of([5.0, 3.0], max) == 5.0
    assert worst_of([5.0, nm]).why == "why"
    assert not S.row("pm_deg").limit.passes(nm)
