"""Fast tier: the unmet list is true to the repository's data both ways, a release is refused while
it holds an item not out of reach, nothing is skipped, and the datasheets describe this design."""

import json
import re
import shutil
import subprocess
import sys

import pytest

from urvik import BLOCKS, ROOT, unmet
from urvik.datasheet import design_paths, staleness
from urvik.errors import SpecError

from conftest import CASES


def test_the_unmet_list_is_true_to_the_data():
    """Every open item listed, no stale entry, every best figure the data's own."""
    bad = unmet.problems(unmet.load(), unmet.open_items())
    assert not bad, "\n".join(bad[:20])


def test_committed_datasheets_describe_this_design():
    """A datasheet records the commit it was made from; the blocks' design files (and those of the
    blocks they place) must not have changed since."""
    for block in unmet.blocks():
        assert staleness(block) is None, staleness(block)
        text = (BLOCKS / block / "datasheet.md").read_text()
        commit = json.loads((BLOCKS / block / "datasheet" / "data.json").read_text())["commit"]
        assert f"commit {commit[:12]}" in text


def _git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def test_staleness_sees_a_changed_design_and_uncommitted_changes():
    block = "rrio_amp"
    last = _git("log", "-n", "1", "--format=%H", "--", "blocks/rrio_amp/xschem")
    before = _git("rev-parse", f"{last}^")           # the commit before the schematic last changed
    why = staleness(block, {"commit": before, "dirty": False})
    assert why and "rrio_amp/xschem" in why and before[:10] in why
    assert staleness(block, {"commit": _git("rev-parse", "HEAD"), "dirty": False}) is None or \
        _git("status", "--porcelain", "--", *design_paths(block))          # only a dirty work tree differs
    assert "uncommitted" in staleness(block, {"commit": _git("rev-parse", "HEAD"), "dirty": True})
    assert "records no commit" in staleness(block, {"dirty": False})
    # ramp_gen places rrio_amp's cell: the amplifier's changes make ramp_gen's datasheet stale too
    assert {"blocks/rrio_amp/xschem/rrio_amp.sch", "blocks/rrio_amp/mag"} <= set(design_paths("ramp_gen"))
    assert "blocks/rrio_amp/xschem/tb_startup.sch" not in design_paths("ramp_gen")    # its benches are not


# ---------------------------------------------------------------------------------- strict both ways

def _item(block="b", kind="row", what="pm_deg", view="schematic", best="61 deg at tt"):
    return unmet.Item(block, kind, what, view, "fails", best)


def _entry(it, **kw):
    e = unmet.Entry(it.block, it.kind, it.what, it.view, it.missing, it.best)
    for k, v in kw.items():
        setattr(e, k, v)
    return e


def test_an_open_item_not_listed_fails():
    it = _item()
    assert unmet.problems([], {it.key: it}) == [f"not listed: {it.key} - fails; best: 61 deg at tt"]


def test_a_stale_entry_fails():
    it = _item()
    bad = unmet.problems([_entry(it)], {})
    assert len(bad) == 1 and bad[0].startswith("stale: b/row/pm_deg/schematic")


def test_a_best_figure_out_of_date_fails_and_update_mends_it():
    it = _item(best="59.8 deg at sf")
    e = _entry(it, best="61 deg at tt", attempts=[{"tried": "x", "gave": "y"}])
    bad = unmet.problems([e], {it.key: it})
    assert len(bad) == 1 and "out of date" in bad[0]
    new = unmet.updated([e], {it.key: it})
    assert new[0].best == "59.8 deg at sf" and new[0].attempts == e.attempts   # what people wrote stays
    assert unmet.problems(new, {it.key: it}) == []
    assert unmet.updated([e], {}) == []                                        # stale entries go


@pytest.mark.parametrize("n_attempts,analysis,ok", [(2, "why", False), (3, "", False), (3, "why", True)])
def test_out_of_reach_needs_three_attempts_and_the_analysis(n_attempts, analysis, ok):
    it = _item()
    e = _entry(it, attempts=[{"tried": f"t{i}", "gave": "g"} for i in range(n_attempts)], out_of_reach=analysis or " ")
    assert (unmet.problems([e], {it.key: it}) == []) is ok


def test_release_blockers():
    it = _item()
    assert unmet.release_blockers([_entry(it)]) == [it.key]
    oor = _entry(it, attempts=[{"tried": "t", "gave": "g"}] * 3, out_of_reach="analysis")
    assert unmet.release_blockers([oor]) == []
    assert unmet.release_blockers([]) == []


def test_render_prints_none_when_empty():
    assert unmet.render([]) == ["unmet: none"]
    it = _item()
    lines = unmet.render([_entry(it)])
    assert lines[0].startswith("unmet: 1 item(s)") and it.key in lines[1] and "61 deg" in lines[2]


def test_the_file_round_trips(tmp_path):
    it = _item()
    e = _entry(it, attempts=[{"tried": "Cc +10 %", "gave": "PM +0.8 deg"}])
    p = tmp_path / "unmet.yaml"
    unmet.write([e], p)
    assert unmet.load(p) == [e]
    unmet.write([], p)
    assert unmet.load(p) == []


@pytest.mark.parametrize("text,words", [
    ("unmet: {}\n", "expected a mapping with a list"),
    ("- a\n", "expected a mapping with a list"),
    ("unmet:\n  - {block: b, kind: nosuch, what: x, missing: m, best: b}\n", "kind 'nosuch'"),
    ("unmet:\n  - {block: b, kind: row, what: x, missing: m}\n", "missing best"),
    ("unmet:\n  - {block: b, kind: row, what: x, missing: m, best: b, colour: red}\n", "unknown key(s) colour"),
    ("unmet:\n  - {block: b, kind: row, what: x, missing: m, best: b, attempts: [tried]}\n", "attempts must be"),
    ("unmet:\n  - {block: b, kind: row, what: x, missing: m, best: b}\n"
     "  - {block: b, kind: row, what: x, missing: m, best: b}\n", "listed twice"),
    ("unmet: [\n", "not valid YAML"),
])
def test_a_malformed_list_gets_one_clear_error(tmp_path, text, words):
    p = tmp_path / "unmet.yaml"
    p.write_text(text)
    with pytest.raises(SpecError) as exc:
        unmet.load(p)
    assert words in str(exc.value) and "\n" not in str(exc.value)


# ---------------------------------------------------------------------------------- open items from data

def _block(tmp_path, data=None, faults=False, layout=True, hand=None):
    root = tmp_path / "blocks"
    b = root / "amp"
    (b / "datasheet").mkdir(parents=True)
    text = (BLOCKS / "rrio_amp" / "spec.yaml").read_text().replace("block: rrio_amp", "block: amp")
    (b / "spec.yaml").write_text(text)
    if layout:
        (b / "mag").mkdir()
        (b / "mag" / "amp.tcl").write_text("# layout\n")
    if faults:
        (b / "faults.py").write_text("")
    if hand:
        (b / "hand_report.md").write_text(hand)
    if data is not None:
        (b / "datasheet" / "data.json").write_text(json.dumps(data))
    tests = tmp_path / "tests"
    tests.mkdir()
    (tests / "test_x.py").write_text('import pytest\n\n@pytest.mark.crosscheck("amp", "dc_gain_db", "ugb_mhz")\n'
                                     'def test_x():\n    assert True\n')
    return root, tests


def _rows(status=None, mm=()):
    """Every row of the table passing at tt, with the named rows' statuses and mismatch corners."""
    from urvik import spec
    s = spec.load(BLOCKS / "rrio_amp" / "spec.yaml")
    rows = []
    for r in s.rows:
        per = {"tt_27C_3v3": 1.0}
        if r.name in mm:
            per["tt_mm_27C_3v3"] = 1.0
        st = (status or {}).get(r.name, "PASS")
        rows.append({"name": r.name, "limit": str(r.limit), "unit": r.unit, "worst": 1.0, "corner": "tt_27C_3v3",
                     "margin": 0.5 if st == "PASS" else -0.5, "status": st, "per_corner": per, "note": "",
                     "unmeasured": {}})
    return rows


def test_open_items_from_the_data(tmp_path):
    data = {"commit": "0123456789abcdef", "date": "2026-12-17T00:00:00+00:00", "views": {
        "schematic": {"corners": "full", "rows": _rows({"pm_deg": "FAIL", "iq_ua": "NOT MEASURED"},
                                                       mm=("offset_3sigma_mv",))},
        "layout": {"corners": "ci", "rows": _rows()}}}
    root, tests = _block(tmp_path, data, hand="text\n**Prediction:** none (the model is below 60 deg)\n")
    items = unmet.open_items(root, tests)
    keys = set(items)
    assert "amp/view/full PVT + Monte Carlo/layout" in keys                  # layout at the CI corners only
    assert "amp/view/full PVT + Monte Carlo/schematic" not in keys
    assert {"amp/row/pm_deg/schematic", "amp/row/iq_ua/schematic"} <= keys
    assert "amp/row/ugb_mhz/schematic" not in keys
    assert "amp/mismatch/ugb_mhz/schematic" in keys                          # PVT only
    assert "amp/mismatch/offset_3sigma_mv/schematic" not in keys             # it saw mismatch
    assert "amp/mismatch/area_mm2/schematic" not in keys                     # geometry: no mismatch
    assert "amp/mismatch/ugb_mhz/layout" in keys                             # no Monte Carlo in that view
    assert "amp/crosscheck/ugb_mhz" not in keys and "amp/crosscheck/pm_deg" in keys
    assert "amp/faults/planted faults" in keys
    assert "amp/hand/fault prediction" in keys
    assert "commit 0123456" in items["amp/row/pm_deg/schematic"].best


def _mm(name, status="PASS", n=200, required=200, stat=12.0):
    return {"name": name, "unit": "MHz", "limit": ">= 10", "corner": "fs_mm_125C_3v3", "required": required, "n": n,
            "mean": 13.5, "sigma": 0.5, "stat": stat, "ci": [stat - 0.2, stat + 0.2], "worst": 11.9,
            "worst_seed": 20261290, "margin": stat - 10, "status": status, "note": "", "failing_seeds": [],
            "unmeasured_seeds": {}, "samples": []}


@pytest.mark.parametrize("m, expect", [
    (_mm("ugb_mhz"), None),                                                   # held over mismatch: nothing open
    (_mm("ugb_mhz", "FAIL", stat=9.9), "fail over mismatch"),
    (_mm("ugb_mhz", "NOT MEASURED"), "not measured over mismatch"),
    (_mm("ugb_mhz", n=199), "199 Monte Carlo samples where the rule asks for 200"),   # one sample short
])
def test_a_row_over_mismatch_is_open_unless_it_passes_with_its_samples(tmp_path, m, expect):
    data = {"commit": "0123456789abcdef", "date": "2026-12-17", "views": {
        "schematic": {"corners": "full", "rows": _rows(), "mismatch": {"rows": [m]}}}}
    root, tests = _block(tmp_path, data)
    items = unmet.open_items(root, tests)
    it = items.get("amp/mismatch/ugb_mhz/schematic")
    if expect is None:
        assert it is None
        assert "amp/mismatch/dc_gain_db/schematic" in items          # a row the run did not sample stays open
    else:
        assert it is not None and expect in it.missing
        assert f"{_fmt(m['stat'])} MHz = mean 13.5 - 3 x sigma 0.5 over {m['n']} samples at fs_mm_125C_3v3" in it.best
        assert "worst sample 11.9 (seed 20261290)" in it.best


def _fmt(v):
    from urvik.check import fmt
    return fmt(v)


def test_a_block_with_everything_built_and_met_has_only_its_crosschecks_open(tmp_path):
    from urvik import spec
    names = [r.name for r in spec.load(BLOCKS / "rrio_amp" / "spec.yaml").rows]
    data = {"commit": "0123456789abcdef", "date": "2026-12-17", "views": {
        v: {"corners": "full", "rows": _rows(mm=names)} for v in ("schematic", "layout")}}
    root, tests = _block(tmp_path, data, faults=True, hand="**Prediction:** PM falls below 60 deg at k = 0.8\n")
    keys = set(unmet.open_items(root, tests))
    assert keys == {f"amp/crosscheck/{n}" for n in names if n not in ("dc_gain_db", "ugb_mhz")}


def test_no_datasheet_and_no_layout_are_open(tmp_path):
    root, tests = _block(tmp_path, None, faults=True, layout=False)
    keys = set(unmet.open_items(root, tests))
    assert {"amp/view/full PVT + Monte Carlo/schematic", "amp/view/layout/layout"} <= keys


def test_crosscheck_markers_must_name_literal_rows(tmp_path):
    (tmp_path / "test_bad.py").write_text("import pytest\nROW = 'x'\n@pytest.mark.crosscheck('amp', ROW)\n"
                                          "def test_y():\n    pass\n")
    with pytest.raises(SpecError, match="literal"):
        unmet.crosschecked(tmp_path)


# ---------------------------------------------------------------------------------- release, skips

def test_release_is_refused_while_the_list_holds_an_item_not_out_of_reach():
    entries = unmet.load()
    assert unmet.release_blockers(entries), "the list is empty or all out of reach: this test needs a new case"
    tag = "urvik-test-release-refused"
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "release", tag], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2
    err = [l for l in p.stderr.splitlines() if l.startswith("urvik: error:")]
    assert len(err) == 1 and "release refused" in err[0] and "not declared out of reach" in err[0], p.stderr
    assert _git("tag", "-l", tag) == ""


def test_nothing_is_skipped():
    """No test is skipped or expected to fail: what is not met is in the unmet list instead."""
    pat = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    me = __file__.rsplit("/", 1)[-1]
    found = [f"{p.name}:{i}" for p in sorted((ROOT / "tests").glob("*.py")) if p.name != me
             for i, line in enumerate(p.read_text().splitlines(), 1) if pat.search(line)]
    assert not found, found


def test_the_make_test_target_prints_the_list():
    mk = (ROOT / "Makefile").read_text()
    recipe = mk.split("\ntest:", 1)[1].split("\n\n", 1)[0]
    assert "$(URVIK) unmet" in recipe and "$(PYTEST)" in recipe
    assert recipe.index("$(PYTEST)") < recipe.index("$(URVIK) unmet")
