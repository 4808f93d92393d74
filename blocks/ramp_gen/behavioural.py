"""Behavioural 8-bit single-slope converter driven by a ramp waveform (the simulated RAMP).

The conversion: the counter is cleared when RST falls (clock edge 0 at t_start) and counts the
clock's edges t_k = t_start + k Tclk (k = 1, 2, ...) until the comparator trips, i.e. until the
ramp first reaches the input (plus the comparator's offset; its delay moves the trip later). The
code is the number of edges before the trip, saturating at n_codes - 1. An ideal comparator and
an ideal clock by default, so the converter's errors are the ramp's.

`characterise` sweeps the input in small steps across the ramp (a ramp-input test), reads the
code transitions off the staircase and gives DNL and INL for every code (end-point LSB) and the
missing codes.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


def crossing_times(t: np.ndarray, v: np.ndarray, vin: np.ndarray, t_start: float) -> np.ndarray:
    """First time after t_start at which the ramp reaches each input level (inf if never); linear
    between samples. A ramp that dips (a glitch) trips the comparator at its first reach."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = t >= t_start
    if keep.sum() < 2:
        raise ValueError("the ramp waveform has fewer than two samples after the start")
    t, v = t[keep], v[keep]
    vmax = np.maximum.accumulate(v)
    idx = np.searchsorted(vmax, vin, side="left")
    out = np.full(len(vin), np.inf)
    ok = (idx > 0) & (idx < len(v))
    i = idx[ok]
    v0, v1 = v[i - 1], v[i]
    # v[i] is where the running maximum first reaches vin; the sample before lies below it
    frac = np.where(v1 > v0, (vin[ok] - v0) / np.where(v1 > v0, v1 - v0, 1.0), 0.0)
    out[ok] = t[i - 1] + np.clip(frac, 0.0, 1.0) * (t[i] - t[i - 1])
    out[idx == 0] = t[0]                      # already above the input at the start
    return out


def convert(t, v, vin, t_start: float, t_clk: float, n_codes: int = 256, comp_offset: float = 0.0,
            comp_delay: float = 0.0) -> np.ndarray:
    """Output codes for the input levels `vin`."""
    vin = np.atleast_1d(np.asarray(vin, float))
    tc = crossing_times(t, v, vin + comp_offset, t_start) + comp_delay
    edges = np.floor((tc - t_start) / t_clk)           # edges k >= 1 strictly before the trip
    edges = np.where(np.isclose((tc - t_start) / t_clk, np.round((tc - t_start) / t_clk), rtol=0, atol=1e-9),
                     np.round((tc - t_start) / t_clk) - 1, edges)
    return np.clip(edges, 0, n_codes - 1).astype(int)


@dataclass
class Linearity:
    codes: np.ndarray           # 0 .. n-1
    transitions: np.ndarray     # T(k), k = 1 .. n-1 (nan where a code never starts)
    dnl: np.ndarray             # DNL(k), k = 1 .. n-2, LSB
    inl: np.ndarray             # INL(k), k = 1 .. n-1, LSB
    lsb: float                  # end-point LSB, V
    missing: list[int] = field(default_factory=list)
    step: float = 0.0

    @property
    def dnl_max(self) -> float:
        return float(np.nanmax(np.abs(self.dnl)))

    @property
    def inl_max(self) -> float:
        return float(np.nanmax(np.abs(self.inl)))


def characterise(t, v, t_start: float, t_clk: float, n_codes: int = 256, steps_per_lsb: int = 64,
                 comp_offset: float = 0.0, comp_delay: float = 0.0) -> Linearity:
    """Ramp-input test of the converter: inputs from below the ramp's start to above its end in
    steps of 1/steps_per_lsb of the nominal LSB; transitions, DNL, INL and missing codes."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t_end = t_start + n_codes * t_clk
    if t[-1] < t_end:
        raise ValueError(f"the ramp waveform ends at {t[-1]:.4g} s, before the conversion's end {t_end:.4g} s")
    v_start = float(np.interp(t_start, t, v))
    v_end = float(np.interp(t_end, t, v))
    lsb_nom = (v_end - v_start) / n_codes
    if lsb_nom <= 0:
        raise ValueError("the ramp does not rise over the conversion")
    step = lsb_nom / steps_per_lsb
    vin = np.arange(v_start - 2 * lsb_nom, v_end + 2 * lsb_nom, step)
    codes = convert(t, v, vin, t_start, t_clk, n_codes, comp_offset, comp_delay)
    # transition T(k): midway between the last input below code k and the first at or above it
    trans = np.full(n_codes - 1, np.nan)
    for k in range(1, n_codes):
        hit = np.nonzero(codes >= k)[0]
        if len(hit) and hit[0] > 0:
            trans[k - 1] = 0.5 * (vin[hit[0] - 1] + vin[hit[0]])
    counts = np.bincount(codes, minlength=n_codes)
    missing = [int(c) for c in np.nonzero(counts == 0)[0]]
    if np.isnan(trans[0]) or np.isnan(trans[-1]):
        raise ValueError("the first or last code transition was not reached by the input sweep")
    lsb = (trans[-1] - trans[0]) / (n_codes - 2)
    width = counts[1:n_codes - 1] * step                  # codes 1 .. n-2
    dnl = width / lsb - 1
    ks = np.arange(1, n_codes)
    inl = (trans - (trans[0] + (ks - 1) * lsb)) / lsb
    return Linearity(np.arange(n_codes), trans, dnl, inl, lsb, missing, step)
