"""The warm start finds every MOSFET of a deck, writes the right signs, and a wrong path stops the
run; the one-section library is the kit's section with nothing else in it."""

import re

import pytest

from urvik import BLOCKS, corners, ngspice, tools, warmstart
from urvik.errors import SimulationError, ToolMissing, UrvikError

TOP = """* a bench's top level
XDUT VDD GND INP INN OUT urvik_dut
XLOAD OUT GND sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
.control
* nothing here is a device
XNOT a b c sky130_fd_pr__nfet_g5v0d10v5
.endc
"""
WRAP = """.subckt urvik_dut VDD VSS INP INN OUT
XDUT VDD VSS INP INN OUT amp
.ends urvik_dut
"""
AMP = """.subckt amp VDD VSS INP INN OUT
XM1 OUT INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 OUT INP VDD VDD
+ sky130_fd_pr__pfet_g5v0d10v5 L={lp} W=4 nf=2
Xhalf VDD VSS OUT half
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt half A B C
XM3 C A B B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends half
"""


def test_the_walk_finds_every_kit_mosfet_with_its_path_and_channel():
    found = warmstart.mosfets(TOP, [WRAP, AMP])
    assert found == [("m.xdut.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5", "n"),
                     ("m.xdut.xdut.xm2.msky130_fd_pr__pfet_g5v0d10v5", "p"),
                     ("m.xdut.xdut.xhalf.xm3.msky130_fd_pr__nfet_g5v0d10v5", "n")]


def test_the_script_turns_the_sign_of_p_channel_voltages_only():
    text = warmstart.script([("m.xa.mn", "n"), ("m.xb.mp", "p")])
    assert text.startswith("*ng_script\n")
    assert "let urvik_w1 = @m.xa.mn[vds]" in text and "let urvik_w2 = @m.xa.mn[vgs]" in text
    assert "let urvik_w1 = -@m.xb.mp[vds]" in text and "let urvik_w3 = -@m.xb.mp[vbs]" in text
    assert text.count("alter @m.xa.mn[ic] = [ $&urvik_w1 $&urvik_w2 $&urvik_w3 ]") == 1
    assert "setplot new" in text and text.rstrip().endswith("setplot $urvik_warm_from")


def test_a_subcircuit_that_calls_itself_or_a_line_without_a_subcircuit_is_one_clear_error():
    with pytest.raises(UrvikError, match="instantiates itself"):
        warmstart.mosfets("XA a b loop\n", [".subckt loop a b\nXB a b loop\n.ends\n"])
    with pytest.raises(UrvikError, match="cannot read the subcircuit"):
        warmstart.mosfets("XA L=1\n", [])


FET_SYMBOL = re.compile(r"^C \{sky130_fd_pr/[np]fet_g5v0d10v5\.sym\}", re.MULTILINE)


@pytest.mark.tools
@pytest.mark.parametrize("block", ["rrio_amp", "ramp_gen"])
def test_the_walk_finds_each_mosfet_the_schematics_draw_once(block, tmp_path):
    """As many MOSFETs as the block's schematic and the schematics of the blocks it places draw
    (a text count of the kit's MOSFET symbols), each path once, in the netlist xschem writes."""
    from urvik.bench import xschem_netlist
    from urvik.signoff import used_blocks
    drawn = len(FET_SYMBOL.findall((BLOCKS / block / "xschem" / f"{block}.sch").read_text()))
    for placed in used_blocks(BLOCKS / block / "mag" / f"{block}.tcl"):
        drawn += len(FET_SYMBOL.findall((BLOCKS / placed / "xschem" / f"{placed}.sch").read_text()))
    net = xschem_netlist(BLOCKS / block, f"xschem/{block}.sch", tmp_path, subckt=True)
    found = warmstart.mosfets(f"XDUT a b {block}\n", [net.read_text()])
    assert drawn > 0 and len(found) == drawn
    assert len(set(found)) == len(found)


def test_the_one_section_library_is_the_kits_section_with_absolute_includes():
    lib = tools.sky130_lib()
    text = lib.read_text()
    for section in ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh", "tt_mm", "sf_mm", "mc"):
        body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.MULTILINE | re.DOTALL).group(1)
        out = tools.sky130_section(section).splitlines()
        assert out[1] == f".lib {section}" and out[-1] == f".endl {section}"
        kit = body.rstrip("\n").splitlines()
        assert len(out[2:-1]) == len(kit)
        for mine, theirs in zip(out[2:-1], kit):
            if theirs.startswith(".include "):
                assert mine == f".include {lib.parent / theirs.split()[1]}"
            else:
                assert mine == theirs
    with pytest.raises(ToolMissing, match="no single section"):
        tools.sky130_section("nokit")


@pytest.mark.tools
def test_a_run_folder_loads_its_corners_section_and_a_wrong_warm_path_fails_the_run(cases, tmp_path):
    tt = corners.parse("tt_27C_3v3")
    res = ngspice.run(ngspice.Job(cases / "deck_divider.spice", tt, {"r_top": 2000.0}), tmp_path / "ok")
    folder = res.workdir
    assert ".lib sky130_tt.lib.spice tt\n" in (folder / "corner.spice").read_text()
    assert (folder / "sky130_tt.lib.spice").read_text() == tools.sky130_section("tt")
    assert (folder / "warm.ngs").read_text().startswith("*ng_script")
    # a warm start that names a device the circuit does not have: ngspice's error fails the run
    deck = tmp_path / "deck_warm.spice"
    deck.write_text((cases / "deck_divider.spice").read_text().replace(".control\n", ".control\nop\nsource bad.ngs\n", 1))
    job = ngspice.Job(deck, tt, {"r_top": 2000.0})
    ngspice.prepare(job, tmp_path / "bad")
    (tmp_path / "bad" / "bad.ngs").write_text(warmstart.script([("m.xnope.msky130_fd_pr__nfet_g5v0d10v5", "n")]))
    with pytest.raises(SimulationError, match="no such device|invalid"):
        ngspice.execute(job, tmp_path / "bad")
