"""Fast tier: the hand-analysis math, checked against exact roots and closed forms."""

import math

import numpy as np
import pytest

from urvik import handcalc as hc

RNG = np.random.default_rng(2026)


def random_stage():
    return dict(gm24=10 ** RNG.uniform(-4.5, -2.5), gm26=10 ** RNG.uniform(-5, -3), rs=10 ** RNG.uniform(6, 9),
                rl=10 ** RNG.uniform(4, 7), cl=10 ** RNG.uniform(-12, -10), cc=10 ** RNG.uniform(-13, -11.5))


@pytest.mark.parametrize("i", range(20))
def test_stage_model_reduces_to_eq4(i):
    p = random_stage()
    n1, d1 = hc.cg_stage_tf(p["gm24"], p["gm26"], p["rs"], p["rl"], p["cl"], p["cc"])
    n2, d2 = hc.eq4_tf(**p)
    # same rational function: compare after normalising both to a monic denominator
    np.testing.assert_allclose(n1 / d1[0], n2 / d2[0], rtol=1e-9)
    np.testing.assert_allclose(d1 / d1[0], d2 / d2[0], rtol=1e-9)


def test_eq5_is_exact_and_eq6_eq7_hold_when_the_poles_split():
    checked = 0
    for _ in range(300):
        p = random_stage()
        e = hc.approx_errors(**p)
        assert e["z"] < 1e-9
        if p["gm24"] * p["rs"] > 100 * (1 + p["cl"] / p["cc"]):
            assert e["p1"] < 0.05 and e["p2"] < 0.05, p
            checked += 1
    assert checked > 100


def test_eq6_stops_holding_without_first_stage_gain():
    base = dict(gm24=1e-3, gm26=3e-4, rl=3e5, cl=1e-11, cc=1e-12)
    assert hc.approx_errors(rs=1e8, **base)["p1"] < 0.01
    assert hc.approx_errors(rs=1e3, **base)["p1"] > 0.5      # gm24*Rs = 1 < 1 + CL/Cc
    b = hc.validity_boundary("rs", list(np.logspace(2, 10, 161)), **base)
    assert 1e4 < b["p1"] < 1e6


def test_eq7_stops_holding_with_output_gate_capacitance():
    base = dict(gm24=1e-3, gm26=3e-4, rs=1e8, rl=3e5, cl=1e-11, cc=1e-12)
    assert hc.approx_errors(**base)["p2"] < 0.01
    assert hc.approx_errors(**base, c1=1e-15)["p2"] > 0.9   # 1 fF at the gates: eq. (7) off by orders


def test_loop_metrics_two_pole_closed_form():
    a0, p1, p2 = 1e4, 2 * math.pi * 1e3, 2 * math.pi * 20e6
    num = np.array([a0])
    den = np.polymul([1 / p1, 1], [1 / p2, 1])
    m = hc.loop_metrics(num, den)
    # closed form: |T(jw)| = 1
    w = 2 * math.pi * m.ugb_hz
    assert abs(a0 / math.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2)) - 1) < 0.01
    pm = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert m.pm_deg == pytest.approx(pm, abs=0.3)
    assert m.dc_gain_db == pytest.approx(80, abs=0.01)
    assert math.isinf(m.gm_db)                     # two poles never reach -180 deg


def test_loop_metrics_uses_the_last_crossing_of_a_peaking_loop():
    # integrator with an under-damped pair (Q = 5) right above its crossing: gain peaks back above 0 dB
    wu, wn, q = 2 * math.pi * 10e6, 2 * math.pi * 14e6, 5.0
    num = np.array([wu])
    den = np.polymul([1, 0], [1 / wn ** 2, 1 / (q * wn), 1])
    num = num * 1.0
    den = np.polyadd(den, [0, 0, 0, wu * 1e-6])    # finite DC gain 1e6
    m = hc.loop_metrics(num, den)
    assert m.ugb_hz > 14e6 and m.pm_deg < 30


def test_pelgrom_from_kit_format(cases):
    avt = hc.pelgrom_coefficients(cases / "models_global_excerpt.spice")
    assert avt["sky130_fd_pr__nfet_g5v0d10v5"] == 8.2e-3
    assert hc.sigma_vth(avt["sky130_fd_pr__pfet_g5v0d10v5"], 100, 1) == pytest.approx(1.2e-3)
