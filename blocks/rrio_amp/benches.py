"""rrio_amp's benches: which schematic, which corners, which parameters, and how each run's
URVIK lines become spec-row values. The benches themselves are the xschem schematics in xschem/."""

from __future__ import annotations

import statistics

from urvik.bench import Bench, pvt
from urvik.corners import Corner, parse

DUT = dict(schematic="xschem/rrio_amp.sch", subckt="rrio_amp",
           pins=("VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"))

CL_F = 10e-12
IBIAS_A = 10e-6
RL_RATED_OHM = 100e3
GAIN_BOUND_DB = 60.0        # open-loop gain that bounds the output swing and the input range
VCM_END_MARGIN_V = 0.2      # "ends of the input range": 0.2 V from either rail
THD_VPP_AT_3V3 = 2.93       # reference's 2.66 Vpp at 3 V, scaled to 3.3 V

MC_SEED = 20261216


def base_params(c: Corner) -> dict:
    return {"cl": CL_F, "ibias": IBIAS_A, "rl": RL_RATED_OHM, "vcm": round(c.vdd_v / 2, 4)}


def ends(c: Corner) -> list[float]:
    return [round(c.vdd_v / 2, 4), VCM_END_MARGIN_V, round(c.vdd_v - VCM_END_MARGIN_V, 4)]


def vlist(values) -> str:
    return "( " + " ".join(f"{v:g}" for v in values) + " )"


# ------------------------------------------------------------------ reducers
def by_vcm(recs):
    return {round(r["vcm"], 4): r for r in recs}


def reduce_loopgain(c: Corner, recs):
    r = by_vcm(recs)
    mid, lo, hi = ends(c)
    m = r[mid]
    return {"dc_gain_db": m["dc_gain_db"], "ugb_mhz": m["ugb_mhz"], "pm_deg": m["pm_deg"],
            "gain_margin_db": m["gain_margin_db"], "ugb_cm_ends_mhz": min(r[lo]["ugb_mhz"], r[hi]["ugb_mhz"]),
            "pm_cm_ends_deg": min(r[lo]["pm_deg"], r[hi]["pm_deg"])}


def cm_points(c: Corner, n: int = 23) -> list[float]:
    return [round(c.vdd_v * i / (n - 1), 4) for i in range(n)]


def contiguous_fraction(xs, values, bound, span, centre):
    """Width of the range around `centre` where `values` >= `bound`, over `span`: the run of passing
    points that contains the point nearest `centre`, each end moved to the bound's crossing found by
    linear interpolation towards the first failing point beyond it (so the result does not step with
    the sweep's grid)."""
    pts = sorted(zip(xs, values))
    ok = [v >= bound for _, v in pts]
    i0 = min(range(len(pts)), key=lambda i: abs(pts[i][0] - centre))
    if not ok[i0]:
        return 0.0
    lo = hi = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(pts) - 1 and ok[hi + 1]:
        hi += 1

    def crossing(i_in, i_out):
        (x1, v1), (x2, v2) = pts[i_in], pts[i_out]
        return x1 + (x2 - x1) * (v1 - bound) / (v1 - v2)

    x_lo = crossing(lo, lo - 1) if lo > 0 else pts[lo][0]
    x_hi = crossing(hi, hi + 1) if hi < len(pts) - 1 else pts[hi][0]
    return 100.0 * (x_hi - x_lo) / span


def reduce_cmsweep(c: Corner, recs):
    xs = [r["vcm"] for r in recs]
    vos = [r["vos_mv"] for r in recs]
    return {"icmr_pct_vdd": contiguous_fraction(xs, [r["dc_gain_db"] for r in recs], GAIN_BOUND_DB, c.vdd_v, c.vdd_v / 2),
            "vos_span_over_cm_mv": max(vos) - min(vos)}


SWING_STEP_V = 0.02      # near the rails, where the 60 dB bound is crossed (90 % of VDD = 0.15 V a side)
SWING_EDGE_V = 0.5       # width of the fine grid at each rail
SWING_MID_STEP_V = 0.1   # through the middle, where the gain is far above the bound


def swing_points(c: Corner) -> list[float]:
    """Fine, gap-free grids within SWING_EDGE_V of each rail joined by a coarser one through the
    middle (and mid-supply): a gap at the edge of the fine grid would let the pass/fail boundary
    fall between points far apart (each point costs one op and two 1-frequency ACs)."""
    n_edge = int(round(SWING_EDGE_V / SWING_STEP_V))
    edge = [SWING_STEP_V * i for i in range(1, n_edge + 1)]
    n_mid = int(round((c.vdd_v - 2 * SWING_EDGE_V) / SWING_MID_STEP_V))
    mid = [SWING_EDGE_V + (c.vdd_v - 2 * SWING_EDGE_V) * i / n_mid for i in range(1, n_mid)]
    pts = edge + [c.vdd_v - v for v in edge] + mid + [c.vdd_v / 2]
    return sorted(set(round(v, 4) for v in pts))


def reduce_swing(c: Corner, recs):
    xs = [r["vout"] for r in recs]
    return {"swing_pct_vdd": contiguous_fraction(xs, [r["gain_db"] for r in recs], GAIN_BOUND_DB, c.vdd_v, c.vdd_v / 2)}


def reduce_slew(c: Corner, recs):
    r = recs[0]
    return {"sr_v_per_us": min(r["sr_rise_v_per_us"], r["sr_fall_v_per_us"]),
            "sr_rise_v_per_us": r["sr_rise_v_per_us"], "sr_fall_v_per_us": r["sr_fall_v_per_us"]}


def reduce_thd(c: Corner, recs):
    r = recs[0]
    return {"thd_db": r["thd_db"], "thd_input_db": r["thd_input_db"]}


def reduce_noise(c: Corner, recs):
    v = {k: x for r in recs for k, x in r.items()}
    return {"noise_1k_nv_rthz": v["noise_1k_nv_rthz"], "noise_10k_nv_rthz": v["noise_10k_nv_rthz"],
            "noise_int_uv": v["noise_int_uv"]}


def reduce_psrr(c: Corner, recs):
    return {k: x for r in recs for k, x in r.items()}


def reduce_startup(c: Corner, recs):
    v = {k: x for r in recs for k, x in r.items()}
    out = {"iq_ua": v["iq_ua"], "t_enable_settled_us": v["t_enable_settled_us"], "idis_na": v["idis_na"]}
    if c.temp_c == 27:
        out["idis_27c_na"] = v["idis_na"]
    return out


def reduce_offset(c: Corner, recs):
    groups = {}
    for r in recs:
        groups.setdefault(round(r["vcm"], 4), []).append(r["vos_mv"])
    if any(len(v) < 2 for v in groups.values()):
        raise ValueError("fewer than two Monte Carlo samples")
    three_sigma = {vc: 3 * statistics.stdev(v) for vc, v in groups.items()}
    worst = max(three_sigma, key=three_sigma.get)
    return {"offset_3sigma_mv": three_sigma[worst], "offset_mean_mv": statistics.mean(groups[worst]),
            "offset_samples": float(len(groups[worst]))}


# ------------------------------------------------------------------ corner choices
def mc_corners(which: str) -> list[Corner]:
    if which == "ci":
        return [parse("tt_mm_27C_3v3")]
    if which == "full":
        return [parse(n) for n in ("tt_mm_27C_3v3", "ss_mm_125C_3v0", "ff_mm_m40C_3v6")]
    return [parse(n) for n in which.split(",") if n.startswith(tuple(p + "_mm" for p in ("tt", "ss", "ff", "sf", "fs")))] \
        or [parse("tt_mm_27C_3v3")]


# A 3-sigma figure estimated from n samples has a relative standard error of about 1/sqrt(2(n-1)):
# 16 % at 20 samples, more than the offset row's margin (4.2-4.3 mV against 5 at 200 samples), so a
# 20-sample CI run could neither confirm nor refute the row (the 4th iteration's extracted layout
# drew 5.05 mV with 20). 100 samples: 7 %, the post-layout run about 9 minutes on 2 cores.
MC_SAMPLES_CI = 100


def mc_samples(c: Corner, which: str) -> int:
    """Fixed-seed run in CI; the datasheet's full run: 200 samples at tt, 60 at the extremes."""
    if which == "ci":
        return MC_SAMPLES_CI
    return 200 if c.process == "tt" else 60


BENCHES = [
    Bench("loopgain", "xschem/tb_loopgain.sch",
          ("dc_gain_db", "ugb_mhz", "pm_deg", "gain_margin_db", "ugb_cm_ends_mhz"), pvt, base_params,
          lambda c, which: {"urvik_vcms": vlist(ends(c)), "urvik_bode": f"{c.vdd_v / 2:g}"}, reduce_loopgain),
    Bench("cmsweep", "xschem/tb_loopgain.sch", ("icmr_pct_vdd",), pvt, base_params,
          lambda c, which: {"urvik_vcms": vlist(cm_points(c)), "urvik_bode": "-1"}, reduce_cmsweep),
    Bench("swing", "xschem/tb_swing.sch", ("swing_pct_vdd",), pvt, base_params,
          lambda c, which: {"urvik_vins": vlist(swing_points(c))}, reduce_swing),
    Bench("slew", "xschem/tb_slew.sch", ("sr_v_per_us",), pvt, base_params, lambda c, which: {}, reduce_slew),
    Bench("thd", "xschem/tb_thd.sch", ("thd_db",), pvt, lambda c: {**base_params(c), "amp_pp_33": THD_VPP_AT_3V3},
          lambda c, which: {}, reduce_thd),
    Bench("noise", "xschem/tb_noise.sch", ("noise_10k_nv_rthz", "noise_int_uv"), pvt, base_params,
          lambda c, which: {}, reduce_noise),
    Bench("psrr_cmrr", "xschem/tb_psrr_cmrr.sch", ("psrr_dc_db", "psrr_100k_db", "cmrr_dc_db", "cmrr_100k_db"),
          pvt, base_params, lambda c, which: {}, reduce_psrr),
    Bench("startup", "xschem/tb_startup.sch", ("iq_ua", "t_enable_settled_us", "idis_27c_na"), pvt, base_params,
          lambda c, which: {}, reduce_startup),
    Bench("offset_mc", "xschem/tb_offset.sch", ("offset_3sigma_mv",), mc_corners, base_params,
          lambda c, which: {"urvik_seed": MC_SEED, "urvik_nmc": mc_samples(c, which), "urvik_vcms": vlist(ends(c))}, reduce_offset),
]
