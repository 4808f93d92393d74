"""Shared hand-analysis math: physical constants, Pelgrom mismatch, loop metrics of a rational
transfer function, and the common-gate (current-buffer) compensated output stage of reference
000 (eqs. 4-7), exact and approximate."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


# --------------------------------------------------------------------------- mismatch
def pelgrom_coefficients(models_global: Path) -> dict[str, float]:
    """A_VT (V*um) per device from the kit's `sw_mm_vth0_<device> = <value>` lines.

    The kit applies sigma(dVth) = sw_mm_vth0 / sqrt(W*L*mult) per device, with W and L in um, so
    the coefficient is the Pelgrom A_VT of one device in V*um."""
    text = models_global.read_text()
    found = {m[1]: float(m[2]) for m in re.finditer(r"sw_mm_vth0_(\S+?)\s*=\s*([-+0-9.eE]+)", text)}
    if not found:
        raise ValueError(f"{models_global}: no sw_mm_vth0_* mismatch coefficients found")
    return found


def sigma_vth(a_vt: float, w_um: float, l_um: float, mult: int = 1) -> float:
    return a_vt / math.sqrt(w_um * l_um * mult)


# --------------------------------------------------------------------------- loop metrics
@dataclass
class LoopMetrics:
    dc_gain_db: float
    ugb_hz: float
    pm_deg: float
    gm_db: float          # gain margin; inf where the phase never reaches -180 deg


def loop_metrics(num: np.ndarray, den: np.ndarray, f_lo: float = 1e-2, f_hi: float = 1e11,
                 points: int = 4000) -> LoopMetrics:
    """Metrics of a loop gain T(s)=num/den (T(0) > 0, negative feedback applied outside)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    s = 2j * math.pi * f
    t = np.polyval(num, s) / np.polyval(den, s)
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * round(phase[0] / 360)       # start near 0 deg
    # the LAST 0 dB crossing: a loop whose gain peaks back above 0 dB is judged where it finally
    # falls below, not where it first touches 0 dB (under-damped non-dominant poles)
    above = np.nonzero(mag_db >= 0)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("loop gain does not cross 0 dB inside the frequency range")
    i = above[-1] + 1
    x = mag_db[i - 1] / (mag_db[i - 1] - mag_db[i])
    ugb = 10 ** (math.log10(f[i - 1]) + x * (math.log10(f[i]) - math.log10(f[i - 1])))
    ph_ugb = phase[i - 1] + x * (phase[i] - phase[i - 1])
    cross = np.nonzero(phase <= -180)[0]
    gm_db = math.inf
    if len(cross) and cross[0] > 0:
        j = cross[0]
        y = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        gm_db = -(mag_db[j - 1] + y * (mag_db[j] - mag_db[j - 1]))
    return LoopMetrics(float(mag_db[0]), ugb, 180 + ph_ugb, gm_db)


# --------------------------------------------------------------------------- CG compensated stage
def cg_stage_tf(gm_out: float, gm_cg: float, rs: float, rl: float, cl: float, cc: float,
                c1: float = 0.0, cx: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Vout/Iin of the output stage with common-gate compensation ("A Rail-to-Rail Input/Output Amplifier Using Common-Gate Frequency Compensation", Fig. 1b).

    Nodes: v1 (output-device gate, Rs || C1, fed by Iin), vx (common-gate source, Cx), vout (RL || CL).
    Cc runs from vout to vx; the common-gate device (transconductance gm_cg, gate at AC ground)
    carries the Cc current into v1. With c1 = cx = 0 this is eq. (4) with g_m26 = gm_cg:
        Vout/Iin = -gm24 Rs RL (gm26 + Cc s) / (RL CL Cc s^2 + ((1+gm24 Rs) gm26 RL Cc + Cc + gm26 RL CL) s + gm26)
    Returned as numerator/denominator coefficient arrays in falling powers of s (sign included).
    """
    g1 = np.array([c1, 1.0 / rs])                      # Rs || C1
    d = np.array([cc + cx, gm_cg])                     # gm_cg + s(Cc + Cx)
    yl = np.array([cl, 1.0 / rl])                      # RL || CL
    num = -gm_out * d
    den = np.polyadd(np.array([gm_out * gm_cg * cc, 0.0]),
                     np.polymul(g1, np.polyadd(np.polymul(yl, d), np.polymul([cc, 0.0], [cx, gm_cg]))))
    return num, den


def eq4_tf(gm24, gm26, rs, rl, cl, cc):
    """Eq. (4) of "A Rail-to-Rail Input/Output Amplifier Using Common-Gate Frequency Compensation" written out literally (the check on cg_stage_tf)."""
    num = -gm24 * rs * rl * np.array([cc, gm26])
    den = np.array([rl * cl * cc, (1 + gm24 * rs) * gm26 * rl * cc + cc + gm26 * rl * cl, gm26])
    return num, den


def eq5_zero(gm26, cc):
    """Left-half-plane zero, rad/s (magnitude of z = -gm26/Cc)."""
    return gm26 / cc


def eq6_p1(gm24, rl, rs, cc):
    """Dominant pole, rad/s (magnitude of p1 = -1/(gm24 RL Rs Cc))."""
    return 1.0 / (gm24 * rl * rs * cc)


def eq7_p2(gm24, gm26, rs, cl, cc):
    """Output pole for large RL, rad/s (magnitude of p2 = -gm26(1+Rs gm24)/CL - gm26/Cc)."""
    return gm26 * (1 + rs * gm24) / cl + gm26 / cc


def exact_poles_zero(num: np.ndarray, den: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Magnitudes of poles and zeros (rad/s), sorted ascending."""
    return np.sort(np.abs(np.roots(den))), np.sort(np.abs(np.roots(num)))


def approx_errors(gm24, gm26, rs, rl, cl, cc, c1=0.0, cx=0.0) -> dict[str, float]:
    """Relative errors of eqs. (5)-(7) against the exact roots of the stage's transfer function
    (eq. 4 when c1 = cx = 0, the extended model otherwise). p2 is compared with the exact
    non-dominant root nearest to it (its magnitude)."""
    num, den = cg_stage_tf(gm24, gm26, rs, rl, cl, cc, c1, cx)
    poles, zeros = exact_poles_zero(num, den)
    z, p1, p2 = eq5_zero(gm26, cc), eq6_p1(gm24, rl, rs, cc), eq7_p2(gm24, gm26, rs, cl, cc)
    return {
        "z": abs(zeros[0] / z - 1),
        "p1": abs(poles[0] / p1 - 1),
        "p2": abs(poles[1] / p2 - 1),
    }


def validity_boundary(param: str, values, tol: float = 0.1, **kw) -> dict[str, float | None]:
    """Sweep one argument of approx_errors over `values` (ascending); for each equation return the
    first value from which the error stays within `tol` up to the end of the sweep (None: never)."""
    errs = [approx_errors(**{**kw, param: v}) for v in values]
    out = {}
    for key in ("z", "p1", "p2"):
        good = [e[key] <= tol for e in errs]
        first = None
        for i in range(len(values) - 1, -1, -1):
            if not good[i]:
                break
            first = values[i]
        out[key] = first
    return out
