"""The `urvik` command. Every failure the user can cause or meet is one line on stderr and a
non-zero exit; nothing partial is passed off as whole."""

from __future__ import annotations

import argparse
import errno
import signal
import sys
from pathlib import Path

from . import BLOCKS, BUILD, corners, hand, ngspice, spec, tools
from .errors import UrvikError


def _jobs(value: str) -> int:
    n = int(value)
    if n < 1:
        raise argparse.ArgumentTypeError("-j takes a positive number")
    return n


def _samples(value: str) -> int:
    try:
        n = int(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--samples takes a whole number, not {value!r}") from None
    if n < 2:
        raise argparse.ArgumentTypeError("--samples: a spread needs at least 2 samples")
    return n


def cmd_env(args) -> int:
    for line in tools.check_all():
        print(line)
    return 0


def cmd_spec(args) -> int:
    s = spec.load(BLOCKS / args.block / "spec.yaml")
    from rich.console import Console
    from rich.table import Table
    t = Table(title=f"{s.block}: specification ({s.path.relative_to(BLOCKS.parent)})")
    for col in ("row", "brief", "limit", "unit", "decision", "condition"):
        t.add_column(col, overflow="fold")
    for r in s.rows:
        t.add_row(r.name, str(r.brief) if r.brief else "-", str(r.limit), r.unit, r.decision, r.condition)
    Console(width=160).print(t)
    return 0


def cmd_hand(args) -> int:
    spec.load(BLOCKS / args.block / "spec.yaml")          # a malformed table stops here, before any run
    res = hand.run(args.block, args.jobs, BUILD, progress=not args.quiet)
    hand.print_result(res)
    print(f"report: {(BLOCKS / args.block / 'hand_report.md').relative_to(BLOCKS.parent)}")
    return 0


def cmd_milestone(args) -> int:
    from .milestone import write_milestone
    path = write_milestone(args.block, args.jobs, force=args.force)
    print(f"written: {path}")
    return 0


def cmd_datasheet(args) -> int:
    from .datasheet import write_datasheet
    mc_rows = None if args.layout_mc_rows in (None, "all") else \
        [] if args.layout_mc_rows == "none" else args.layout_mc_rows.split(",")
    path, res = write_datasheet(args.block, args.jobs, progress=not args.quiet, which=args.corners,
                                layout_which=args.layout_corners, layout_mc_rows=mc_rows,
                                layout_mc_samples=args.layout_mc_samples, mc_samples=args.mc_samples)
    print(f"datasheet: {path}")
    return 1 if res.failures else 0


def cmd_check(args) -> int:
    from .check import print_check, run_check
    res = run_check(args.block, args.corners, BUILD, n_jobs=args.jobs, progress=not args.quiet, view=args.view)
    print_check(res)
    return 0 if res.passed else 1


def cmd_benchmark(args) -> int:
    """Full PVT of every view of each block, timed, and the datasheet job's estimate (urvik.benchmark)."""
    from . import benchmark
    blocks = args.blocks
    for b in blocks:
        if not (BLOCKS / b / "benches.py").is_file():
            raise UrvikError(f"no block '{b}' (blocks/{b}/benches.py not found)")
    views_of = {}
    for b in blocks:
        has_layout = (BLOCKS / b / "mag" / f"{b}.tcl").is_file()
        if args.view == "layout" and not has_layout:
            raise UrvikError(f"{b} has no layout script (blocks/{b}/mag/{b}.tcl): no post-layout view to time")
        views_of[b] = {"both": ["schematic"] + (["layout"] if has_layout else []),
                       "schematic": ["schematic"], "layout": ["layout"]}[args.view]
    total, costs = 0.0, []
    for b in blocks:
        for v in benchmark.run(b, args.corners, views_of[b], args.jobs, not args.quiet):
            print("benchmark " + benchmark.line(v), flush=True)
            costs.append(v)
            total += v.job_s
    failed = sum(v.failed_runs for v in costs)
    print(f"benchmark: the datasheet job of {' and '.join(blocks)} (views: "
          f"{', '.join(sorted({v.view for v in costs}))}; {args.corners} PVT measured, Monte Carlo estimated) "
          f"about {total / 60:.1f} min wall on {costs[0].cores if costs else 0} cores"
          + (f"; {failed} PVT runs failed (their time is not counted)" if failed else ""))
    return 1 if failed else 0


def cmd_run_bench(args) -> int:
    """`urvik run <block>:<bench>`: one bench of a block at the given corners (and Monte Carlo seed),
    its result lines and the row values its reducer makes of them."""
    from . import bench as benchmod
    from .check import fmt, layout_view
    block, _, name = args.deck.partition(":")
    mod = benchmod.load_block(block)
    b = next((x for x in mod.BENCHES if x.name == name), None)
    if b is None:
        raise UrvikError(f"{block} has no bench '{name}' (benches: {', '.join(x.name for x in mod.BENCHES)})")
    dut = None
    if args.view == "layout":
        _, dut = layout_view(block, need_dut=True)
    build = BUILD / block / ("run" if args.view == "schematic" else "run_layout")
    plan = [(b, c, args.seed) for c in corners.corner_set(args.corners)]
    out = benchmod.run_plan(block, plan, build, args.corners, n_jobs=args.jobs, dut=dut, progress=not args.quiet,
                            timeout_s=args.timeout)
    for run in out.runs:
        where = run.corner.name + (f" seed {run.seed}" if run.seed is not None else "")
        for rec in run.records:
            print(where, " ".join(f"{k}={v}" for k, v in rec.items()))
        print(where, "->", " ".join(f"{k}={fmt(v)}" for k, v in run.values.items()), f"(run folder {run.workdir})")
    for f in out.failures:
        print(f"FAILED: {f}", file=sys.stderr)
    if out.failures:
        raise UrvikError(f"{len(out.failures)} of {len(plan)} runs failed")
    return 0


def cmd_mismatch(args) -> int:
    """Rows over mismatch at the worst corners of the committed datasheet's full PVT run."""
    import json
    from dataclasses import asdict
    from . import mismatch
    from .check import layout_view
    from .datasheet import data_path
    path = data_path(args.block)
    if not path.is_file():
        raise UrvikError(f"{path}: no datasheet data to take the worst corners from (run `urvik datasheet {args.block}`)")
    views = json.loads(path.read_text())["views"]
    src = views.get(args.view) if views.get(args.view, {}).get("corners") == "full" else views.get("schematic")
    if not src or src.get("corners") != "full":
        raise UrvikError(f"{path}: no full PVT run to take the worst corners from")
    dut = None
    if args.view == "layout":
        _, dut = layout_view(args.block, need_dut=True)
    rows = args.rows.split(",") if args.rows else None
    res = mismatch.run(args.block, args.view, src["rows"], BUILD / args.block / f"mismatch_{args.view}", dut=dut,
                       n_jobs=args.jobs, progress=not args.quiet, rows=rows, samples=args.samples,
                       schematic_mc=views.get("schematic", {}).get("mismatch"))
    mismatch.print_result(res)
    (BUILD / args.block).mkdir(parents=True, exist_ok=True)
    (BUILD / args.block / f"mismatch_{args.view}.json").write_text(json.dumps(asdict(res), indent=1))
    ok = all(r.status == "PASS" for r in res.rows) and not res.failures
    return 0 if ok else 1


def cmd_run(args) -> int:
    if ":" in args.deck and not Path(args.deck).exists():
        return cmd_run_bench(args)
    if args.view != "schematic":
        raise UrvikError("--view applies to a block's bench (<block>:<bench>), not to a deck")
    deck = Path(args.deck)
    params = {}
    for item in args.param or []:
        key, sep, val = item.partition("=")
        if not sep:
            raise UrvikError(f"--param '{item}': expected name=value")
        try:
            params[key] = float(val)
        except ValueError:
            params[key] = val
    jobs = [ngspice.Job(deck, c, params, seed=args.seed) for c in corners.corner_set(args.corners)]
    results, failures = ngspice.run_many(jobs, BUILD / "runs", n_jobs=args.jobs, timeout_s=args.timeout,
                                         progress=not args.quiet)
    for res in results:
        for rec in res.records:
            print(res.job.corner.name, " ".join(f"{k}={v}" for k, v in rec.items()))
    for f in failures:
        print(f"FAILED: {f}", file=sys.stderr)
    if failures:
        raise UrvikError(f"{len(failures)} of {len(jobs)} runs failed")
    return 0


# ---- layout sign-off: urvik drc|lvs|pex|signoff <block> (urvik/signoff.py) ----

def cmd_signoff(args) -> int:
    from . import signoff
    res = signoff.run_steps(args.block, args.cmd, echo=print)
    print(f"{args.cmd} {args.block}: {'PASS' if res['passed'] else 'FAIL'} (reports in "
          f"{signoff.outdir(args.block).relative_to(BLOCKS.parent)})")
    return 0 if res["passed"] else 1


def cmd_faults(args) -> int:
    from .faults import run_all
    print(f"{'fault':14s} {'where':58s} {'check':14s} {'result':7s} detail")
    rep = run_all(args.block, BUILD, n_jobs=args.jobs)
    n = len(rep["faults"])
    caught = sum(f["caught"] for f in rep["faults"])
    print(f"faults {args.block}: {caught} of {n} planted faults caught; unfaulted block "
          f"{'passes' if all(rep['clean'].values()) else 'FAILS'} -> {'PASS' if rep['passed'] else 'FAIL'} "
          f"(build/{args.block}/faults/report.json)")
    return 0 if rep["passed"] else 1


def cmd_unmet(args) -> int:
    """Print the unmet list; exit 1 if it is not true to the repository's data (`--update` makes it so)."""
    from . import unmet
    items = unmet.open_items()
    entries = unmet.load()
    if args.update:
        entries = unmet.updated(entries, items)
        unmet.write(entries)
    for line in unmet.render(entries):
        print(line)
    bad = unmet.problems(entries, items)
    for line in bad:
        print(f"UNMET LIST WRONG: {line}")
    return 1 if bad else 0


def cmd_release(args) -> int:
    """Tag a release with the datasheets it ships; refused while the unmet list holds an item not
    declared out of reach, while the list is not true to the data, or while a datasheet is stale."""
    from . import unmet
    from .datasheet import _git, staleness
    entries = unmet.load()
    wrong = unmet.problems(entries, unmet.open_items())
    if wrong:
        raise UrvikError(f"release refused: the unmet list is not true to the data ({wrong[0]})")
    blockers = unmet.release_blockers(entries)
    if blockers:
        raise UrvikError(f"release refused: {len(blockers)} unmet item(s) not declared out of reach "
                         f"(first: {blockers[0]}); see unmet.yaml")
    stale = [why for b in unmet.blocks() if (why := staleness(b))]
    if stale:
        raise UrvikError(f"release refused: {stale[0]}")
    if _git("status", "--porcelain", "--untracked-files=no").strip():
        raise UrvikError("release refused: uncommitted changes to tracked files")
    sheets = [f"blocks/{b}/datasheet.md" for b in unmet.blocks()]
    msg = f"URVIK {args.tag}\n\nDatasheets:\n" + "".join(f"- {s}\n" for s in sheets) + \
        "\nUnmet (out of reach):\n" + "".join(f"- {e.key}: {e.best}\n" for e in entries)
    _git("tag", "-a", args.tag, "-m", msg)
    print(f"released {args.tag}: {', '.join(sheets)}")
    return 0


def add_signoff_commands(sub) -> None:
    sp = sub.add_parser("faults", help="plant schematic and layout faults on copies; every one must be caught")
    sp.add_argument("block")
    sp.set_defaults(func=cmd_faults)
    for name, helptext in (("drc", "build the layout; Magic drc(full) and KLayout DRC; area"),
                           ("lvs", "build the layout; extract and compare with the schematic (netgen)"),
                           ("pex", "build the layout; R+C extracted netlist usable as the benches' DUT"),
                           ("signoff", "build, DRC (both decks), LVS, PEX and area")):
        sp = sub.add_parser(name, help=helptext)
        sp.add_argument("block")
        sp.set_defaults(func=cmd_signoff)


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="urvik", description=__doc__)
    p.add_argument("-j", "--jobs", type=_jobs, default=None, help="parallel ngspice runs (default: all cores)")
    p.add_argument("-q", "--quiet", action="store_true", help="no progress output")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("env", help="check the tools and the process kit").set_defaults(func=cmd_env)
    for name, func, helptext in (
        ("spec", cmd_spec, "validate and print a block's specification table"),
        ("hand", cmd_hand, "hand analysis as code: figures per corner and the report"),
    ):
        sp = sub.add_parser(name, help=helptext)
        sp.add_argument("block")
        sp.set_defaults(func=func)
    sp = sub.add_parser("milestone", help="write milestone1.md once from spec.yaml and the hand analysis")
    sp.add_argument("block")
    sp.add_argument("--force", action="store_true", help="overwrite (only before the table is frozen)")
    sp.set_defaults(func=cmd_milestone)
    # commands that run a block's benches over a corner set
    for name, func, default, helptext in (
        ("datasheet", cmd_datasheet, "full", "characterise a block over a corner set and write its datasheet"),
        ("check", cmd_check, "ci", "run every bench over a corner set and hold each row against its limit"),
    ):
        sp = sub.add_parser(name, help=helptext)
        sp.add_argument("block")
        sp.add_argument("--corners", default=default, help=f"ci, full, or names like tt_27C_3v3 (default {default})")
        if name != "datasheet":        # the datasheet shows both views side by side
            sp.add_argument("--view", choices=("schematic", "layout"), default="schematic",
                            help="schematic netlist, or the R+C extracted layout (LVS must match)")
        else:
            sp.add_argument("--layout-corners", default=None,
                            help="corner set of the post-layout view (default: the same as --corners)")
            sp.add_argument("--layout-mc-rows", default=None,
                            help="rows sampled over mismatch post-layout: all (default), none, or row1,row2")
            sp.add_argument("--mc-samples", type=_samples, default=None,
                            help="schematic samples per row (default: the spec's rule; fewer stay in the unmet list)")
            sp.add_argument("--layout-mc-samples", type=_samples, default=None,
                            help="post-layout samples per row (default: the spec's rule; fewer stay in the unmet list)")
        sp.set_defaults(func=func)
    sp = sub.add_parser("benchmark", help="time every view's full PVT run and estimate the datasheet job "
                                          "(with its Monte Carlo) on these cores")
    sp.add_argument("blocks", nargs="+", metavar="block")
    sp.add_argument("--corners", default="full", help="ci, full, or names like tt_27C_3v3 (default full)")
    sp.add_argument("--view", choices=("schematic", "layout", "both"), default="both",
                    help="the view(s) to time (default both: the datasheet's two columns)")
    sp.set_defaults(func=cmd_benchmark)
    sp = sub.add_parser("run", help="run one ngspice deck, or a block's bench (<block>:<bench>), over corners "
                                    "and print its URVIK result lines (and the bench's row values)")
    sp.add_argument("deck", help="a deck file, or <block>:<bench>, e.g. rrio_amp:startup")
    sp.add_argument("--corners", default="tt_27C_3v3", help="ci, full, or names like tt_27C_3v3,ss_125C_3v0")
    sp.add_argument("--seed", type=int, default=None,
                    help="Monte Carlo sample: the mismatch draw of a *_mm corner (.option seed), as the datasheet names it")
    sp.add_argument("--view", choices=("schematic", "layout"), default="schematic",
                    help="for <block>:<bench>: schematic netlist or the R+C extracted layout")
    sp.add_argument("--param", action="append", help="name=value, written to params.spice")
    sp.add_argument("--timeout", type=float, default=ngspice.DEFAULT_TIMEOUT_S, help="seconds per run")
    sp.set_defaults(func=cmd_run)
    sp = sub.add_parser("mismatch", help="rows over device mismatch at the worst corners of the committed "
                                         "datasheet's full PVT run (the datasheet runs this for every row)")
    sp.add_argument("block")
    sp.add_argument("--view", choices=("schematic", "layout"), default="schematic")
    sp.add_argument("--rows", default=None, help="row1,row2 (default: every row)")
    sp.add_argument("--samples", type=_samples, default=None, help="samples per row (default: the spec's rule)")
    sp.set_defaults(func=cmd_mismatch)
    add_signoff_commands(sub)
    sp = sub.add_parser("unmet", help="print the unmet list; fail if it is not true to the repository's data")
    sp.add_argument("--update", action="store_true",
                    help="rewrite unmet.yaml's generated parts (best figures, new and stale entries)")
    sp.set_defaults(func=cmd_unmet)
    sp = sub.add_parser("release", help="tag a release with its datasheets (refused while anything is unmet)")
    sp.add_argument("tag")
    sp.set_defaults(func=cmd_release)
    return p


def _terminate(signum, frame):
    # SIGTERM (a CI cancel, `kill`) stops a run as Ctrl-C does: queued runs dropped, ngspice killed
    raise KeyboardInterrupt


def main(argv: list[str] | None = None) -> int:
    signal.signal(signal.SIGTERM, _terminate)
    args = build_parser().parse_args(argv)
    try:
        return args.func(args)
    except UrvikError as exc:
        print(f"urvik: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:          # runs already stopped and killed (ngspice.run_many); nothing printed as a result
        print("urvik: interrupted", file=sys.stderr)
        return 130
    except OSError as exc:             # a read-only or full build/ (URVIK_BUILD points elsewhere), a file for a folder...
        print(f"urvik: error: {_os_error(exc)}", file=sys.stderr)
        return 2


_WRITE_ERRNOS = {errno.EACCES, errno.EPERM, errno.EROFS, errno.ENOTDIR, errno.EISDIR, errno.ENOSPC, errno.EDQUOT,
                 errno.EEXIST}


def _os_error(exc: OSError) -> str:
    reason = exc.strerror or str(exc)
    if exc.filename is None:
        return reason
    where = str(exc.filename) + (f" -> {exc.filename2}" if exc.filename2 is not None else "")
    verb = "cannot write" if exc.errno in _WRITE_ERRNOS else "cannot access"
    return f"{verb} {where}: {reason}"


if __name__ == "__main__":
    sys.exit(main())
