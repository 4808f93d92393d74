"""The DUT wrapper's pin map (fast: the wrapper text) and, in the tools tier, a bench run on an
amplifier that has no enable or bias pin of its own."""

import re

import pytest

from urvik.dut import Dut
from urvik.errors import UrvikError

from conftest import CASES

PINS = ("VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS")
IDEAL = CASES / "dut_ideal_amp.spice"
NOEN = CASES / "dut_ideal_amp_noen.spice"
IDEAL_MAP = {"VDD": "vpos", "VSS": "vneg", "INP": "vp", "INN": "vm", "OUT": "vout", "EN": "ena", "IBIAS": "bias"}
BARE_MAP = {"VDD": "vpos", "VSS": "vneg", "INP": "vp", "INN": "vm", "OUT": "vout", "EN": None, "IBIAS": None}
PD_MAP = {**BARE_MAP, "VSS": ["vneg", "pd"]}


def xdut(text: str) -> list[str]:
    m = re.search(r"^XDUT (.*)$", text, re.M)
    assert m, text
    return m[1].split()


def test_full_map():
    text = Dut(IDEAL, "idealamp", PINS, IDEAL_MAP).wrapper()
    assert ".subckt urvik_dut VDD VSS INP INN OUT EN IBIAS" in text
    assert xdut(text) == ["OUT", "INN", "INP", "VDD", "VSS", "EN", "IBIAS", "idealamp"]


def test_two_kit_pins_on_one_port_are_refused():
    """EN mapped onto the supply port once powered the DUT from the enable source (Iq 10 uA read
    for 29.9): the map is refused, naming both kit pins and the port."""
    bad = {**IDEAL_MAP, "EN": "vpos"}
    with pytest.raises(UrvikError) as exc:
        Dut(IDEAL, "idealamp", PINS, bad).wrapper()
    msg = str(exc.value)
    assert "VDD" in msg and "EN" in msg and "'vpos'" in msg and "one DUT port takes one kit pin" in msg
    # the same through a kit pin's default (same-name) port, and case-insensitively through a list
    with pytest.raises(UrvikError, match=r"kit pins EN and IBIAS both on port 'ena'"):
        Dut(IDEAL, "idealamp", PINS, {**IDEAL_MAP, "IBIAS": "ENA"}).wrapper()
    with pytest.raises(UrvikError, match=r"kit pins VDD and VSS both on port 'vpos'"):
        Dut(IDEAL, "idealamp", PINS, {**IDEAL_MAP, "VSS": ["vneg", "VPOS"]}).wrapper()


def test_absent_kit_pins_stay_ports_of_the_wrapper_but_reach_nothing():
    text = Dut(NOEN, "idealamp_bare", PINS, BARE_MAP).wrapper()
    assert ".subckt urvik_dut VDD VSS INP INN OUT EN IBIAS" in text      # the benches' pin order, unchanged
    assert xdut(text) == ["OUT", "INN", "INP", "VDD", "VSS", "idealamp_bare"]


def test_a_port_tied_to_a_supply_pin():
    text = Dut(NOEN, "idealamp_pd", PINS, PD_MAP).wrapper()
    assert xdut(text) == ["VDD", "VSS", "VSS", "INP", "INN", "OUT", "idealamp_pd"]


def test_map_errors():
    # a DUT port the map leaves out
    with pytest.raises(UrvikError, match="ports pd of idealamp_pd are not in the pin map"):
        Dut(NOEN, "idealamp_pd", PINS, BARE_MAP).wrapper()
    # a kit pin the DUT lacks, not declared absent
    with pytest.raises(UrvikError, match="no port 'EN' for kit pin EN"):
        Dut(NOEN, "idealamp_bare", PINS, {**BARE_MAP, "EN": "EN"}).wrapper()
    # a map entry that is not a kit pin (a typo would otherwise be ignored)
    with pytest.raises(UrvikError, match="pin map names VBIAS, not a kit pin"):
        Dut(NOEN, "idealamp_bare", PINS, {**BARE_MAP, "VBIAS": None}).wrapper()
    # neither a port, a list of ports nor None
    with pytest.raises(UrvikError, match="expected a port name, a list of port names, or None"):
        Dut(NOEN, "idealamp_bare", PINS, {**BARE_MAP, "EN": []}).wrapper()
    with pytest.raises(UrvikError, match="no port 'nope' for kit pin VSS"):
        Dut(NOEN, "idealamp_pd", PINS, {**PD_MAP, "VSS": ["vneg", "nope"]}).wrapper()


# ---------------------------------------------------------------------------- tools: a bench run


@pytest.mark.tools
@pytest.mark.parametrize("subckt,pinmap,r_ohm", [
    ("idealamp_bare", BARE_MAP, 100e3),                              # Rsup
    ("idealamp_pd", PD_MAP, 1 / (1 / 100e3 + 1 / 250e3)),             # Rsup || Rpd, pd held at VSS
])
def test_startup_bench_without_en_and_ibias(tmp_path, subckt, pinmap, r_ohm):
    """The start-up bench on an amplifier without EN or IBIAS pins: the netlist solves (the bias
    source flows through the bench's clamp diode, the enable source drives nothing) and the
    quiescent current read is the DUT's own supply current, VDD/R, not the bias source's 10 uA."""
    from urvik import bench
    out = bench.run_benches("rrio_amp", "tt_27C_3v3", tmp_path, only=["startup"], dut=Dut(NOEN, subckt, PINS, pinmap),
                            progress=False)
    assert not out.failures, out.failures
    assert len(out.runs) == 1
    v = out.runs[0].values
    assert v["iq_ua"] == pytest.approx(3.3 / r_ohm * 1e6, rel=1e-3)
    # EN low: nothing reaches the DUT through EN or IBIAS either, so the disabled current is the same
    assert v["idis_na"] == pytest.approx(3.3 / r_ohm * 1e9, rel=1e-3)
