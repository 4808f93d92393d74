"""Hand analysis of ramp_gen as code: the kit's device data from ngspice (pnp VEB, res_xhigh_po,
MIM, the mirror's output characteristic, the switch) at tt/ss/ff x -40/27/125 C and at the
kit's passive corners ll/hh/hl/lh (resistors and MIM low/high) x -40/27/125 C, all at the
minimum supply 3.0 V (least headroom for the ramp source), then the ramp's design equations:

    IU     = VEB(IU) / R1                       (M1/M2 copy Q1's emitter voltage onto R1)
    Iramp  = 2 IU r(V)                          (r(V): the source's output characteristic)
    Vstart = VEB(Q2 at Iramp)                   (C1 sits on Q2's emitter; MRST shorts C1)
    t(V)   = C1 * integral dV / Iramp(V)        (the ramp, inverted at the clock edges)
    slope  = (V(256 Tclk) - Vstart) / (256 Tclk)

and from the ramp at the 257 clock edges: start/end voltage, slope and its spread, the ramp's
INL and DNL, reset and start-up times, currents and area. Every figure per corner and its worst.

Entry point for the kit: `analyse(n_jobs, build, progress) -> HandResult` (`urvik hand ramp_gen`).
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import yaml

from urvik import BLOCKS, ngspice, spec, tools
from urvik import handcalc as hc
from urvik.corners import Corner
from urvik.errors import SimulationError, SpecError
from urvik.hand import Figure, HandResult

HERE = Path(__file__).resolve().parent
DECK = HERE / "hand" / "tb_devices.spice"

FET_PROCESSES = ("tt", "ss", "ff")
RC_PROCESSES = ("ll", "hh", "hl", "lh")      # MOS tt; resistors / MIM low or high
HAND_TEMPS = (-40.0, 27.0, 125.0)
VDD_MIN = 3.0
TYPICAL = "tt_27C_3v0"
V_HEADROOM = 0.3              # the buffer's range with margin: ramp within 0.3 V .. VDD - 0.3 V
COMPLIANCE_DROP = 0.005       # the ramp source leaves saturation where its current fell 0.5 %
DEVICE_PAD_W_UM, DEVICE_PAD_L_UM = 1.2, 1.2   # as rrio_amp's estimate: poly end caps, contacts
RING_UM = 3.0                 # guard ring + HV well spacing around each device group
ROUTING_FACTOR = 1.5
MIM_RING_UM = 2.0
RES_PITCH_UM = 0.35 + 1.4     # xhigh_po: 0.35 um wide strips at 1.4 um spacing (serpentine)
RES_END_UM = 4.0              # head contacts and turns per strip end
PNP_CELL_UM2 = 10.0 ** 2      # one pnp_05v5_W3p40L3p40 with its base/collector rings


def load_sizing(path: Path = HERE / "sizing.yaml") -> dict:
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise SpecError(f"{path}: cannot read sizing: {exc}") from None
    for key in ("clock_mhz", "codes", "unit_ua", "ramp_units", "ibias_ratio", "v_ibias", "slope_design_v_per_us",
                "r1", "c1", "pnp", "devices", "mult"):
        if key not in data:
            raise SpecError(f"{path}: missing '{key}'")
    for role, d in data["devices"].items():
        for key in ("type", "w", "l", "devices"):
            if key not in d:
                raise SpecError(f"{path}: device role '{role}' lacks '{key}'")
    return data


def deck_params(sz: dict) -> dict[str, float]:
    p = {"iu": sz["unit_ua"], "ramp_units": sz["ramp_units"], "ibias_ratio": sz["ibias_ratio"],
         "v_ibias": sz["v_ibias"], "l_r1": sz["r1"]["l"], "w_c1": sz["c1"]["w"], "l_c1": sz["c1"]["l"],
         # copies of the matched upper device per unit (diode MPDT) and MPB's copies
         "m_mir": sz["mult"].get("MPDT", 1), "m_pb": sz["mult"].get("MPB", sz["ibias_ratio"])}
    for role, d in sz["devices"].items():
        p[f"w_{role}"] = d["w"]
        p[f"l_{role}"] = d["l"]
    return p


def hand_corners() -> list[Corner]:
    return [Corner(p, t, VDD_MIN) for p in FET_PROCESSES + RC_PROCESSES for t in HAND_TEMPS]


def _param(text: str, name: str) -> float:
    m = re.search(rf"{re.escape(name)}\s*=\s*\{{?\s*([-+0-9.eE]+)", text)
    if not m:
        raise SimulationError(f"kit parameter {name} not found")
    return float(m[1])


def kit_constants() -> dict[str, float]:
    """Numbers written in the kit's model cards (read, not copied): the xhigh_po body resistor's
    temperature coefficients and the MIM capacitance per area and edge, nominal and at the
    passive corners."""
    comb = tools.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous"
    res = (comb / "models_resistors.spice").read_text()
    block = res[res.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    block = block[:block.index(".ends")]
    m = re.search(r"\.model resbody r tc1 = \{(-?[0-9.]+e-?[0-9]+)-([0-9.]+e-?[0-9]+)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = ([-0-9.e]+)", block)
    if not m:
        raise SimulationError("xhigh_po temperature coefficients not found in the kit's model card")
    out = {}
    for corner, fname in (("nom", "nom"), ("low", "low"), ("high", "high")):
        rtext = (comb / f"parameters_res_{fname}.spice").read_text()
        ctext = (comb / f"parameters_cap_{fname}.spice").read_text()
        cf = 0.0 if corner == "nom" else 1.0
        rs = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}", rtext)
        ca = re.search(r"sw_cap_mim_ca = \{([0-9.e-]+)\+corner_factor\*([-0-9.e]+)\}", ctext)
        dw = re.search(r"sw_cap_mim_dw = \{([0-9.e-]+)\+corner_factor\*([-0-9.e]+)\}", ctext)
        if not (rs and ca and dw):
            raise SimulationError(f"kit parameters not found in parameters_res/cap_{fname}.spice")
        out[f"rs_{corner}"] = float(rs[1]) + cf * float(rs[2])
        out[f"mim_ca_{corner}"] = float(ca[1]) + cf * float(ca[2])
        out[f"mim_dw_um_{corner}"] = (float(dw[1]) + cf * float(dw[2])) * 1e6
    out["tc1"] = float(m[1]) - float(m[2]) * out["rs_nom"]
    out["tc2"] = float(m[3])
    return out


def buffer_data() -> dict[str, float]:
    """What the ramp generator relies on from its buffer: rrio_amp's frozen limits (its contract;
    they hold at IBIAS = 10 uA) and the gate area of its input pairs (from its sizing)."""
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    lim = {r.name: r.limit.value for r in s.rows}
    try:
        sz = yaml.safe_load((BLOCKS / "rrio_amp" / "sizing.yaml").read_text())
        d = sz["devices"]
        gate = sum(len(d[r]["devices"]) * d[r]["w"] * d[r]["l"] for r in ("in_n", "in_p"))
    except (OSError, KeyError, TypeError, yaml.YAMLError) as exc:
        raise SpecError(f"rrio_amp/sizing.yaml: input pair sizes not readable ({exc})") from None
    return {"ibias_ua": float(s.conditions.get("ibias_ua", 10.0)), "sr_v_per_us": lim["sr_v_per_us"],
            "ugb_mhz": lim["ugb_mhz"], "t_enable_us": lim["t_enable_settled_us"], "iq_ua": lim["iq_ua"],
            "area_mm2": lim["area_mm2"], "idis_na": lim["idis_27c_na"], "input_gate_um2": gate}


# --------------------------------------------------------------------------- the ramp, by hand
def solve_unit_current(veb_u: float, nvt: float, r1: float, iu_design: float) -> float:
    """I = VEB(I)/R1 with VEB(I) = VEB(IU) + n Vt ln(I/IU): fixed point (converges: dVEB/dI * 1/R1 << 1)."""
    i = iu_design
    for _ in range(50):
        i_new = (veb_u + nvt * math.log(i / iu_design)) / r1
        if abs(i_new - i) < 1e-6 * i:
            return i_new
        i = i_new
    return i


def ramp_at_edges(v_iv: np.ndarray, i_iv: np.ndarray, c: float, v_start: float, t_clk: float, n: int,
                  v_max: float) -> np.ndarray:
    """Ramp voltage at the n + 1 clock edges k Tclk after the start: dV/dt = I(V)/C from v_start,
    I(V) the source's output current (a sampled curve, linear in between)."""
    v = np.linspace(v_start, v_max, 4001)
    i = np.interp(v, v_iv, i_iv)
    if np.any(i <= 0):
        raise SimulationError("ramp source current not positive over the ramp's range")
    t = np.concatenate([[0.0], np.cumsum(np.diff(v) * c * 0.5 * (1 / i[1:] + 1 / i[:-1]))])
    tk = np.arange(n + 1) * t_clk
    if tk[-1] > t[-1]:
        raise SimulationError(f"the ramp does not reach {n} clocks below {v_max:.2f} V (source out of headroom)")
    return np.interp(tk, t, v)


def linearity(vk: np.ndarray) -> dict[str, float]:
    """Single-slope ADC with an ideal comparator: code transition k at the ramp's value at edge k
    (k = 1 .. n-1). DNL and INL (end-point line through the first and last transition) in LSB."""
    tr = vk[1:-1]
    n = len(tr)
    lsb = (tr[-1] - tr[0]) / (n - 1)
    inl = (tr - (tr[0] + lsb * np.arange(n))) / lsb
    dnl = np.diff(tr) / lsb - 1
    return {"inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl))),
            "missing": int(np.sum(dnl <= -1.0)), "lsb_v": lsb}


def compliance_v(v_iv: np.ndarray, i_iv: np.ndarray, vdd: float) -> float:
    """Highest output voltage where the source still gives >= (1 - COMPLIANCE_DROP) of its current
    at mid-supply."""
    mask = v_iv <= vdd + 1e-9
    v, i = v_iv[mask], i_iv[mask]
    i_mid = float(np.interp(vdd / 2, v, i))
    ok = v[(i >= (1 - COMPLIANCE_DROP) * i_mid) & (v >= vdd / 2)]
    return float(ok.max()) if len(ok) else vdd / 2


def corner_figures(corner: Corner, recs: dict, iv: tuple[np.ndarray, np.ndarray], sz: dict, k: dict,
                   buf: dict) -> dict[str, float]:
    iu_d = sz["unit_ua"] * 1e-6
    n = int(sz["codes"])
    t_clk = 1e-6 / sz["clock_mhz"]
    units = sz["ramp_units"]
    p, r, m = recs["pnp"], recs["r1"], recs["mos"]
    nvt = (p["veb_2u_v"] - p["veb_u_v"]) / math.log(2)
    r1 = r["r1_ohm"]
    iu = solve_unit_current(p["veb_u_v"], nvt, r1, iu_d)
    scale = iu / iu_d
    v_iv, i_iv = iv
    i_ramp = i_iv * scale                               # the source's curve at the actual unit current
    v_start = p["veb_ramp_v"] + nvt * math.log(scale)
    c1 = recs["mim"]["c_unit_f"] * sz["c1"]["mf"]
    v_max = corner.vdd_v - 0.1                     # the source has no current left near VDD
    vk = ramp_at_edges(v_iv, i_ramp, c1, v_start, t_clk, n, v_max)
    lin = linearity(vk)
    span = vk[-1] - vk[0]
    slope = span / (n * t_clk) * 1e-6                   # V/us
    i_mid = float(np.interp((vk[0] + vk[-1]) / 2, v_iv, i_ramp))
    v_comp = compliance_v(v_iv, i_ramp, corner.vdd_v)
    # headroom: branch 1 (MP1 composite into M1 + Q1), branch 2 (M2 saturated under the VBP diode)
    v_g = p["veb_u_v"] + m["vgs1_v"]
    margin_b1 = v_comp - v_g
    margin_b2 = (corner.vdd_v - m["vsg_d_v"]) - (p["veb_u_v"] + m["vdsat1_v"])
    # the buffer at the bias it gets from MPB (its limits hold at 10 uA; speed scales with IBIAS)
    i_ibias = m["i_ibias_a"] * scale
    kb = i_ibias / (buf["ibias_ua"] * 1e-6)
    sr = buf["sr_v_per_us"] * kb
    ugb = buf["ugb_mhz"] * 1e6 * kb
    # reset: C1 discharged through MRST, the buffer slews and settles to half an LSB
    tau_sw = m["ron_ohm"] * c1
    t_sw = tau_sw * math.log(span / (lin["lsb_v"] / 2))
    t_buf = span / (sr * 1e6) + math.log(2 * n) / (2 * math.pi * ugb)
    t_reset = max(t_sw, t_buf)
    # start-up: G charged by MP1 (IU) to VEB + VGS; the ramp node (C1 shorted) to Vstart by the
    # ramp current into the buffer's input gates (upper bound of its capacitance); the buffer's
    # own enable time scaled by its bias
    c_g = 2 * m["cgg1_f"]
    t_g = c_g * v_g / iu
    c_node = buf["input_gate_um2"] * m["coxn_f_per_um2"]
    t_node = c_node * v_start / (units * iu)
    t_amp = buf["t_enable_us"] * 1e-6 / kb
    t_start = t_g + max(t_node, t_amp)
    # supply: unit branches (diode, branch 1, ramp), MPB, the start-up pull-up; the buffer's other
    # branches scaled with its bias (its limit includes its 10 uA IBIAS)
    i_gen = iu * (2 + units) + i_ibias + m["isu_a"]
    i_buf_rest = (buf["iq_ua"] - buf["ibias_ua"]) * 1e-6 * kb
    # local DNL from the source's output characteristic alone (no start transient)
    slope_dev = 100 * (slope / sz["slope_design_v_per_us"] - 1)
    # silicon estimate: the model card's TC of the xhigh_po body, which ngspice does not apply to
    # this model (its resistance is an expression of the terminal voltages): IU / (R(T)/R(27 C))
    dt = corner.temp_c - 27.0
    rt = 1 + k["tc1"] * dt + k["tc2"] * dt * dt
    slope_tc = slope / rt
    return {
        "veb_u_v": p["veb_u_v"], "nvt_mv": nvt * 1e3, "r1_mohm": r1 / 1e6,
        "rsheet_ohm_sq": (r["r1_ohm"] - r["r1_half_ohm"]) / (sz["r1"]["l"] / 2 / sz["r1"]["w"]),
        "c_unit_pf": recs["mim"]["c_unit_f"] * 1e12,
        "c_per_area_ff_um2": recs["mim"]["c_unit_f"] * 1e15 / (sz["c1"]["w"] * sz["c1"]["l"]),
        "c1_pf": c1 * 1e12, "iu_ua": iu * 1e6, "i_ramp_ua": i_mid * 1e6, "vgs1_v": m["vgs1_v"],
        "ramp_start_v": v_start, "ramp_end_v": float(vk[-1]), "span_v": span, "lsb_mv": lin["lsb_v"] * 1e3,
        "slope_v_per_us": slope, "slope_dev_pct": slope_dev, "slope_tc_v_per_us": slope_tc,
        "ramp_inl_lsb": lin["inl_lsb"], "ramp_dnl_lsb": lin["dnl_lsb"], "missing_codes": float(lin["missing"]),
        "v_compliance_v": v_comp, "end_headroom_v": v_comp - float(vk[-1]),
        "margin_branch1_v": margin_b1, "margin_branch2_v": margin_b2,
        "ibias_ua": i_ibias * 1e6, "ron_kohm": m["ron_ohm"] / 1e3, "t_reset_switch_us": t_sw * 1e6,
        "t_reset_buffer_us": t_buf * 1e6, "reset_time_us": t_reset * 1e6,
        "t_core_us": t_g * 1e6, "t_node_us": t_node * 1e6, "t_buffer_enable_us": t_amp * 1e6,
        "startup_us": t_start * 1e6, "idd_gen_ua": i_gen * 1e6, "idd_total_ua": (i_gen + i_buf_rest) * 1e6,
        "i_startup_ua": m["isu_a"] * 1e6, "ioff_rst_pa": m["ioff_a"] * 1e12,
        "droop_lsb": m["ioff_a"] / (units * iu) * n,
        "t_conv_us": n * t_clk * 1e6,
    }


def area_um2(sz: dict, buf: dict) -> dict[str, float]:
    """Layout estimate as rrio_amp's: each role's devices (W + pads)(L + pads) in one guard-ringed
    group, routing as a factor; R1 as a serpentine of 0.35 um strips; the pnps in their rings; C1's
    MIM units with their keep-out; plus the buffer at its area limit."""
    mult = sz["mult"]
    dev = 0.0
    for d in sz["devices"].values():
        copies = sum(mult.get(name, 1) for name in d["devices"])
        act = copies * (d["w"] + DEVICE_PAD_W_UM) * (d["l"] + DEVICE_PAD_L_UM)
        dev += (math.sqrt(act) + 2 * RING_UM) ** 2
    r = sz["r1"]
    strips = max(1, math.ceil(r["l"] / 20.0))
    res = strips * RES_PITCH_UM * (20.0 + 2 * RES_END_UM) + 2 * RING_UM * 30
    pnp = len(sz["pnp"]["devices"]) * PNP_CELL_UM2
    mim = sz["c1"]["mf"] * (sz["c1"]["w"] + 2 * MIM_RING_UM) * (sz["c1"]["l"] + 2 * MIM_RING_UM)
    own = (dev + res + pnp) * ROUTING_FACTOR + mim
    return {"devices_um2": dev, "res_um2": res, "pnp_um2": pnp, "mim_um2": mim, "own_mm2": own / 1e6,
            "total_mm2": own / 1e6 + buf["area_mm2"]}


# --------------------------------------------------------------------------- entry point
FIGURES = {  # name: (unit, worst 'min'|'max'|'absmax', description)
    "veb_u_v": ("V", "max", "VEB of Q1 at the design unit current"),
    "r1_mohm": ("MOhm", "min", "R1 as drawn (res_xhigh_po_0p35)"),
    "rsheet_ohm_sq": ("Ohm/sq", "min", "xhigh_po body sheet resistance per drawn square (two lengths)"),
    "c_per_area_ff_um2": ("fF/um2", "min", "MIM capacitance per drawn area (one unit of C1)"),
    "iu_ua": ("uA", "max", "unit current IU = VEB/R1"),
    "ramp_start_v": ("V", "min", "ramp start: VEB of Q2 at the ramp current"),
    "ramp_end_v": ("V", "max", "ramp at the 256th clock edge"),
    "span_v": ("V", "min", "ramp span over 256 clocks (the ADC's input range)"),
    "lsb_mv": ("mV", "min", "LSB = span / 256"),
    "slope_v_per_us": ("V/us", "min", "slope = span / (256 Tclk)"),
    "slope_dev_pct": ("%", "absmax", "slope against the design slope (sizing.yaml)"),
    "ramp_inl_lsb": ("LSB", "max", "INL of the ramp at the code transitions: the source's output characteristic"),
    "ramp_dnl_lsb": ("LSB", "max", "DNL from the source's output characteristic (no start transient)"),
    "missing_codes": ("codes", "max", "codes with DNL <= -1"),
    "end_headroom_v": ("V", "min", "source's compliance voltage minus the ramp's end (>0: saturated to the end)"),
    "margin_branch1_v": ("V", "min", "compliance of MP1 minus VEB + VGS(M1) (bias branch 1 headroom)"),
    "margin_branch2_v": ("V", "min", "VBP - (VEB + VDSAT(M2)) (bias branch 2 headroom)"),
    "ibias_ua": ("uA", "min", "the buffer's IBIAS from MPB (its limits hold at 10 uA)"),
    "reset_time_us": ("us", "max", "reset: max(MRST discharging C1, buffer slew + settle) to half an LSB"),
    "startup_us": ("us", "max", "start-up: core node G charged by IU + max(ramp node, buffer enable)"),
    "idd_gen_ua": ("uA", "max", "VDD pin: unit branches, ramp, MPB (the buffer's IBIAS), start-up pull-up"),
    "idd_total_ua": ("uA", "max", "VDD + VDDA: the generator plus the buffer at its Iq limit scaled with IBIAS"),
    "droop_lsb": ("LSB", "max", "MRST off-leakage over a conversion, in LSB"),
}


def _worst(vals: dict[str, float], how: str) -> str:
    if how == "min":
        return min(vals, key=vals.get)
    if how == "absmax":
        return max(vals, key=lambda c: abs(vals[c]))
    return max(vals, key=vals.get)


def parse_records(records: list[dict]) -> tuple[dict, tuple[np.ndarray, np.ndarray]]:
    recs, pts = {}, []
    for rec in records:
        role = rec.get("role")
        if role == "iv":
            pts.append((rec["v"], rec["i_a"]))
        elif role:
            recs[role] = rec
    missing = {"pnp", "r1", "mos", "mim"} - set(recs)
    if missing or len(pts) < 10:
        raise SimulationError(f"{DECK.name}: results missing ({', '.join(sorted(missing)) or 'I(V) sweep'})")
    pts.sort()
    return recs, (np.array([p[0] for p in pts]), np.array([p[1] for p in pts]))


def analyse(n_jobs: int | None, build: Path, progress: bool = True) -> HandResult:
    sz = load_sizing()
    k = kit_constants()
    buf = buffer_data()
    jobs = [ngspice.Job(DECK, c, deck_params(sz)) for c in hand_corners()]
    results, failures = ngspice.run_many(jobs, build / "runs", n_jobs=n_jobs, progress=progress)
    if failures:
        raise SimulationError("; ".join(str(f) for f in failures))
    per_corner = {}
    for res in results:
        recs, iv = parse_records(res.records)
        per_corner[res.job.corner.name] = corner_figures(res.job.corner, recs, iv, sz, k, buf)
    figs = []
    for name, (unit, how, desc) in FIGURES.items():
        vals = {c: f[name] for c, f in per_corner.items()}
        wc = _worst(vals, how)
        figs.append(Figure(name, vals[wc], unit, desc, wc, vals[TYPICAL]))
    # slope spread over PVT, as simulated and with the model card's resistor TC (silicon estimate)
    nom = per_corner[TYPICAL]["slope_v_per_us"]
    spread = {c: 100 * abs(f["slope_v_per_us"] / nom - 1) for c, f in per_corner.items()}
    wc = max(spread, key=spread.get)
    figs.append(Figure("slope_spread_pct", spread[wc], "%", "max |slope / slope(tt 27 C) - 1| over the hand corners",
                       wc, 0.0))
    err = abs(per_corner[TYPICAL]["slope_dev_pct"])
    figs.append(Figure("slope_nom_err_pct", err, "%", "|slope(tt 27 C) / design slope - 1|: the design point's own check",
                       TYPICAL, err))
    nom_tc = per_corner[TYPICAL]["slope_tc_v_per_us"]
    spread_tc = {c: 100 * abs(f["slope_tc_v_per_us"] / nom_tc - 1) for c, f in per_corner.items()}
    wc = max(spread_tc, key=spread_tc.get)
    figs.append(Figure("slope_spread_tc_pct", spread_tc[wc], "%",
                       "the same with the model card's xhigh_po TC applied (ngspice does not apply it)", wc, 0.0))
    inl = {c: f["ramp_inl_lsb"] for c, f in per_corner.items()}
    wc = max(inl, key=inl.get)
    figs.append(Figure("inl_lsb", inl[wc], "LSB", "ADC INL with an ideal comparator = the ramp's INL at the transitions",
                       wc, inl[TYPICAL]))
    dnl = {c: f["ramp_dnl_lsb"] for c, f in per_corner.items()}
    wc = max(dnl, key=dnl.get)
    figs.append(Figure("dnl_lsb", dnl[wc], "LSB", "ADC DNL with an ideal comparator (no start transient)", wc, dnl[TYPICAL]))
    area = area_um2(sz, buf)
    figs.append(Figure("area_gen_mm2", area["own_mm2"], "mm2",
                       f"generator alone: device groups x{ROUTING_FACTOR} routing, R1, pnps, MIM ({area['mim_um2']:.0f} um2)",
                       "-", area["own_mm2"]))
    figs.append(Figure("area_mm2", area["total_mm2"], "mm2", "generator + the buffer at its area limit", "-",
                       area["total_mm2"]))
    idis = buf["idis_na"] + 2 * per_corner[TYPICAL]["ioff_rst_pa"] * 1e-3 * 10
    figs.append(Figure("idis_27c_na", idis, "nA",
                       "disabled: the buffer at its limit + off-leakage of the generator's devices (10 x the switch's)",
                       TYPICAL, idis))
    return HandResult("ramp_gen", figs, per_corner, {"sizing": sz, "kit": k, "buffer": buf, "area": area})


# --------------------------------------------------------------------------- report
def report_sections(res: HandResult) -> list[str]:
    k, buf, sz = res.extra["kit"], res.extra["buffer"], res.extra["sizing"]
    pc = res.per_corner
    t = pc[TYPICAL]
    r_t = {c: f["r1_mohm"] for c, f in pc.items() if c.startswith("tt_")}
    tc_sim = (r_t["tt_125C_3v0"] - r_t["tt_m40C_3v0"]) / r_t["tt_27C_3v0"] / 165
    out = ["## Design point", "",
           f"Clock {sz['clock_mhz']:g} MHz, {sz['codes']} codes: conversion {t['t_conv_us']:.1f} us. IU = VEB/R1 = "
           f"{t['iu_ua']:.3f} uA at tt 27 C (R1 = {t['r1_mohm']:.3f} MOhm), ramp current {sz['ramp_units']} IU into "
           f"C1 = {t['c1_pf']:.2f} pF ({sz['c1']['mf']} MIM units of {sz['c1']['w']:g} x {sz['c1']['l']:g} um): slope "
           f"{t['slope_v_per_us'] * 1e3:.1f} mV/us, span {t['span_v']:.3f} V from {t['ramp_start_v']:.3f} V, "
           f"LSB {t['lsb_mv']:.2f} mV. The buffer gets {t['ibias_ua']:.1f} uA (MPB, {sz['mult'].get('MPB', sz['ibias_ratio'])} x {sz['devices']['mp_top']['w']:g}/{sz['devices']['mp_top']['l']:g}).",
           "", "## Per corner (VDD = 3.0 V)", "",
           "| corner | VEB (V) | IU (uA) | start (V) | end (V) | slope (mV/us) | vs design (%) | INL (LSB) | DNL (LSB) "
           "| end headroom (V) | reset (us) | start-up (us) | IDD gen (uA) |", "|---" * 14 + "|"]
    for c, f in pc.items():
        out.append(f"| {c} | {f['veb_u_v']:.3f} | {f['iu_ua']:.3f} | {f['ramp_start_v']:.3f} | {f['ramp_end_v']:.3f} | "
                   f"{f['slope_v_per_us'] * 1e3:.1f} | {f['slope_dev_pct']:+.1f} | {f['ramp_inl_lsb']:.2f} | "
                   f"{f['ramp_dnl_lsb']:.3f} | {f['end_headroom_v']:.2f} | {f['reset_time_us']:.2f} | "
                   f"{f['startup_us']:.2f} | {f['idd_gen_ua']:.1f} |")
    out += ["", "## Kit data behind it", "",
            f"- xhigh_po body: {k['rs_nom']:g} Ohm/sq nominal ({k['rs_low']:g} / {k['rs_high']:g} at the low / high "
            f"passive corners); simulated {t['rsheet_ohm_sq']:.0f} Ohm per drawn square of 0.35 um (the model's width "
            f"reduction). Model card TC: tc1 = {k['tc1']:.3g} /K, tc2 = {k['tc2']:.3g} /K2. **In ngspice R1 does not "
            f"move with temperature** ({tc_sim * 1e6:+.1f} ppm/K simulated, tt -40..125 C): the model writes the body "
            "resistance as an expression of its terminal voltages, which ngspice turns into a behavioural resistor "
            f"without the model's TC (a plain resistor with the card's tc1/tc2 would move {100 * (k['tc1'] * 100 + k['tc2'] * 1e4):+.1f} % "
            "from 25 to 125 C).",
            f"- MIM: {k['mim_ca_nom'] * 1e15:g} fF/um2 + edge {k['mim_dw_um_nom']:g} um nominal (low/high "
            f"{k['mim_ca_low'] * 1e15:g}/{k['mim_ca_high'] * 1e15:g} fF/um2); simulated {t['c_per_area_ff_um2']:.3f} fF per "
            "drawn um2 of one unit. The tt/ss/ff sections load the nominal R and C: only ll/hh/hl/lh move them.",
            f"- pnp_05v5_W3p40L3p40 at IU: VEB {pc['tt_m40C_3v0']['veb_u_v']:.3f} / {t['veb_u_v']:.3f} / "
            f"{pc['tt_125C_3v0']['veb_u_v']:.3f} V at -40 / 27 / 125 C; n Vt = {t['nvt_mv']:.1f} mV at 27 C.",
            f"- The buffer (rrio_amp's frozen limits at IBIAS = {buf['ibias_ua']:g} uA): SR >= {buf['sr_v_per_us']:g} V/us, "
            f"UGB >= {buf['ugb_mhz']:g} MHz, enable <= {buf['t_enable_us']:g} us, Iq <= {buf['iq_ua']:g} uA, area <= "
            f"{buf['area_mm2']:g} mm2; input pairs' gate area {buf['input_gate_um2']:.0f} um2 (its sizing). Speed is "
            "scaled with the IBIAS it gets here, which follows IU.",
            "", "## Slope spread", "",
            f"Over the hand corners the slope moves by up to {res.figure('slope_spread_pct').worst:.0f} % "
            f"(worst {res.figure('slope_spread_pct').corner}) against tt 27 C, because IU = VEB/R1 carries VEB's "
            "-2 mV/K and R1 and C1 move by their passive corners (R +-15 %, C about +-11 %). With the model card's "
            f"resistor TC applied, the spread would be {res.figure('slope_spread_tc_pct').worst:.0f} % "
            f"({res.figure('slope_spread_tc_pct').corner}): VEB/R with this resistor's TC of about -0.25 %/K is nearly "
            "flat in temperature on silicon. The benches see the simulated spread. The spread is a gain error of the "
            "ADC (the range moves, the codes stay evenly spaced); the range must stay inside the buffer's: the worst "
            f"end is {res.figure('ramp_end_v').worst:.3f} V ({res.figure('ramp_end_v').corner}), the lowest start "
            f"{res.figure('ramp_start_v').worst:.3f} V ({res.figure('ramp_start_v').corner}).",
            "", "## Where these equations stop holding", "",
            "- IU = VEB/R1 assumes VGS(M1) = VGS(M2): same current, same size, sources at the same voltage (same body "
            "effect). Their mismatch adds to VEB one for one (Pelgrom, 10/4 devices: sigma ~ 1.3 mV, 0.2 % of VEB).",
            "- The ramp source's current is its DC output characteristic at the design IU, scaled with the actual IU. "
            f"Above its compliance ({t['v_compliance_v']:.2f} V at tt 27 C, 3.0 V) the self-cascode leaves saturation and "
            "the slope bends: the ramp must end below it (end headroom > 0 at every corner).",
            "- The buffer's input capacitance is not in C1: it adds to C1 (a few % lower slope) and changes with the "
            "input level as its pairs hand over, which bends the ramp; the hand INL holds for the source alone. The "
            f"input pairs' gate area ({buf['input_gate_um2']:.0f} um2, ~{buf['input_gate_um2'] * t['c_per_area_ff_um2'] * 1.4e-3:.1f} "
            "pF if all of it were seen) bounds it from above; in a follower most of it is bootstrapped.",
            "- The start of the ramp is not modelled: MRST's channel charge goes onto C1 and onto Q2's emitter when "
            "it opens, and the emitter recovers through Q2 (r_e = n Vt / Iramp) over tens of ns, which widens the "
            "first codes (DNL of code 1). The benches measure it.",
            "- The buffer's own speed is its frozen limits scaled linearly with IBIAS: a first-order statement, not "
            "its design.",
            "- Start-up counts charge only (G, the ramp node) and the buffer's enable time; the start-up circuit's "
            "kick and the loop's settling are not modelled.",
            ]
    return out


def milestone_figures() -> list[str]:
    """Hand figures behind the decisions, listed in milestone1.md."""
    return ["ramp_start_v", "ramp_end_v", "slope_spread_pct", "slope_spread_tc_pct", "end_headroom_v",
            "margin_branch1_v", "margin_branch2_v", "ibias_ua", "lsb_mv"]
