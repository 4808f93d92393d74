"""Datasheet writer: blocks/<name>/datasheet.md and its PNG plots, generated from one check run
(every figure from this run), with the hand-analysis prediction beside each measured row, the
per-corner tables, the run's date, corner set, wall time and tool versions."""

from __future__ import annotations

import datetime as dt
import json
import os
import platform
import subprocess
from dataclasses import asdict
from pathlib import Path

from . import BLOCKS, BUILD, ROOT, hand, spec, tools
from .bench import load_block
from .check import CheckResult, fmt, print_check, run_check
from .errors import UrvikError
from .report import write_atomic

#: a block's files that decide its figures: a datasheet made before any of them changed describes
#: another circuit (or other benches)
DESIGN_FILES = ("xschem", "mag", "spec.yaml", "benches.py", "sizing.yaml", "behavioural.py")


def data_path(block: str) -> Path:
    """The datasheet's figures as data (rows per view and corner, commit): what README, design.md
    and the unmet list read."""
    return BLOCKS / block / "datasheet" / "data.json"


def design_paths(block: str) -> list[str]:
    """The block's design files and those of the blocks it places (ramp_gen places rrio_amp),
    relative to the repository root."""
    from .signoff import used_blocks
    script = BLOCKS / block / "mag" / f"{block}.tcl"
    own = [f"blocks/{block}/{f}" for f in DESIGN_FILES if (BLOCKS / block / f).exists()]
    # of a placed block, its circuit (schematic, symbol) and layout; its benches and table do not
    # move our figures
    placed = [f"blocks/{b}/{f}" for b in (used_blocks(script) if script.is_file() else [])
              for f in (f"xschem/{b}.sch", f"xschem/{b}.sym", "mag") if (BLOCKS / b / f).exists()]
    return own + placed


def _git(*args: str) -> str:
    try:
        proc = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise UrvikError("git not found: a datasheet records the commit it was made from") from None
    if proc.returncode != 0:
        raise UrvikError(f"git {' '.join(args)}: {proc.stderr.strip() or 'failed'}")
    return proc.stdout


def source_commit(block: str) -> tuple[str, bool]:
    """(HEAD's hash, whether the block's design files differ from it in the work tree)."""
    commit = _git("rev-parse", "HEAD").strip()
    dirty = bool(_git("status", "--porcelain", "--", *design_paths(block)).strip())
    return commit, dirty


def staleness(block: str, data: dict | None = None) -> str | None:
    """Why the committed datasheet (or `data`, its record) does not describe this checkout's design,
    or None if it does."""
    path = data_path(block)
    if data is None:
        if not path.is_file():
            return f"{path.relative_to(ROOT)}: no datasheet data (run `urvik datasheet {block}`)"
        data = json.loads(path.read_text())
    commit = data.get("commit")
    if not commit:
        return f"{path.relative_to(ROOT)} records no commit"
    if data.get("dirty"):
        return (f"{block}'s datasheet was made from {commit[:10]} with uncommitted changes to its design files: "
                "commit the design, then regenerate it")
    try:
        changed = _git("diff", "--name-only", commit, "--", *design_paths(block)).split()
    except UrvikError as exc:
        return f"{block}'s datasheet commit {commit[:10]} cannot be compared ({exc})"
    if changed:
        return (f"{block}'s datasheet was made at {commit[:10]}; since then changed: {', '.join(changed[:6])}"
                + (" ..." if len(changed) > 6 else "") + " - regenerate it (make datasheet)")
    return None


def portable(text: str) -> str:
    """A committed file names no folder of this machine: run folders in messages (a failed run's
    log) as `build/...` (or `$URVIK_BUILD/...`), the checkout as `.`."""
    build = "build" if BUILD == ROOT / "build" else "$URVIK_BUILD"
    return text.replace(str(BUILD), build).replace(str(ROOT) + "/", "")


def _cores(n_jobs: int | None = None) -> int:
    """Cores the parallel runs used: those this process may run on (taskset), or fewer if -j said so."""
    n = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return min(n, n_jobs) if n_jobs else n


def benchmark_line(block: str, which: str, res: CheckResult, outcome, n_jobs: int | None = None) -> str:
    """Wall time and the share of ngspice time spent in analyses (not in loading the library), for
    the datasheet's run record (`urvik benchmark` writes build/<block>/benchmark_<set>.json)."""
    from .benchmark import analysis_share
    from .corners import parse
    from .ngspice import startup_cost_s
    t_load = startup_cost_s(BUILD / block / "runs" / "load_only", parse("tt_27C_3v3"))
    n_starts = len(outcome.runs) + len(outcome.failures)
    share = analysis_share(n_starts, t_load, res.sim_s)
    return (f"wall {res.wall_s:.0f} s on {_cores(n_jobs)} cores; {n_starts} ngspice starts at {t_load:.1f} s of "
            f"library load each, so {share:.0%} of the {res.sim_s:.0f} s of ngspice time went into analyses")


def _row_cells(r) -> str:
    if r is None:
        return "- | - | - | -"
    result = r.status + (f": {r.note}" if r.note else "")
    return f"{fmt(r.worst)} | {r.corner or '-'} | {fmt(r.margin)} | {result}"


def _per_corner(outcome, view: str, groups: dict[str, list[str]] | None = None) -> list[str]:
    """A table per bench (every value it reported), or, where the block's benches.py names
    `DATASHEET_TABLES = {title: [value, ...]}`, a table per such group (a wide bench split up)."""
    lines = []
    benches = []
    for run in outcome.runs:
        if run.bench.name not in benches:
            benches.append(run.bench.name)
    for b in benches:
        runs = sorted((r for r in outcome.runs if r.bench.name == b), key=lambda r: r.corner.name)
        tables = {b: list(runs[0].values)}
        if groups:
            tables = {f"{b}: {title}": [k for k in keys if k in runs[0].values] for title, keys in groups.items()}
            named = {k for keys in groups.values() for k in keys}
            tables[f"{b}: other values"] = [k for k in runs[0].values if k not in named]
            tables = {title: keys for title, keys in tables.items() if keys}
        for title, keys in tables.items():
            lines += [f"### {title} ({view})", "", "| corner | " + " | ".join(keys) + " |",
                      "|---" * (len(keys) + 1) + "|"]
            for r in runs:
                lines.append(f"| {r.corner.name} | " + " | ".join(fmt(r.values.get(k)) for k in keys) + " |")
            lines.append("")
    return lines


def rerun_command(block: str, bench: str, corner: str, seed: int, view: str) -> str:
    return f"urvik run {block}:{bench} --corners {corner} --seed {seed}" + (" --view layout" if view == "layout" else "")


def _least_margin(rows: list[dict], n: int) -> list[dict]:
    """The n sampled rows nearest to failing, by margin relative to the limit (NaN-free rows)."""
    from .mismatch import relative_margin_pct
    from .spec import Limit
    done = [r for r in rows if r.get("stat") is not None]
    return sorted(done, key=lambda r: relative_margin_pct(Limit.parse(r["limit"], r["name"]), r["margin"]))[:n]


def _mm_status(mm: dict | None) -> str:
    if not mm:
        return ", no Monte Carlo"
    rows = mm["rows"]
    short = sum(r["n"] < r["required"] for r in rows)
    return (f", over mismatch {sum(r['status'] == 'PASS' for r in rows)} of {len(rows)} sampled rows pass"
            + (f" ({short} with fewer samples than the rule asks)" if short else ""))


def mismatch_plot(mm: dict, view: str, out_dir: Path, n: int = 4) -> Path | None:
    """Histograms of the rows with the least margin over mismatch: the samples, the limit, the mean
    and the mean -/+ k sigma statistic."""
    rows = _least_margin(mm.get("rows", []), n)
    if not rows:
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = mm["rule"]["k_sigma"]
    fig, axes = plt.subplots(1, len(rows), figsize=(4.2 * len(rows), 3.4), squeeze=False)
    for ax, r in zip(axes[0], rows):
        vals = [v for _, v in r["samples"]]
        lim = float(r["limit"].split()[-1])
        ax.hist(vals, bins=min(30, max(8, len(vals) // 6)), color="tab:blue", alpha=0.75, label=f"{r['n']} samples")
        ax.axvline(lim, color="tab:red", lw=2, label=f"limit {r['limit']}")
        ax.axvline(r["mean"], color="k", lw=1, ls="--", label=f"mean {fmt(r['mean'])}")
        ax.axvline(r["stat"], color="tab:orange", lw=2, ls="-.", label=f"mean {'-' if r['limit'].startswith('>') else '+'} "
                   f"{k:g} sigma {fmt(r['stat'])}")
        ax.set_title(f"{r['name']} @ {r['corner']}\n{r['status']}, margin {fmt(r['margin'])} {r['unit']}", fontsize=9)
        ax.set_xlabel(r["unit"])
        ax.set_ylabel("samples")
        ax.legend(fontsize=7)
    fig.suptitle(f"Monte Carlo ({view}): the {len(rows)} rows with the least margin", fontsize=10)
    fig.tight_layout()
    path = out_dir / f"mismatch_{view}.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def mismatch_lines(block: str, view: str, mm: dict | None, bench_of: dict[str, str]) -> list[str]:
    """The datasheet's mismatch table of one view, the rows not sampled, and a rerun command for
    every failing sample."""
    if not mm:
        return [f"### Over mismatch ({view})", "", "No Monte Carlo of this view in this run.", ""]
    k = mm["rule"]["k_sigma"]
    lines = [f"### Over mismatch ({view})", "",
             f"Statistic: mean {'-/+'} {k:g} sigma (- for a >= limit, + for <=), with its "
             f"{mm['rule']['confidence']:.0%} interval; seeds {mm['rule']['seed']} + i. Wall {mm['wall_s']:.0f} s, "
             f"ngspice time {mm['sim_s']:.0f} s.", "",
             f"| row | corner | samples | mean | sigma | mean -/+ {k:g} sigma | {mm['rule']['confidence']:.0%} interval | "
             "worst sample (seed) | limit | margin | result |", "|---" * 11 + "|"]
    for r in mm["rows"]:
        n = f"{r['n']}" + (f" of {r['required']} required" if r["n"] < r["required"] else "")
        if r["stat"] is None:
            lines.append(f"| {r['name']} | {r['corner']} | {n} | - | - | - | - | - | {r['limit']} | - | {r['status']}: {r['note']} |")
            continue
        lines.append(f"| {r['name']} | {r['corner']} | {n} | {fmt(r['mean'])} | {fmt(r['sigma'])} | {fmt(r['stat'])} | "
                     f"{fmt(r['ci'][0])} .. {fmt(r['ci'][1])} | {fmt(r['worst'])} ({r['worst_seed']}) | {r['limit']} | "
                     f"{fmt(r['margin'])} | {r['status']}" + (f": {r['note']}" if r["note"] else "") + " |")
    if mm.get("skipped"):
        lines += [""] + [f"- {name}: not sampled, {why}" for name, why in mm["skipped"].items()]
    fails = [(r, sd) for r in mm["rows"] for sd in r["failing_seeds"]]
    if fails:
        lines += ["", f"Samples past the limit ({len(fails)}); each reruns by hand with the command beside it:", ""]
        for r, sd in fails[:12]:
            value = dict((a, b) for a, b in r["samples"]).get(sd)
            lines.append(f"- {r['name']} = {fmt(value)} {r['unit']} (seed {sd}): "
                         f"`{rerun_command(block, bench_of.get(r['name'], '?'), r['corner'], sd, view)}`")
        if len(fails) > 12:
            lines.append(f"- ... and {len(fails) - 12} more (every seed in datasheet/data.json)")
    if mm.get("failures"):
        lines += ["", f"Monte Carlo runs that did not complete ({view}):", ""] + [f"- {f}" for f in mm["failures"][:12]]
    return lines + [""]


def write_datasheet(block: str, n_jobs: int | None, progress: bool = True, which: str = "full",
                    layout_which: str | None = None, layout_mc_rows: list[str] | None = None,
                    mc: bool = True, layout_mc_samples: int | None = None,
                    mc_samples: int | None = None) -> tuple[Path, CheckResult]:
    """Schematic and (where the block has a layout script) post-layout runs, side by side; the
    post-layout view over `layout_which` (default: the same set). Each view is then sampled over
    device mismatch (`mc`): every row at its worst corner of the schematic's run (of the layout's
    own when it ran the same set), post-layout only the rows `layout_mc_rows` when given and with
    `layout_mc_samples` samples when given (rows left out or short of the rule's count stay in the
    unmet list). Returns the datasheet path and the post-layout result (the
    schematic one if no layout)."""
    s = spec.load(BLOCKS / block / "spec.yaml")     # run_check holds it to milestone1.md
    versions = tools.check_all()
    commit, dirty = source_commit(block)
    hres = hand.run(block, n_jobs, BUILD, progress=progress)
    views = ["schematic"] + (["layout"] if (BLOCKS / block / "mag" / f"{block}.tcl").is_file() else [])
    results, outcomes = {}, {}
    for view in views:
        box: list = []
        sets = {"schematic": which, "layout": layout_which or which}
        sch = results.get("schematic")
        from_sch = view == "layout" and sets["layout"] != which and sch is not None
        results[view] = run_check(block, sets[view], BUILD, n_jobs=n_jobs, progress=progress, outcome_out=box,
                                  view=view, mc=mc and (view == "schematic" or layout_mc_rows != []),
                                  mc_rows=layout_mc_rows if view == "layout" else None,
                                  mc_samples=layout_mc_samples if view == "layout" else mc_samples,
                                  mc_corners_from=[asdict(r) for r in sch.rows] if from_sch else None,
                                  schematic_mc=sch.mismatch if sch is not None else None)
        outcomes[view] = box[0]
        print_check(results[view])
    res, outcome = results["schematic"], outcomes["schematic"]
    plots_dir = BLOCKS / block / "datasheet"
    # plots from the post-layout run when it covers the same corners, else from the schematic's
    plot_view = views[-1] if results[views[-1]].corners == which else "schematic"
    made = []
    mod_path = BLOCKS / block / "plots.py"
    if mod_path.is_file():
        mod = hand.load_block_module(block, "plots")
        made = mod.make(outcomes[plot_view], s, plots_dir)
    bench_line = benchmark_line(block, which, res, outcome, n_jobs)
    now = dt.datetime.now(dt.timezone.utc)
    status = "; ".join(f"{sum(r.status == 'PASS' for r in results[v].rows)} of {len(results[v].rows)} rows pass "
                       f"{'at schematic level' if v == 'schematic' else 'after extraction (post-layout)'}"
                       + (f" ({len(results[v].failures)} runs failed)" if results[v].failures else "")
                       + _mm_status(results[v].mismatch) for v in views)
    lines = [f"# {block} datasheet", "",
             f"Generated by `urvik datasheet {block}` on {now:%Y-%m-%d %H:%M UTC} from commit {commit[:12]}"
             + (" **with uncommitted changes to the design files (not a record of any commit)**" if dirty else "")
             + " in one run per view: "
             + ", ".join(f"{v} over the **{results[v].corners}** corner set" for v in views)
             + ". Do not edit: every figure below comes from that run.", "", f"**Status: {status}.**", "",
             "## Conditions", ""]
    lines += [f"- {k}: {v}" for k, v in s.conditions.items()]
    post = "layout" in results
    lines += ["", "## Specification", "",
              "Hand: the hand-analysis prediction (worst over its corners, `hand_report.md`). Schematic: the "
              "worst measured value over the corner set (Monte Carlo corners for the offset), where it occurred, "
              "its margin and result. Post-layout: the same benches on the R+C extracted layout (LVS-matched). "
              "The area is the layout's bounding box in both views." if post else
              "Hand: the hand-analysis prediction (worst over its corners, `hand_report.md`). Schematic: the "
              "worst measured value over the corner set, where it occurred, its margin and result. The block has "
              "no layout yet: no post-layout view, and the area is not measured.", "",
              "| row | brief | limit | unit | hand | schematic (worst) | corner | margin | result "
              + (f"| post-layout (worst, {results[views[-1]].corners} corners) | corner | margin | result |" if post
                 else "|"),
              "|---" * (13 if post else 9) + "|"]
    lay = {r.name: r for r in results["layout"].rows} if post else {}
    for r, row in zip(res.rows, s.rows):
        h = "-"
        if row.hand:
            f = hres.figure(row.hand)
            h = hand.fmt(f.worst) + ("" if f.unit == row.unit else f" ({f.unit})")
        lines.append(f"| {r.name} | {r.brief} | {r.limit} | {r.unit} | {h} | {_row_cells(r)} | "
                     + (f"{_row_cells(lay.get(r.name))} |" if post else ""))
    for v in views:
        if results[v].failures:
            lines += ["", f"Runs that did not complete ({v}):", ""] + [f"- {f}" for f in results[v].failures]
    bench_names = {row: b.name for b in load_block(block).BENCHES for row in b.rows}
    if mc:
        lines += ["", "## Over device mismatch", "", s.mismatch["rule"] if s.mismatch else "", ""]
        for v in views:
            lines += mismatch_lines(block, v, results[v].mismatch, bench_names)
            png = mismatch_plot(results[v].mismatch or {}, v, plots_dir)
            if png:
                lines += [f"![Monte Carlo {v}]({png.relative_to(BLOCKS / block)})", ""]
    if made:
        lines += ["", f"## Plots ({plot_view}, {results[plot_view].corners} corners)", ""]
        for title, path in made:
            lines += [f"### {title}", "", f"![{title}]({path.relative_to(BLOCKS / block)})", ""]
    lines += ["## Per corner", ""]
    for v in views:
        lines += _per_corner(outcomes[v], v, getattr(load_block(block), "DATASHEET_TABLES", None))
    lines += ["## Run", "",
              f"- date: {now.isoformat(timespec='seconds')}",
              f"- commit: {commit}" + (" (design files had uncommitted changes)" if dirty else "")]
    for v in views:
        lines.append(f"- {v}: corner set {results[v].corners}; {len(outcomes[v].runs)} bench runs; wall {results[v].wall_s:.0f} s, "
                     f"ngspice time {results[v].sim_s:.0f} s, on {_cores(n_jobs)} cores")
    lines += [f"- speed (schematic): {bench_line}",
              f"- host: {platform.node() or 'unknown'}, Python {platform.python_version()}"]
    lines += [f"- {v}" for v in versions if not v.startswith("PDK_ROOT:")] + [f"- {tools.kit_version()}"]
    path = BLOCKS / block / "datasheet.md"
    write_atomic(path, portable("\n".join(lines) + "\n"))
    write_atomic(data_path(block), portable(json.dumps({
        "block": block, "commit": commit, "dirty": dirty, "date": now.isoformat(timespec="seconds"),
        "views": {v: {k: val for k, val in asdict(results[v]).items() if k != "extra"} for v in views},
    }, indent=1, sort_keys=False) + "\n"))
    return path, results[views[-1]]
