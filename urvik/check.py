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
from .bench import Outcome, run_benches
from .errors import UrvikError
from .milestone import check_frozen, milestone_path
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

    @property
    def passed(self) -> bool:
        return not self.failures and all(r.status == "PASS" for r in self.rows)


# rows measured by a later stage than the benches (the layout); the note says where
LATER = {"area_mm2": "measured from the layout's bounding box (no layout script for this block)"}
VIEWS = ("schematic", "layout")


def evaluate(s: spec.Spec, outcome: Outcome, which: str,
             measured: dict[str, dict[str, float]] | None = None) -> CheckResult:
    """`measured`: rows measured outside the benches (the layout's area), {row: {where: value}}."""
    per_row: dict[str, dict[str, float]] = {k: dict(v) for k, v in (measured or {}).items()}
    extra: dict[str, dict[str, float]] = {}
    row_names = {r.name for r in s.rows}
    for run in outcome.runs:
        for key, val in run.values.items():
            target = per_row if key in row_names else extra
            target.setdefault(key, {})[run.corner.name] = val
    rows = []
    for r in s.rows:
        vals = per_row.get(r.name, {})
        finite = {c: v for c, v in vals.items() if v is not None and not math.isnan(v)}
        if not finite:
            rows.append(RowResult(r.name, str(r.brief or "-"), str(r.limit), r.unit, None, None, None, "NOT MEASURED",
                                  {}, LATER.get(r.name, "no bench reported this row")))
            continue
        corner = min(finite, key=lambda c: r.limit.margin(finite[c]))
        worst = finite[corner]
        rows.append(RowResult(r.name, str(r.brief or "-"), str(r.limit), r.unit, worst, corner,
                              r.limit.margin(worst), "PASS" if r.limit.passes(worst) else "FAIL", finite))
    return CheckResult(s.block, which, rows, list(outcome.failures), extra, outcome.wall_s, outcome.sim_s,
                       dt.datetime.now(dt.timezone.utc).isoformat(timespec="seconds"))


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
    box = signoff.drc_magic(block)["bbox_um"]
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
              dut=None, outcome_out: list | None = None, view: str = "schematic") -> CheckResult:
    """Every bench over the corner set on the schematic netlist (view 'schematic') or on the R+C
    extracted layout (view 'layout'), plus the layout's area, against the frozen table."""
    if view not in VIEWS:
        raise UrvikError(f"unknown view {view!r}: one of {', '.join(VIEWS)}")
    s = spec.load(BLOCKS / block / "spec.yaml")
    if milestone_path(block).exists():
        check_frozen(s)
    measured, pex_dut = layout_view(block, need_dut=(view == "layout" and dut is None))
    runs_dir = build / block if view == "schematic" else build / block / view
    # the extracted netlist (thousands of R and C) runs several times slower than the schematic
    outcome = run_benches(block, which, runs_dir, n_jobs=n_jobs, progress=progress, dut=dut or pex_dut,
                          timeout_s=900.0 if view == "schematic" else 3600.0)
    res = evaluate(s, outcome, which, measured)
    res.view = view
    if outcome_out is not None:
        outcome_out.append(outcome)
    write_atomic(check_json(build, block, which, view), json.dumps(asdict(res), indent=1))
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
    for f in res.failures:
        print(f"RUN FAILED: {f}")
    n_pass = sum(r.status == "PASS" for r in res.rows)
    print(f"{n_pass} of {len(res.rows)} rows pass; {len(res.failures)} runs failed; "
          f"wall {res.wall_s:.0f} s, simulation {res.sim_s:.0f} s")
