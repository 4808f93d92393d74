"""The device under test: a netlist, the subcircuit in it, and a pin map.

Benches instantiate `urvik_dut` with the kit's pin names for the block kind (for an amplifier:
VDD VSS INP INN OUT EN IBIAS). `wrapper()` writes that subcircuit around the team's own one,
connecting each kit pin to the DUT port the pin map names, so the same benches characterise
another team's amplifier without editing a bench."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UrvikError


@dataclass
class Dut:
    netlist: Path
    subckt: str
    pins: tuple[str, ...]                                  # the kit's pin names, in bench order
    pinmap: dict[str, str] = field(default_factory=dict)   # kit pin -> DUT port (default: same name)

    def ports(self) -> list[str]:
        """The DUT subcircuit's ports, in its own order (continuation lines followed)."""
        if not self.netlist.is_file():
            raise UrvikError(f"{self.netlist}: DUT netlist not found")
        text = re.sub(r"\n\+", " ", self.netlist.read_text())
        m = re.search(rf"^\.subckt\s+{re.escape(self.subckt)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
        if not m:
            raise UrvikError(f"{self.netlist}: no .subckt {self.subckt}")
        return [p for p in m[1].split() if "=" not in p]

    def wrapper(self) -> str:
        ports = self.ports()
        upper = {p.upper(): p for p in ports}
        conn = {}
        for pin in self.pins:
            target = self.pinmap.get(pin, pin)
            if target.upper() not in upper:
                raise UrvikError(f"{self.netlist}: {self.subckt} has no port '{target}' for kit pin {pin} "
                                 f"(ports: {' '.join(ports)}); give a pin map")
            conn[upper[target.upper()]] = pin
        unmapped = [p for p in ports if p not in conn]
        if unmapped:
            raise UrvikError(f"{self.netlist}: ports {' '.join(unmapped)} of {self.subckt} are not in the pin map")
        return (f".include {self.netlist.resolve()}\n"
                f".subckt urvik_dut {' '.join(self.pins)}\n"
                f"XDUT {' '.join(conn[p] for p in ports)} {self.subckt}\n"
                ".ends urvik_dut\n")
