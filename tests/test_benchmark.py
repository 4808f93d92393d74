"""Fast tier: `urvik benchmark` prices the datasheet job's Monte Carlo from the measured PVT runs
(urvik/benchmark.py), checked against a hand count; a bad block is one line and exit 2."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from urvik import ROOT, benchmark, mismatch, spec, BLOCKS
from urvik.bench import MC_BATCH, BenchRun, load_block
from urvik.corners import parse

SPEC = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
RULE = mismatch.Rule.of(SPEC)
BENCHES = {b.name: b for b in load_block("rrio_amp").BENCHES}


def _rows():
    """Every row worst at ss_125C_3v0 except Iq (ff_m40C_3v6); the offset is a Monte Carlo figure."""
    out = []
    for r in SPEC.rows:
        corner = {"iq_ua": "ff_m40C_3v6", "area_mm2": "layout", "offset_3sigma_mv": "tt_mm_27C_3v3"}.get(r.name,
                                                                                                    "ss_125C_3v0")
        per = {corner: 1.0}
        out.append({"name": r.name, "corner": corner, "worst": 1.0, "status": "PASS", "per_corner": per})
    return out


def _runs(times: dict[tuple[str, str], float]):
    return [BenchRun(BENCHES[b], parse(c), {}, [], Path("."), t) for (b, c), t in times.items()]


def test_each_group_is_priced_at_its_bench_and_corner_and_the_wall_time_at_its_cores():
    times = {(b, "ss_125C_3v0"): 2.0 + i for i, b in enumerate(BENCHES) if b != "offset_mc"}
    times[("startup", "ff_m40C_3v6")] = 10.0
    load, cores = 0.5, 4
    n, total, wall, groups = benchmark.estimate_mc("rrio_amp", "schematic", _rows(), _runs(times), load, cores, None)
    p = mismatch.plan("rrio_amp", "schematic", _rows())
    by = {(g["bench"], g["corner"]): g for g in groups}
    assert set(by) == set(p.groups) and ("startup", "ff_mm_m40C_3v6") in by
    hand_total = 0.0
    for (b, c), g in p.groups.items():
        pvt = c.replace("_mm", "")
        per = times[(b, pvt)] - load
        cost = g["n"] * per + math.ceil(g["n"] / MC_BATCH) * load
        assert by[(b, c)]["per_sample_s"] == pytest.approx(per)
        assert by[(b, c)]["ngspice_s"] == pytest.approx(cost)
        hand_total += cost
    assert n == sum(g["n"] for g in p.groups.values()) == RULE.samples["schematic"] * len(p.groups)
    assert total == pytest.approx(hand_total)
    longest = MC_BATCH * (10.0 - load) + load                     # a batch of the slowest group
    assert hand_total / cores > longest and wall == pytest.approx(hand_total / cores)


@pytest.mark.parametrize("slow", [("startup", "ff_m40C_3v6"), ("loopgain", "ss_125C_3v0"), ("thd", "ss_125C_3v0")])
def test_the_wall_estimate_is_never_below_the_longest_batch(slow):
    """One slow group on many cores, first, in the middle or last of the plan: the estimate is that
    group's longest batch, not total / cores (and not another group's batch)."""
    times = {(b, "ss_125C_3v0"): 1.0 for b in BENCHES if b != "offset_mc"}
    times[("startup", "ff_m40C_3v6")] = 1.0
    times[slow] = 1000.0
    _, total, wall, _ = benchmark.estimate_mc("rrio_amp", "schematic", _rows(), _runs(times), 0.5, 10_000, None)
    assert wall == pytest.approx(MC_BATCH * 999.5 + 0.5) and wall > total / 10_000


def test_a_group_without_its_pvt_run_cannot_be_priced():
    times = {(b, "ss_125C_3v0"): 1.0 for b in BENCHES if b != "offset_mc"}       # no startup at ff_m40C_3v6
    with pytest.raises(Exception, match="no PVT run of startup at ff_m40C_3v6"):
        benchmark.estimate_mc("rrio_amp", "schematic", _rows(), _runs(times), 0.5, 4, None)


def test_post_layout_counts_follow_the_committed_schematic_monte_carlo():
    """Post-layout, a row whose schematic 3-sigma margin is under the rule's tight margin gets the
    tight count, the others the plain one."""
    times = {(b, "ss_125C_3v0"): 1.0 for b in BENCHES if b != "offset_mc"}
    times[("startup", "ff_m40C_3v6")] = 1.0
    sch = {"rows": [{"name": r.name, "margin": 0.0 if r.name == "iq_ua" else 1e6} for r in SPEC.rows]}
    n, _, _, groups = benchmark.estimate_mc("rrio_amp", "layout", _rows(), _runs(times), 0.5, 4, sch)
    by = {(g["bench"], g["corner"]): g["samples"] for g in groups}
    assert by[("startup", "ff_mm_m40C_3v6")] == RULE.samples["layout_tight"]
    assert by[("loopgain", "ss_mm_125C_3v0")] == RULE.samples["layout"]


def test_benchmark_of_an_unknown_block_is_one_line():
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "benchmark", "nokit"], cwd=ROOT, capture_output=True,
                       text=True)
    assert p.returncode == 2 and p.stderr.strip().count("\n") == 0 and "no block 'nokit'" in p.stderr
