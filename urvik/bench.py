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
A bench whose run holds independent pieces (one per input common mode, say) may give a `split`:
when its run fails, each piece is re-run alone and the pieces that worked are still reduced.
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
from .ngspice import Job, Result, default_jobs, run_many


@dataclass
class Bench:
    name: str
    schematic: str                                   # relative to the block folder
    rows: tuple[str, ...]                            # spec rows it measures
    corners: Callable[[str], list[Corner]]           # corner set name -> corners for this bench
    params: Callable[[Corner], dict] = lambda c: {}
    variables: Callable[[Corner, str], dict] = lambda c, which: {}
    reduce: Callable[[Corner, list[dict]], dict[str, float]] = lambda c, recs: {}
    # split(corner, which) -> [variables, ...]: the same run cut into independent pieces (e.g. one
    # input common mode each). Only used when the whole run fails: each piece then runs on its own
    # and the reducer gets the records of the pieces that worked plus one record per failed piece,
    # {"failed": <message>, **<that piece's variables>}, so it can report the rows it could not
    # measure as NotMeasured and keep the others.
    split: Callable[[Corner, str], list[dict]] | None = None


class NotMeasured(float):
    """A value a bench could not measure: NaN (never passes a limit) that says why. Reducers return
    it for a row they could not measure at a corner; the check reports the row NOT MEASURED there
    with `why` as its note."""

    why: str

    def __new__(cls, why: str):
        obj = float.__new__(cls, "nan")
        obj.why = why
        return obj

    def __repr__(self) -> str:
        return f"NotMeasured({self.why!r})"


def worst_of(values, pick=min):
    """min/max over values that keeps a NaN (or NotMeasured) instead of skipping it: Python's
    min(5, nan) is 5 but min(nan, 5) is nan, so a plain min() depends on the order."""
    values = list(values)
    for v in values:
        if v != v:
            return v
    return pick(values)


#: Monte Carlo samples per ngspice start (a count: the library loads once per batch, and a batch
#: whose run fails is re-run sample by sample)
MC_BATCH = 20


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
    seed: int | None = None          # Monte Carlo sample (its mismatch draw), None for a PVT run


@dataclass
class Outcome:
    runs: list[BenchRun] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    failed: list[tuple] = field(default_factory=list)   # (bench, corner[, seed]) of each failed run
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


def _reduce(b: Bench, corner: Corner, records: list[dict], workdir: Path) -> dict[str, float]:
    if len(inspect.signature(b.reduce).parameters) >= 3:
        return b.reduce(corner, records, workdir)
    return b.reduce(corner, records)


def _pieces(failures, owner: dict, which: str) -> list[tuple[Job, Bench, int, dict]]:
    """(piece job, bench, piece number, variables) for every failed run whose bench can be split."""
    out = []
    for f in failures:
        job = getattr(f, "job", None)
        b = owner.get(id(job)) if job is not None else None
        if b is None or b.split is None:
            continue
        parts = b.split(job.corner, which)
        if len(parts) < 2:
            continue
        for i, variables in enumerate(parts):
            piece = Job(job.deck, job.corner, job.params, tag=f"{b.name}_piece{i}", variables=variables, dut=job.dut,
                        seed=job.seed)
            out.append((piece, b, i, variables))
    return out


def run_benches(block: str, which: str, build: Path, n_jobs: int | None = None, only: list[str] | None = None,
                dut: Dut | None = None, progress: bool = True, timeout_s: float = 900.0) -> Outcome:
    """Every (bench, corner) run of the block over the corner set `which`, one ngspice start each,
    and the block's rows that compare corners (`across_corners`). See run_plan."""
    mod = load_block(block)
    benches = [b for b in mod.BENCHES if not only or b.name in only]
    if only:
        unknown = set(only) - {b.name for b in mod.BENCHES}
        if unknown:
            raise UrvikError(f"unknown bench(es) {', '.join(sorted(unknown))} for {block}")
    plan = [(b, c, None) for b in benches for c in b.corners(which)]
    out = run_plan(block, plan, build, which, n_jobs=n_jobs, dut=dut, progress=progress, timeout_s=timeout_s)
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


def run_plan(block: str, plan: list[tuple[Bench, Corner, int | None]], build: Path, which: str = "",
             n_jobs: int | None = None, dut: Dut | None = None, progress: bool = True,
             timeout_s: float = 900.0) -> Outcome:
    """Run (bench, corner, seed) triples, one ngspice start each (seed: a Monte Carlo sample's
    mismatch draw, None for none). A run that fails is listed in `failures`/`failed`; if its bench
    has a `split`, its pieces are then re-run one by one (each in its own run folder,
    <corner>[_s<seed>]_<bench>_piece<i>) and the bench's reducer gets what the pieces that worked
    measured, with a {"failed": ...} record for each piece that did not."""
    mod = load_block(block)
    block_dir = BLOCKS / block
    dut = dut or dut_of(block, build, mod)
    decks = {}
    for b, _, _ in plan:
        if b.schematic not in decks:
            decks[b.schematic] = xschem_netlist(block_dir, b.schematic, build / "netlist")
    jobs, owner = [], {}
    batches: dict[tuple[str, str], list] = {}
    for b, c, seed in plan:
        if seed is None:
            job = Job(decks[b.schematic], c, b.params(c), tag=b.name, variables=b.variables(c, which), dut=dut)
            jobs.append(job)
            owner[id(job)] = b
        else:
            batches.setdefault((b.name, c.name), []).append((b, c, seed))
    # at most MC_BATCH samples a start, fewer when that leaves cores idle (two starts per core at
    # least); a sample's figures do not depend on the batch it ran in
    n_samples = sum(len(g) for g in batches.values())
    size = max(1, min(MC_BATCH, -(-n_samples // (2 * (n_jobs or default_jobs())))))
    for group in batches.values():
        b, c = group[0][0], group[0][1]
        for i in range(0, len(group), size):
            seeds = tuple(sd for _, _, sd in group[i:i + size])
            job = Job(decks[b.schematic], c, b.params(c), tag=b.name, variables=b.variables(c, which), dut=dut,
                      **({"seed": seeds[0]} if len(seeds) == 1 else {"seeds": seeds}))
            jobs.append(job)
            owner[id(job)] = b
    out = Outcome()
    t0 = time.monotonic()
    results, failures = run_many(jobs, build / "runs", n_jobs=n_jobs, timeout_s=timeout_s, progress=progress)
    # a batch of samples that failed (one sample's analysis failing fails the start): each of its
    # samples again on its own, so the others keep their figures and the failure names its seed
    retry = []
    for f in list(failures):
        job = getattr(f, "job", None)
        if job is not None and job.seeds:
            failures.remove(f)
            for sd in job.seeds:
                single = Job(job.deck, job.corner, job.params, tag=job.tag, variables=job.variables, dut=job.dut, seed=sd)
                owner[id(single)] = owner[id(job)]
                retry.append(single)
    if retry:
        more, more_failures = run_many(retry, build / "runs", n_jobs=n_jobs, timeout_s=timeout_s, progress=progress)
        results += more
        failures += more_failures
    pieces = _pieces(failures, owner, which)
    piece_results, piece_failures = (run_many([p[0] for p in pieces], build / "runs", n_jobs=n_jobs,
                                              timeout_s=timeout_s, progress=progress) if pieces else ([], []))
    out.wall_s = time.monotonic() - t0

    def reduced(b: Bench, job: Job, records: list[dict], workdir: Path, elapsed: float, seed: int | None = None) -> None:
        seed = job.seed if seed is None else seed
        try:
            values = _reduce(b, job.corner, records, workdir)
        except (KeyError, ValueError, ZeroDivisionError, OSError) as exc:
            where = job.corner.name + (f" seed {seed}" if seed is not None else "")
            out.failures.append(f"{b.name} @ {where}: results could not be read ({exc!r})")
            out.failed.append((b.name, job.corner.name) if seed is None else (b.name, job.corner.name, seed))
            return
        out.runs.append(BenchRun(b, job.corner, values, records, workdir, elapsed, seed))

    for res in results:
        out.sim_s += res.elapsed_s
        if res.by_seed is not None:           # a batch: each sample reduced on its own, in its own folder
            for sd in res.job.seeds:
                reduced(owner[id(res.job)], res.job, res.by_seed[sd], res.workdir / f"s{sd}",
                        res.elapsed_s / len(res.job.seeds), sd)
        else:
            reduced(owner[id(res.job)], res.job, res.records, res.workdir, res.elapsed_s)
    out.failures += [str(f) for f in failures]
    out.failed += [_failed_key(owner[id(f.job)].name, f.job) for f in failures if getattr(f, "job", None)]
    # a split run: merge its pieces (in piece order) into one run of the bench at that corner
    done = {id(r.job): r for r in piece_results}
    bad = {id(f.job): f for f in piece_failures if getattr(f, "job", None) is not None}
    merged: dict[tuple, list] = {}
    for piece, b, i, variables in pieces:
        merged.setdefault((b.name, piece.corner.name, piece.seed), []).append((piece, b, variables))
    for parts in merged.values():
        records, workdirs, elapsed = [], [], 0.0
        for piece, b, variables in parts:
            if id(piece) in done:
                r = done[id(piece)]
                records += r.records
                workdirs.append(r.workdir)
                elapsed += r.elapsed_s
            else:
                f = bad.get(id(piece))
                why = str(f) if f is not None else "piece did not run"
                records.append({"failed": why, **variables})
                out.failures.append(why)
        out.sim_s += elapsed
        if workdirs:                        # at least one piece measured something
            reduced(parts[0][1], parts[0][0], records, workdirs[0], elapsed)
    out.failed = list(dict.fromkeys(out.failed))
    return out


def _failed_key(bench: str, job: Job) -> tuple:
    """(bench, corner) of a failed run; (bench, corner, seed) for a Monte Carlo sample."""
    return (bench, job.corner.name) if job.seed is None else (bench, job.corner.name, job.seed)
