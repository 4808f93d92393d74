"""rrio_amp's benches: which schematic, which corners, which parameters, and how each run's
URVIK lines become spec-row values. The benches themselves are the xschem schematics in xschem/."""

from __future__ import annotations

import statistics
from pathlib import Path

import numpy as np

from urvik.bench import Bench, NotMeasured, pvt, worst_of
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


def vlist_values(text: str) -> list[float]:
    """vlist's inverse: "( 1.65 0.2 )" -> [1.65, 0.2]."""
    return [float(x) for x in str(text).strip("() ").split()]


# ------------------------------------------------------------------ reducers
# The loop-gain deck reports |T| at the sweep's first point (0.1 Hz); that is the DC gain only where
# |T| is flat there: over the first decade (0.1-1 Hz) it may move by less than this. A single pole
# at fp moves it by about 4.3/fp^2 dB over that decade, so the tolerance admits poles above ~9 Hz
# (rrio_amp's dominant pole is at a few hundred Hz: it moves 0.0001-0.001 dB at the CI corners; the
# ideal test amplifier's, 1.59 kHz, 2e-6 dB).
DC_FLAT_TOL_DB = 0.05


def _hz(f: float) -> str:
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def _isnan(x) -> bool:
    return isinstance(x, float) and x != x


# The loop-gain run visits its common modes in ascending order (low end, mid-range, high end): each
# op starts from the previous one's solution (warm.ngs), and the mid-range one lies between the ends
# (from the low end straight to the high end, Newton did not converge on the extracted layout at
# tt 27 C and fell back to gmin stepping).


def loopgain_split(c: Corner, which: str) -> list[dict]:
    """The loop-gain run cut into one run per common mode (mid-range first: it writes bode.txt)."""
    return [{"urvik_vcms": vlist([vc]), "urvik_bode": f"{c.vdd_v / 2:g}"} for vc in ends(c)]


def loopgain_per_cm(recs) -> tuple[dict, dict]:
    """{vcm: record} of the common modes the deck measured, {vcm: message} of those whose run failed
    (the {"failed": ...} records run_benches adds for the pieces of a split run that failed)."""
    got, failed = {}, {}
    for r in recs:
        if "failed" in r:
            for vc in vlist_values(r.get("urvik_vcms", "")):
                failed[round(vc, 4)] = r["failed"]
        else:
            got[round(r["vcm"], 4)] = r
    return got, failed


def loopgain_figures(vc: float, got: dict, failed: dict) -> dict[str, float]:
    """DC gain, UGB, phase and gain margin at one common mode, each a number or NotMeasured."""
    if vc not in got:
        why = NotMeasured(f"loop-gain run failed at Vcm = {vc:g} V: {failed.get(vc, 'it reported no result line')}")
        return {"dc": why, "ugb": why, "pm": why, "gm": why}
    r = got[vc]
    where = f"Vcm = {vc:g} V"
    f_end = _hz(r["f_end_hz"])
    if r["dc_flat_db"] > DC_FLAT_TOL_DB:
        trend = "rising" if r["dc_slope_db"] > 0 else "falling"
        dc = NotMeasured(f"loop gain still {trend} at 0.1 Hz ({where}: |T| moves {r['dc_flat_db']:.3g} dB over "
                         f"0.1-1 Hz, flat means < {DC_FLAT_TOL_DB:g} dB): DC gain not measured")
    else:
        dc = r["dc_gain_db"]
    if _isnan(r["ugb_mhz"]) or _isnan(r["pm_deg"]):
        why = NotMeasured(f"|T| never falls through 0 dB between 0.1 Hz and {f_end} ({where}: {r['dc_gain_db']:.1f} dB "
                          f"at 0.1 Hz, {r['tdb_end_db']:.1f} dB at {f_end}): UGB and phase margin not measured")
        ugb = pm = why
    else:
        ugb, pm = r["ugb_mhz"], r["pm_deg"]
    if _isnan(r["gain_margin_db"]):
        if r["tph_end_deg"] > -180:
            gm = NotMeasured(f"phase stays above -180 deg up to {f_end} ({r['tph_end_deg']:.1f} deg there, |T| "
                             f"{r['tdb_end_db']:.1f} dB; {where}): gain margin not measured")
        else:
            gm = NotMeasured(f"phase does not fall through -180 deg within 0.1 Hz-{f_end} ({where}: it ends at "
                             f"{r['tph_end_deg']:.1f} deg, |T| {r['tdb_end_db']:.1f} dB): gain margin not measured")
    else:
        gm = r["gain_margin_db"]
    return {"dc": dc, "ugb": ugb, "pm": pm, "gm": gm}


def reduce_loopgain(c: Corner, recs):
    """Mid-range (VDD/2) for the DC gain, UGB and gain margin rows; the phase margin row is the worst
    of mid-range and both ends of the input range, since the buffer must be stable wherever it is
    used. A common mode whose run failed, or a figure the deck did not find, is NotMeasured."""
    got, failed = loopgain_per_cm(recs)
    mid, lo, hi = ends(c)
    m, a, b = (loopgain_figures(vc, got, failed) for vc in (mid, lo, hi))
    return {"dc_gain_db": m["dc"], "ugb_mhz": m["ugb"], "pm_deg": worst_of([m["pm"], a["pm"], b["pm"]], min),
            "gain_margin_db": m["gm"], "ugb_cm_ends_mhz": worst_of([a["ugb"], b["ugb"]], min),
            "pm_mid_deg": m["pm"], "pm_cm_ends_deg": worst_of([a["pm"], b["pm"]], min),
            "dc_gain_cm_ends_db": worst_of([a["dc"], b["dc"]], min)}


#: the CM sweep reads the DC gain (|T| at 0.1 Hz, flat over 0.1-1 Hz) and the offset only: its AC
#: runs stop at 10 Hz instead of 1 GHz
CMSWEEP_FSTOP_HZ = "10"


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


# Start-up (tb_startup.sch): OUT starts from VSS in the disabled state; EN rises at 0.2 us; the
# window ends at 6 us. The final value is the enabled circuit's operating point. Settled means: OUT
# is inside the 0.1 % band around that final value at the end of the window, and its last entry into
# the band came at least SETTLE_HOLD_US before the end (an output still moving, or one that only
# just arrived, is not shown to stay). The settling time runs from EN's 50 % point to that entry.
SETTLE_BAND = 1e-3
SETTLE_HOLD_US = 2.0
# The quiescent current is the enabled operating point's supply current (VDD pin + IBIAS pin), and
# only when the start-up settled into that state: the transient's mean over its last microsecond
# must agree with it within IQ_AGREE (relative). An amplifier that never settles has no Iq figure.
IQ_AGREE = 0.02


def read_columns(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: {column name: values}."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def _crossing(t, y, i, level):
    """Time where y crosses `level` between samples i and i + 1 (linear interpolation)."""
    if y[i + 1] == y[i]:
        return float(t[i + 1])
    return float(t[i] + (t[i + 1] - t[i]) * (level - y[i]) / (y[i + 1] - y[i]))


def enable_settling(t, en, out, vfinal: float, vdd: float, band: float = SETTLE_BAND,
                    hold_s: float = SETTLE_HOLD_US * 1e-6) -> float:
    """Seconds from EN's rising 50 % point to OUT's last entry into the band around `vfinal`, or
    NotMeasured when OUT is outside the band at the end of the window or entered it less than
    `hold_s` before the end."""
    t, en, out = (np.asarray(x, dtype=float) for x in (t, en, out))
    up = np.nonzero((en[:-1] < vdd / 2) & (en[1:] >= vdd / 2))[0]
    if not len(up):
        return NotMeasured(f"EN never rose through VDD/2 in the {t[-1] * 1e6:g} us window")
    t_edge = _crossing(t, en, up[0], vdd / 2)
    tol = band * abs(vfinal)
    err = np.abs(out - vfinal)
    window = f"the {t[-1] * 1e6:g} us window"
    if err[-1] > tol:
        return NotMeasured(f"OUT is still {err[-1] * 1e3:.3g} mV from its final value {vfinal:.4g} V (enabled "
                           f"operating point) at the end of {window}, outside the {band * 100:g} % band: not settled")
    outside = np.nonzero(err > tol)[0]
    t_in = float(t[0]) if not len(outside) else _crossing(t, err, outside[-1], tol)
    if t[-1] - t_in < hold_s:
        return NotMeasured(f"OUT entered the {band * 100:g} % band last at {t_in * 1e6:.3f} us, less than "
                           f"{hold_s * 1e6:g} us before the end of {window}: not shown to stay, not settled")
    return max(t_in - t_edge, 0.0)


def reduce_startup(c: Corner, recs, workdir: Path):
    v = {k: x for r in recs for k, x in r.items()}
    d = read_columns(Path(workdir) / "startup.txt")
    t_set = enable_settling(d["time"], d["v(en)"], d["v(out)"], v["vfinal"], c.vdd_v)
    iq_op, iq_tran = v["iq_op_ua"], v["iq_tran_ua"]
    if _isnan(t_set):
        iq = NotMeasured(f"no quiescent state to measure: {t_set.why}")
    elif abs(iq_tran - iq_op) > IQ_AGREE * abs(iq_op):
        iq = NotMeasured(f"the enabled operating point draws {iq_op:.4g} uA but the settled start-up "
                         f"{iq_tran:.4g} uA (mean over its last microsecond), more than {IQ_AGREE * 100:g} % apart: "
                         "the operating point is not the state the amplifier starts into")
    else:
        iq = iq_op
    out = {"iq_ua": iq, "t_enable_settled_us": t_set if _isnan(t_set) else t_set * 1e6, "idis_na": v["idis_na"],
           "iq_tran_ua": iq if _isnan(iq) else iq_tran, "vout_t0_mv": 1e3 * float(d["v(out)"][0])}
    if c.temp_c == 27:
        out["idis_27c_na"] = v["idis_na"]
    return out


def reduce_offset(c: Corner, recs):
    """|mean| + 3 sigma of the samples at each common mode, the worst common mode: the row holds the
    systematic offset as well as the random one."""
    groups = {}
    for r in recs:
        groups.setdefault(round(r["vcm"], 4), []).append(r["vos_mv"])
    if any(len(v) < 2 for v in groups.values()):
        raise ValueError("fewer than two Monte Carlo samples")
    mean = {vc: statistics.mean(v) for vc, v in groups.items()}
    sigma = {vc: statistics.stdev(v) for vc, v in groups.items()}
    total = {vc: abs(mean[vc]) + 3 * sigma[vc] for vc in groups}
    worst = max(total, key=total.get)
    return {"offset_3sigma_mv": total[worst], "offset_mean_mv": mean[worst], "offset_sigma_mv": sigma[worst],
            "offset_vcm_v": worst, "offset_samples": float(len(groups[worst]))}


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


# values the spec check prints beside a row (urvik.check: 'min'/'max' over corners, or 'at_worst': at
# the row's worst corner): the phase margin's mid-range and range-end parts, the DC gain at the range
# ends, the offset row's systematic and random parts
BESIDE = {
    "pm_deg": {"pm_mid_deg": "min", "pm_cm_ends_deg": "min"},
    "dc_gain_db": {"dc_gain_cm_ends_db": "min"},
    "ugb_mhz": {"ugb_cm_ends_mhz": "min"},
    "offset_3sigma_mv": {"offset_mean_mv": "at_worst", "offset_sigma_mv": "at_worst", "offset_vcm_v": "at_worst"},
}

BENCHES = [
    Bench("loopgain", "xschem/tb_loopgain.sch",
          ("dc_gain_db", "ugb_mhz", "pm_deg", "gain_margin_db", "ugb_cm_ends_mhz"), pvt, base_params,
          lambda c, which: {"urvik_vcms": vlist(sorted(ends(c))), "urvik_bode": f"{c.vdd_v / 2:g}"}, reduce_loopgain,
          split=loopgain_split),
    Bench("cmsweep", "xschem/tb_loopgain.sch", ("icmr_pct_vdd",), pvt, base_params,
          lambda c, which: {"urvik_vcms": vlist(cm_points(c)), "urvik_bode": "-1", "urvik_fstop": CMSWEEP_FSTOP_HZ},
          reduce_cmsweep),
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
