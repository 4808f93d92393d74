"""Tool tier: the ngspice runner on real decks - results read, failures named, nothing lost."""

import pytest

from urvik import corners, ngspice
from urvik.errors import SimulationError

pytestmark = pytest.mark.tools
TT = corners.parse("tt_27C_3v3")


def test_good_deck_parallel_over_corners(cases, tmp_path):
    jobs = [ngspice.Job(cases / "deck_divider.spice", c, {"r_top": 2000.0}) for c in corners.corner_set("ci")]
    results, failures = ngspice.run_many(jobs, tmp_path, n_jobs=3, progress=False)
    assert not failures
    got = {r.job.corner.vdd_v: r.first()["vmid"] for r in results}
    assert sorted(got) == [3.0, 3.3, 3.6]
    for vdd, vmid in got.items():
        assert vmid == pytest.approx(vdd / 3, rel=1e-6)
    # the run folder is self-contained and re-runnable by hand
    folder = results[0].workdir
    for name in ("corner.spice", "params.spice", "dut.spice", ".spiceinit", "deck_divider.spice", "ngspice.log",
                 "sky130_tt.lib.spice", "warm.ngs"):
        assert (folder / name).is_file()
    assert ".lib sky130_tt.lib.spice tt\n" in (folder / "corner.spice").read_text()


@pytest.mark.parametrize("deck,words", [
    ("deck_nonconvergent.spice", "singular matrix"),
    ("deck_no_done.spice", "without URVIK_DONE"),
    ("deck_meas_fails.spice", "tcross"),
    # every DC method failed; ngspice's transient fallback printed a number that is no DC solution
    ("deck_op_fallback.spice", "source stepping failed"),
])
def test_failed_runs_name_deck_corner_and_message(cases, tmp_path, deck, words):
    with pytest.raises(SimulationError) as exc:
        ngspice.run(ngspice.Job(cases / deck, TT, {}), tmp_path / "run")
    msg = str(exc.value)
    assert deck in msg and "tt_27C_3v3" in msg and words in msg


def test_timeout(cases, tmp_path):
    with pytest.raises(SimulationError, match="timed out after 2 s"):
        ngspice.run(ngspice.Job(cases / "deck_slow.spice", TT, {}), tmp_path / "run", timeout_s=2)


def test_a_failed_corner_is_reported_not_dropped(cases, tmp_path):
    jobs = [ngspice.Job(cases / "deck_divider.spice", TT, {"r_top": 1000.0}),
            ngspice.Job(cases / "deck_nonconvergent.spice", TT, {})]
    results, failures = ngspice.run_many(jobs, tmp_path, n_jobs=2, progress=False)
    assert len(results) == 1 and len(failures) == 1
    assert "deck_nonconvergent" in str(failures[0])


def test_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        ngspice.run(ngspice.Job(tmp_path / "nope.spice", TT, {}), tmp_path / "run")


def test_parse_records():
    recs = ngspice.parse_records("noise\nURVIK a=1 b=2.5e-3 role=x\nURVIK c=\nURVIK_DONE\n")
    assert recs == [{"a": 1.0, "b": 2.5e-3, "role": "x"}, {"c": ""}]
    with pytest.raises(ValueError):
        ngspice.parse_records("URVIK novalue\n")


def test_identical_jobs_get_distinct_folders(cases, tmp_path):
    """Two jobs with the same deck, corner and tag never share a run folder (one would clear the
    other's mid-run): the second gets `_2`, and both report their own result."""
    jobs = [ngspice.Job(cases / "deck_divider.spice", TT, {"r_top": 2000.0}),
            ngspice.Job(cases / "deck_divider.spice", TT, {"r_top": 1000.0})]
    results, failures = ngspice.run_many(jobs, tmp_path, n_jobs=2, progress=False)
    assert not failures, failures
    assert [r.workdir for r in results] == [tmp_path / "deck_divider" / "tt_27C_3v3",
                                            tmp_path / "deck_divider" / "tt_27C_3v3_2"]
    assert [r.first()["vmid"] for r in results] == [pytest.approx(1.1), pytest.approx(1.65)]
    for r in results:
        assert (r.workdir / "ngspice.log").is_file()
        assert f"r_top={r.job.params['r_top']:g}" in (r.workdir / "params.spice").read_text()


def test_workdirs_are_distinct_whatever_the_jobs(cases, tmp_path):
    deck = cases / "deck_divider.spice"
    jobs = [ngspice.Job(deck, TT, tag="x"), ngspice.Job(deck, TT, tag="x"), ngspice.Job(deck, TT, tag="x_2"),
            ngspice.Job(deck, TT), ngspice.Job(deck, TT)]
    folders = ngspice.workdirs(jobs, tmp_path)
    assert len(set(folders)) == len(jobs)
    assert [f.name for f in folders] == ["tt_27C_3v3_x", "tt_27C_3v3_x_2", "tt_27C_3v3_x_2_2", "tt_27C_3v3",
                                         "tt_27C_3v3_2"]
