"""Fast tier: the xschem schematic draws what sizing.yaml (the hand analysis' design point) says,
uses only kit devices, and keeps the block's pins."""

import re

import yaml

from urvik import BLOCKS

RRIO = BLOCKS / "rrio_amp"


def instances():
    text = (RRIO / "xschem" / "rrio_amp.sch").read_text()
    out = {}
    for m in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", text, re.M | re.S):
        sym, attrs = m[1], m[2]
        kv = dict(re.findall(r"(\w+)=([^\s\"]+|\"[^\"]*\")", attrs))
        out.setdefault(sym, []).append(kv)
    return out


def test_sizes_match_sizing_yaml():
    sz = yaml.safe_load((RRIO / "sizing.yaml").read_text())
    devs = {}
    for sym, items in instances().items():
        for kv in items:
            if "name" in kv:
                devs[kv["name"]] = (sym, kv)
    for role, d in sz["devices"].items():
        for name in d["devices"]:
            sym, kv = devs[name]
            assert sym.endswith(f"{d['type']}_g5v0d10v5.sym"), (role, name, sym)
            assert float(kv["W"]) == d["w"] and float(kv["L"]) == d["l"], (role, name, kv["W"], kv["L"])


def test_only_kit_devices_and_one_mim_cap():
    inst = instances()
    for sym in inst:
        assert sym.startswith("sky130_fd_pr/") or sym in ("lab_pin.sym", "ipin.sym", "opin.sym", "iopin.sym"), sym
    assert len(inst["sky130_fd_pr/cap_mim_m3_1.sym"]) == 1
    text = (RRIO / "xschem" / "rrio_amp.sch").read_text()
    assert "vcvs" not in text and "switch" not in text


def test_block_pins():
    pins = [kv["lab"] for s in ("ipin.sym", "opin.sym", "iopin.sym") for kv in instances().get(s, [])]
    assert sorted(pins) == sorted(["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"])
