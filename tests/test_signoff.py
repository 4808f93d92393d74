"""Layout sign-off: report parsers (fast, from report samples in tests/cases/signoff/) and the
whole flow (tools tier: build, Magic + KLayout DRC, LVS on every block with a layout; PEX and
area of rrio_amp here, ramp_gen's in test_ramp_signoff.py)."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from urvik import signoff
from urvik.errors import UrvikError

from conftest import CASES, ROOT

S = CASES / "signoff"
PINS = ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"]


# ---------------------------------------------------------------------------- fast: parsers

def test_netgen_pass():
    r = signoff.parse_netgen_report((S / "netgen_pass.out").read_text())
    assert r["passed"] and r["final"] == "Circuits match uniquely."
    assert r["devices"] == [52, 52] and r["nets"] == [30, 30]


def test_netgen_property_error_fails_although_circuits_match():
    r = signoff.parse_netgen_report((S / "netgen_property.out").read_text())
    assert r["final"].startswith("Circuits match uniquely")
    assert not r["passed"] and "property errors" in r["reason"]


def test_netgen_mismatch():
    r = signoff.parse_netgen_report((S / "netgen_mismatch.out").read_text())
    assert not r["passed"] and "Netlists do not match" in r["reason"]


def test_netgen_pin_mismatch():
    r = signoff.parse_netgen_report((S / "netgen_pins.out").read_text())
    assert not r["passed"] and "pins did not match" in r["reason"]


def test_netgen_empty_report_fails():
    r = signoff.parse_netgen_report("netgen crashed before writing anything\n")
    assert not r["passed"] and "no final result" in r["reason"]


def test_lyrdb_counts():
    assert signoff.parse_lyrdb(S / "drc_errors_report.xml") == {"poly.1a": 1, "m2.6": 2}
    assert signoff.parse_lyrdb(S / "drc_clean_report.xml") == {}


def test_lyrdb_unreadable(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><items>")
    with pytest.raises(UrvikError, match="unreadable"):
        signoff.parse_lyrdb(bad)


def test_magic_drc_lines():
    rules = signoff.parse_magic_drc((S / "magic_drc.txt").read_text())
    assert rules == {"Metal3 minimum area < 9600 (met3.6)": 13,
                     "MiM cap spacing to unrelated metal3 < 268 (capm.11)": 10,
                     "Metal3 overlap of via2 < 5 (met3.4)": 4}


def test_dut_pin_order():
    assert signoff.symbol_pins("rrio_amp") == PINS


def test_unknown_block():
    with pytest.raises(UrvikError, match="no block"):
        signoff.build("no_such_block")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UrvikError, match="PDK_ROOT"):
        signoff.build("rrio_amp")


def test_build_writes_nothing_under_blocks_unless_asked(tmp_path, monkeypatch):
    """build() (and so run_steps, the sign-off commands and the tests' fixtures) leaves the committed
    top cell alone; only build(copy_back=True), which `make layout-tcl` runs, refreshes it. Magic is
    stood in for by a function that writes a top cell unlike the committed one."""
    bd = tmp_path / "blocks" / "x" / "mag"
    bd.mkdir(parents=True)
    (bd / "x.tcl").write_text("# layout script\n")
    committed = bd / "x.mag"
    committed.write_text("magic\ntech sky130A\ntimestamp 1\n<< end >>\n")
    fresh = "magic\ntech sky130A\ntimestamp 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"

    def fake_magic(script, cwd, what, timeout=1200):
        (cwd / "x.mag").write_text(fresh)
        (cwd / "x.gds").write_bytes(b"gds")
        return subprocess.CompletedProcess([], 0, "", "")

    monkeypatch.setattr(signoff, "BLOCKS", tmp_path / "blocks")
    monkeypatch.setattr(signoff, "BUILD", tmp_path / "build")
    monkeypatch.setattr(signoff.tools, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(signoff, "run_magic_script", fake_magic)
    before = committed.read_text()
    assert signoff.build("x")["passed"]
    assert (tmp_path / "build" / "x" / "signoff" / "x.mag").read_text() == fresh
    assert committed.read_text() == before
    (tmp_path / "build" / "x" / "signoff" / "x.mag").unlink()
    signoff._need_layout("x")                     # a check that needs the layout builds it
    assert committed.read_text() == before
    signoff.build("x", copy_back=True)
    assert committed.read_text() == fresh


def test_layout_script_is_self_contained():
    """The committed script needs nothing but Magic and the kit: no absolute paths, no kit cell read."""
    tcl = (ROOT / "blocks/rrio_amp/mag/rrio_amp.tcl").read_text()
    assert "magic::gencell" in tcl and "quit -noprompt" in tcl
    assert "/work/" not in tcl and "/opt/" not in tcl
    assert not re.search(r"^\s*(getcell|gds read)\b", tcl, re.M)


# ---------------------------------------------------------------------------- tools: the flow

LAYOUT_BLOCKS = ["rrio_amp", "ramp_gen"]      # tests/test_ramp_signoff.py holds ramp_gen's own checks


@pytest.fixture(scope="module")
def flow(signoff_flow):
    return signoff_flow("rrio_amp")


@pytest.mark.tools
@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_layout_script_up_to_date(block):
    proc = subprocess.run([sys.executable, str(ROOT / f"blocks/{block}/mag/gen_layout.py"), "--check"],
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr


@pytest.mark.tools
@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_drc_magic_clean(signoff_flow, block):
    r = signoff_flow(block)["drc_magic"]
    assert r["errors"] == 0, r.get("reason")


@pytest.mark.tools
@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_drc_klayout_clean(signoff_flow, block):
    r = signoff_flow(block)["drc_klayout"]
    assert r["errors"] == 0, r.get("reason")


@pytest.mark.tools
@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_lvs_unique_match(signoff_flow, block):
    r = signoff_flow(block)["lvs"]
    assert r["passed"], r.get("reason")
    assert r["final"] == "Circuits match uniquely."


@pytest.mark.tools
@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_committed_top_cell_is_a_fresh_build(signoff_flow, block):
    """blocks/<b>/mag/<b>.mag equals the top cell its script builds now (timestamps aside): the flow
    builds under build/ only, so a stale committed cell shows here; `make layout-tcl` refreshes it."""
    built = Path(signoff_flow(block)["build"]["mag"])
    assert built.parent == signoff.outdir(block)
    committed = ROOT / "blocks" / block / "mag" / f"{block}.mag"
    assert signoff._strip_stamps(committed.read_text()) == signoff._strip_stamps(built.read_text()), \
        f"{committed.relative_to(ROOT)} differs from a fresh build ({built}); run make layout-tcl"


@pytest.mark.tools
def test_area(flow):
    assert flow["area"]["area_mm2"] <= 0.03


@pytest.mark.tools
def test_pex_netlist(flow):
    r = flow["pex"]
    net = signoff.outdir("rrio_amp") / "rrio_amp_pex.spice"
    assert r["passed"] and net.stat().st_size > 0 and r["devices"] >= 52
    text = net.read_text()
    m = re.search(r"^\.subckt rrio_amp (.*)$", text, re.M)
    assert m and m[1].split() == PINS
    assert signoff.pex_dut("rrio_amp").ports() == PINS


@pytest.mark.tools
def test_pex_netlist_simulates(flow, tmp_path):
    """The extracted amplifier as a unity-gain buffer at 1.65 V: ngspice finds its operating point."""
    from urvik import tools
    net = signoff.outdir("rrio_amp") / "rrio_amp_pex.spice"
    deck = tmp_path / "buf.spice"
    deck.write_text(f"""* PEX unity-gain buffer
.lib {tools.sky130_lib()} tt
.include {net}
VDD vdd 0 3.3
VEN en 0 3.3
VIN inp 0 1.65
IB vdd ib 10u
X1 vdd 0 inp out out en ib rrio_amp
.control
op
print v(out)
quit
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    m = re.search(r"^v\(out\) = (\S+)", proc.stdout, re.M)
    assert m, proc.stdout[-500:] + proc.stderr[-500:]
    assert abs(float(m[1]) - 1.65) < 0.05


def _caps(lines):
    out = {}
    for l in lines:
        t = l.split()
        if t and t[0].startswith("C"):
            out[t[0]] = signoff._spice_value(t[3]) * 1e15
    return out


def test_pex_coupling_is_not_counted_twice():
    """extresist adds each coupling C to both nets' ground C (magic #550): the fix scales each
    networked net's ground caps back to its substrate C from the .ext, keeping the coupling C."""
    lines = (S / "pex_double_count.spice").read_text().splitlines()
    fixed, info = signoff.fix_coupling_double_count(lines, (S / "pex_double_count_ext.txt").read_text())
    c = _caps(fixed)
    assert c["C0"] == pytest.approx(4.0)                       # the coupling C stays
    assert c["C1"] + c["C2"] == pytest.approx(3.0)             # A: its substrate C alone
    assert c["C1"] / c["C2"] == pytest.approx(2 / 5)           # spread over the network as before
    assert c["C3"] == pytest.approx(5.0)                       # B
    assert c["C4"] == pytest.approx(2.0)                       # C has no network: untouched
    assert info == {"removed_ff": 8.0, "nets": 2}


def test_pex_mim_overlap_is_not_counted_twice():
    """Magic counts metal4 over metal3 across a MIM (84.03 aF/um2) on top of the MIM device; the
    capm plate shields the two metals, so the fix takes contact area x 84.03 aF/um2 out of the
    coupling between the capacitor's two nets and leaves every other capacitor alone."""
    areas = signoff.mim_contact_areas(S / "mim_cell")
    assert areas == {(10.0, 10.0): pytest.approx(9.6 * 9.6)}
    lines = (S / "pex_mim_overlap.spice").read_text().splitlines()
    fixed, info = signoff.fix_mim_overlap(lines, areas)
    c = _caps(fixed)
    excess = 9.6 * 9.6 * 84.03e-3                               # 7.74 fF
    assert c["C0"] + c["C1"] == pytest.approx(8.2 - excess)
    assert c["C0"] / c["C1"] == pytest.approx(40.0)             # scaled in proportion
    assert c["C2"] == pytest.approx(1.0) and c["C3"] == pytest.approx(0.5)
    assert info["removed_ff"] == pytest.approx(round(excess, 1))
    with pytest.raises(UrvikError):                             # a MIM whose cell was not measured
        signoff.fix_mim_overlap(lines, {})
