"""Benches: xschem schematics netlisted in batch, then run by ngspice over corners.

A block declares its benches in `blocks/<name>/benches.py`:

    DUT = dict(schematic="xschem/rrio_amp.sch", subckt="rrio_amp", pins=(...))
    BENCHES = [Bench(name, schematic, rows, corners, params, variables, reduce), ...]

`run_benches` netlists each schematic once (xschem, the block's xschemrc), runs every
(bench, corner) job in parallel and hands each bench's results to its `reduce`, which returns
{row: value} for that corner (`reduce(corner, records)`, or `reduce(corner, records, workdir)`
when it also reads files the run wrote, such as a wrdata waveform). A block may define
`across_corners({corner: values}) -> {corner: {row: value}}` in benches.py for rows that compare
corners (a spread against the nominal corner). Runs that fail are kept as failures, never dropped.
"""

from __future__ import annotations

import inspect
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import BLOCKS, tools
from .corners import Corner, corner_set
from .dut import Dut
from .errors import SimulationError, UrvikError
from .ngspice import Job, Result, run_many


@dataclass
class Bench:
    name: str
    schematic: str                                   # relative to the block folder
    rows: tuple[str, ...]                            # spec rows it measures
    corners: Callable[[str], list[Corner]]           # corner set name -> corners for this bench
    params: Callable[[Corner], dict] = lambda c: {}
    variables: Callable[[Corner, str], dict] = lambda c, which: {}
    reduce: Callable[[Corner, list[dict]], dict[str, float]] = lambda c, recs: {}


def pvt(which: str) -> list[Corner]:
    return corner_set(which)


@dataclass
class BenchRun:
    bench: Bench
    corner: Corner
    values: dict[str, float]
    records: list[dict]
    workdir: Path
    elapsed_s: float


@dataclass
class Outcome:
    runs: list[BenchRun] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    wall_s: float = 0.0
    sim_s: float = 0.0


def xschem_netlist(block_dir: Path, schematic: str, out_dir: Path, subckt: bool = False) -> Path:
    """Netlist one schematic with xschem in batch; the netlist path, or UrvikError with xschem's words."""
    tools.require("xschem")
    sch = block_dir / schematic
    if not sch.is_file():
        raise UrvikError(f"{sch}: schematic not found")
    rc = block_dir / "xschem" / "xschemrc"
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out_dir)]
    if subckt:
        cmd += ["--tcl", "set top_is_subckt 1; set lvs_netlist 0"]
    proc = subprocess.run(cmd + [str(sch)], capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    net = out_dir / (sch.stem + ".spice")
    if proc.returncode != 0 or not net.is_file():
        raise UrvikError(f"{sch}: xschem netlisting failed: {(proc.stderr or proc.stdout).strip()[-300:]}")
    text = net.read_text()
    if "IS MISSING" in text:
        missing = [l for l in text.splitlines() if "IS MISSING" in l][0]
        raise UrvikError(f"{sch}: a symbol was not found ({missing.strip('* ')})")
    return net


def load_block(block: str):
    from .hand import load_block_module
    return load_block_module(block, "benches")


def dut_of(block: str, build: Path, mod=None, netlist: Path | None = None) -> Dut:
    mod = mod or load_block(block)
    d = mod.DUT
    if netlist is None:
        netlist = xschem_netlist(BLOCKS / block, d["schematic"], build / "netlist", subckt=True)
    return Dut(netlist, d["subckt"], tuple(d["pins"]), dict(d.get("pinmap", {})))


def run_benches(block: str, which: str, build: Path, n_jobs: int | None = None, only: list[str] | None = None,
                dut: Dut | None = None, progress: bool = True, timeout_s: float = 900.0) -> Outcome:
    mod = load_block(block)
    block_dir = BLOCKS / block
    benches = [b for b in mod.BENCHES if not only or b.name in only]
    if only:
        unknown = set(only) - {b.name for b in mod.BENCHES}
        if unknown:
            raise UrvikError(f"unknown bench(es) {', '.join(sorted(unknown))} for {block}")
    dut = dut or dut_of(block, build, mod)
    decks = {}
    for b in benches:
        if b.schematic not in decks:
            decks[b.schematic] = xschem_netlist(block_dir, b.schematic, build / "netlist")
    jobs, owner = [], {}
    for b in benches:
        for c in b.corners(which):
            job = Job(decks[b.schematic], c, b.params(c), tag=b.name, variables=b.variables(c, which), dut=dut)
            jobs.append(job)
            owner[id(job)] = b
    out = Outcome()
    t0 = time.monotonic()
    results, failures = run_many(jobs, build / "runs", n_jobs=n_jobs, timeout_s=timeout_s, progress=progress)
    out.wall_s = time.monotonic() - t0
    for res in results:
        b = owner[id(res.job)]
        out.sim_s += res.elapsed_s
        try:
            if len(inspect.signature(b.reduce).parameters) >= 3:
                values = b.reduce(res.job.corner, res.records, res.workdir)
            else:
                values = b.reduce(res.job.corner, res.records)
        except (KeyError, ValueError, ZeroDivisionError, OSError) as exc:
            out.failures.append(f"{b.name} @ {res.job.corner.name}: results could not be read ({exc!r})")
            continue
        out.runs.append(BenchRun(b, res.job.corner, values, res.records, res.workdir, res.elapsed_s))
    out.failures += [str(f) for f in failures]
    if hasattr(mod, "across_corners") and out.runs:
        by_corner: dict[str, dict[str, float]] = {}
        first: dict[str, BenchRun] = {}
        for run in out.runs:
            by_corner.setdefault(run.corner.name, {}).update(run.values)
            first.setdefault(run.corner.name, run)
        try:
            for corner, values in mod.across_corners(by_corner).items():
                first[corner].values.update(values)
        except (KeyError, ValueError, ZeroDivisionError) as exc:
            out.failures.append(f"{block}: rows across corners could not be computed ({exc!r})")
    return out
