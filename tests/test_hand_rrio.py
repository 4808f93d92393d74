"""Tool tier: rrio_amp's hand analysis from the kit's models."""

import math

import pytest

from urvik import BLOCKS, spec

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def hand_result(tmp_path_factory):
    from urvik.hand import load_block_module
    mod = load_block_module("rrio_amp", "hand")
    return mod, mod.analyse(n_jobs=None, build=tmp_path_factory.mktemp("hand"), progress=False)


def test_nine_corners_from_the_models(hand_result):
    _, res = hand_result
    assert len(res.per_corner) == 9
    # threshold-driven figures move with process and temperature: they come from the models
    vgs = {c: f["vgs_in_n_v"] for c, f in res.per_corner.items()}
    assert vgs["ss_m40C_3v3"] > vgs["tt_27C_3v3"] > vgs["ff_125C_3v3"]
    assert len({round(v, 4) for v in vgs.values()}) == 9


def test_eq1_minimum_supply_is_below_the_operating_range(hand_result):
    _, res = hand_result
    for c, f in res.per_corner.items():
        assert 1.5 < f["vsup_min_v"] < 3.0, c
        assert f["vsup_min_v"] == pytest.approx(
            f["vgs_in_n_v"] + f["vgs_in_p_v"] + f["vdsat_tail_n_v"] + f["vdsat_tail_p_v"])


def test_every_spec_row_with_a_hand_figure_has_one(hand_result):
    _, res = hand_result
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    for r in s.rows:
        if r.hand:
            f = res.figure(r.hand)
            assert math.isfinite(f.worst) and f.unit


def test_figures_are_consistent(hand_result):
    _, res = hand_result
    for c, f in res.per_corner.items():
        assert f["ugb_eq_mhz"] == pytest.approx(f["gm_in_us"] * 1e-6 / (2 * math.pi * f["cc_pf"] * 1e-12) / 1e6)
        assert f["ugb_cm_ends_mhz"] < f["ugb_mhz"]          # one pair has less gm than two
        assert f["pm_deg"] < f["pm_eq_deg"]                 # C1 costs phase that eq. (7) does not see
        assert 0.3 < f["cc_pf"] < 5                       # a MIM Cc of plausible size


def test_cg_shrink_prediction(hand_result):
    _, res = hand_result
    sh = res.extra["cg_shrink"]
    pms = [pm for _, _, pm, _ in sh["table"]]
    assert pms[-1] < 60
    assert all(a >= b for a, b in zip(pms, pms[1:])), "PM must fall as M25/M26 shrink"
    c = sh["cross"]
    if pms[0] >= 60:                    # a crossing exists inside the table: it is the prediction
        assert c is not None and 0.11 < c["k"] < 1.0
        sz = res.extra["sizing"]["devices"]
        assert c["w_cg_n_um"] == pytest.approx(c["k"] * sz["cg_n"]["w"])
    else:                               # below 60 at the drawn size: no crossing to predict
        assert c is None


def test_report_states_where_the_approximations_stop_holding(hand_result):
    mod, res = hand_result
    text = "\n".join(mod.report_sections(res))
    assert "eq. (6) needs gm24*Rs" in text and "eq. (7) assumes no capacitance" in text
    pm_k1 = res.extra["cg_shrink"]["table"][0][2]
    expect = "**Prediction:** PM falls below 60 deg" if pm_k1 >= 60 else "**Prediction:** none"
    assert expect in text
