"""Tool-backed tier: Monte Carlo samples are reproducible by seed, and CI's short fixed-seed run at
the binding rows reproduces the committed datasheet's samples of the same seeds (the datasheet's
Monte Carlo is of this design, and any seed it names reruns by hand to the same figure)."""

import json
import subprocess
import sys

import pytest

from urvik import BLOCKS, ROOT, mismatch, spec
from urvik.bench import load_block, run_plan
from urvik.corners import parse

pytestmark = pytest.mark.tools


def _data(block):
    return json.loads((BLOCKS / block / "datasheet" / "data.json").read_text())["views"]


def binding_rows(block: str) -> list[dict]:
    """Rows of the committed schematic Monte Carlo that bind: under the rule's tight margin (the
    rows the post-layout view samples most), failing or not measured; at least the row with the
    least margin."""
    s = spec.load(BLOCKS / block / "spec.yaml")
    rule = mismatch.Rule.of(s)
    rows = (_data(block)["schematic"].get("mismatch") or {}).get("rows", [])
    assert rows, f"{block}: the committed datasheet has no schematic Monte Carlo"

    def rel(r):
        return -1e9 if r["margin"] is None else mismatch.relative_margin_pct(s.row(r["name"]).limit, r["margin"])
    out = [r for r in rows if rel(r) < rule.tight_margin_pct or r["status"] != "PASS"]
    return out or [min(rows, key=rel)]


def test_the_same_seed_draws_the_same_devices_and_another_seed_others(tmp_path):
    mod = load_block("rrio_amp")
    b = next(x for x in mod.BENCHES if x.name == "startup")
    c = parse("tt_mm_27C_3v3")
    out = run_plan("rrio_amp", [(b, c, 101), (b, c, 101), (b, c, 102)], tmp_path, n_jobs=3, progress=False)
    assert not out.failures
    iq = {(r.seed, str(r.workdir)): r.values["iq_ua"] for r in out.runs}
    by_seed = {}
    for (seed, _), v in iq.items():
        by_seed.setdefault(seed, []).append(v)
    assert by_seed[101][0] == by_seed[101][1]                  # bit-identical: the same draw
    assert abs(by_seed[102][0] - by_seed[101][0]) > 1e-3       # another draw (Iq's spread is ~5 %)


@pytest.mark.parametrize("block", ["rrio_amp", "ramp_gen"])
def test_ci_short_run_at_the_binding_rows_reproduces_the_datasheet_samples(tmp_path, block):
    rule = mismatch.Rule.of(spec.load(BLOCKS / block / "spec.yaml"))
    rows = binding_rows(block)
    views = _data(block)
    res = mismatch.run(block, "schematic", views["schematic"]["rows"], tmp_path, n_jobs=None, progress=False,
                       rows=[r["name"] for r in rows], samples=rule.samples["ci"])
    assert not res.failures, res.failures[:3]
    mismatch.print_result(res)
    sheet = {r["name"]: r for r in rows}
    for r in res.rows:
        ref = sheet[r.name]
        assert r.corner == ref["corner"]                              # the same worst corner, from the same data
        assert r.n == rule.samples["ci"] and r.required == ref["required"]
        committed = dict((sd, v) for sd, v in ref["samples"])
        for sd, v in r.samples:
            assert sd in committed, f"{r.name}: seed {sd} is not among the datasheet's samples"
            assert v == pytest.approx(committed[sd], rel=1e-4, abs=1e-9), f"{r.name} seed {sd}"


def test_urvik_run_with_a_named_seed_reruns_that_sample():
    """The datasheet names a failing sample's seed with its command: that command gives its figure."""
    rows = [r for r in binding_rows("rrio_amp") if r["name"] == "iq_ua"] or binding_rows("rrio_amp")
    r = rows[0]
    seed, value = (r["failing_seeds"][:1] and [next(x for x in r["samples"] if x[0] == r["failing_seeds"][0])]
                   or [r["samples"][0]])[0]
    bench = next(b.name for b in load_block("rrio_amp").BENCHES if r["name"] in b.rows)
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "-q", "run", f"rrio_amp:{bench}", "--corners", r["corner"],
                        "--seed", str(seed)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    line = next(l for l in p.stdout.splitlines() if "->" in l)
    got = float(line.split(f"{r['name']}=")[1].split()[0])
    assert got == pytest.approx(value, rel=1e-3)


def test_a_sample_in_a_batch_is_the_sample_of_its_seed_alone(tmp_path):
    """`setseed` + `reset` inside a batch draws what `.option seed` draws in a fresh start."""
    mod = load_block("rrio_amp")
    b = next(x for x in mod.BENCHES if x.name == "startup")
    c = parse("sf_mm_125C_3v6")
    batch = run_plan("rrio_amp", [(b, c, sd) for sd in (20261216, 20261217, 20261218)], tmp_path / "batch", n_jobs=1,
                     progress=False)
    alone = run_plan("rrio_amp", [(b, c, 20261217)], tmp_path / "alone", n_jobs=1, progress=False)
    assert not batch.failures and not alone.failures
    got = {r.seed: r.values for r in batch.runs}
    assert set(got) == {20261216, 20261217, 20261218}
    assert got[20261217]["iq_ua"] == alone.runs[0].values["iq_ua"]
    assert got[20261217]["t_enable_settled_us"] == alone.runs[0].values["t_enable_settled_us"]   # from its own startup.txt
    assert got[20261216]["iq_ua"] != got[20261217]["iq_ua"]
