"""Spec check: every row of a block's frozen table against the worst measured value over corners.

One line per row: name, the brief's figure, the limit, the worst value, the corner (or Monte Carlo
corner) where it occurred, the margin, PASS/FAIL. A row nothing measured is not a pass; a run that
did not complete is listed and makes the check fail. Results go to build/<block>/check_<set>.json.
"""

from __future__ import annotations

import datetime as dt
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import BLOCKS, spec
from .bench import Outcome, load_block, run_benches
from .errors import UrvikError
from .milestone import check_frozen
from .report import write_atomic


@dataclass
class RowResult:
    name: str
    brief: str
    limit: str
    unit: str
    worst: float | None
    corner: str | None
    margin: float | None
    status: str                      # PASS, FAIL, NOT MEASURED
    per_corner: dict[str, float] = field(default_factory=dict)
    note: str = ""
    unmeasured: dict[str, str] = field(default_factory=dict)    # corner -> why the row has no figure there
    beside: dict[str, list] = field(default_factory=dict)       # value -> [figure, corner] printed beside the row


@dataclass
class CheckResult:
    block: str
    corners: str
    rows: list[RowResult]
    failures: list[str]
    extra: dict[str, dict[str, float]]          # measured values that no row limits, per corner
    wall_s: float
    sim_s: float
    date: str
    view: str = "schematic"
    dropped: dict[str, str] = field(default_factory=dict)       # rows not reported, and why
    mismatch: dict | None = None     # every row over device mismatch (urvik.mismatch.MismatchResult as a dict)

    @property
    def passed(self) -> bool:
        mm = (self.mismatch or {})
        return (not self.failures and all(r.status == "PASS" for r in self.rows)
                and all(r["status"] == "PASS" for r in mm.get("rows", [])) and not mm.get("failures"))


# rows measured by a later stage than the benches (the layout); the note says where
LATER = {"area_mm2": "measured from the layout's bounding box (no layout script for this block)"}
#: rows that belong to our own layout: a check of another team's netlist (a DUT given by pin map)
#: does not report them (our area is not theirs)
LAYOUT_ROWS = ("area_mm2",)
VIEWS = ("schematic", "layout")


def _finite(v) -> bool:
    return v is not None and not (isinstance(v, float) and math.isnan(v))


def _block_benches(block: str):
    """The block's benches module, or None (a table checked without one, as in tests)."""
    try:
        return load_block(block)
    except (UrvikError, FileNotFoundError):
        return None


def _beside(mod, r: spec.Row, per: dict[str, dict[str, float]], worst_corner: str | None) -> dict[str, list]:
    """Values the block prints beside a row (`BESIDE = {row: {value: 'min'|'max'|'at_worst'}}` in
    its benches.py): the range-end figures beside a mid-range row, the parts of a composite one."""
    out = {}
    for key, pick in (getattr(mod, "BESIDE", {}) or {}).get(r.name, {}).items():
        vals = {c: v for c, v in per.get(key, {}).items() if _finite(v)}
        if not vals:
            continue
        if pick == "at_worst":
            if worst_corner in vals:
                out[key] = [vals[worst_corner], worst_corner]
            continue
        c = (min if pick == "min" else max)(vals, key=vals.get)
        out[key] = [vals[c], c]
    return out


def evaluate(s: spec.Spec, outcome: Outcome, which: str,
             measured: dict[str, dict[str, float]] | None = None, drop: tuple[str, ...] = ()) -> CheckResult:
    """`measured`: rows measured outside the benches (the layout's area), {row: {where: value}}.
    A row is PASS only if it has a figure at every corner where a bench measured or should have
    measured it: a NaN (urvik.bench.NotMeasured says why) or a failed run at one corner makes it
    NOT MEASURED even when the other corners pass; a failing figure anywhere makes it FAIL."""
    per_row: dict[str, dict[str, float]] = {k: dict(v) for k, v in (measured or {}).items()}
    extra: dict[str, dict[str, float]] = {}
    missing: dict[str, dict[str, str]] = {}
    row_names = {r.name for r in s.rows}
    for run in outcome.runs:
        for key, val in run.values.items():
            target = per_row if key in row_names else extra
            target.setdefault(key, {})[run.corner.name] = val
            if key in row_names and not _finite(val):
                missing.setdefault(key, {})[run.corner.name] = getattr(val, "why", "") or "no figure (NaN)"
    mod = _block_benches(s.block)
    # bench name -> the rows it measures (which rows a failed run left unmeasured)
    bench_rows = {b.name: tuple(b.rows) for b in getattr(mod, "BENCHES", [])}
    for run in outcome.runs:
        bench_rows.setdefault(run.bench.name, tuple(run.bench.rows))
    for bench_name, corner, *_ in outcome.failed:
        for row in bench_rows.get(bench_name, ()):
            if row in row_names and not _finite(per_row.get(row, {}).get(corner)):
                missing.setdefault(row, {})[corner] = f"{bench_name} run failed"
    rows = []
    for r in s.rows:
        if r.name in drop:
            continue
        vals = per_row.get(r.name, {})
        finite = {c: v for c, v in vals.items() if _finite(v)}
        gaps = missing.get(r.name, {})
        if not finite:
            note = "; ".join(f"{c}: {w}" for c, w in gaps.items()) or LATER.get(r.name, "no bench reported this row")
            rows.append(RowResult(r.name, str(r.brief or "-"), str(r.limit), r.unit, None, None, None, "NOT MEASURED",
                                  {}, note, dict(gaps)))
            continue
        corner = min(finite, key=lambda c: r.limit.margin(finite[c]))
        worst = finite[corner]
        status = "PASS" if r.limit.passes(worst) else "FAIL"
        note = ""
        if gaps:
            note = f"not measured at {len(gaps)} corner(s): " + "; ".join(f"{c}: {w}" for c, w in gaps.items())
            if status == "PASS":
                status = "NOT MEASURED"
        rows.append(RowResult(r.name, str(r.brief or "-"), str(r.limit), r.unit, worst, corner,
                              r.limit.margin(worst), status, finite, note, dict(gaps),
                              _beside(mod, r, {**extra, **per_row}, corner) if mod else {}))
    dropped = {n: "belongs to our layout, not to the netlist under test" for n in drop if n in row_names}
    return CheckResult(s.block, which, rows, list(outcome.failures), extra, outcome.wall_s, outcome.sim_s,
                       dt.datetime.now(dt.timezone.utc).isoformat(timespec="seconds"), dropped=dropped)


def layout_view(block: str, need_dut: bool) -> tuple[dict[str, dict[str, float]], object]:
    """Build the block's layout from its script; its area (a spec row of every view) and, for the
    post-layout view, the R+C extracted netlist as the DUT. The extracted netlist is only simulated
    when LVS matches: benches on a layout that is not the schematic would measure another circuit."""
    from . import signoff
    if not (BLOCKS / block / "mag" / f"{block}.tcl").is_file():
        if need_dut:
            raise UrvikError(f"{block}: no layout script blocks/{block}/mag/{block}.tcl for the post-layout view")
        return {}, None
    signoff.build(block, copy_back=False)
    box = signoff.gds_bbox_um(block)
    measured = {"area_mm2": {"layout": (box[2] - box[0]) * (box[3] - box[1]) * 1e-6}}
    if not need_dut:
        return measured, None
    lv = signoff.lvs(block)
    if not lv["passed"]:
        raise UrvikError(f"{block}: LVS does not pass ({lv.get('reason') or lv.get('final')}); "
                         "post-layout benches need a layout that matches the schematic")
    signoff.pex(block)
    return measured, signoff.pex_dut(block)


def check_json(build: Path, block: str, which: str, view: str = "schematic") -> Path:
    suffix = "" if view == "schematic" else f"_{view}"
    return build / block / f"check_{which.replace(',', '+')}{suffix}.json"


def run_check(block: str, which: str, build: Path, n_jobs: int | None = None, progress: bool = True,
              dut=None, outcome_out: list | None = None, view: str = "schematic", mc: bool = False,
              mc_rows: list[str] | None = None, mc_samples: int | None = None, mc_corners_from: list[dict] | None = None,
              schematic_mc: dict | None = None) -> CheckResult:
    """Every bench over the corner set on the schematic netlist (view 'schematic') or on the R+C
    extracted layout (view 'layout'), plus the layout's area, against the frozen table. With `mc`,
    then every row (or `mc_rows`) over device mismatch at its worst corner (urvik.mismatch): the
    worst corners of this run, or of `mc_corners_from` (the rows of a full PVT run) when given;
    `schematic_mc` (the schematic's Monte Carlo) sets the post-layout sample counts."""
    if view not in VIEWS:
        raise UrvikError(f"unknown view {view!r}: one of {', '.join(VIEWS)}")
    s = spec.load(BLOCKS / block / "spec.yaml")
    check_frozen(s)                     # no milestone record: SpecError (a table not frozen is not checked)
    out_json = check_json(build, block, which, view)
    out_json.unlink(missing_ok=True)    # an interrupted or failed run leaves no earlier result behind
    if dut is None:
        measured, pex_dut = layout_view(block, need_dut=(view == "layout"))
        drop: tuple[str, ...] = ()
    else:                               # another netlist: our layout's rows are not its figures
        measured, pex_dut, drop = {}, None, LAYOUT_ROWS
    runs_dir = build / block if view == "schematic" else build / block / view
    # the extracted netlist (thousands of R and C) runs several times slower than the schematic
    outcome = run_benches(block, which, runs_dir, n_jobs=n_jobs, progress=progress, dut=dut or pex_dut,
                          timeout_s=900.0 if view == "schematic" else 3600.0)
    res = evaluate(s, outcome, which, measured, drop=drop)
    res.view = view
    if mc:
        from . import mismatch
        reference: dict[str, dict[str, float]] = {}
        for run in outcome.runs:
            reference.setdefault(run.corner.name, {}).update(run.values)
        mres = mismatch.run(block, view, mc_corners_from or [asdict(r) for r in res.rows], runs_dir,
                            dut=dut or pex_dut, n_jobs=n_jobs, progress=progress, rows=mc_rows, samples=mc_samples,
                            schematic_mc=schematic_mc, reference=reference,
                            timeout_s=900.0 if view == "schematic" else 3600.0)
        res.mismatch = asdict(mres)
    if outcome_out is not None:
        outcome_out.append(outcome)
    write_atomic(out_json, json.dumps(asdict(res), indent=1))
    return res


def fmt(v: float | None) -> str:
    if v is None:
        return "-"
    if abs(v) >= 1e4 or (v != 0 and abs(v) < 1e-2):
        return f"{v:.3g}"
    return f"{v:.3f}".rstrip("0").rstrip(".")


def print_check(res: CheckResult) -> None:
    head = f"{'row':22} {'brief':9} {'limit':9} {'worst':>10} {'unit':8} {'corner':16} {'margin':>9}  result"
    print(f"{res.block}: spec check ({res.view}) over '{res.corners}' corners")
    print(head)
    print("-" * len(head))
    for r in res.rows:
        print(f"{r.name:22} {r.brief:9} {r.limit:9} {fmt(r.worst):>10} {r.unit:8} {(r.corner or '-'):16} "
              f"{fmt(r.margin):>9}  {r.status}" + (f"  ({r.note})" if r.note else ""))
        if r.beside:
            print(f"{'':22}   beside: " + ", ".join(f"{k} {fmt(v)} ({c})" for k, (v, c) in r.beside.items()))
    for name, why in res.dropped.items():
        print(f"{name:22} not reported: {why}")
    for f in res.failures:
        print(f"RUN FAILED: {f}")
    n_pass = sum(r.status == "PASS" for r in res.rows)
    print(f"{n_pass} of {len(res.rows)} rows pass; {len(res.failures)} runs failed; "
          f"wall {res.wall_s:.0f} s, simulation {res.sim_s:.0f} s")
    if res.mismatch:
        from .mismatch import MismatchResult, MismatchRow, print_result
        mm = dict(res.mismatch)
        mm["rows"] = [MismatchRow(**r) for r in mm["rows"]]
        print()
        print_result(MismatchResult(**mm))
