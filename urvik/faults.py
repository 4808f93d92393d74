"""Planted faults, always on copies under build/, never on sources (layout kinds: layout_faults.py).

`scale_devices` writes a copy of a netlist with chosen devices' widths scaled (the schematic
fault: a device mis-sized). `shrink_until_fail` shrinks devices step by step, runs the benches that
measure one spec row at one corner on each copy, and reports where the check first fails."""

from __future__ import annotations

import json
import random
import re
from dataclasses import dataclass
from pathlib import Path

from . import BLOCKS, spec
from .bench import dut_of, run_benches
from .corners import Corner
from .errors import UrvikError
from .report import write_atomic

MIN_W_PER_FINGER_UM = 0.42          # the g5v0d10v5 models' narrowest bin


def scale_devices(netlist: Path, factors: dict[str, float], out: Path) -> Path:
    text = netlist.read_text()
    joined = re.sub(r"\n\+", " \\\n+", text)   # keep continuation lines attached to their device
    for name, k in factors.items():
        pat = re.compile(rf"^(X{re.escape(name)} .*?)( W=)([0-9.eE+-]+)(.*?)( nf=)(\d+)", re.M | re.S)
        m = pat.search(text)
        if not m:
            raise UrvikError(f"{netlist}: no device X{name} to resize")
        w = float(m[3]) * k
        nf = int(m[6])
        if w / nf < MIN_W_PER_FINGER_UM:
            raise UrvikError(f"X{name}: W={w:g} um over {nf} fingers is below the models' {MIN_W_PER_FINGER_UM} um")
        text = text[:m.start(3)] + f"{w:.4g}" + text[m.end(3):]
    write_atomic(out, text)
    return out


@dataclass
class ShrinkStep:
    k: float
    value: float
    passes: bool


def shrink_until_fail(block: str, devices: list[str], steps: list[float], row: str, bench: str, corner: Corner,
                      build: Path, n_jobs: int | None = None) -> tuple[list[ShrinkStep], float | None]:
    """Scale `devices` by each k in `steps`; the row's value per step and the first k that fails."""
    s = spec.load(BLOCKS / block / "spec.yaml")
    limit = s.row(row).limit
    base = dut_of(block, build / block)
    results = []
    for k in steps:
        net = scale_devices(base.netlist, {d: k for d in devices}, build / block / "faults" / f"shrink_{k:g}" / base.netlist.name)
        dut = type(base)(net, base.subckt, base.pins, base.pinmap)
        out = run_benches(block, corner.name, build / block / "faults" / f"shrink_{k:g}", n_jobs=n_jobs,
                          only=[bench], dut=dut, progress=False)
        if out.failures:
            raise UrvikError(f"fault run at k={k:g} did not complete: {out.failures[0]}")
        value = out.runs[0].values[row]
        results.append(ShrinkStep(k, value, limit.passes(value)))
    first_fail = next((st.k for st in results if not st.passes), None)
    return results, first_fail


# ------------------------------------------------------------------------------------------ all kinds

@dataclass
class Outcome:
    kind: str
    where: str
    check: str
    caught: bool
    detail: str


def block_faults(block: str):
    """The block's own fault definitions (blocks/<b>/faults.py): a block without that file has no
    planted faults yet (an unmet item: urvik/unmet.py)."""
    from .hand import load_block_module
    return load_block_module(block, "faults")


def _row_run(block: str, devices: dict[str, float], bench: str, row: str, which: str, tag: str,
             build: Path, n_jobs: int | None) -> float:
    """The row's value from one bench over the corner set `which` (one corner: the CI Monte Carlo
    corner for the offset, tt otherwise) on a copy of the netlist with `devices` scaled."""
    base = dut_of(block, build / block)
    net = base.netlist if not devices else scale_devices(
        base.netlist, devices, build / block / "faults" / tag / base.netlist.name)
    dut = type(base)(net, base.subckt, base.pins, base.pinmap)
    out = run_benches(block, which, build / block / "faults" / tag, n_jobs=n_jobs, only=[bench], dut=dut,
                      progress=False)
    if out.failures:
        raise UrvikError(f"fault run {tag} did not complete: {out.failures[0]}")
    if len(out.runs) != 1:
        raise UrvikError(f"fault run {tag}: expected one run of {bench}, got {len(out.runs)}")
    return out.runs[0].values[row]


def run_all(block: str, build: Path, n_jobs: int | None = None, per_kind: int = 3, echo=print) -> dict:
    """Plant every fault kind (schematic: CG shrink, input and output device mis-sized; layout:
    short, open, spacing, resize) and check that each is caught and the unfaulted block passes."""
    from . import layout_faults, signoff
    from .corners import parse
    s = spec.load(BLOCKS / block / "spec.yaml")
    fx = block_faults(block)
    rng = random.Random(fx.SCHEMATIC_SEED)
    results: list[Outcome] = []
    clean: dict[str, bool] = {}

    def record(o: Outcome):
        results.append(o)
        echo(f"{o.kind:14s} {o.where:58s} {o.check:14s} {'caught' if o.caught else 'MISSED':7s} {o.detail}")

    # unfaulted layout: built from its script, both DRC decks clean, LVS match
    signoff.build(block, copy_back=False)
    for name, fn in (("drc_magic", signoff.drc_magic), ("drc_klayout", signoff.drc_klayout), ("lvs", signoff.lvs)):
        r = fn(block)
        clean[name] = r["passed"]
        echo(f"{'unfaulted':14s} {'layout':58s} {name:14s} {'PASS' if r['passed'] else 'FAIL':7s} {r.get('reason', '')}")
    # schematic faults at tt (mismatch at tt_mm): the clean value of each row first
    tt = parse("tt_27C_3v3")
    for kind, (k, row, bench) in fx.MISSIZE.items():
        limit = s.row(row).limit
        which = "ci" if bench == "offset_mc" else tt.name      # offset: the CI Monte Carlo (tt_mm, MC_SAMPLES_CI samples)
        corner = "tt_mm_27C_3v3 (CI MC)" if bench == "offset_mc" else tt.name
        key = f"clean_{row}"
        if key not in clean:
            v0 = _row_run(block, {}, bench, row, which, "clean_" + bench, build, n_jobs)
            clean[key] = limit.passes(v0)
            echo(f"{'unfaulted':14s} {'schematic @ ' + corner:58s} {row:14s} "
                 f"{'PASS' if clean[key] else 'FAIL':7s} {v0:.3g} (limit {limit})")
        devs = rng.choice(fx.INPUT_PAIRS) if kind == "input" else (rng.choice(fx.OUTPUT_DEVICES),)
        v = _row_run(block, {d: k for d in devs}, bench, row, which, f"{kind}_{'_'.join(devs)}", build, n_jobs)
        record(Outcome(f"{kind} mis-sized", f"{'/'.join(devs)} W x{k:g} (schematic copy)", row,
                       not limit.passes(v), f"{row} = {v:.3g} (limit {limit}) @ {corner}"))
    steps, first = shrink_until_fail(block, list(fx.CG_DEVICES), fx.CG_STEPS, "pm_deg", "loopgain", tt, build, n_jobs)
    hand_k = _hand_cg_prediction(block, build, n_jobs)
    record(Outcome("CG shrink", "/".join(fx.CG_DEVICES) + " W x" + "/".join(f"{st.k:g}" for st in steps), "pm_deg",
                   bool(steps) and steps[0].passes and first is not None,
                   f"PM {' '.join(f'{st.value:.0f}' for st in steps)} deg; first fails at k={first}"
                   + (f"; hand analysis predicts k={hand_k:.2f}" if hand_k else
                      "; hand analysis: no prediction (its model is below 60 deg already at k=1)")))
    # layout faults, places picked by the seed from the unfaulted layout
    for i, f in enumerate(layout_faults.pick(block, per_kind)):
        od = layout_faults.plant(block, f, f"{f.kind}_{i}")
        if f.check == "DRC":
            a, b = signoff.drc_magic(block, od), signoff.drc_klayout(block, od)
            caught = not a["passed"] and not b["passed"]
            detail = f"magic {a['errors']}, klayout {b['errors']} errors: " + ", ".join(
                list(a["rules"])[:1] + list(b["rules"])[:1])
        else:
            r = signoff.lvs(block, od)
            reason = r.get("reason") or "LVS matched"
            caught = (not r["passed"]) and (f.kind != "resize" or "property errors" in reason)
            detail = reason
        record(Outcome(f.kind, f.where, f.check, caught, detail))
    passed = all(clean.values()) and all(o.caught for o in results)
    report = {"block": block, "passed": passed, "clean": clean,
              "cg_shrink": {"steps": [(st.k, st.value, st.passes) for st in steps], "first_fail_k": first,
                            "predicted_k": hand_k},
              "faults": [o.__dict__ for o in results]}
    write_atomic(build / block / "faults" / "report.json", json.dumps(report, indent=1))
    return report


def _hand_cg_prediction(block: str, build: Path, n_jobs: int | None = None) -> float | None:
    """k (width factor of M25/M26) below which the hand analysis predicts PM < 60 deg."""
    from .hand import load_block_module
    res = load_block_module(block, "hand").analyse(n_jobs=n_jobs, build=build / block / "faults" / "hand",
                                                   progress=False)
    cross = (res.extra.get("cg_shrink") or {}).get("cross")
    return cross.get("k") if cross else None
