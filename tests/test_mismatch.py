"""Fast tier: every row over mismatch (urvik/mismatch.py). The statistic against the limit (mean -
3 sigma for >=, mean + 3 sigma for <=) and its interval, checked against a closed form and against
a simulation of the estimator; pass and fail just past the limit on each side; the worst sample
(min for >=, max for <=) and its seed; samples without a figure; the plan (worst corner -> its
mismatch corner, shared runs, sample counts per view); the rule read from spec.yaml (one source)."""

import math
from pathlib import Path

import numpy as np
import pytest

from urvik import BLOCKS, mismatch, spec
from urvik.bench import Bench, BenchRun, NotMeasured, Outcome
from urvik.corners import parse
from urvik.errors import SpecError, SimulationError
from urvik.ngspice import Job, prepare

SPEC = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
RULE = mismatch.Rule.of(SPEC)


def test_the_rule_is_the_spec_tables_own():
    """Seed, k, confidence and sample counts come from spec.yaml's mismatch section, in both blocks."""
    for block in ("rrio_amp", "ramp_gen"):
        raw = spec.load(BLOCKS / block / "spec.yaml").mismatch
        rule = mismatch.Rule.of(spec.load(BLOCKS / block / "spec.yaml"))
        assert (rule.k_sigma, rule.confidence, rule.seed, rule.samples, rule.tight_margin_pct) == \
            (raw["k_sigma"], raw["confidence"], raw["seed"], raw["samples"], raw["tight_margin_pct"])
        # the floor: 200 a row on the schematic, 200/50 post-layout, 3 sigma at 95 %
        assert rule.samples["schematic"] >= 200 and rule.samples["layout_tight"] >= 200 and rule.samples["layout"] >= 50
        assert rule.k_sigma == 3 and rule.confidence == 0.95 and rule.tight_margin_pct == 10
        assert "mean - 3 sigma" in rule.text and "mean + 3 sigma" in rule.text


@pytest.mark.parametrize("change, msg", [
    (lambda m: m.pop("seed"), "missing seed"),
    (lambda m: m.update(extra=1), "unknown key(s) extra"),
    (lambda m: m["samples"].update(schematic=1), "samples.schematic"),
    (lambda m: m["samples"].pop("ci"), "expected exactly"),
    (lambda m: m.update(confidence=1.0), "a fraction below 1"),
    (lambda m: m.update(k_sigma=0), "a positive number"),
    (lambda m: m.update(seed=-1), "a whole number >= 0"),
    (lambda m: m.update(rule=" "), "state the rule"),
])
def test_a_malformed_rule_is_refused_in_one_line(change, msg):
    import copy
    import dataclasses
    mm = copy.deepcopy(SPEC.mismatch)
    change(mm)
    with pytest.raises(SpecError, match=msg.replace("(", r"\(").replace(")", r"\)")):
        mismatch.Rule.of(dataclasses.replace(SPEC, mismatch=mm))
    with pytest.raises(SpecError, match="no 'mismatch' rule"):
        mismatch.Rule.of(dataclasses.replace(SPEC, mismatch=None))


# ------------------------------------------------------------------------------------ statistic

def test_statistic_against_its_closed_form():
    vals = [1.0, 2.0, 3.0, 4.0, 5.0]
    s = math.sqrt(2.5)                                            # sample standard deviation of 1..5
    half = 1.959964 * s * math.sqrt(1 / 5 + 9 / (2 * 4))
    lo = mismatch.statistic(vals, spec.Limit(">=", 0), 3, 0.95)
    hi = mismatch.statistic(vals, spec.Limit("<=", 0), 3, 0.95)
    assert lo.mean == pytest.approx(3) and lo.sigma == pytest.approx(s)
    assert lo.stat == pytest.approx(3 - 3 * s) and hi.stat == pytest.approx(3 + 3 * s)      # sense: - for >=, + for <=
    assert lo.ci == pytest.approx((3 - 3 * s - half, 3 - 3 * s + half), rel=1e-5)
    assert (lo.worst, lo.worst_index) == (1.0, 0) and (hi.worst, hi.worst_index) == (5.0, 4)   # min for >=, max for <=
    with pytest.raises(ValueError):
        mismatch.statistic([1.0], spec.Limit(">=", 0), 3, 0.95)


def test_the_interval_covers_the_true_3_sigma_point_95_percent_of_the_time():
    """An independent check of the interval formula: 3000 simulated Monte Carlo runs of 50 normal
    samples; the true mean + 3 sigma lies inside 93-97 % of the intervals (a factor 2 on the width
    would give ~100 % or ~68 %)."""
    rng = np.random.default_rng(7)
    mu, sd, n = 10.0, 2.0, 50
    hits = 0
    for _ in range(3000):
        st = mismatch.statistic(list(rng.normal(mu, sd, n)), spec.Limit("<=", 0), 3, 0.95)
        hits += st.ci[0] <= mu + 3 * sd <= st.ci[1]
    assert 0.93 <= hits / 3000 <= 0.97


# ------------------------------------------------------------------------------------ evaluate

BENCH = Bench("lg", "x.sch", ("ugb_mhz", "iq_ua"), lambda w: [])


def _plan(n, rows=("ugb_mhz", "iq_ua"), corner="fs_mm_125C_3v3"):
    return mismatch.Plan({("lg", corner): {"bench": BENCH, "corner": parse(corner), "rows": list(rows), "n": n}},
                         {}, {r: n for r in rows})


def _outcome(values: dict[str, list], corner="fs_mm_125C_3v3", failed=()):
    out = Outcome()
    n = len(next(iter(values.values())))
    for i in range(n):
        seed = RULE.seed + i
        if i in failed:
            out.failed.append(("lg", corner, seed))
            out.failures.append(f"tb.spice @ {corner} seed {seed} [lg]: ngspice: Timestep too small")
            continue
        out.runs.append(BenchRun(BENCH, parse(corner), {k: v[i] for k, v in values.items()}, [], Path("."), 1.0, seed))
    return out


def _pair(limit: spec.Limit, at: float, step: float):
    """Two samples whose mean -/+ 3 sigma lands at `at` (sigma = d sqrt 2, so d = step/(3 sqrt 2))."""
    d = abs(step) / (3 * math.sqrt(2))
    mean = at + (3 * d * math.sqrt(2) if limit.op == ">=" else -3 * d * math.sqrt(2))
    return [mean - d, mean + d]


@pytest.mark.parametrize("row, limit", [("ugb_mhz", 10.0), ("iq_ua", 150.0)])
def test_pass_at_the_limit_and_fail_one_step_past_it(row, limit):
    lim = SPEC.row(row).limit
    assert lim.value == limit
    at_limit = mismatch.evaluate(SPEC, RULE, _plan(2, (row,)), _outcome({row: [limit, limit]}))[0]
    assert at_limit.stat == limit and at_limit.status == "PASS"            # sigma 0: exactly at the limit
    step = 1e-3                                                             # one printed step of the figure
    for at, expect in ((limit - step if lim.op == ">=" else limit + step, "FAIL"),
                       (limit + step if lim.op == ">=" else limit - step, "PASS")):
        vals = _pair(lim, at, 0.5)
        rows = mismatch.evaluate(SPEC, RULE, _plan(2, (row,)), _outcome({row: vals}))
        assert rows[0].stat == pytest.approx(at, abs=1e-9)
        assert rows[0].status == expect, (at, rows[0])


def test_worst_sample_seed_failing_seeds_and_margin():
    ugb = [12.0, 9.5, 13.0, 12.5]          # >= 10: the worst is the lowest, seed + 1, which fails alone
    iq = [140.0, 145.0, 151.0, 139.0]      # <= 150: the worst is the highest, seed + 2
    rows = {r.name: r for r in mismatch.evaluate(SPEC, RULE, _plan(4), _outcome({"ugb_mhz": ugb, "iq_ua": iq}))}
    u, q = rows["ugb_mhz"], rows["iq_ua"]
    assert (u.worst, u.worst_seed, u.failing_seeds) == (9.5, RULE.seed + 1, [RULE.seed + 1])
    assert (q.worst, q.worst_seed, q.failing_seeds) == (151.0, RULE.seed + 2, [RULE.seed + 2])
    assert u.margin == pytest.approx(u.stat - 10) and q.margin == pytest.approx(150 - q.stat)
    assert u.status == "FAIL" and q.status == "FAIL"
    assert [s for s, _ in u.samples] == [RULE.seed + i for i in range(4)]


def test_a_sample_without_a_figure_makes_the_row_not_measured_and_names_its_seed():
    ugb = [12.0, NotMeasured("no 0 dB crossing"), 12.5, 12.2]
    rows = {r.name: r for r in mismatch.evaluate(SPEC, RULE, _plan(4, ("ugb_mhz",)), _outcome({"ugb_mhz": ugb}))}
    r = rows["ugb_mhz"]
    assert r.status == "NOT MEASURED" and r.n == 3 and r.required == 4
    assert r.unmeasured_seeds == {str(RULE.seed + 1): "no 0 dB crossing"}
    assert f"seed {RULE.seed + 1}" in r.note


def test_a_failed_run_is_not_measured_and_a_failing_statistic_still_fails():
    ok = mismatch.evaluate(SPEC, RULE, _plan(4, ("ugb_mhz",)),
                           _outcome({"ugb_mhz": [12.0, 12.1, 12.2, 12.3]}, failed=(2,)))[0]
    assert ok.status == "NOT MEASURED" and "Timestep too small" in ok.unmeasured_seeds[str(RULE.seed + 2)]
    bad = mismatch.evaluate(SPEC, RULE, _plan(4, ("ugb_mhz",)),
                            _outcome({"ugb_mhz": [12.0, 8.0, 12.2, 12.3]}, failed=(2,)))[0]
    assert bad.status == "FAIL"


# ------------------------------------------------------------------------------------ plan

def _pvt_rows(margins=None):
    rows = []
    for r in SPEC.rows:
        per = {"sf_125C_3v6": 1.0}
        if r.name == "offset_3sigma_mv":
            per = {"ss_mm_125C_3v0": 4.6}
        corner = {"iq_ua": "sf_125C_3v6", "pm_deg": "ff_125C_3v0", "ugb_mhz": "fs_125C_3v3",
                  "area_mm2": "layout"}.get(r.name, "ss_125C_3v0")
        rows.append({"name": r.name, "corner": corner, "worst": 1.0, "status": "PASS", "per_corner": per})
    return rows


def test_plan_samples_each_row_at_its_worst_corners_mismatch_section_sharing_runs():
    p = mismatch.plan("rrio_amp", "schematic", _pvt_rows())
    assert p.groups[("startup", "sf_mm_125C_3v6")]["rows"] == ["iq_ua"]
    assert p.groups[("startup", "ss_mm_125C_3v0")]["rows"] == ["t_enable_settled_us", "idis_27c_na"]
    assert set(p.groups[("loopgain", "ss_mm_125C_3v0")]["rows"]) == {"dc_gain_db", "ugb_cm_ends_mhz", "gain_margin_db"}
    assert ("loopgain", "ff_mm_125C_3v0") in p.groups and ("loopgain", "fs_mm_125C_3v3") in p.groups
    assert all(g["n"] == RULE.samples["schematic"] for g in p.groups.values())
    assert set(p.skipped) == {"offset_3sigma_mv", "area_mm2"}          # its own Monte Carlo; the layout's area
    assert parse("ll_m40C_3v6") != mismatch.mm_corner("ll_m40C_3v6")
    assert mismatch.mm_corner("ll_m40C_3v6").lib_section == "ll_mm"
    assert mismatch.mm_corner("sf_125C_3v6").name == "sf_mm_125C_3v6"


def test_post_layout_sample_counts_follow_the_schematic_margin():
    sch = {"rows": [{"name": "iq_ua", "margin": 14.9},          # 9.9 % of 150: tight
                    {"name": "ugb_mhz", "margin": 1.0},         # exactly 10 % of 10: not tight
                    {"name": "pm_deg", "margin": 5.99}]}        # 9.98 % of 60: tight
    p = mismatch.plan("rrio_amp", "layout", _pvt_rows(), schematic_mc=sch)
    assert p.required["iq_ua"] == RULE.samples["layout_tight"]
    assert p.required["ugb_mhz"] == RULE.samples["layout"]
    assert p.required["pm_deg"] == RULE.samples["layout_tight"]
    assert p.required["swing_pct_vdd"] == RULE.samples["layout_tight"]     # no schematic figure: tight
    short = mismatch.plan("rrio_amp", "schematic", _pvt_rows(), rows=["iq_ua"], samples=RULE.samples["ci"])
    assert list(short.groups) == [("startup", "sf_mm_125C_3v6")] and short.groups[("startup", "sf_mm_125C_3v6")]["n"] == RULE.samples["ci"]
    assert short.required["iq_ua"] == 200                                  # the rule's count, not the short run's
    with pytest.raises(Exception, match="no row nosuch"):
        mismatch.plan("rrio_amp", "schematic", _pvt_rows(), rows=["nosuch"])


def test_a_seed_draws_mismatch_only_at_a_mismatch_corner_and_lands_in_the_run_folder(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* d\n")
    with pytest.raises(SimulationError, match="has none"):
        Job(deck, parse("tt_27C_3v3"), seed=5)
    prepare(Job(deck, parse("tt_mm_27C_3v3"), seed=20261217), tmp_path / "run")
    text = (tmp_path / "run" / "corner.spice").read_text()
    assert " tt_mm\n" in text and ".option seed=20261217\n" in text
    prepare(Job(deck, parse("tt_27C_3v3")), tmp_path / "run2")
    assert "seed" not in (tmp_path / "run2" / "corner.spice").read_text()


def test_datasheet_mismatch_table_names_each_failing_seed_with_its_rerun_command(tmp_path):
    from urvik.datasheet import mismatch_lines, mismatch_plot
    rows = mismatch.evaluate(SPEC, RULE, _plan(4), _outcome({"ugb_mhz": [12.0, 9.5, 13.0, 12.5],
                                                             "iq_ua": [140.0, 141.0, 139.0, 140.5]}))
    from dataclasses import asdict
    mm = {"rule": {"k_sigma": 3, "confidence": 0.95, "seed": RULE.seed}, "rows": [asdict(r) for r in rows],
          "skipped": {"area_mm2": "layout"}, "failures": [], "wall_s": 1, "sim_s": 2}
    text = "\n".join(mismatch_lines("rrio_amp", "schematic", mm, {"ugb_mhz": "loopgain", "iq_ua": "startup"}))
    assert f"`urvik run rrio_amp:loopgain --corners fs_mm_125C_3v3 --seed {RULE.seed + 1}`" in text
    assert "| ugb_mhz | fs_mm_125C_3v3 | 4 |" in text and "FAIL" in text and "PASS" in text
    png = mismatch_plot(mm, "schematic", tmp_path)
    assert png is not None and png.stat().st_size > 5000


def test_cli_refuses_an_unknown_bench_and_too_few_samples():
    import subprocess
    import sys
    from urvik import ROOT
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "run", "rrio_amp:nobench", "--seed", "1"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "has no bench 'nobench'" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "mismatch", "rrio_amp", "--samples", "1"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "at least 2 samples" in p.stderr


# ------------------------------------------------------------------------------------ batches

DECK = """* bench
V1 a 0 1
.control
op
echo URVIK v=1
wrdata out.txt v(a)
echo URVIK_DONE
quit
.endc
.end
"""


def test_a_batch_runs_the_control_block_once_per_seed_in_its_own_folder():
    from urvik.ngspice import batch_deck
    text = batch_deck(DECK, (5, 6, 7))
    assert text.count(".control") == 1 and text.count("URVIK_DONE") == 1 and text.count("quit") == 1
    loop = text[text.index(".control"):]
    assert "foreach urvik_sample 5 6 7\n  setseed $urvik_sample\n  reset\n  cd s$urvik_sample\n" in loop
    assert loop.index("reset") < loop.index("cd s$urvik_sample") < loop.index("op\n") < loop.index("destroy all") \
        < loop.index("cd ..") < loop.index("end\necho URVIK_DONE")
    assert text.startswith("* bench\nV1 a 0 1\n") and text.rstrip().endswith(".end")


@pytest.mark.parametrize("deck, msg", [
    (DECK.replace(".end\n", ".control\nop\n.endc\n.end\n"), "2 .control blocks"),
    (DECK.replace("quit\n", ""), "does not end with"),
])
def test_a_deck_that_cannot_be_batched_is_refused(deck, msg):
    from urvik.ngspice import batch_deck
    with pytest.raises(SimulationError, match=msg):
        batch_deck(deck, (1, 2))


def test_batch_output_is_split_per_seed_and_a_sample_without_lines_fails():
    from urvik.ngspice import split_samples
    out = "URVIK_SAMPLE seed=5\nURVIK v=1\nURVIK w=2\nURVIK_SAMPLE seed=6\nURVIK v=3\nURVIK_DONE\n"
    assert split_samples(out, (5, 6), "d") == {5: [{"v": 1.0}, {"w": 2.0}], 6: [{"v": 3.0}]}
    with pytest.raises(SimulationError, match="no result line for seed"):
        split_samples(out, (5, 6, 7), "d")


def test_a_failed_batch_reruns_each_sample_alone(monkeypatch, tmp_path):
    """One sample's failed analysis fails its whole start: its samples then run one by one, the
    good ones keep their figures and the failure names its seed."""
    from urvik import bench
    from urvik.ngspice import Result
    calls = []

    def fake_run_many(jobs, root, n_jobs=None, timeout_s=0, progress=False):
        calls.append([(j.seed, j.seeds) for j in jobs])
        results, failures = [], []
        for j in jobs:
            if j.seeds:
                e = SimulationError(f"{j.label}: ngspice: Timestep too small")
                e.job = j
                failures.append(e)
            elif j.seed == 12:
                e = SimulationError(f"{j.label}: ngspice: Timestep too small")
                e.job = j
                failures.append(e)
            else:
                results.append(Result(j, [{"x": float(j.seed)}], tmp_path, 1.0))
        return results, failures

    b = Bench("lg", "x.sch", ("ugb_mhz",), lambda w: [], reduce=lambda c, recs: {"ugb_mhz": recs[0]["x"]})
    monkeypatch.setattr(bench, "run_many", fake_run_many)
    monkeypatch.setattr(bench, "load_block", lambda block: None)
    monkeypatch.setattr(bench, "xschem_netlist", lambda *a, **k: tmp_path / "d.spice")
    c = parse("tt_mm_27C_3v3")
    out = bench.run_plan("rrio_amp", [(b, c, sd) for sd in (10, 11, 12, 13)], tmp_path, n_jobs=1, dut=object())
    assert calls[0] == [(None, (10, 11)), (None, (12, 13))]             # two starts a core at least
    assert sorted(sd for sd, _ in calls[1]) == [10, 11, 12, 13]          # then each sample alone
    assert sorted(r.seed for r in out.runs) == [10, 11, 13]
    assert out.failed == [("lg", "tt_mm_27C_3v3", 12)] and "seed 12" in out.failures[0]
