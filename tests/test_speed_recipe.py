"""The speed recipe changes where ngspice starts and how it solves, never a figure.

Every bench of both blocks runs, in both views, with the recipe (urvik/warmstart.py, the one-section
library of tools.sky130_section, `.option klu`, minimal `.save` lines, and two bench-specific cuts:
the CM sweep's AC stop and the THD transient) and, for each part of it, once more with that part
taken out of a copy of its run folder (tests/speed_recipe.py). The two must agree on every value the
deck reports and every value the bench's reducer makes of them, within the tolerances of
speed_recipe.TOL (0.01 dB, 0.01 deg, 0.05 %), at three points: the nominal corner, the bench's
binding corner (the worst corner of its row with the least margin in the committed datasheet of that
view) and one Monte Carlo sample (the first seed of the mismatch rule, at that row's mismatch
corner)."""

from __future__ import annotations

import json
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import speed_recipe as sr
from urvik import BLOCKS, mismatch, spec
from urvik.bench import load_block
from urvik.corners import parse
from urvik.ngspice import default_jobs

#: the parts of the recipe each bench runs
RECIPE = {
    ("rrio_amp", "loopgain"): ("onelib", "warm", "klu", "saves"),
    ("rrio_amp", "cmsweep"): ("onelib", "warm", "klu", "saves", "fstop"),
    ("rrio_amp", "swing"): ("onelib", "warm", "klu", "saves"),
    ("rrio_amp", "slew"): ("onelib", "klu", "saves"),
    ("rrio_amp", "thd"): ("onelib", "klu", "saves", "thd"),
    ("rrio_amp", "noise"): ("onelib", "warm", "saves"),
    ("rrio_amp", "psrr_cmrr"): ("onelib", "warm", "klu", "saves"),
    ("rrio_amp", "startup"): ("onelib", "warm", "saves"),
    ("rrio_amp", "offset_mc"): ("onelib", "warm", "klu", "saves"),
    ("ramp_gen", "ramp"): ("onelib", "warm", "klu", "saves"),
}
#: why a bench leaves a part out
LEFT_OUT = {
    ("rrio_amp", "slew", "warm"): "one transient and no operating point before it to start from",
    ("rrio_amp", "thd", "warm"): "one transient and no operating point before it to start from",
    ("rrio_amp", "noise", "klu"): "ngspice 45 refuses a noise analysis under KLU",
    ("rrio_amp", "startup", "klu"): "KLU moved the disabled current by 0.11 % (0.184464 -> 0.184265 nA, "
                                    "extracted layout, tt 27 C, 2026-12-17)",
}
#: what each part looks like in a deck (the schematic's text), and whether its presence means "in"
MARK = {"warm": (r"^\s*source warm\.ngs\s*$", True), "klu": (r"^\s*\.?option klu\s*$", True),
        "saves": (r"^\.save all\s*$", False)}

NOMINAL = "tt_27C_3v3"
#: a view whose nominal corner cannot be compared, with the reason and the corner used instead
NOMINAL_INSTEAD = {
    ("ramp_gen", "layout"): ("ss_125C_3v0", "on the extracted layout at tt_27C_3v3 the disabled operating point "
                                            "converges only under KLU (without it source stepping fails), so "
                                            "there is no run without KLU to compare with"),
}
#: the bench-specific parts only apply to their bench
ONLY = {"fstop": ("rrio_amp", "cmsweep"), "thd": ("rrio_amp", "thd")}
#: values a part is allowed to change, and what the test asks of them instead
#: (the CM sweep's deck still computes margins, which a 10 Hz sweep cannot see and its reducer never reads)
SKIP = {"fstop": {"ugb_mhz", "pm_deg", "gain_margin_db"}, "thd": {"thd_input_db"}}
#: the THD bench's own floor (the input sine's THD through the same integration) must stay this far
#: below the amplifier's THD with the shorter, coarser transient
THD_FLOOR_BELOW_DB = 40.0


def _sch(block: str, bench_name: str) -> str:
    b = next(x for x in load_block(block).BENCHES if x.name == bench_name)
    return (BLOCKS / block / b.schematic).read_text()


def test_every_bench_is_listed_and_each_deck_holds_exactly_its_parts():
    benches = {(blk, b.name) for blk in ("rrio_amp", "ramp_gen") for b in load_block(blk).BENCHES}
    assert benches == set(RECIPE), f"benches without a recipe entry: {benches - set(RECIPE)}; " \
                                   f"entries without a bench: {set(RECIPE) - benches}"
    for (block, name), parts in RECIPE.items():
        text = _sch(block, name)
        for part, (pattern, present_means_in) in MARK.items():
            present = bool(re.search(pattern, text, re.MULTILINE | re.IGNORECASE))
            assert present == present_means_in if part in parts else present != present_means_in, \
                f"{block}:{name}: the deck {'lacks' if part in parts else 'has'} {part}"
            if part not in parts:
                assert (block, name, part) in LEFT_OUT, f"{block}:{name}: no reason why {part} is out"
        for part, owner in ONLY.items():
            assert (part in parts) == ((block, name) == owner)
    for (block, name, part) in LEFT_OUT:
        assert part not in RECIPE[(block, name)]


def test_a_deck_without_a_part_cannot_be_compared_for_it(tmp_path):
    """The patches refuse a copy that does not hold what they take out (a vacuous comparison)."""
    (tmp_path / "d.spice").write_text("* no warm start, no klu\n.include dut.spice\n.save all\n")
    (tmp_path / "corner.spice").write_text(".lib /x/sky130.lib.spice tt\n")
    for part in ("warm", "klu", "saves", "onelib", "thd"):
        with pytest.raises(AssertionError, match="cannot take out|does not source|saves everything"):
            sr.PATCH[part](tmp_path, "d.spice")


def test_a_run_that_failed_on_either_side_fails_the_comparison():
    b = next(x for x in load_block("rrio_amp").BENCHES if x.name == "psrr_cmrr")
    from urvik.errors import SimulationError
    for fast, plain in ((SimulationError("x: source stepping failed"), None), (None, SimulationError("y: crashed"))):
        with pytest.raises(AssertionError, match="failed: [xy]"):
            sr.pair("w", "klu", b, parse(NOMINAL), fast, Path("."), plain, Path("."))


def test_differences_catch_a_change_past_each_tolerance_and_pass_one_inside():
    for key, ref, inside, past in (("pm_deg", 63.0, 63.009, 63.011), ("gain_db", 60.0, 60.009, 60.011),
                                   ("iq_ua", 131.5, 131.5 * 1.00049, 131.5 * 1.00051),
                                   ("idis_na", 1.0, 1.00049, 1.00051), ("idis_na", 0.05, 0.05009, 0.05011),
                                   ("vos_mv", 0.08, 0.0809, 0.0811)):
        assert not sr.differences({key: inside}, {key: ref}, "x"), key
        assert sr.differences({key: past}, {key: ref}, "x"), key
        assert sr.differences({key: ref}, {key: past}, "x"), key           # both orders
    nan = float("nan")
    assert sr.differences({"pm_deg": nan}, {"pm_deg": 60.0}, "x")          # measured in one run only
    assert sr.differences({"pm_deg": 60.0}, {}, "x")
    assert not sr.differences({"pm_deg": nan}, {"pm_deg": nan}, "x")


# ------------------------------------------------------------------ the points
def _data(block: str, view: str) -> dict:
    return json.loads((BLOCKS / block / "datasheet" / "data.json").read_text())["views"][view]


def binding_row(block: str, view: str, bench_name: str) -> dict:
    """The bench's row with the least relative margin in the committed datasheet of `view` (of the
    schematic where that view did not measure it)."""
    s = spec.load(BLOCKS / block / "spec.yaml")
    b = next(x for x in load_block(block).BENCHES if x.name == bench_name)

    def rows(v):
        return [r for r in _data(block, v)["rows"] if r["name"] in b.rows and r["margin"] is not None]
    found = rows(view) or rows("schematic")
    assert found, f"{block}:{bench_name}: no measured row in the committed datasheet"
    return min(found, key=lambda r: mismatch.relative_margin_pct(s.row(r["name"]).limit, r["margin"]))


def points(block: str, view: str, bench_name: str) -> list[sr.Point]:
    """Nominal corner, binding corner (another corner when the binding one is nominal) and a Monte
    Carlo sample; the offset bench, a Monte Carlo of its own, at its two mismatch corners with two
    samples each."""
    s = spec.load(BLOCKS / block / "spec.yaml")
    rule = mismatch.Rule.of(s)
    nominal = NOMINAL_INSTEAD.get((block, view), (NOMINAL,))[0]
    row = binding_row(block, view, bench_name)
    if bench_name == "offset_mc":
        corners = ["tt_mm_27C_3v3", row["corner"] if row["corner"] != "tt_mm_27C_3v3" else "ss_mm_125C_3v0"]
        return [sr.Point(parse(c), None, {"urvik_nmc": 2}) for c in corners]
    binding = row["corner"]
    if binding == nominal:
        others = [r for r in _data(block, view)["rows"] if r["corner"] not in (None, nominal, "layout")
                  and r["name"] in next(x for x in load_block(block).BENCHES if x.name == bench_name).rows]
        binding = others[0]["corner"] if others else "ss_125C_3v0"
    mm = {r["name"]: r for r in (_data(block, view).get("mismatch") or {}).get("rows", [])}
    mm = mm or {r["name"]: r for r in (_data(block, "schematic").get("mismatch") or {}).get("rows", [])}
    mc_corner = (mm.get(row["name"]) or {}).get("corner") or ("tt_mm" + nominal[2:])
    return [sr.Point(parse(nominal)), sr.Point(parse(binding)), sr.Point(parse(mc_corner), rule.seed)]


def test_points_follow_the_committed_data():
    for (block, name) in RECIPE:
        for view in ("schematic", "layout"):
            pts = points(block, view, name)
            assert len({p.name for p in pts}) == len(pts) >= 2, (block, name, view, [p.name for p in pts])
            if name != "offset_mc":
                assert pts[0].corner.name == NOMINAL_INSTEAD.get((block, view), (NOMINAL,))[0]
                assert pts[2].seed == mismatch.Rule.of(spec.load(BLOCKS / block / "spec.yaml")).seed
                assert pts[2].corner.mismatch


# ------------------------------------------------------------------ the runs
CASES = [(block, name, view, part) for (block, name), parts in RECIPE.items() for view in ("schematic", "layout")
         for part in parts]


@pytest.fixture(scope="session")
def recipe_runs(tmp_path_factory):
    """The runs as the kit makes them, one per (block, bench, view, point), made once a session."""
    root = tmp_path_factory.mktemp("recipe")
    build = root / "build"
    cache: dict[tuple, tuple] = {}
    lock = threading.Lock()

    def get(block: str, name: str, view: str, pts: list[sr.Point]) -> dict[str, tuple]:
        todo = [p for p in pts if (block, name, view, p.name) not in cache]
        if todo:
            def go(p):
                job, b = sr.job_for(block, name, view, p, build)
                folder = root / "fast" / block / name / view / p.name
                return p, job, b, folder, sr.run_folder(job, folder, None, 3600.0)
            with ThreadPoolExecutor(max(1, min(len(todo), default_jobs()))) as ex:
                for p, job, b, folder, res in ex.map(go, todo):
                    with lock:
                        cache[(block, name, view, p.name)] = (job, b, folder, res)
        return {p.name: cache[(block, name, view, p.name)] for p in pts}
    get.root = root
    get.build = build
    return get


@pytest.mark.tools
@pytest.mark.parametrize("block,name,view,part", CASES, ids=["-".join(c) for c in CASES])
def test_recipe_part_changes_no_figure(block, name, view, part, recipe_runs, tmp_path):
    pts = points(block, view, name)
    fast = recipe_runs(block, name, view, pts)

    def plain(p):
        job, b, _, _ = fast[p.name]
        folder = tmp_path / p.name
        return p, folder, sr.run_folder(job, folder, part, 3600.0)
    with ThreadPoolExecutor(max(1, min(len(pts), default_jobs()))) as ex:
        plains = list(ex.map(plain, pts))
    diffs, lines = [], []
    for p, folder, res in plains:
        job, b, fast_dir, fast_res = fast[p.name]
        pr = sr.pair(f"{block}:{name} {view} {p.name}", part, b, p.corner, fast_res, fast_dir, res, folder,
                     SKIP.get(part, set()))
        diffs += pr.diffs
        rows = ", ".join(f"{k} {pr.fast_values[k]:.6g}/{pr.plain_values[k]:.6g}" for k in b.rows
                         if isinstance(pr.fast_values.get(k), float) and isinstance(pr.plain_values.get(k), float))
        lines.append(f"{p.name}: {pr.fast_s:.1f} s with, {pr.plain_s:.1f} s without {part} ({rows})")
        if part == "thd":
            floor, thd = pr.fast_values["thd_input_db"], pr.fast_values["thd_db"]
            if not floor <= thd - THD_FLOOR_BELOW_DB:
                diffs.append(f"{pr.where}: the bench's floor {floor:.1f} dB is not {THD_FLOOR_BELOW_DB:g} dB below "
                             f"the THD {thd:.1f} dB")
    print(f"{block}:{name} {view} {part}: " + "; ".join(lines))
    assert not diffs, "\n".join(diffs[:20])
