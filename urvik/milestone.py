"""Milestone 1: the specification table confirmed or revised from hand analysis, then frozen.

`write_milestone` writes blocks/<name>/milestone1.md once (from spec.yaml and a fresh hand
analysis); `check_frozen` then holds spec.yaml to it: every row recorded there must still exist
with the same brief figure and the same limit."""

from __future__ import annotations

import datetime as dt
import re
from pathlib import Path

from . import BLOCKS, BUILD, hand, spec
from .errors import SpecError, UrvikError
from .report import write_atomic

HEADER = "| row | brief figure | hand analysis (worst, corner) | limit | unit | decision | reason |"


def milestone_path(block: str) -> Path:
    return BLOCKS / block / "milestone1.md"


def write_milestone(block: str, n_jobs: int | None, force: bool = False) -> Path:
    path = milestone_path(block)
    if path.exists() and not force:
        raise UrvikError(f"{path} exists: the table is frozen (use --force only before milestone 1 lands)")
    s = spec.load(BLOCKS / block / "spec.yaml")
    res = hand.run(block, n_jobs, BUILD, progress=False)
    lines = [f"# {block}: milestone 1 - specification confirmed by hand analysis, then frozen", "",
             f"Written by `urvik milestone {block}` on {dt.date.today().isoformat()} from `spec.yaml` and the hand "
             f"analysis over {', '.join(res.per_corner)} (`hand_report.md`). From here on the table is frozen: "
             "`make test` fails if a row below is missing from spec.yaml or its brief figure or limit differs.",
             "", HEADER, "|---|---|---|---|---|---|---|"]
    for r in s.rows:
        h = "-"
        if r.hand:
            f = res.figure(r.hand)
            h = f"{hand.fmt(f.worst)} ({f.corner})" + ("" if f.name == r.name else f" [{f.name}]")
        reason = r.reason.replace("|", "/").replace("\n", " ")
        if not reason and r.hand:
            f = res.figure(r.hand)
            ok = "meets" if r.limit.passes(f.worst) else "MISSES"
            reason = f"hand analysis {ok} the brief's figure: margin {r.limit.margin(f.worst):+.3g} {r.unit}"
        lines.append(f"| {r.name} | {r.brief or '-'} | {h} | {r.limit} | {r.unit} | {r.decision} | {reason} |")
    lines += ["", "## Figures behind the decisions", ""]
    mod = hand.load_block_module(block, "hand")
    for name in decision_figures(mod, res, s):
        f = res.figure(name)
        lines.append(f"- `{name}` = {hand.fmt(f.worst)} {f.unit} worst ({f.corner}): {f.desc}.")
    if hasattr(mod, "milestone_notes"):
        lines += ["", *mod.milestone_notes(res)]
    write_atomic(path, "\n".join(lines) + "\n")
    return path


def decision_figures(mod, res: hand.HandResult, s: spec.Spec) -> list[str]:
    """The hand figures listed behind the decisions: the block's own choice (`milestone_figures()`
    in its hand module), else every figure that no row of the table names."""
    if hasattr(mod, "milestone_figures"):
        return list(mod.milestone_figures())
    named = {r.hand for r in s.rows if r.hand}
    return [f.name for f in res.figures if f.name not in named]


def read_milestone(path: Path) -> dict[str, tuple[str, str]]:
    """{row: (brief, limit)} as recorded in milestone1.md."""
    if not path.is_file():
        raise SpecError(f"{path}: milestone record not found")
    rows = {}
    in_table = False
    for line in path.read_text().splitlines():
        if line.strip() == HEADER:
            in_table = True
            continue
        if in_table:
            if not line.startswith("|"):
                break
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if set(cells[0]) <= {"-"}:
                continue
            rows[cells[0]] = (cells[1], cells[3])
    if not rows:
        raise SpecError(f"{path}: no table of frozen rows found")
    return rows


def check_frozen(s: spec.Spec, path: Path | None = None) -> None:
    """SpecError on the first row whose brief figure or limit moved since milestone 1."""
    path = path or milestone_path(s.block)
    frozen = read_milestone(path)
    have = {r.name: r for r in s.rows}
    for name, (brief, limit) in frozen.items():
        if name not in have:
            raise SpecError(f"{s.path}: row '{name}' frozen in {path.name} is missing")
        r = have[name]
        if (str(r.brief) if r.brief else "-") != brief:
            raise SpecError(f"{s.path}: row '{name}' brief figure {r.brief} differs from {path.name} ({brief})")
        if str(r.limit) != limit:
            raise SpecError(f"{s.path}: row '{name}' limit {r.limit} differs from the frozen {limit} in {path.name}")
