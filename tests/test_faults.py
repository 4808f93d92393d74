"""Tool tier: every planted fault kind is caught (urvik faults); the netlist resizer touches only copies."""

import pytest

from urvik import BLOCKS, BUILD, unmet
from urvik.errors import UrvikError
from urvik.faults import run_all, scale_devices

pytestmark = pytest.mark.tools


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


def test_every_planted_fault_is_caught_and_the_clean_block_passes():
    """`make faults`: schematic (CG shrink, input and output device mis-sized) and layout (short,
    open, spacing, resize) faults at places picked by a fixed seed, each on a copy under build/."""
    rep = run_all("rrio_amp", BUILD, per_kind=3, echo=print)
    kinds = {f["kind"] for f in rep["faults"]}
    assert kinds == {"input mis-sized", "output mis-sized", "CG shrink", "short", "open", "spacing", "resize"}
    assert sum(f["kind"] == k for f in rep["faults"] for k in ("short", "open", "spacing", "resize")) == 12
    missed = [f for f in rep["faults"] if not f["caught"]]
    assert not missed, missed
    assert all(rep["clean"].values()), rep["clean"]
    shrink = rep["cg_shrink"]
    assert shrink["first_fail_k"] is not None
    # the measured crossing is held against the hand prediction (issue 18); where the hand model makes
    # none, that is an item of the unmet list, never a quiet pass
    listed = unmet.key_of("rrio_amp", "hand", "fault prediction") in {e.key for e in unmet.load()}
    assert (shrink["predicted_k"] is None) == listed, (shrink["predicted_k"], listed)
    assert (BUILD / "rrio_amp" / "faults" / "report.json").is_file()
    assert "faults" not in str(BLOCKS)          # planted on copies under build/, never on sources
