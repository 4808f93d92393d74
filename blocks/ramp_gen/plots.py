"""ramp_gen's datasheet plots, drawn from the ramp bench's own waveform (ramp.txt) and result line:
the ramp over a conversion, its deviation from a straight line at every code, and the behavioural
converter's DNL and INL for every code."""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from urvik.hand import load_block_module

TYPICAL = "tt_27C_3v3"
MAJOR = (0, 64, 128, 192, 256)


def _corners_to_show(runs: dict) -> list[str]:
    """The typical corner plus the corners of the highest and the lowest slope (the range's ends)."""
    names = [TYPICAL] if TYPICAL in runs else []
    by_slope = sorted(runs, key=lambda c: runs[c].values["slope_v_per_us"])
    for c in (by_slope[-1], by_slope[0]):
        if c not in names:
            names.append(c)
    return names


def _conversion(run):
    """(t, v, t_start, t_clk) of one run: the waveform and the clock's edge 0 from its result line."""
    benches = load_block_module("ramp_gen", "benches")
    t, v = benches.read_waveform(run.workdir / "ramp.txt")
    rec = run.records[0]
    return t, v, rec["te0"], rec["tclk"]


def _save(fig, path: Path) -> Path:
    fig.savefig(path, dpi=90, bbox_inches="tight")
    plt.close(fig)
    return path


def make(outcome, spec, out: Path) -> list[tuple[str, Path]]:
    out.mkdir(parents=True, exist_ok=True)
    runs = {r.corner.name: r for r in outcome.runs if r.bench.name == "ramp"}
    if not runs:
        return []
    adc = load_block_module("ramp_gen", "behavioural")
    benches = load_block_module("ramp_gen", "benches")
    n = benches.N_CODES
    show = _corners_to_show(runs)
    made = []

    # the ramp over one conversion: start-up, the ramp, reset; the major codes' clock edges marked
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.5, 6.5))
    for name in show:
        t, v, t0, tclk = _conversion(runs[name])
        line, = a1.plot(t * 1e6, v, label=name)
        tk = t0 + np.array(MAJOR) * tclk
        a1.plot(tk * 1e6, np.interp(tk, t, v), "o", color=line.get_color(), ms=4)
        vk = np.interp(t0 + np.arange(n + 1) * tclk, t, v)
        lsb = (vk[n - 1] - vk[1]) / (n - 2)
        a2.plot(np.arange(n + 1), (vk - (vk[1] + (np.arange(n + 1) - 1) * lsb)) / lsb, label=name)
    a1.set(xlabel="time (us)", ylabel="V(RAMP) (V)",
           title="RAMP over one conversion (EN rises, RST falls, 256 clocks, reset); dots: codes 0/64/128/192/256")
    a1.title.set_fontsize(9)
    a1.legend(fontsize=8)
    for k in MAJOR[1:-1]:
        a2.axvline(k, color="k", lw=0.4, ls=":")
    a2.set(xlabel="clock edge k (code transition)", ylabel="V(k) - end-point line (LSB)",
           title="the ramp's deviation from a straight line at every clock edge")
    a2.title.set_fontsize(9)
    a2.legend(fontsize=8)
    made.append(("Ramp waveform and its linearity", _save(fig, out / "ramp.png")))

    # behavioural converter: DNL and INL for every code, the worst corners and the typical one
    lin = {c: adc.characterise(*_conversion(r), n, benches.STEPS_PER_LSB) for c, r in runs.items()}
    worst_dnl = max(lin, key=lambda c: lin[c].dnl_max)
    worst_inl = max(lin, key=lambda c: lin[c].inl_max)
    names = list(dict.fromkeys([TYPICAL, worst_dnl, worst_inl]))
    names = [c for c in names if c in lin]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for name in names:
        li = lin[name]
        a1.plot(np.arange(1, n - 1), li.dnl, lw=0.8, label=f"{name} (max {li.dnl_max:.3f})")
        a2.plot(np.arange(1, n), li.inl, lw=0.8, label=f"{name} (max {li.inl_max:.3f})")
    for a, row in ((a1, "dnl_lsb"), (a2, "inl_lsb")):
        lim = spec.row(row).limit.value
        a.axhline(lim, color="r", lw=0.6, ls="--")
        a.axhline(-lim, color="r", lw=0.6, ls="--")
        a.legend(fontsize=8)
    a1.set(ylabel="DNL (LSB)", title=f"8-bit single-slope converter on the simulated ramp ({len(lin)} corners; "
                                     "typical and worst shown; dashed: limits)")
    a1.title.set_fontsize(9)
    a2.set(xlabel="code", ylabel="INL (LSB)")
    made.append(("DNL and INL of every code (behavioural converter)", _save(fig, out / "dnl_inl.png")))

    # over corners: worst |DNL| and |INL| and the slope against temperature
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.4))
    temps = np.array([runs[c].corner.temp_c for c in lin])
    a1.plot(temps, [lin[c].dnl_max for c in lin], "o", ms=4, label="max |DNL|")
    a1.plot(temps, [lin[c].inl_max for c in lin], "s", ms=4, label="max |INL|")
    a1.set(xlabel="temperature (C)", ylabel="LSB", title="per corner")
    a1.legend(fontsize=8)
    a2.plot(temps, [runs[c].values["slope_v_per_us"] * 1e3 for c in lin], "o", ms=4)
    a2.set(xlabel="temperature (C)", ylabel="slope (mV/us)", title="ramp slope per corner")
    made.append(("Linearity and slope over the corners", _save(fig, out / "corners.png")))
    return made
