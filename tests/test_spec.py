"""Fast tier: spec tables, their validation, and the milestone-1 freeze."""

import re
import shutil

import pytest

from urvik import BLOCKS, spec
from urvik.errors import SpecError
from urvik.milestone import check_frozen, read_milestone

RRIO = BLOCKS / "rrio_amp"

# The brief's table (issue 2), as written there: name -> (brief figure, unit).
BRIEF = {
    "dc_gain_db": (">= 80", "dB"),
    "ugb_mhz": (">= 10", "MHz"),
    "pm_deg": (">= 60", "deg"),
    "iq_ua": ("<= 150", "uA"),
    "t_enable_settled_us": ("<= 2", "us"),
    "swing_pct_vdd": (">= 90", "%VDD"),
    "offset_3sigma_mv": ("<= 5", "mV"),
    "idis_27c_na": ("<= 50", "nA"),
    "area_mm2": ("<= 0.03", "mm2"),
}
# Rows the brief asked to be added (issue 2, milestone 1): at least one row for each.
ADDED_KINDS = ("sr_", "thd_", "noise_", "psrr_", "cmrr_", "icmr_", "gain_margin")


def test_rrio_spec_loads_and_keeps_every_brief_row():
    s = spec.load(RRIO / "spec.yaml")
    names = {r.name for r in s.rows}
    for name, (brief, unit) in BRIEF.items():
        assert name in names, f"brief row {name} missing"
        row = s.row(name)
        assert str(row.brief) == brief, f"{name}: brief figure {row.brief} is not the brief's {brief}"
        assert row.unit == unit


def test_rrio_spec_has_the_added_rows_with_reasons():
    s = spec.load(RRIO / "spec.yaml")
    for kind in ADDED_KINDS:
        rows = [r for r in s.rows if r.name.startswith(kind)]
        assert rows, f"no row for {kind}"
        for r in rows:
            assert r.decision == "added" and r.brief is None and len(r.reason) > 40


def test_rrio_fixed_conditions():
    c = spec.load(RRIO / "spec.yaml").conditions
    assert c["vdd_v"] == 3.3 and c["vdd_range_v"] == [3.0, 3.6] and c["cl_pf"] == 10.0
    assert c["pins"] == ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"]
    assert c["ibias_ua"] > 0
    assert "g5v0d10v5" in c["devices"] and "cap_mim_m3_1" in c["devices"]


def test_rrio_spec_is_frozen_at_milestone1():
    s = spec.load(RRIO / "spec.yaml")
    frozen = read_milestone(RRIO / "milestone1.md")
    assert set(frozen) == {r.name for r in s.rows}
    check_frozen(s)


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace('limit: ">= 60"\n    unit: deg', 'limit: ">= 55"\n    unit: deg'), "pm_deg"),
    (lambda t: re.sub(r"  - name: area_mm2\n(    .*\n)+?(?=  - name|  #)", "", t), "area_mm2"),
])
def test_freeze_check_fails_when_a_limit_moves_or_a_row_goes(tmp_path, edit, message):
    text = (RRIO / "spec.yaml").read_text()
    changed = edit(text)
    assert changed != text
    p = tmp_path / "spec.yaml"
    p.write_text(changed)
    try:
        s = spec.load(p)
    except SpecError as exc:          # a confirmed row whose limit moved is already refused here
        assert message in str(exc)
        return
    with pytest.raises(SpecError, match=message):
        check_frozen(s, RRIO / "milestone1.md")


@pytest.mark.parametrize("case,words", [
    ("bad_yaml.yaml", "not valid YAML"),
    ("missing_rows.yaml", "missing top-level key 'rows'"),
    ("row_missing_key.yaml", "row 1 'dc_gain_db': missing unit"),
    ("bad_limit.yaml", "is not of the form"),
    ("confirmed_differs.yaml", "differs from the brief"),
    ("revised_without_reason.yaml", "needs its engineering reason"),
    ("duplicate_row.yaml", "duplicate row name"),
])
def test_malformed_spec_gets_one_clear_error(cases, case, words):
    with pytest.raises(SpecError) as exc:
        spec.load(cases / "spec" / case)
    assert words in str(exc.value)
    assert case in str(exc.value)
    assert "\n" not in str(exc.value)


def test_limit_semantics():
    ge, le = spec.Limit.parse(">= 60", "t"), spec.Limit.parse("<= 5", "t")
    assert ge.passes(60) and not ge.passes(59.9) and ge.margin(65) == 5
    assert le.passes(5) and not le.passes(5.1) and le.margin(4) == 1
    assert not ge.passes(float("nan"))
    assert ge.worst([61, 70, 65]) == 61 and le.worst([1, 3, 2]) == 3


def test_a_table_without_its_milestone_record_is_not_checked(monkeypatch, tmp_path):
    """The freeze check never quietly does nothing: no milestone1.md, no spec check (it stops
    before any simulation)."""
    import urvik.milestone as ms
    from urvik.check import run_check
    monkeypatch.setattr(ms, "milestone_path", lambda block: tmp_path / "milestone1.md")
    with pytest.raises(SpecError, match="milestone record not found"):
        run_check("rrio_amp", "ci", tmp_path, progress=False)
    assert not (tmp_path / "rrio_amp").exists()
