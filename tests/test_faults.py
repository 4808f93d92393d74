"""Tool tier: the planted phase-margin fault - M25/M26 shrunk on a copy under build/ - is caught by
the check, and where it first fails is compared with the hand-analysis prediction."""

import json

import pytest

from urvik import BLOCKS, BUILD
from urvik.corners import parse
from urvik.errors import UrvikError
from urvik.faults import scale_devices, shrink_until_fail

pytestmark = pytest.mark.tools
STEPS = [1.0, 0.7, 0.5, 0.35, 0.25]


def test_scale_devices_touches_only_the_copy(tmp_path, cases):
    src = tmp_path / "a.spice"
    src.write_text("XM25 a b c d sky130_fd_pr__pfet_g5v0d10v5 L=1 W=56 nf=4 ad='x'\n+ m=1\nXM26 a b c d n L=1 W=28 nf=2\n")
    out = scale_devices(src, {"M25": 0.5}, tmp_path / "b" / "a.spice")
    assert "W=28 nf=4" in out.read_text() and "XM26 a b c d n L=1 W=28 nf=2" in out.read_text()
    assert "W=56" in src.read_text()
    with pytest.raises(UrvikError, match="below the models"):
        scale_devices(src, {"M26": 0.01}, tmp_path / "c.spice")
    with pytest.raises(UrvikError, match="no device XM99"):
        scale_devices(src, {"M99": 0.5}, tmp_path / "d.spice")


def test_cg_shrink_is_caught_by_the_check(rrio_hand, tmp_path):
    steps, first_fail = shrink_until_fail("rrio_amp", ["M25", "M26"], STEPS, "pm_deg", "loopgain",
                                          parse("tt_27C_3v3"), BUILD, n_jobs=None)
    pms = [st.value for st in steps]
    assert first_fail is not None, "shrinking the common-gate devices to a quarter must fail the PM row"
    assert not steps[-1].passes and steps[-1].value < steps[0].value
    # the comparison with the prediction is reported (written beside the other fault results)
    hand = rrio_hand.analyse(n_jobs=None, build=tmp_path, progress=False)
    pred = hand.extra["cg_shrink"]["cross"]
    report = {"steps": [(st.k, st.value, st.passes) for st in steps], "first_fail_k": first_fail,
              "predicted_k": pred["k"] if pred else None}
    (BUILD / "rrio_amp").mkdir(parents=True, exist_ok=True)
    (BUILD / "rrio_amp" / "fault_cg_shrink.json").write_text(json.dumps(report, indent=1))
    print(report)
    # never planted on the source netlist
    assert "faults" not in str(BLOCKS)
