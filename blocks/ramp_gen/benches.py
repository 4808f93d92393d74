"""ramp_gen's benches: which schematic, which corners, which parameters, and how each run's
URVIK lines (and its RAMP waveform, for the behavioural converter) become spec-row values.
The bench itself is the xschem schematic xschem/tb_ramp.sch."""

from __future__ import annotations

from pathlib import Path

import numpy as np
import yaml

from urvik.bench import Bench
from urvik.corners import Corner, corner_set, parse
from urvik.hand import load_block_module

HERE = Path(__file__).resolve().parent
DUT = dict(schematic="xschem/ramp_gen.sch", subckt="ramp_gen", pins=("VDD", "VDDA", "VSS", "EN", "RST", "RAMP"))

_SZ = yaml.safe_load((HERE / "sizing.yaml").read_text())
CLOCK_HZ = _SZ["clock_mhz"] * 1e6
N_CODES = int(_SZ["codes"])
SLOPE_DESIGN = _SZ["slope_design_v_per_us"]
CL_F = 2e-12              # RAMP's load: the comparator's input and wiring (spec conditions)
T_EN = 0.5e-6             # EN rises (RST high)
T_WAIT = 8e-6             # start-up allowance before RST falls (start-up limit 5 us)
T_AFTER = 4e-6            # observed after RST rises (reset limit 2 us)
STEPS_PER_LSB = 64        # input sweep of the behavioural converter
NOMINAL = "tt_27C_3v3"
NOM = parse(NOMINAL)

#: The passive corners that move R1 and C1 (the slope): ll = highest slope (with -40 C: the
#: highest end), hh = lowest slope (with 125 C: the smallest LSB and the lowest start).
CI_EXTRA = ("ll_m40C_3v0", "hh_125C_3v0")
RC_FULL = [Corner(p, t, v) for p in ("ll", "hh", "hl", "lh") for t in (-40, 27, 125) for v in (3.0, 3.3, 3.6)]


def corners(which: str) -> list[Corner]:
    """The kit's sets plus the passive corners: two in CI, all twelve (x 3 supplies) in full."""
    base = corner_set(which)
    if which == "ci":
        return base + [parse(n) for n in CI_EXTRA]
    if which == "full":
        return base + RC_FULL
    return base


def timing(c: Corner) -> dict:
    t_clk = 1 / CLOCK_HZ
    t0 = T_EN + T_WAIT
    t_r = t0 + 2.5e-9 + N_CODES * t_clk
    return {"t_en": T_EN, "t0": t0, "tclk": t_clk, "t_r": round(t_r, 12), "tend": round(t_r + T_AFTER, 12)}


def params(c: Corner) -> dict:
    tm = timing(c)
    return {"cl": CL_F, "t_en": tm["t_en"], "t0": tm["t0"], "tclk": tm["tclk"], "t_r": tm["t_r"]}


def variables(c: Corner, which: str) -> dict:
    tm = timing(c)
    return {"urvik_ten": f"{tm['t_en']:g}", "urvik_t0": f"{tm['t0']:g}", "urvik_tclk": f"{tm['tclk']:g}",
            "urvik_ncodes": N_CODES, "urvik_tend": f"{tm['tend']:g}"}


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """wrdata with a header line (wr_vecnames) and one scale: time, v(ramp)."""
    if not path.is_file():
        raise ValueError(f"{path.name} not written by the bench")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise ValueError(f"{path.name}: no ramp waveform in it")
    return data[:, 0], data[:, 1]


def behavioural(t: np.ndarray, v: np.ndarray, t_start: float, t_clk: float):
    adc = load_block_module("ramp_gen", "behavioural")
    return adc.characterise(t, v, t_start, t_clk, N_CODES, STEPS_PER_LSB)


def reduce_ramp(c: Corner, recs, workdir: Path):
    if len(recs) != 1:
        raise ValueError(f"expected one URVIK line from the ramp bench, got {len(recs)}")
    v = recs[0]
    out = {
        "ramp_start_v": v["vstart"], "ramp_end_v": v["vend"], "slope_v_per_us": v["slope_v_per_us"],
        "slope_mv_per_us": 1e3 * v["slope_v_per_us"],
        "slope_vs_design_pct": 100 * (v["slope_v_per_us"] / SLOPE_DESIGN - 1),
        "ramp_inl_lsb": v["ramp_inl_lsb"], "dnl_major_lsb": v["dnl_major_lsb"], "lsb_mv": v["lsb_mv"],
        "reset_time_us": v["reset_us"], "startup_us": v["startup_us"],
        "idd_gen_ua": v["idd_gen_ua"], "idd_buf_ua": v["idd_buf_ua"], "idd_total_ua": v["idd_total_ua"],
        "idis_na": v["idis_na"],
        "v_code0": v["v0"], "v_code1": v["v1"], "v_code63": v["v63"], "v_code64": v["v64"], "v_code127": v["v127"],
        "v_code128": v["v128"], "v_code191": v["v191"], "v_code192": v["v192"], "v_code255": v["v255"],
        "w_code1_lsb": v["w1"], "w_code63_lsb": v["w63"], "w_code127_lsb": v["w127"], "w_code191_lsb": v["w191"],
        "w_code254_lsb": v["w254"], "t_err64_clk": v["terr64_clk"], "t_err128_clk": v["terr128_clk"],
        "t_err192_clk": v["terr192_clk"],
    }
    if (c.process, c.temp_c, c.vdd_v) == (NOM.process, NOM.temp_c, NOM.vdd_v):   # with or without mismatch
        out["slope_nom_err_pct"] = abs(out["slope_vs_design_pct"])
    if c.temp_c == 27:
        out["idis_27c_na"] = v["idis_na"]
    # the behavioural 8-bit converter on this corner's simulated RAMP
    t, vr = read_waveform(workdir / "ramp.txt")
    lin = behavioural(t, vr, v["te0"], v["tclk"])
    out.update({"dnl_lsb": lin.dnl_max, "inl_lsb": lin.inl_max, "missing_codes": float(len(lin.missing)),
                "adc_lsb_mv": lin.lsb * 1e3})
    return out


#: the corners across_corners compares with (a Monte Carlo sample of slope_spread_pct is set beside them)
ACROSS_REFERENCE = (NOMINAL,)


def across_corners(values: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Rows that compare corners: the slope's spread against the nominal corner's slope."""
    nom = values.get(NOMINAL, {}).get("slope_v_per_us")
    if not nom:
        return {}
    return {c: {"slope_spread_pct": 100 * abs(v["slope_v_per_us"] / nom - 1)}
            for c, v in values.items() if "slope_v_per_us" in v}


BENCHES = [
    Bench("ramp", "xschem/tb_ramp.sch",
          ("ramp_start_v", "ramp_end_v", "slope_nom_err_pct", "slope_spread_pct", "ramp_inl_lsb", "dnl_major_lsb",
           "reset_time_us", "startup_us", "idd_gen_ua", "idd_total_ua", "idis_27c_na", "dnl_lsb", "inl_lsb",
           "missing_codes"),
          corners, params, variables, reduce_ramp),
]

#: The datasheet's per-corner tables (the bench reports too many values for one table).
DATASHEET_TABLES = {
    "range, slope and linearity": ["ramp_start_v", "ramp_end_v", "slope_mv_per_us", "slope_vs_design_pct",
                                   "slope_spread_pct", "lsb_mv", "ramp_inl_lsb", "dnl_lsb", "inl_lsb",
                                   "missing_codes"],
    "ramp at the major codes (V)": ["v_code0", "v_code1", "v_code63", "v_code64", "v_code127", "v_code128",
                                    "v_code191", "v_code192", "v_code255"],
    "code widths (LSB) and crossing times (clocks late) at the major codes": [
        "dnl_major_lsb", "w_code1_lsb", "w_code63_lsb", "w_code127_lsb", "w_code191_lsb", "w_code254_lsb",
        "t_err64_clk", "t_err128_clk", "t_err192_clk"],
    "timing and supply": ["startup_us", "reset_time_us", "idd_gen_ua", "idd_buf_ua", "idd_total_ua", "idis_na"],
}
