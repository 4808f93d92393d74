"""Every row over device mismatch: Monte Carlo at the corner where the row is worst.

The rule is the block's, in `spec.yaml` under `mismatch:` (read by `Rule.of`):

    mismatch:
      rule: ...words...
      k_sigma: 3              # mean - k sigma against a lower limit (>=), mean + k sigma against an upper one
      confidence: 0.95        # of the interval given beside that statistic
      seed: 20261216          # sample i draws its mismatch with seed + i
      samples:
        schematic: 200        # every row
        layout_tight: 200     # post-layout, rows whose schematic margin at k sigma is under tight_margin_pct
        layout: 50            # post-layout, the others
        ci: 20                # CI's short run at the binding rows
      tight_margin_pct: 10

For each row the full PVT run found a worst corner (process, temperature, supply); the row is then
sampled at the kit's mismatch section of that process (`sf` -> `sf_mm`) at that temperature and
supply. Every sample is a run of the row's bench with the draw of `.option seed=<seed + i>` (alone, or in
a batch of samples where `setseed` + `reset` draw the same devices): the same
seed draws the same devices, so `urvik run <block>:<bench> --corners <corner> --seed <seed>`
reproduces any sample by hand. Rows that share a bench and a worst corner share the runs.

The statistic held against the limit is mean - k sigma (>=) or mean + k sigma (<=), sigma the sample
standard deviation; its confidence interval is the normal-theory one,
stat +- z * sigma * sqrt(1/n + k^2 / (2 (n - 1))), z the normal quantile of (1 + confidence) / 2
(the variance of the mean plus k^2 times that of the standard deviation). A row is FAIL when that
statistic misses the limit, NOT MEASURED when any sample gave no figure (the seeds are named), PASS
otherwise. The worst sample and its seed, and the seeds of samples past the limit, are reported.
Rows that are a Monte Carlo figure already (measured at mismatch corners, like the offset) and rows
of the layout itself (the area) are not sampled again.
"""

from __future__ import annotations

import math
import re
import statistics
import time
from dataclasses import dataclass, field
from statistics import NormalDist

from . import spec as specmod
from .bench import Bench, Outcome, load_block, run_plan
from .corners import Corner
from .errors import SpecError, UrvikError

#: rows measured on the layout, not by a bench: device mismatch does not move them
LAYOUT_ROWS = ("area_mm2",)
SAMPLE_KEYS = ("schematic", "layout_tight", "layout", "ci")


@dataclass(frozen=True)
class Rule:
    k_sigma: float
    confidence: float
    seed: int
    samples: dict[str, int]
    tight_margin_pct: float
    text: str

    @classmethod
    def of(cls, s: specmod.Spec) -> "Rule":
        """The block's rule from its spec table; SpecError (one line) if absent or malformed."""
        mm = s.mismatch
        where = f"{s.path}: mismatch"
        if not mm:
            raise SpecError(f"{s.path}: no 'mismatch' rule (how rows are held over device mismatch)")
        need = ("rule", "k_sigma", "confidence", "seed", "samples", "tight_margin_pct")
        lacking = [k for k in need if k not in mm]
        if lacking:
            raise SpecError(f"{where}: missing {', '.join(lacking)}")
        unknown = sorted(set(mm) - set(need))
        if unknown:
            raise SpecError(f"{where}: unknown key(s) {', '.join(unknown)}")
        samples = mm["samples"]
        if not isinstance(samples, dict) or sorted(samples) != sorted(SAMPLE_KEYS):
            raise SpecError(f"{where}.samples: expected exactly {', '.join(SAMPLE_KEYS)}")
        for k, v in samples.items():
            if not isinstance(v, int) or isinstance(v, bool) or v < 2:
                raise SpecError(f"{where}.samples.{k}: a whole number of samples >= 2, not {v!r}")
        for k in ("k_sigma", "confidence", "tight_margin_pct"):
            if not isinstance(mm[k], (int, float)) or isinstance(mm[k], bool) or mm[k] <= 0:
                raise SpecError(f"{where}.{k}: a positive number, not {mm[k]!r}")
        if not mm["confidence"] < 1:
            raise SpecError(f"{where}.confidence: a fraction below 1, not {mm['confidence']!r}")
        if not isinstance(mm["seed"], int) or isinstance(mm["seed"], bool) or mm["seed"] < 0:
            raise SpecError(f"{where}.seed: a whole number >= 0, not {mm['seed']!r}")
        if not str(mm["rule"]).strip():
            raise SpecError(f"{where}.rule: state the rule in words")
        return cls(float(mm["k_sigma"]), float(mm["confidence"]), int(mm["seed"]), dict(samples),
                   float(mm["tight_margin_pct"]), str(mm["rule"]).strip())


# ------------------------------------------------------------------------------ statistics

@dataclass
class Stats:
    n: int
    mean: float
    sigma: float
    stat: float              # mean -/+ k sigma, on the limit's failing side
    ci: tuple[float, float]  # confidence interval of stat
    worst: float             # the sample nearest to failing (min for >=, max for <=)
    worst_index: int


def statistic(values: list[float], limit: specmod.Limit, k: float, confidence: float) -> Stats:
    """mean - k sigma for a lower limit, mean + k sigma for an upper one, with its interval."""
    n = len(values)
    if n < 2:
        raise ValueError(f"{n} sample(s): a spread needs at least two")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    sign = -1.0 if limit.op == ">=" else 1.0
    stat = mean + sign * k * sigma
    z = NormalDist().inv_cdf(0.5 + confidence / 2)
    half = z * sigma * math.sqrt(1 / n + k * k / (2 * (n - 1)))
    pick = min if limit.op == ">=" else max
    worst = pick(values)
    return Stats(n, mean, sigma, stat, (stat - half, stat + half), worst, values.index(worst))


# ------------------------------------------------------------------------------ the plan

def mm_corner(name: str) -> Corner:
    """The mismatch corner of a PVT corner name (`sf_125C_3v6` -> `sf_mm_125C_3v6`)."""
    from .corners import parse
    c = parse(name)
    return Corner(c.process, c.temp_c, c.vdd_v, mismatch=True)


def relative_margin_pct(limit: specmod.Limit, margin: float) -> float:
    """Margin as a percentage of the limit (a limit of 0, e.g. missing codes, counts as tight: 0 %)."""
    return 100.0 * margin / abs(limit.value) if limit.value else 0.0


def required_samples(rule: Rule, view: str, row: specmod.Row, schematic_row: dict | None) -> int:
    """Samples a row needs in a view: `schematic` for every row there; post-layout `layout_tight`
    where the schematic's Monte Carlo margin at k sigma is under `tight_margin_pct` (or unknown),
    `layout` for the others."""
    if view == "schematic":
        return rule.samples["schematic"]
    margin = (schematic_row or {}).get("margin")
    if margin is None or relative_margin_pct(row.limit, margin) < rule.tight_margin_pct:
        return rule.samples["layout_tight"]
    return rule.samples["layout"]


def sampled_rows(s: specmod.Spec, pvt_rows: list[dict]) -> tuple[dict[str, str], dict[str, str]]:
    """({row: its worst PVT corner} for the rows to sample, {row: why not sampled})."""
    take, skip = {}, {}
    by_name = {r["name"]: r for r in pvt_rows}
    for row in s.rows:
        r = by_name.get(row.name)
        if row.name in LAYOUT_ROWS:
            skip[row.name] = "a figure of the layout itself (mismatch does not move it)"
        elif r is None:
            skip[row.name] = "not in the PVT run"
        elif any("_mm_" in c for c in r.get("per_corner", {})):
            skip[row.name] = "a Monte Carlo figure already (measured at mismatch corners)"
        elif not r.get("corner") or r.get("worst") is None:
            skip[row.name] = f"no PVT figure to take the worst corner from ({r.get('status', '?')})"
        else:
            take[row.name] = r["corner"]
    return take, skip


def bench_of(mod, row: str) -> Bench:
    for b in mod.BENCHES:
        if row in b.rows:
            return b
    raise UrvikError(f"no bench of the block measures row {row}")


@dataclass
class Plan:
    groups: dict[tuple[str, str], dict]   # (bench, mm corner) -> {"bench", "corner", "rows", "n"}
    skipped: dict[str, str]
    required: dict[str, int]              # row -> samples it needs in this view


def plan(block: str, view: str, pvt_rows: list[dict], rows: list[str] | None = None,
         samples: int | None = None, schematic_mc: dict | None = None) -> Plan:
    """Which bench runs at which mismatch corner, how many samples (`samples` overrides the rule,
    for CI's short run), for the rows asked (default: every row sampled)."""
    s = specmod.load(_spec_path(block))
    rule = Rule.of(s)
    mod = load_block(block)
    take, skip = sampled_rows(s, pvt_rows)
    if rows:
        unknown = [r for r in rows if r not in take and r not in skip]
        if unknown:
            raise UrvikError(f"{block}: no row {', '.join(unknown)} to sample")
        take = {r: c for r, c in take.items() if r in rows}
    sch = {r["name"]: r for r in (schematic_mc or {}).get("rows", [])}
    groups: dict[tuple[str, str], dict] = {}
    required = {}
    for name, corner in take.items():
        b = bench_of(mod, name)
        c = mm_corner(corner)
        required[name] = required_samples(rule, view, s.row(name), sch.get(name))
        n = samples or required[name]
        g = groups.setdefault((b.name, c.name), {"bench": b, "corner": c, "rows": [], "n": 0})
        g["rows"].append(name)
        g["n"] = max(g["n"], n)
    return Plan(groups, skip, required)


def _spec_path(block: str):
    from . import BLOCKS
    return BLOCKS / block / "spec.yaml"


# ------------------------------------------------------------------------------ the run

@dataclass
class MismatchRow:
    name: str
    unit: str
    limit: str
    corner: str                          # the mismatch corner sampled
    required: int                        # samples the rule asks for in this view
    n: int                               # samples with a figure
    mean: float | None
    sigma: float | None
    stat: float | None                   # mean -/+ k sigma
    ci: list[float] | None
    worst: float | None
    worst_seed: int | None
    margin: float | None
    status: str                          # PASS, FAIL, NOT MEASURED
    note: str = ""
    failing_seeds: list[int] = field(default_factory=list)
    unmeasured_seeds: dict[str, str] = field(default_factory=dict)
    samples: list[list] = field(default_factory=list)     # [seed, value] for every sample with a figure


@dataclass
class MismatchResult:
    block: str
    view: str
    rule: dict
    rows: list[MismatchRow]
    skipped: dict[str, str]
    failures: list[str]
    wall_s: float
    sim_s: float


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not math.isnan(v)


def evaluate(s: specmod.Spec, rule: Rule, p: Plan, outcome: Outcome,
             reference: dict[str, dict[str, float]] | None = None, across=None) -> list[MismatchRow]:
    """Each planned row's samples -> its statistic against the limit. `reference`: the PVT run's
    values per corner, for rows the block computes across corners (`across`, its across_corners):
    each sample is set beside them as one more corner."""
    by_group: dict[tuple[str, str], dict[int, dict]] = {}
    for run in outcome.runs:
        values = dict(run.values)
        if across is not None and reference is not None:
            key = f"{run.corner.name}#{run.seed}"
            try:
                values.update(across({**reference, key: values}).get(key, {}))
            except (KeyError, ValueError, ZeroDivisionError):
                pass
        by_group.setdefault((run.bench.name, run.corner.name), {})[run.seed] = values
    failed: dict[tuple[str, str], dict[int, str]] = {}
    for item in outcome.failed:
        if len(item) == 3:
            failed.setdefault((item[0], item[1]), {})[item[2]] = "run failed"
    for msg in outcome.failures:                # the message of each failed sample, where it names one
        for (bname, cname), seeds in failed.items():
            for seed in seeds:
                if re.search(rf"\b{re.escape(cname)} seed {seed}\b", msg):
                    seeds[seed] = msg
    out = []
    for (bname, cname), g in p.groups.items():
        seeds = [rule.seed + i for i in range(g["n"])]
        got = by_group.get((bname, cname), {})
        for name in g["rows"]:
            row = s.row(name)
            vals, seeds_ok, gaps = [], [], {}
            for sd in seeds:
                v = got.get(sd, {}).get(name) if sd in got else None
                if sd not in got:
                    gaps[str(sd)] = failed.get((bname, cname), {}).get(sd, "no result")
                elif not _finite(v):
                    gaps[str(sd)] = getattr(v, "why", "") or "no figure"
                else:
                    vals.append(float(v))
                    seeds_ok.append(sd)
            mr = MismatchRow(name, row.unit, str(row.limit), cname, p.required[name], len(vals), None, None, None, None,
                             None, None, None, "NOT MEASURED", unmeasured_seeds=gaps,
                             samples=[[sd, v] for sd, v in zip(seeds_ok, vals)])
            if len(vals) >= 2:
                st = statistic(vals, row.limit, rule.k_sigma, rule.confidence)
                mr.mean, mr.sigma, mr.stat, mr.ci = st.mean, st.sigma, st.stat, list(st.ci)
                mr.worst, mr.worst_seed = st.worst, seeds_ok[st.worst_index]
                mr.margin = row.limit.margin(st.stat)
                mr.failing_seeds = [sd for sd, v in zip(seeds_ok, vals) if not row.limit.passes(v)]
                mr.status = "PASS" if row.limit.passes(st.stat) else "FAIL"
            notes = []
            if gaps:
                if mr.status == "PASS":
                    mr.status = "NOT MEASURED"
                first = next(iter(gaps.items()))
                notes.append(f"{len(gaps)} of {len(seeds)} samples gave no figure (seed {first[0]}: {first[1]})")
            if len(vals) < 2:
                notes.append("fewer than two samples with a figure")
            mr.note = "; ".join(notes)
            out.append(mr)
    order = {r.name: i for i, r in enumerate(s.rows)}
    return sorted(out, key=lambda r: order[r.name])


def run(block: str, view: str, pvt_rows: list[dict], build, dut=None, n_jobs: int | None = None,
        progress: bool = True, rows: list[str] | None = None, samples: int | None = None,
        schematic_mc: dict | None = None, reference: dict[str, dict[str, float]] | None = None,
        timeout_s: float = 900.0) -> MismatchResult:
    """Sample every row (or `rows`) at its worst PVT corner's mismatch corner; `pvt_rows`: the rows
    of the PVT check (as dicts) that give the worst corners."""
    s = specmod.load(_spec_path(block))
    rule = Rule.of(s)
    p = plan(block, view, pvt_rows, rows, samples, schematic_mc)
    mod = load_block(block)
    triples = [(g["bench"], g["corner"], rule.seed + i) for g in p.groups.values() for i in range(g["n"])]
    if progress and triples:
        print(f"{block}: Monte Carlo ({view}) of {sum(len(g['rows']) for g in p.groups.values())} rows: "
              + ", ".join(f"{b} @ {c} x {g['n']}" for (b, c), g in p.groups.items()), flush=True)
    t0 = time.monotonic()
    across = getattr(mod, "across_corners", None)
    if across is not None and reference is None and triples:
        # rows that compare corners need their reference corners (ramp_gen: the slope at tt/27 C/3.3 V)
        # from the same netlist: run them once, without mismatch
        from .corners import parse
        refs = [(b, parse(c), None) for b in {g["bench"].name: g["bench"] for g in p.groups.values()}.values()
                for c in getattr(mod, "ACROSS_REFERENCE", ())]
        ref_out = run_plan(block, refs, build / "mc_reference", "mc", n_jobs=n_jobs, dut=dut, progress=progress,
                           timeout_s=timeout_s) if refs else Outcome()
        if ref_out.failures:
            raise UrvikError(f"{block}: the reference run for rows across corners failed: {ref_out.failures[0]}")
        reference = {}
        for r in ref_out.runs:
            reference.setdefault(r.corner.name, {}).update(r.values)
    outcome = run_plan(block, triples, build / "mc", "mc", n_jobs=n_jobs, dut=dut, progress=progress,
                       timeout_s=timeout_s) if triples else Outcome()
    res_rows = evaluate(s, rule, p, outcome, reference, across)
    return MismatchResult(block, view, {"rule": rule.text, "k_sigma": rule.k_sigma, "confidence": rule.confidence,
                                        "seed": rule.seed, "samples": rule.samples,
                                        "tight_margin_pct": rule.tight_margin_pct},
                          res_rows, p.skipped, list(outcome.failures), time.monotonic() - t0, outcome.sim_s)


def fmt_row(r: MismatchRow) -> str:
    from .check import fmt
    if r.stat is None:
        return f"{r.name:22} {r.corner:18} n={r.n}/{r.required}  {r.status}  ({r.note})"
    return (f"{r.name:22} {r.corner:18} n={r.n:<4d} mean {fmt(r.mean):>9} sigma {fmt(r.sigma):>8} "
            f"stat {fmt(r.stat):>9} [{fmt(r.ci[0])}, {fmt(r.ci[1])}] worst {fmt(r.worst)} (seed {r.worst_seed}) "
            f"limit {r.limit} margin {fmt(r.margin)}  {r.status}" + (f"  ({r.note})" if r.note else "")
            + (f"  failing seeds: {', '.join(map(str, r.failing_seeds[:8]))}" + (" ..." if len(r.failing_seeds) > 8 else "")
               if r.failing_seeds else ""))


def print_result(res: MismatchResult) -> None:
    print(f"{res.block}: Monte Carlo ({res.view}), statistic mean -/+ {res.rule['k_sigma']:g} sigma against the limit, "
          f"{res.rule['confidence']:.0%} interval in brackets")
    for r in res.rows:
        print(fmt_row(r))
    for name, why in res.skipped.items():
        print(f"{name:22} not sampled: {why}")
    for f in res.failures[:20]:
        print(f"RUN FAILED: {f}")
    n_pass = sum(r.status == "PASS" for r in res.rows)
    print(f"{n_pass} of {len(res.rows)} sampled rows pass over mismatch; {len(res.failures)} runs failed; "
          f"wall {res.wall_s:.0f} s, simulation {res.sim_s:.0f} s")
