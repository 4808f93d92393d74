"""rrio_amp's datasheet plots, drawn from the benches' own wrdata files and result lines."""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TYPICAL = "tt_27C_3v3"
EXTREMES = ("ss_125C_3v0", "ff_m40C_3v6")


def _table(path: Path) -> dict[str, np.ndarray]:
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def _runs(outcome, bench):
    return {r.corner.name: r for r in outcome.runs if r.bench.name == bench}


def _save(fig, out: Path, name: str) -> Path:
    path = out / f"{name}.png"
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def _finish(ax, xlabel: str, ylabel: str, title: str, legend: bool = True) -> None:
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    if legend:
        ax.legend(fontsize=8)


def make(outcome, spec, out: Path) -> list[tuple[str, Path]]:
    out.mkdir(parents=True, exist_ok=True)
    made = []
    lg = _runs(outcome, "loopgain")
    if lg:
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
        for name in (TYPICAL, *EXTREMES):
            if name in lg and (lg[name].workdir / "bode.txt").is_file():
                d = _table(lg[name].workdir / "bode.txt")
                a1.semilogx(d["freq"], d["tdb"], label=name)
                a2.semilogx(d["freq"], d["tph"], label=name)
                v = lg[name].values
                ugb, pm = v["ugb_mhz"], v["pm_mid_deg"]          # the curve is the mid-range one
                if ugb == ugb and pm == pm:                      # a figure not measured is not drawn
                    a2.plot([ugb * 1e6], [pm - 180], "o")
                    a2.annotate(f"PM {pm:.0f} deg", (ugb * 1e6, pm - 180),
                                textcoords="offset points", xytext=(5, 5), fontsize=8)
        a1.axhline(0, color="k", lw=0.5)
        a2.axhline(-180, color="k", lw=0.5)
        a1.set_ylabel("loop gain (dB)")
        a2.set_ylabel("phase (deg)")
        a2.set_xlabel("frequency (Hz)")
        a1.legend(fontsize=8)
        a1.set_title("Loop gain of the unity-gain buffer (Tian probe), Vcm = VDD/2")
        made.append(("Loop gain", _save(fig, out, "loopgain")))
    cm = _runs(outcome, "cmsweep")
    if TYPICAL in cm:
        recs = sorted(cm[TYPICAL].records, key=lambda r: r["vcm"])
        x = [r["vcm"] for r in recs]
        fig, axs = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
        axs[0].plot(x, [r["vos_mv"] for r in recs], "o-")
        axs[0].set_ylabel("offset (mV)")
        axs[1].plot(x, [r["ugb_mhz"] for r in recs], "o-")
        axs[1].set_ylabel("UGB (MHz)")
        axs[2].plot(x, [r["dc_gain_db"] for r in recs], "o-")
        axs[2].set_ylabel("DC gain (dB)")
        axs[2].set_xlabel("input common mode (V), output held at VDD/2")
        axs[0].set_title(f"Input common-mode sweep, {TYPICAL}: the pairs hand over mid-range")
        made.append(("Input common-mode sweep", _save(fig, out, "cmsweep")))
    sw = _runs(outcome, "swing")
    if sw:
        fig, ax = plt.subplots(figsize=(7, 3.5))
        for name in (TYPICAL, *EXTREMES):
            if name in sw:
                recs = sorted(sw[name].records, key=lambda r: r["vout"])
                ax.plot([r["vout"] for r in recs], [r["gain_db"] for r in recs], ".-", label=name)
        ax.axhline(60, color="r", lw=0.8, ls="--", label="bound 60 dB")
        _finish(ax, "output (V)", "open-loop gain (dB)", "Output swing at the rated load (10 pF || 100 kOhm to VDD/2)")
        made.append(("Output swing", _save(fig, out, "swing")))
    sl = _runs(outcome, "slew")
    if TYPICAL in sl:
        d = _table(sl[TYPICAL].workdir / "slew.txt")
        fig, ax = plt.subplots(figsize=(7, 3.5))
        t = d["time"] * 1e6
        ax.plot(t, d["v(inp)"], label="input")
        ax.plot(t, d["v(out)"], label="output")
        v = sl[TYPICAL].values
        _finish(ax, "time (us)", "V", f"Large step, {TYPICAL}: SR rise {v['sr_rise_v_per_us']:.1f} V/us, "
                f"fall {v['sr_fall_v_per_us']:.1f} V/us")
        made.append(("Slew", _save(fig, out, "slew")))
    th = _runs(outcome, "thd")
    if TYPICAL in th and (th[TYPICAL].workdir / "thd_spectrum.txt").is_file():
        d = _table(th[TYPICAL].workdir / "thd_spectrum.txt")
        fig, ax = plt.subplots(figsize=(7, 3.5))
        m = d["freq"] <= 100e3
        ax.plot(d["freq"][m] / 1e3, d["mag_db"][m] - d["mag_db"][m].max())
        _finish(ax, "frequency (kHz)", "dBc", f"Output spectrum, 10 kHz, {TYPICAL}: THD {th[TYPICAL].values['thd_db']:.1f} dB",
                legend=False)
        made.append(("THD spectrum", _save(fig, out, "thd")))
    nz = _runs(outcome, "noise")
    if nz:
        fig, ax = plt.subplots(figsize=(7, 3.5))
        for name in (TYPICAL, *EXTREMES):
            if name in nz:
                d = _table(nz[name].workdir / "noise.txt")
                ax.loglog(d["freq"], d["nd"] * 1e9, label=name)
        _finish(ax, "frequency (Hz)", "nV/rtHz", "Input-referred noise density")
        made.append(("Noise", _save(fig, out, "noise")))
    ps = _runs(outcome, "psrr_cmrr")
    if TYPICAL in ps:
        fig, ax = plt.subplots(figsize=(7, 3.5))
        for f, lab in (("psrr.txt", "psrr_db"), ("cmrr.txt", "cmrr_db")):
            d = _table(ps[TYPICAL].workdir / f)
            ax.semilogx(d["freq"], d[lab], label=lab.split("_")[0].upper())
        _finish(ax, "frequency (Hz)", "dB", f"Supply and common-mode rejection, {TYPICAL}")
        made.append(("PSRR and CMRR", _save(fig, out, "psrr_cmrr")))
    su = _runs(outcome, "startup")
    if TYPICAL in su:
        d = _table(su[TYPICAL].workdir / "startup.txt")
        v = su[TYPICAL].values
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5))
        t = d["time"] * 1e6
        a1.plot(t, d["v(en)"], label="EN")
        a1.plot(t, d["v(out)"], label="OUT")
        a1.legend(fontsize=8)
        a1.set_ylabel("V")
        vf = next(r["vfinal"] for r in su[TYPICAL].records if "vfinal" in r)   # the enabled operating point
        a2.plot(t, (d["v(out)"] - vf) / vf * 100)
        a2.axhline(0.1, color="r", ls="--", lw=0.8)
        a2.axhline(-0.1, color="r", ls="--", lw=0.8)
        a2.set_ylim(-1, 1)
        a2.set_ylabel("error (%)")
        a2.set_xlabel("time (us)")
        a1.set_title(f"Enable to settled (0.1 % band), {TYPICAL}: {v['t_enable_settled_us']:.2f} us")
        made.append(("Start-up", _save(fig, out, "startup")))
    mc = [r for r in outcome.runs if r.bench.name == "offset_mc"]
    if mc:
        fig, ax = plt.subplots(figsize=(7, 3.5))
        for r in mc:
            groups = {}
            for rec in r.records:
                groups.setdefault(rec["vcm"], []).append(rec["vos_mv"])
            for vcm, vals in sorted(groups.items()):
                ax.hist(vals, bins=25, alpha=0.5, label=f"{r.corner.name}, Vcm {vcm:g} V (n={len(vals)})")
        _finish(ax, "input offset (mV)", "samples", "Monte Carlo offset (device mismatch, fixed seed)")
        made.append(("Monte Carlo offset", _save(fig, out, "offset_mc")))
    return made
