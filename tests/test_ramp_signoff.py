"""Layout sign-off of ramp_gen: its generated script (fast) and the flow's own points (tools tier:
rrio_amp's cell built from its own script, ramp_gen built around it, hierarchical LVS without
property errors, R+C extraction that simulates, the area). Both DRC decks, the LVS match and the
script's freshness are checked with the other blocks' in test_signoff.py. About a minute on two cores."""

import re
import subprocess

import pytest

from urvik import signoff
from urvik.layoutgen import PROTECT_KIT

from conftest import ROOT

TCL = ROOT / "blocks/ramp_gen/mag/ramp_gen.tcl"
PINS = ["VDD", "VDDA", "VSS", "EN", "RST", "RAMP"]


def test_layout_script_uses_the_generators_and_the_amplifiers_own_cell():
    """Every device from the kit's generators, the buffer as rrio_amp's cell (read, never copied),
    no absolute paths, the kit's own pnp cell never written back."""
    tcl = TCL.read_text()
    assert "/work/" not in tcl and "/opt/" not in tcl and "quit -noprompt" in tcl
    for model in ("pnp_05v5_W3p40L3p40", "res_xhigh_po_0p35", "cap_mim_m3_1", "nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        assert re.search(rf"^urv_dev sky130_fd_pr__{model} ", tcl, re.M), model
    assert re.findall(r"^urv_cell (\S+) (\S+)", tcl, re.M) == [("rrio_amp", "XAMP")]
    assert signoff.used_blocks(TCL) == ["rrio_amp"]
    assert not re.search(r"^\s*(gds read|load rrio_amp)\b", tcl, re.M)
    assert tcl.index(PROTECT_KIT) < tcl.index("writeall force")
    ports = re.findall(r"^urv_port (\S+) (\d+) ", tcl, re.M)
    assert ports == [(p, str(i)) for i, p in enumerate(PINS, 1)]


# ---------------------------------------------------------------------------- tools: the flow

@pytest.fixture(scope="module")
def flow(signoff_flow):
    return signoff_flow("ramp_gen")


@pytest.mark.tools
def test_build_places_rrio_amp_built_by_its_own_script(flow):
    od = signoff.outdir("ramp_gen")
    assert flow["build"]["passed"] and (od / "magic_build_rrio_amp.log").is_file()
    top = (od / "ramp_gen.mag").read_text()
    assert re.search(r"^use rrio_amp\s+XAMP", top, re.M)
    assert (ROOT / "blocks/ramp_gen/mag/ramp_gen.mag").read_text().count("\nuse ") == top.count("\nuse ")


@pytest.mark.tools
def test_lvs_unique_match_without_property_errors(flow):
    assert flow["lvs"]["passed"], flow["lvs"].get("reason")      # also in test_signoff.py, with DRC
    report = (signoff.outdir("ramp_gen") / "lvs.out").read_text()
    assert "property errors" not in report.lower()
    # hierarchical: the buffer is compared as rrio_amp against rrio_amp's own schematic
    assert re.search(r"^Circuit 1: rrio_amp\s+\|Circuit 2: rrio_amp", report, re.M)


@pytest.mark.tools
def test_area_is_the_bounding_box_within_the_limit(flow):
    a, d = flow["area"], flow["drc_magic"]
    x1, y1, x2, y2 = d["bbox_um"]
    assert a["area_mm2"] == pytest.approx((x2 - x1) * (y2 - y1) * 1e-6, rel=1e-3)
    assert a["passed"] and a["limit_mm2"] == 0.06 and a["area_mm2"] <= 0.06


@pytest.mark.tools
def test_pex_netlist(flow):
    r = flow["pex"]
    text = (signoff.outdir("ramp_gen") / "ramp_gen_pex.spice").read_text()
    m = re.search(r"^\.subckt ramp_gen (.*)$", text, re.M)
    assert m and m[1].split() == PINS
    # flat: the generator's devices and the buffer's, with R and C
    assert r["passed"] and r["devices"] > 100 and r["resistors"] > 100 and r["capacitors"] > 100
    assert len(re.findall(r"sky130_fd_pr__pnp_05v5_W3p40L3p40", text)) == 2
    assert len(re.findall(r"sky130_fd_pr__cap_mim_m3_1", text)) == 12 + 1      # C1's 12 units, the buffer's Cc


@pytest.mark.tools
def test_pex_netlist_simulates(flow, tmp_path):
    """The extracted generator at tt, 27 C, 3.3 V, enabled and held in reset: the bias core starts
    (VDD current of the order of its 13 uA) and RAMP sits at the start voltage, Q2's VEB."""
    from urvik import tools
    net = signoff.outdir("ramp_gen") / "ramp_gen_pex.spice"
    deck = tmp_path / "op.spice"
    deck.write_text(f"""* PEX ramp_gen, reset held
.lib {tools.sky130_lib()} tt
.include {net}
VDD vdd 0 3.3
VDDA vdda 0 3.3
VEN en 0 3.3
VRST rst 0 3.3
X1 vdd vdda 0 en rst ramp ramp_gen
.control
op
let idd = -vdd#branch
print v(ramp)
print idd
quit
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    v = re.search(r"^v\(ramp\) = (\S+)", proc.stdout, re.M)
    i = re.search(r"^idd = (\S+)", proc.stdout, re.M)
    assert v and i, proc.stdout[-500:] + proc.stderr[-500:]
    assert 0.4 < float(v[1]) < 0.9
    assert 5e-6 < float(i[1]) < 30e-6
