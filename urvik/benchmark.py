"""`urvik benchmark`: what the datasheet job costs, per block and view, on this machine's cores.

Each view of each block runs its full PVT set (every bench at every corner, as the datasheet does)
and is timed: wall time, cores, ngspice time (the sum over runs) and its share spent in analyses
(the rest is loading the model library, measured by an ngspice start that only loads it). The
Monte Carlo part of the datasheet job is estimated, not run: the mismatch rule's plan for this
view (which bench at which mismatch corner, how many samples: urvik.mismatch.plan, with the
committed schematic Monte Carlo deciding the post-layout counts) priced at the measured time of
the same bench at the same PVT corner (a sample is that run with a mismatch draw; a batch of
MC_BATCH samples loads the library once). The job's estimate per view is the measured PVT wall
time plus the Monte Carlo's ngspice time spread over the cores (never less than its longest batch).
Figures land in build/<block>/benchmark_<set>.json."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field

from . import BUILD, mismatch
from .bench import MC_BATCH
from .check import run_check
from .corners import Corner, parse
from .errors import UrvikError
from .report import write_atomic


@dataclass
class ViewCost:
    block: str
    view: str
    corners: str
    cores: int
    runs: int
    failed_runs: int
    wall_s: float                 # full PVT, measured
    ngspice_s: float              # full PVT, the sum over its runs
    load_s: float                 # one ngspice start that only loads the library
    analysis_share: float         # of ngspice_s, spent in analyses
    mc_samples: int               # the rule's Monte Carlo plan for this view
    mc_ngspice_s: float           # estimated
    mc_wall_s: float              # estimated on `cores`
    job_s: float                  # wall_s + mc_wall_s
    mc_groups: list[dict] = field(default_factory=list)


def analysis_share(n_starts: int, load_s: float, sim_s: float) -> float:
    """The share of `sim_s` (ngspice time over `n_starts` starts) not spent loading the library."""
    return max(0.0, 1 - n_starts * load_s / sim_s) if sim_s else 0.0


def _committed_schematic_mc(block: str) -> dict | None:
    from .datasheet import data_path
    path = data_path(block)
    if not path.is_file():
        return None
    return json.loads(path.read_text())["views"].get("schematic", {}).get("mismatch")


def estimate_mc(block: str, view: str, rows: list[dict], runs, load_s: float, cores: int,
                schematic_mc: dict | None) -> tuple[int, float, float, list[dict]]:
    """(samples, ngspice seconds, wall seconds on `cores`, per group) of the rule's Monte Carlo of
    `view`, each sample priced at the PVT run of its bench at its corner without mismatch."""
    p = mismatch.plan(block, view, rows, schematic_mc=schematic_mc)
    took = {(r.bench.name, r.corner.name): r.elapsed_s for r in runs if r.seed is None}
    groups, total, longest, n_all = [], 0.0, 0.0, 0
    for (bname, cname), g in p.groups.items():
        c = parse(cname)
        pvt = Corner(c.process, c.temp_c, c.vdd_v).name            # sf_mm_125C_3v0 -> sf_125C_3v0
        if (bname, pvt) not in took:
            raise UrvikError(f"{block} {view}: no PVT run of {bname} at {pvt} to price its Monte Carlo with")
        per = max(took[(bname, pvt)] - load_s, 0.0)
        batches = math.ceil(g["n"] / MC_BATCH)
        cost = g["n"] * per + batches * load_s
        total += cost
        longest = max(longest, min(g["n"], MC_BATCH) * per + load_s)
        n_all += g["n"]
        groups.append({"bench": bname, "corner": cname, "samples": g["n"], "per_sample_s": per, "ngspice_s": cost})
    return n_all, total, max(total / max(cores, 1), longest), groups


def run(block: str, which: str, views: list[str], n_jobs: int | None, progress: bool) -> list[ViewCost]:
    from .datasheet import _cores
    from .ngspice import startup_cost_s
    load = startup_cost_s(BUILD / block / "runs" / "load_only", parse("tt_27C_3v3"))
    sch_mc = _committed_schematic_mc(block)
    out = []
    for view in views:
        box: list = []
        res = run_check(block, which, BUILD, n_jobs=n_jobs, progress=progress, outcome_out=box, view=view)
        outcome = box[0]
        share = analysis_share(len(outcome.runs) + len(outcome.failed), load, res.sim_s)
        cores = _cores(n_jobs)
        n, mc_s, mc_wall, groups = estimate_mc(block, view, [asdict(r) for r in res.rows], outcome.runs, load, cores,
                                               sch_mc)
        out.append(ViewCost(block, view, which, cores, len(outcome.runs), len(outcome.failed), res.wall_s, res.sim_s,
                            load, share, n, mc_s, mc_wall, res.wall_s + mc_wall, groups))
    write_atomic(BUILD / block / f"benchmark_{which.replace(',', '+')}.json",
                 json.dumps([asdict(v) for v in out], indent=1) + "\n")
    return out


def line(v: ViewCost) -> str:
    return (f"{v.block} {v.view}: {v.corners} PVT {v.runs + v.failed_runs} runs"
            + (f" ({v.failed_runs} failed)" if v.failed_runs else "")
            + f" in {v.wall_s:.0f} s wall on {v.cores} cores, {v.ngspice_s:.0f} s of ngspice time, "
            f"{v.analysis_share:.0%} of it in analyses (library load {v.load_s:.2f} s a start); Monte Carlo by the "
            f"rule: {v.mc_samples} samples, about {v.mc_ngspice_s:.0f} s of ngspice time, {v.mc_wall_s:.0f} s wall "
            f"(estimated); this view's share of the datasheet job about {v.job_s / 60:.1f} min")
