"""Tool tier: the benches against an ideal amplifier with known answers, the pin map, and the spec
check on rrio_amp at the CI corners."""

import math
import re

import numpy as np
import pytest

from urvik import BLOCKS, BUILD, bench, spec
from urvik.check import evaluate, run_check
from urvik.dut import Dut
from urvik.errors import UrvikError

pytestmark = pytest.mark.tools
PINS = ("VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS")
IDEAL_MAP = {"VDD": "vpos", "VSS": "vneg", "INP": "vp", "INN": "vm", "OUT": "vout", "EN": "ena", "IBIAS": "bias"}


def ideal_dut(cases):
    return Dut(cases / "dut_ideal_amp.spice", "idealamp", PINS, IDEAL_MAP)


def closed_form():
    """Loop gain of the ideal amplifier as a unity buffer with CL = 10 pF on its output (the bench's)."""
    gm, r, c, r2, c2 = 1e-3, 1e7, 10e-12, 50.0, 100e-12 + 10e-12
    f = np.logspace(-1, 9, 200001)
    s = 2j * np.pi * f
    t = gm * r / (1 + s * r * c) / (1 + s * r2 * c2)
    mag = 20 * np.log10(np.abs(t))
    i = np.nonzero(mag < 0)[0][0]
    return mag[0], f[i] / 1e6, 180 + np.degrees(np.angle(t[i]))


@pytest.mark.crosscheck("rrio_amp", "dc_gain_db", "ugb_mhz", "pm_deg")
def test_loopgain_bench_matches_closed_form_through_a_pin_map(cases, tmp_path):
    out = bench.run_benches("rrio_amp", "tt_27C_3v3", tmp_path, only=["loopgain"], dut=ideal_dut(cases),
                            progress=False)
    assert not out.failures, out.failures
    v = out.runs[0].values
    a0, ugb, pm = closed_form()
    assert v["dc_gain_db"] == pytest.approx(a0, abs=0.05)
    assert v["ugb_mhz"] == pytest.approx(ugb, rel=0.01)
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    # two poles never reach -180 deg: no gain margin, said so with the phase and |T| at 1 GHz (closed
    # form -178.34 deg, -66.74 dB), never a failsafe number that would pass the row
    gm = v["gain_margin_db"]
    assert isinstance(gm, bench.NotMeasured) and math.isnan(gm)
    m = re.match(r"phase stays above -180 deg up to 1 GHz \((-?[\d.]+) deg there, \|T\| (-?[\d.]+) dB.*\): "
                 r"gain margin not measured$", gm.why)
    assert m, gm.why
    f = 1e9
    t = 1e-3 * 1e7 / (1 + 2j * np.pi * f * 1e-4) / (1 + 2j * np.pi * f * 50 * 110e-12)
    assert float(m[1]) == pytest.approx(np.degrees(np.angle(t)), abs=0.1)
    assert float(m[2]) == pytest.approx(20 * np.log10(abs(t)), abs=0.1)


def test_pin_map_errors(cases):
    with pytest.raises(UrvikError, match="no port 'VDD' for kit pin VDD"):
        Dut(cases / "dut_ideal_amp.spice", "idealamp", PINS, {}).wrapper()
    with pytest.raises(UrvikError, match="no .subckt nosuch"):
        Dut(cases / "dut_ideal_amp.spice", "nosuch", PINS, IDEAL_MAP).wrapper()
    text = ideal_dut(cases).wrapper()
    assert ".subckt urvik_dut VDD VSS INP INN OUT EN IBIAS" in text
    assert "XDUT OUT INN INP VDD VSS EN IBIAS idealamp" in text


@pytest.mark.crosscheck("rrio_amp", "noise_10k_nv_rthz", "psrr_dc_db", "cmrr_dc_db")
def test_noise_and_rejection_benches_on_the_ideal_amplifier(cases, tmp_path):
    out = bench.run_benches("rrio_amp", "tt_27C_3v3", tmp_path, only=["noise", "psrr_cmrr"], dut=ideal_dut(cases),
                            progress=False)
    assert not out.failures, out.failures
    v = {k: x for r in out.runs for k, x in r.values.items()}
    # the ideal amplifier is noiseless but for R1 (4kTR1 at x, referred by gm): sqrt(4kT/R1)/gm
    expect = math.sqrt(4 * 1.380649e-23 * 300.15 / 1e7) / 1e-3 * 1e9
    assert v["noise_10k_nv_rthz"] == pytest.approx(expect, rel=0.05)
    # supply and common mode reach x through 1 nS against gm = 1 mS: 120 dB each at DC
    assert v["psrr_dc_db"] == pytest.approx(120, abs=0.5)
    assert v["cmrr_dc_db"] == pytest.approx(120, abs=0.5)


@pytest.fixture(scope="module", params=["schematic", "layout"])
def ci_check(request):
    """The CI spec check on the schematic netlist and on the R+C extracted layout."""
    return run_check("rrio_amp", "ci", BUILD, progress=False, view=request.param)


def test_ci_check_measures_every_row(ci_check):
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    assert not ci_check.failures, ci_check.failures
    status = {r.name: r for r in ci_check.rows}
    assert set(status) == {r.name for r in s.rows}
    for name, r in status.items():
        assert r.status in ("PASS", "FAIL", "NOT MEASURED"), name
        assert r.worst is not None or r.unmeasured or r.note, name      # a figure, or why there is none
    assert status["area_mm2"].corner == "layout"            # the bounding box of the built layout
    suffix = "" if ci_check.view == "schematic" else "_layout"
    assert (BUILD / "rrio_amp" / f"check_ci{suffix}.json").is_file()


def test_ci_check_passes_every_row_or_lists_it_unmet(ci_check):
    """Every row meets its limit at the CI corners, on the schematic and on the R+C extracted
    layout, or it is in the unmet list for that view (the datasheet holds the full run): nothing
    fails or goes unmeasured unlisted."""
    from urvik import unmet
    listed = {e.key for e in unmet.load()}
    failing = [f"{r.name} {r.status} {r.worst} at {r.corner} (limit {r.limit}) {r.note}" for r in ci_check.rows
               if r.status != "PASS" and unmet.key_of("rrio_amp", "row", r.name, ci_check.view) not in listed]
    assert not failing, failing
    assert not ci_check.failures, ci_check.failures


def test_ci_check_values_are_physical(ci_check):
    r = {x.name: x for x in ci_check.rows}
    assert 0.001 < r["area_mm2"].worst < 1
    assert 40 < r["dc_gain_db"].worst < 160
    assert 1 < r["ugb_mhz"].worst < 100
    assert 50 < r["iq_ua"].worst < 300
    assert 0 <= r["idis_27c_na"].worst < 1000
    assert r["ugb_cm_ends_mhz"].worst < max(r["ugb_mhz"].per_corner.values())
    assert 0 < r["offset_3sigma_mv"].worst < 50


def test_check_fails_on_a_failing_row_and_on_a_failed_run():
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    from urvik.bench import Bench, BenchRun, Outcome
    from urvik.corners import parse
    b = Bench("x", "x.sch", ("pm_deg",), lambda w: [])
    good = BenchRun(b, parse("tt_27C_3v3"), {"pm_deg": 65.0}, [], BUILD, 0)
    bad = BenchRun(b, parse("ss_125C_3v0"), {"pm_deg": 59.0}, [], BUILD, 0)
    res = evaluate(s, Outcome(runs=[good, bad]), "ci")
    pm = {x.name: x for x in res.rows}["pm_deg"]
    assert pm.status == "FAIL" and pm.corner == "ss_125C_3v0" and pm.margin == pytest.approx(-1)
    assert not res.passed
    res2 = evaluate(s, Outcome(runs=[good], failures=["tb @ ff: timed out"]), "ci")
    assert {x.name: x for x in res2.rows}["pm_deg"].status == "PASS" and not res2.passed

