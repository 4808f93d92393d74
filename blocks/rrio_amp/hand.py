"""Hand analysis of rrio_amp as code: device operating points from the kit's models (ngspice op
at tt/ss/ff x -40/27/125 C), then the equations of "A Rail-to-Rail Input/Output Amplifier Using Common-Gate Frequency Compensation" and a small-signal model of the
amplifier. Every figure is printed with its unit, per corner, and its worst case.

Entry point for the kit: `analyse(ctx) -> HandResult` (called by `urvik hand rrio_amp`).
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import yaml

from urvik import handcalc as hc
from urvik import ngspice, tools
from urvik.corners import Corner
from urvik.errors import SimulationError, SpecError
from urvik.hand import Figure, HandResult

HERE = Path(__file__).resolve().parent
DECK = HERE / "hand" / "tb_devices.spice"

HAND_PROCESSES = ("tt", "ss", "ff")
HAND_TEMPS = (-40.0, 27.0, 125.0)
VDD_NOM, VDD_MIN = 3.3, 3.0
CL = 10e-12
R_RATED = 100e3           # rated resistive load (to VDD/2) for output swing
GAMMA = 0.7               # channel thermal-noise factor, moderate inversion (2/3 strong, n/2 weak)
C_M3_SUB_F_PER_UM2 = 0.03e-15  # metal3 (MIM bottom plate) area capacitance to substrate, estimate
STEP_V = 1.65             # enable-to-settled: output from a rail to VDD/2
SETTLE_TOL = 1e-3         # 0.1 %
HD_OPEN_LOOP = 0.1        # open-loop distortion of the class-AB stage near full swing (estimate)
DEVICE_PAD_W_UM, DEVICE_PAD_L_UM = 1.2, 1.2   # HV device: poly end caps, S/D contact strips (um)
RING_UM = 3.0             # guard ring (1 um) + HV diff/well spacing (2 um) around each device group
BIAS_SHARE = 0.3          # bias/switch devices not in the role table, as a share of the groups' area
ROUTING_FACTOR = 1.5      # metal routing and dummies
MIM_RING_UM = 2.0         # cap_mim_m3_1 keep-out around the plate


def load_sizing(path: Path = HERE / "sizing.yaml") -> dict:
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise SpecError(f"{path}: cannot read sizing: {exc}") from None
    for role, d in data.get("devices", {}).items():
        for key in ("type", "w", "l", "id_ua", "vds_v", "devices"):
            if key not in d:
                raise SpecError(f"{path}: device role '{role}' lacks '{key}'")
    return data


def deck_params(sizing: dict) -> dict[str, float]:
    params = {}
    for role, d in sizing["devices"].items():
        params.update({f"w_{role}": d["w"], f"l_{role}": d["l"], f"id_{role}": d["id_ua"], f"vds_{role}": d["vds_v"]})
    return params


def kit_constants() -> dict[str, float]:
    import re
    comb = tools.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous"
    avt = hc.pelgrom_coefficients(comb / "models_global.spice")
    cap = (comb / "parameters_cap_nom.spice").read_text()
    ca = float(re.search(r"sw_cap_mim_ca\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", cap)[1])
    dw = float(re.search(r"sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", cap)[1])
    return {
        "avt_n": avt["sky130_fd_pr__nfet_g5v0d10v5"], "avt_p": avt["sky130_fd_pr__pfet_g5v0d10v5"],
        "mim_ca_f_per_um2": ca, "mim_dw_um": dw * 1e6,
    }


# --------------------------------------------------------------------------- per-corner analysis
class Op:
    """Operating point of each role at one corner, gds scaled to the designed current."""

    def __init__(self, records: list[dict], sizing: dict):
        self.r = {}
        self.shrink = []
        for rec in records:
            role = rec["role"]
            if role == "cg_shrink":
                self.shrink.append(rec)
            elif role == "leak_out":
                self.ioff = rec["ioff_a"]
            else:
                d = dict(rec)
                d["gds_s"] = rec["gds_s"] * sizing["devices"][role]["id_ua"] * 1e-6 / rec["id_vds_a"]
                self.r[role] = d
        missing = set(sizing["devices"]) - set(self.r)
        if missing:
            raise SimulationError(f"{DECK.name}: no operating point for {', '.join(sorted(missing))}")

    def __getitem__(self, key):
        role, par = key
        return self.r[role][par]


def cc_l_um(sz: dict) -> float:
    """The MIM's second side (sizing.yaml cc_l_um; a square plate when it is not given)."""
    return sz.get("cc_l_um", sz["cc_w_um"])


def small_signal(op: Op, sz: dict, k: dict, gm_cg: float | None = None, cx_cg: float | None = None,
                 gm_in: float | None = None) -> dict:
    """Small-signal figures of the amplifier at one operating point (buffer, Vcm = VDD/2 where
    both pairs conduct unless gm_in says otherwise)."""
    cc = k["mim_ca_f_per_um2"] * (sz["cc_w_um"] + k["mim_dw_um"]) * (cc_l_um(sz) + k["mim_dw_um"])
    if gm_in is None:
        gm_in = op["in_n", "gm_s"] + op["in_p", "gm_s"]
    # first-stage output: cascoded top (M7/M8 over M5/M6 || M1/M2) parallel with bottom (M11/M12)
    r_top = op["cas_p", "gm_s"] / op["cas_p", "gds_s"] / (op["src_p", "gds_s"] + op["in_n", "gds_s"])
    r_bot = op["cas_n", "gm_s"] / op["cas_n", "gds_s"] / (op["snk_n", "gds_s"] + op["in_p", "gds_s"])
    rs = 1.0 / (1.0 / r_top + 1.0 / r_bot)
    # class-AB control ties the two gate nodes (GP, GN) in signal: both output devices are driven
    gm_out = op["out_n", "gm_s"] + op["out_p", "gm_s"]
    rl = 1.0 / (op["out_n", "gds_s"] + op["out_p", "gds_s"])
    # the Cc current reaches GP through M26 and GN through M25: both count as eq. (4)'s g_m26
    if gm_cg is None:
        gm_cg = op["cg_n", "gm_s"] + op["cg_p", "gm_s"]
    if cx_cg is None:
        cx_cg = op["cg_n", "css_f"] + op["cg_p", "css_f"]
    cx = cx_cg + C_M3_SUB_F_PER_UM2 * sz["cc_w_um"] * cc_l_um(sz)
    c1 = (op["out_n", "cgg_f"] + op["out_p", "cgg_f"] + op["cas_n", "cdd_f"] + op["cas_p", "cdd_f"]
          + op["ab_n", "cdd_f"] + op["ab_p", "cdd_f"] + op["cg_n", "cdd_f"] + op["cg_p", "cdd_f"])
    c_fold = op["cas_p", "css_f"] + op["src_p", "cdd_f"] + op["in_n", "cdd_f"]
    p_fold = op["cas_p", "gm_s"] / c_fold
    num, den = hc.cg_stage_tf(gm_out, gm_cg, rs, rl, CL, cc, c1, cx)
    # loop gain of the unity-gain buffer: first stage gm_in, output stage (inverting), folding pole
    t_num = -gm_in * num
    t_den = np.polymul(den, [1.0 / p_fold, 1.0])
    lm = hc.loop_metrics(t_num, t_den)
    z, p1, p2 = hc.eq5_zero(gm_cg, cc), hc.eq6_p1(gm_out, rl, rs, cc), hc.eq7_p2(gm_out, gm_cg, rs, CL, cc)
    ugb_eq = gm_in / (2 * math.pi * cc)
    w_u = 2 * math.pi * ugb_eq
    pm_eq = 90 - math.degrees(math.atan(w_u / p2)) + math.degrees(math.atan(w_u / z))
    t_at = lambda f: abs(np.polyval(t_num, 2j * math.pi * f) / np.polyval(t_den, 2j * math.pi * f))
    return dict(cc=cc, gm_in=gm_in, rs=rs, gm_out=gm_out, rl=rl, gm_cg=gm_cg, c1=c1, cx=cx, p_fold=p_fold,
                a0_db=20 * math.log10(gm_in * rs * gm_out * rl), lm=lm, z=z, p1=p1, p2=p2,
                ugb_eq=ugb_eq, pm_eq=pm_eq, t_10k_db=20 * math.log10(t_at(1e4)),
                t_100k_db=20 * math.log10(t_at(1e5)))


def corner_figures(corner: Corner, op: Op, sz: dict, k: dict) -> dict[str, float]:
    ss = small_signal(op, sz, k)
    ss_end = small_signal(op, sz, k, gm_in=min(op["in_n", "gm_s"], op["in_p", "gm_s"]))
    ut = hc.thermal_voltage(corner.temp_c)
    kt = hc.K_B * (corner.temp_c + 273.15)
    dev = sz["devices"]
    # eq. (1): minimum supply of the complementary input stage
    vsup_min = op["in_p", "vgs_v"] + op["in_n", "vgs_v"] + op["tail_n", "vdsat_v"] + op["tail_p", "vdsat_v"]
    # input common-mode range: n-pair on above v_on_n, p-pair on below VDD - v_on_p
    v_on_n = op["in_n", "vgs_v"] + op["tail_n", "vdsat_v"]
    v_on_p = op["in_p", "vgs_v"] + op["tail_p", "vdsat_v"]
    overlap = VDD_MIN - v_on_n - v_on_p
    # slew: one pair active (range ends) steers its whole tail current into Cc
    i_tail = min(dev["tail_n"]["id_ua"], dev["tail_p"]["id_ua"]) * 1e-6
    sr = i_tail / ss["cc"]
    # white input noise: pair + folding sources + sinks, mid-range (both pairs) and ends (one pair)
    gm_n, gm_p = op["in_n", "gm_s"], op["in_p", "gm_s"]
    gm_ld = op["src_p", "gm_s"] + op["snk_n", "gm_s"]
    en_mid = math.sqrt(8 * kt * GAMMA * (gm_n + gm_p + gm_ld)) / (gm_n + gm_p)
    en_end = max(math.sqrt(8 * kt * GAMMA * (g + gm_ld)) / g for g in (gm_n, gm_p))
    ugb = ss["lm"].ugb_hz
    en_int = max(en_mid, en_end) * math.sqrt(math.pi / 2 * ugb)
    # settling: slew until the error is SR*tau, then exponential to 0.1 %
    tau = 1 / (2 * math.pi * ugb)
    t_settle = max(0.0, STEP_V - sr * tau) / sr + tau * math.log(1 / SETTLE_TOL)
    # start-up: each gate line (nfet: tail + sinks, pfet: tail + sources) is charged to its VGS
    # by the diode branch that drives it (half of the mirrored bias current each)
    c_bias_n = op["tail_n", "cgg_f"] + 2 * op["snk_n", "cgg_f"]
    c_bias_p = op["tail_p", "cgg_f"] + 2 * op["src_p", "cgg_f"]
    i_line = sz["bias_branches_ua"]["mirror_out"] / 2 * 1e-6
    t_bias = max(c_bias_n * op["tail_n", "vgs_v"], c_bias_p * op["tail_p", "vgs_v"]) / i_line
    # output swing at VDD_MIN: both output devices kept in saturation (>= max(VDSAT, 4 UT))
    sat = lambda r: max(op[r, "vdsat_v"], 4 * ut)
    swing_pct = 100 * (VDD_MIN - sat("out_n") - sat("out_p")) / VDD_MIN
    # offset (Pelgrom, threshold mismatch only): one pair active, its own and the folding devices
    sig = lambda r, avt: hc.sigma_vth(avt, dev[r]["w"], dev[r]["l"])
    sn = math.sqrt(2 * sig("in_n", k["avt_n"]) ** 2 + 2 * (sig("src_p", k["avt_p"]) * op["src_p", "gm_s"] / gm_n) ** 2
                   + 2 * (sig("snk_n", k["avt_n"]) * op["snk_n", "gm_s"] / gm_n) ** 2)
    sp = math.sqrt(2 * sig("in_p", k["avt_p"]) ** 2 + 2 * (sig("src_p", k["avt_p"]) * op["src_p", "gm_s"] / gm_p) ** 2
                   + 2 * (sig("snk_n", k["avt_n"]) * op["snk_n", "gm_s"] / gm_p) ** 2)
    # CMRR over the range: offset jumps from the n-pair's to the p-pair's across the hand-over
    cmrr_range = 20 * math.log10(VDD_MIN / (3 * math.hypot(sn, sp)))
    thd = 20 * math.log10(HD_OPEN_LOOP) - ss["t_10k_db"]
    return {
        "vsup_min_v": vsup_min, "vgs_in_n_v": op["in_n", "vgs_v"], "vgs_in_p_v": op["in_p", "vgs_v"],
        "vdsat_tail_n_v": op["tail_n", "vdsat_v"], "vdsat_tail_p_v": op["tail_p", "vdsat_v"],
        "icmr_overlap_v": overlap, "cc_pf": ss["cc"] * 1e12, "gm_in_us": ss["gm_in"] * 1e6,
        "gm_out_us": ss["gm_out"] * 1e6, "gm_cg_us": ss["gm_cg"] * 1e6, "rs_mohm": ss["rs"] / 1e6,
        "rl_kohm": ss["rl"] / 1e3, "c1_ff": ss["c1"] * 1e15, "cx_ff": ss["cx"] * 1e15,
        "z_mhz": ss["z"] / 2 / math.pi / 1e6, "p1_hz": ss["p1"] / 2 / math.pi,
        "p2_mhz": ss["p2"] / 2 / math.pi / 1e6, "p_fold_mhz": ss["p_fold"] / 2 / math.pi / 1e6,
        "ugb_eq_mhz": ss["ugb_eq"] / 1e6, "pm_eq_deg": ss["pm_eq"],
        "dc_gain_db": ss["a0_db"], "ugb_mhz": ugb / 1e6, "pm_deg": ss["lm"].pm_deg,
        "ugb_cm_ends_mhz": ss_end["lm"].ugb_hz / 1e6, "pm_cm_ends_deg": ss_end["lm"].pm_deg,
        "gain_margin_db": ss["lm"].gm_db, "sr_v_per_us": sr / 1e6,
        "noise_white_nv_rthz": max(en_mid, en_end) * 1e9, "noise_int_uv": en_int * 1e6,
        "t_bias_us": t_bias * 1e6, "t_settle_us": t_settle * 1e6, "t_enable_settled_us": (t_bias + t_settle) * 1e6,
        "swing_pct_vdd": swing_pct, "sigma_os_n_mv": sn * 1e3, "sigma_os_p_mv": sp * 1e3,
        "offset_3sigma_mv": 3 * max(sn, sp) * 1e3, "cmrr_range_db": cmrr_range,
        "loop_gain_10k_db": ss["t_10k_db"], "loop_gain_100k_db": ss["t_100k_db"], "thd_10k_db": thd,
        "ioff_out_na": op.ioff * 1e9,
    }


def cg_shrink_prediction(op: Op, sz: dict, k: dict) -> dict:
    """Phase margin against the width of the common-gate devices M25/M26 (gates on their bias line,
    so current and gm fall with W); the width where PM crosses 60 deg, interpolated in log(W)."""
    rows = []
    for rec in op.shrink:
        ss = small_signal(op, sz, k, gm_cg=rec["gm_n_s"] + rec["gm_p_s"], cx_cg=rec["css_n_f"] + rec["css_p_f"])
        rows.append((rec["k"], rec["gm_n_s"] + rec["gm_p_s"], ss["lm"].pm_deg, ss["lm"].ugb_hz))
    rows.sort(reverse=True)
    cross = None
    for (k0, g0, pm0, _), (k1, g1, pm1, _) in zip(rows, rows[1:]):
        if pm0 >= 60 > pm1:
            x = (pm0 - 60) / (pm0 - pm1)
            kc = math.exp(math.log(k0) + x * (math.log(k1) - math.log(k0)))
            gc = math.exp(math.log(g0) + x * (math.log(g1) - math.log(g0)))
            cross = {"k": kc, "w_cg_n_um": kc * sz["devices"]["cg_n"]["w"], "w_cg_p_um": kc * sz["devices"]["cg_p"]["w"],
                     "gm_cg_us": gc * 1e6}
            break
    return {"table": rows, "cross": cross}


def area_um2(sz: dict) -> dict[str, float]:
    """Layout estimate: each device (W + 2 poly ends)(L + S/D contact strips), each role's devices in
    one guard-ringed group (ring + HV well spacing around a square of the group's area), routing
    as a factor, and the MIM plate with its keep-out."""
    total = 0.0
    for d in sz["devices"].values():
        act = len(d["devices"]) * (d["w"] + DEVICE_PAD_W_UM) * (d["l"] + DEVICE_PAD_L_UM)
        side = math.sqrt(act)
        total += (side + 2 * RING_UM) ** 2
    # bias devices not in the role table (M13/M14, M17-M22, cascode bias, mirrors, power-down)
    total *= 1.0 + BIAS_SHARE
    mim = (sz["cc_w_um"] + 2 * MIM_RING_UM) * (cc_l_um(sz) + 2 * MIM_RING_UM)
    dev = total * ROUTING_FACTOR
    return {"devices_um2": dev, "mim_um2": mim, "total_mm2": (dev + mim) / 1e6}


def quiescent_ua(sz: dict) -> float:
    d = sz["devices"]
    return (2 * d["src_p"]["id_ua"] + d["tail_p"]["id_ua"] + d["out_p"]["id_ua"] + sum(sz["bias_branches_ua"].values()))


# --------------------------------------------------------------------------- entry point
FIGURES = {  # name: (unit, worst is 'min' or 'max', description)
    "vsup_min_v": ("V", "max", "eq. (1) minimum supply |VGSP| + VGSN + 2 VDSAT"),
    "icmr_overlap_v": ("V", "min", "input range where both pairs conduct, at VDD 3.0 V (> 0: rail to rail)"),
    "dc_gain_db": ("dB", "min", "DC open-loop gain gm_in Rs gm_out RL"),
    "ugb_mhz": ("MHz", "min", "unity-gain frequency of the buffer loop gain (model with C1, Cx, folding pole)"),
    "pm_deg": ("deg", "min", "phase margin of the same loop"),
    "gain_margin_db": ("dB", "min", "gain margin of the same loop"),
    "ugb_cm_ends_mhz": ("MHz", "min", "UGB with one input pair on (ends of the input range)"),
    "pm_cm_ends_deg": ("deg", "min", "phase margin with one input pair on"),
    "ugb_eq_mhz": ("MHz", "min", "gm_in / (2 pi Cc)"),
    "pm_eq_deg": ("deg", "min", "phase margin from eqs. (5)-(7) only"),
    "z_mhz": ("MHz", "min", "eq. (5) zero gm_cg/Cc"),
    "p1_hz": ("Hz", "min", "eq. (6) dominant pole"),
    "p2_mhz": ("MHz", "min", "eq. (7) output pole"),
    "p_fold_mhz": ("MHz", "min", "folding-node pole gm_cas/C_fold"),
    "sr_v_per_us": ("V/us", "min", "slew rate, one pair's tail current into Cc"),
    "noise_white_nv_rthz": ("nV/rtHz", "max", "input-referred white noise (flicker not included)"),
    "noise_int_uv": ("uVrms", "max", "white noise integrated over the buffer's noise bandwidth pi/2 UGB"),
    "t_enable_settled_us": ("us", "max", "start-up: bias lines charged by IBIAS + slew + settle 1.65 V to 0.1 %"),
    "swing_pct_vdd": ("%VDD", "min", "output swing at VDD 3.0 V, output devices saturated"),
    "offset_3sigma_mv": ("mV", "max", "3 sigma input offset, one pair active (Pelgrom)"),
    "cmrr_range_db": ("dB", "min", "CMRR over the rail-to-rail range from the pairs' 3 sigma offset difference"),
    "loop_gain_100k_db": ("dB", "min", "loop gain at 100 kHz (bounds PSRR and CMRR there)"),
    "thd_10k_db": ("dB", "max", "THD at 10 kHz: assumed 10 % open-loop distortion over the loop gain"),
    "ioff_out_na": ("nA", "max", "off-state leakage of the output devices (disabled)"),
}


def analyse(n_jobs: int | None, build: Path, progress: bool = True) -> HandResult:
    sz = load_sizing()
    k = kit_constants()
    params = deck_params(sz)
    jobs = [ngspice.Job(DECK, Corner(p, t, VDD_NOM), params) for p in HAND_PROCESSES for t in HAND_TEMPS]
    results, failures = ngspice.run_many(jobs, build / "runs", n_jobs=n_jobs, progress=progress)
    if failures:
        raise SimulationError("; ".join(str(f) for f in failures))
    per_corner = {}
    ops = {}
    for res in results:
        op = Op(res.records, sz)
        ops[res.job.corner.name] = op
        per_corner[res.job.corner.name] = corner_figures(res.job.corner, op, sz, k)
    figs = []
    for name, (unit, worst, desc) in FIGURES.items():
        vals = {c: f[name] for c, f in per_corner.items()}
        pick = min if worst == "min" else max
        wc = pick(vals, key=vals.get)
        figs.append(Figure(name, vals[wc], unit, desc, wc, vals["tt_27C_3v3"]))
    area = area_um2(sz)
    figs.append(Figure("area_mm2", area["total_mm2"], "mm2",
                       f"device groups with guard rings x{ROUTING_FACTOR} routing + MIM ({area['mim_um2']:.0f} um2)",
                       "-", area["total_mm2"]))
    iq = quiescent_ua(sz)
    figs.append(Figure("iq_ua", iq, "uA", "sum of designed supply branches incl. IBIAS", "-", iq))
    # disabled current: output devices dominate the leakage (widest); other devices add < 1x as much
    ioff = 2 * per_corner["tt_27C_3v3"]["ioff_out_na"]
    figs.append(Figure("idis_27c_na", ioff, "nA", "2 x output-device leakage at 27 C (all other devices < that again)",
                       "tt_27C_3v3", ioff))
    shrink = cg_shrink_prediction(ops["tt_27C_3v3"], sz, k)
    return HandResult("rrio_amp", figs, per_corner, {"cg_shrink": shrink, "sizing": sz, "kit": k})


def approximation_check(res: HandResult) -> dict:
    """Eqs. (5)-(7) against the exact roots at the typical corner's numbers, and where they stop holding."""
    t = res.per_corner["tt_27C_3v3"]
    kw = dict(gm24=t["gm_out_us"] * 1e-6, gm26=t["gm_cg_us"] * 1e-6, rs=t["rs_mohm"] * 1e6,
              rl=t["rl_kohm"] * 1e3, cl=CL, cc=t["cc_pf"] * 1e-12)
    eq4 = hc.approx_errors(**kw)
    ext = hc.approx_errors(**kw, c1=t["c1_ff"] * 1e-15, cx=t["cx_ff"] * 1e-15)
    rs_ok = hc.validity_boundary("rs", list(np.logspace(2, 10, 161)), **{k: v for k, v in kw.items() if k != "rs"})
    c1_vals = list(np.logspace(-24, -12, 121))
    c1_err = [hc.approx_errors(**kw, c1=c)["p2"] for c in c1_vals]
    c1_break = next((c for c, e in zip(c1_vals, c1_err) if e > 0.1), None)
    return {"eq4": eq4, "extended": ext, "rs_min_eq6": rs_ok["p1"], "c1_break_eq7": c1_break, "kw": kw,
            "c1": t["c1_ff"] * 1e-15}


def report_sections(res: HandResult) -> list[str]:
    ac = approximation_check(res)
    kw = ac["kw"]
    out = ["## Equations (5)-(7) against the exact roots", "",
           "At the typical corner's numbers (gm24 -> gm_out = gm23 + gm24, gm26 -> gm_cg = gm25 + gm26, "
           "Rs the first-stage output resistance, RL = 1/(gds23 + gds24)):", "",
           "| equation | error vs eq. (4) exact roots | error vs model with C1, Cx |", "|---|---|---|",
           f"| (5) zero gm26/Cc | {ac['eq4']['z']:.2%} | {ac['extended']['z']:.2%} |",
           f"| (6) dominant pole | {ac['eq4']['p1']:.2%} | {ac['extended']['p1']:.2%} |",
           f"| (7) output pole | {ac['eq4']['p2']:.2%} | {ac['extended']['p2']:.2%} |", "",
           "Where they stop holding (10 % error):", "",
           f"- eq. (6) needs gm24*Rs >> 1 + CL/Cc: it holds for Rs >= {ac['rs_min_eq6']:.3g} Ohm "
           f"(gm24*Rs = {kw['gm24'] * ac['rs_min_eq6']:.0f}) at these numbers;",
           f"- eq. (7) assumes no capacitance at the output devices' gates (C1). It is off by more than 10 % "
           f"once C1 exceeds {ac['c1_break_eq7']:.2g} F; this design has C1 = {ac['c1'] * 1e15:.0f} fF, so "
           "eq. (7)'s pole is not the amplifier's. With C1 the non-dominant poles form a pair with "
           "wn^2 = gm_out gm_cg / (C1 CL) and damping ~ 0.5 sqrt(gm_cg C1 CL / gm_out) / Cc: the common-gate "
           "gm must be large enough to damp it. UGB, PM and GM above therefore come from the model with C1, "
           "Cx and the folding pole (`ugb_mhz`, `pm_deg`); `pm_eq_deg` shows how optimistic eqs. (5)-(7) alone are.",
           ""]
    sh = res.extra["cg_shrink"]
    sz = res.extra["sizing"]["devices"]
    out += ["## Planted-fault prediction: common-gate devices M25/M26 shrunk", "",
            "W of both devices scaled by k at their nominal gate voltages (current and gm fall with W), "
            "tt, 27 C, 3.3 V; gm_cg and source capacitance from ngspice, PM from the model:", "",
            "| k | W M26 (um) | W M25 (um) | gm_cg (uS) | PM (deg) | UGB (MHz) |", "|---|---|---|---|---|---|"]
    for k, g, pm, ugb in sh["table"]:
        out.append(f"| {k:g} | {k * sz['cg_n']['w']:.2f} | {k * sz['cg_p']['w']:.2f} | {g * 1e6:.1f} | {pm:.1f} | {ugb / 1e6:.1f} |")
    c = sh["cross"]
    if c:
        out += ["", f"**Prediction:** PM falls below 60 deg at k = {c['k']:.2f}: W(M26) = {c['w_cg_n_um']:.1f} um, "
                f"W(M25) = {c['w_cg_p_um']:.1f} um (L unchanged), gm_cg = {c['gm_cg_us']:.0f} uS."]
    elif sh["table"] and sh["table"][0][2] < 60:
        out += ["", f"**Prediction:** none - this model puts PM below 60 deg already at the drawn width "
                f"({sh['table'][0][2]:.1f} deg at k = 1), so it cannot say where the shrink starts to fail; "
                "the simulated loop (datasheet) is the reference."]
    else:
        out += ["", "**Prediction:** PM stays above 60 deg down to the smallest width simulated."]
    return out
