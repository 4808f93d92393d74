"""Tool tier: no figure that only looks measured (issue 12, items 2 and 3). rrio_amp's loop-gain,
start-up and offset benches run on small behavioural amplifiers in tests/cases/ whose answers
have closed forms (each file's comments give them): a figure the bench cannot find is
NotMeasured with a note saying why, never a failsafe number; a run that fails at one common mode
keeps what it measured at the others; the phase-margin row is the worst common mode; the start-up
starts from VSS and an output that never settles gets neither a settling time nor an Iq; the
offset row holds the systematic offset as well as the random one."""

import math

import numpy as np
import pytest

from urvik import BLOCKS, bench, spec
from urvik.bench import NotMeasured, load_block
from urvik.check import evaluate
from urvik.dut import Dut

pytestmark = pytest.mark.tools
PINS = ("VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS")
# every DUT in tests/cases/ used here has idealamp's ports, in its order
PINMAP = {"VDD": "vpos", "VSS": "vneg", "INP": "vp", "INN": "vm", "OUT": "vout", "EN": "ena", "IBIAS": "bias"}
CORNER = "tt_27C_3v3"            # VDD = 3.3 V: common modes 0.2, 1.65 and 3.1 V


def run(cases, tmp_path, netlist, subckt, benches):
    return bench.run_benches("rrio_amp", CORNER, tmp_path, only=benches, dut=Dut(cases / netlist, subckt, PINS, PINMAP),
                             progress=False, n_jobs=3)


def only_run(out, name):
    runs = [r for r in out.runs if r.bench.name == name]
    assert len(runs) == 1, [(r.bench.name, r.corner.name) for r in out.runs]
    return runs[0]


def is_nm(v, *words) -> bool:
    return isinstance(v, NotMeasured) and math.isnan(v) and all(w in v.why for w in words)


def loop(gm, r1=1e7, c1=10e-12, r2=50.0, c2=110e-12):
    """Closed form of the behavioural loop gain (C2 + the bench's CL = 110 pF): A0 dB, UGB MHz, PM deg,
    and the phase and |T| at the sweep's last point (1 GHz)."""
    f = np.logspace(-1, 9, 400001)
    s = 2j * np.pi * f
    t = gm * r1 / (1 + s * r1 * c1) / (1 + s * r2 * c2)
    mag = 20 * np.log10(np.abs(t))
    below = np.nonzero(mag < 0)[0]
    ugb, pm = (f[below[0]] / 1e6, 180 + np.degrees(np.angle(t[below[0]]))) if len(below) and mag[0] > 0 else (None, None)
    return mag[0], ugb, pm, np.degrees(np.angle(t[-1])), mag[-1]


# ------------------------------------------------------------------------------ loop gain
def test_loopgain_run_failing_at_one_common_mode_keeps_the_others(cases, tmp_path):
    """cmfail's operating point has no solution at Vcm = 0.2 V only: the three-common-mode run fails,
    is listed as failed, and is re-run one common mode at a time; the mid-range rows keep their
    (idealamp) figures, every row that needs 0.2 V is NotMeasured naming the failure."""
    out = run(cases, tmp_path, "dut_loopgain_cases.spice", "cmfail", ["loopgain"])
    assert ("loopgain", CORNER) in out.failed
    assert any("[loopgain]" in f and "singular matrix" in f for f in out.failures), out.failures
    assert any("[loopgain_piece1]" in f for f in out.failures), out.failures           # the 0.2 V piece
    assert not any("[loopgain_piece0]" in f or "[loopgain_piece2]" in f for f in out.failures), out.failures
    v = only_run(out, "loopgain").values
    a0, ugb, pm, _, _ = loop(1e-3)
    assert v["dc_gain_db"] == pytest.approx(a0, abs=0.05)
    assert v["ugb_mhz"] == pytest.approx(ugb, rel=0.01)
    assert v["pm_mid_deg"] == pytest.approx(pm, abs=0.5)
    for row in ("pm_deg", "pm_cm_ends_deg", "ugb_cm_ends_mhz", "dc_gain_cm_ends_db"):
        assert is_nm(v[row], "Vcm = 0.2 V", "singular matrix"), (row, v[row])
    # the check cannot pass a row that holds a NaN
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    rows = {r.name: r for r in evaluate(s, out, CORNER).rows}
    for row in ("pm_deg", "ugb_cm_ends_mhz", "gain_margin_db"):
        assert rows[row].status != "PASS", (row, rows[row])


@pytest.mark.crosscheck("rrio_amp", "pm_deg", "dc_gain_db", "ugb_mhz", "ugb_cm_ends_mhz")
def test_phase_margin_row_is_the_worst_common_mode(cases, tmp_path):
    """gmcm's gm rises with the input level (0.5, 1, 1.5 mS at 0.2, 1.65, 3.1 V): the PM is lowest at the
    top of the input range, and the row reports that, not the mid-range figure. DC gain and UGB rows
    stay mid-range, with their worst end beside them. A run that does not fail starts ngspice once."""
    out = run(cases, tmp_path, "dut_loopgain_cases.spice", "gmcm", ["loopgain"])
    assert not out.failures, out.failures
    v = only_run(out, "loopgain").values
    lo, mid, hi = (loop(1e-3 * (1 + (vc - 1.65) / 2.9)) for vc in (0.2, 1.65, 3.1))
    assert v["pm_mid_deg"] == pytest.approx(mid[2], abs=0.5)
    assert v["pm_cm_ends_deg"] == pytest.approx(hi[2], abs=0.5)
    assert v["pm_deg"] == pytest.approx(min(lo[2], mid[2], hi[2]), abs=0.5)
    assert v["pm_deg"] < v["pm_mid_deg"] - 5                    # 55.7 against 63.75 deg
    assert v["dc_gain_db"] == pytest.approx(mid[0], abs=0.05)
    assert v["dc_gain_cm_ends_db"] == pytest.approx(lo[0], abs=0.05)
    assert v["ugb_mhz"] == pytest.approx(mid[1], rel=0.01)
    assert v["ugb_cm_ends_mhz"] == pytest.approx(lo[1], rel=0.01)
    assert [p.name for p in (tmp_path / "runs" / "tb_loopgain").iterdir()] == [f"{CORNER}_loopgain"]


def test_no_unity_gain_crossing_means_no_ugb_and_no_phase_margin(cases, tmp_path):
    """lowgain's |T| is 0.5 (-6.02 dB) at DC and falls: it never crosses 0 dB, so UGB and phase margin
    are NotMeasured (the run does not fail on a meas); its flat DC gain is still reported."""
    out = run(cases, tmp_path, "dut_loopgain_cases.spice", "lowgain", ["loopgain"])
    assert not out.failures, out.failures
    v = only_run(out, "loopgain").values
    assert v["dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    for row in ("ugb_mhz", "pm_deg", "pm_mid_deg", "ugb_cm_ends_mhz", "pm_cm_ends_deg"):
        assert is_nm(v[row], "never falls through 0 dB", "UGB and phase margin not measured"), (row, v[row])
    assert is_nm(v["gain_margin_db"], "gain margin not measured")


def test_dc_gain_is_read_only_where_the_loop_gain_is_flat(cases, tmp_path):
    """slowpole's dominant pole is at 0.159 Hz: |T| at 0.1 Hz is 1.45 dB below its 160 dB DC value and
    falls 14.6 dB over the first decade, so the DC gain row is NotMeasured ('still falling'); the UGB
    (14.3 MHz) is still measured."""
    out = run(cases, tmp_path, "dut_loopgain_cases.spice", "slowpole", ["loopgain"])
    assert not out.failures, out.failures
    v = only_run(out, "loopgain").values
    assert is_nm(v["dc_gain_db"], "still falling at 0.1 Hz", "DC gain not measured")
    assert "14.6 dB" in v["dc_gain_db"].why
    assert is_nm(v["dc_gain_cm_ends_db"], "still falling")
    assert v["ugb_mhz"] == pytest.approx(loop(1e-3)[1], rel=0.01)


# ------------------------------------------------------------------------------ start-up
@pytest.mark.crosscheck("rrio_amp", "t_enable_settled_us", "iq_ua", "idis_27c_na")
def test_startup_starts_from_vss_and_settles_as_the_closed_form(cases, tmp_path):
    """settleamp: OUT starts at 0 V and stays there until EN rises (a transient from uic let its output
    device push OUT to about 1.9 V before EN); it then settles as tau ln(1000) = 0.6908 us; Iq is the
    enabled operating point's 60 uA, the disabled current the 10 uA of the bias pin."""
    out = run(cases, tmp_path, "dut_startup_cases.spice", "settleamp", ["startup"])
    assert not out.failures, out.failures
    r = only_run(out, "startup")
    d = load_block("rrio_amp").read_columns(r.workdir / "startup.txt")
    t, vout = d["time"], d["v(out)"]
    assert t[0] == 0 and abs(vout[0]) < 1e-3
    assert np.abs(vout[t < 0.2e-6]).max() < 1e-3                 # EN rises at 0.2 us
    v = r.values
    tau = 10e-12 / (100e-6 + 1e-9)
    assert v["t_enable_settled_us"] == pytest.approx(tau * math.log(1000) * 1e6, abs=0.005)
    assert v["iq_ua"] == pytest.approx(60.0, rel=1e-3)
    assert v["idis_na"] == v["idis_27c_na"] == pytest.approx(10e3, rel=1e-3)


def test_startup_that_never_settles_gets_no_settling_time_and_no_iq(cases, tmp_path):
    """driftamp's output is still 8.9 mV from its final value (enabled operating point) at the end of
    the window, against a 1.66 mV band: no settling time, no Iq (its last time point once gave both)."""
    out = run(cases, tmp_path, "dut_startup_cases.spice", "driftamp", ["startup"])
    assert not out.failures, out.failures
    v = only_run(out, "startup").values
    assert is_nm(v["t_enable_settled_us"], "not settled", "outside the 0.1 % band")
    assert is_nm(v["iq_ua"], "no quiescent state")
    assert v["idis_na"] == pytest.approx(10e3, rel=1e-3)          # the disabled op is still measured
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    rows = {x.name: x for x in evaluate(s, out, CORNER).rows}
    assert rows["t_enable_settled_us"].status != "PASS" and rows["iq_ua"].status != "PASS"


def test_settling_rule_needs_the_output_to_stay_in_the_band():
    """The rule on synthetic waveforms (EN's edge at 0.2 us, 6 us window, final value 1.65 V): an
    exponential entering the band at 3 us is settled 2.8 us after EN; one entering at 4.5 us (less
    than 2 us before the end) is not shown to stay; one outside the band at the end is not settled."""
    m = load_block("rrio_amp")
    t = np.linspace(0, 6e-6, 6001)
    en = np.where(t < 0.2e-6, 0.0, 3.3)

    def out_entering(t_in):
        tau = (t_in - 0.2e-6) / math.log(1000)
        return np.where(t < 0.2e-6, 0.0, 1.65 * (1 - np.exp(-(t - 0.2e-6) / tau)))

    assert m.enable_settling(t, en, out_entering(3e-6), 1.65, 3.3) == pytest.approx(2.8e-6, abs=2e-9)
    assert is_nm(m.enable_settling(t, en, out_entering(4.5e-6), 1.65, 3.3), "not shown to stay")
    assert is_nm(m.enable_settling(t, en, out_entering(3e-6) + 0.01 * (t > 5.9e-6), 1.65, 3.3), "not settled")


# ------------------------------------------------------------------------------ offset
@pytest.mark.crosscheck("rrio_amp", "offset_3sigma_mv")
def test_offset_row_holds_the_systematic_offset(cases, tmp_path):
    """offsetamp has a -2 mV input offset, gain 1e6 and no mismatch: every sample reads
    -(2 mV A + Vcm)/(1 + A), sigma = 0, and the row is |mean| + 3 sigma = 2.0031 mV at Vcm = 3.1 V
    (a 3-sigma-only row read 0)."""
    out = bench.run_benches("rrio_amp", "ci", tmp_path, only=["offset_mc"],
                            dut=Dut(cases / "dut_offset_amp.spice", "offsetamp", PINS, PINMAP), progress=False)
    assert not out.failures, out.failures
    v = only_run(out, "offset_mc").values
    a = 1e6
    expect = (2e-3 * a + 3.1) / (1 + a) * 1e3
    assert v["offset_3sigma_mv"] == pytest.approx(expect, abs=1e-4)
    assert v["offset_mean_mv"] == pytest.approx(-expect, abs=1e-4)
    assert v["offset_sigma_mv"] < 1e-6
    assert v["offset_vcm_v"] == 3.1


def test_offset_reducer_adds_mean_and_three_sigma():
    """The reducer's arithmetic on made-up samples: at 0.2 V mean 1, sigma 1 (|mean| + 3 sigma = 4); at
    1.65 V mean -3, sigma 0.5 (4.5, the worst, although its 3 sigma alone is the smaller)."""
    m = load_block("rrio_amp")
    recs = [{"vcm": 0.2, "vos_mv": x} for x in (0.0, 2.0, 1.0 + math.sqrt(0.5), 1.0 - math.sqrt(0.5))]
    recs += [{"vcm": 1.65, "vos_mv": x} for x in (-3.5, -2.5, -3.0 + math.sqrt(0.125), -3.0 - math.sqrt(0.125))]
    v = m.reduce_offset(None, recs)
    assert v["offset_3sigma_mv"] == pytest.approx(4.5)
    assert v["offset_mean_mv"] == pytest.approx(-3.0) and v["offset_sigma_mv"] == pytest.approx(0.5)
    assert v["offset_vcm_v"] == 1.65

