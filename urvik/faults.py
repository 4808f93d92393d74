"""Planted faults, always on copies under build/, never on sources.

`scale_devices` writes a copy of a netlist with chosen devices' widths scaled (the schematic
fault: a device mis-sized). `shrink_until_fail` shrinks devices step by step, runs the benches that
measure one spec row at one corner on each copy, and reports where the check first fails."""

from __future__ import annotations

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
