"""The device under test: a netlist, the subcircuit in it, and a pin map.

Benches instantiate `urvik_dut` with the kit's pin names for the block kind (for an amplifier:
VDD VSS INP INN OUT EN IBIAS). `wrapper()` writes that subcircuit around the team's own one,
connecting each kit pin to the DUT port the pin map names, so the same benches characterise
another team's amplifier without editing a bench.

The pin map (kit pin -> DUT port; a kit pin it does not name goes to the port of the same name):

* a port name: `{"VDD": "vpos"}`;
* None: the DUT has no such pin (an amplifier without enable or bias input). The kit pin stays a
  port of urvik_dut, so the bench's source on it still has its own path, but nothing of the DUT
  is connected to it;
* a list of port names: every one tied to that kit pin, e.g. `{"VSS": ["vneg", "pd"]}` holds a
  power-down input low without an adapter subcircuit.

One DUT port takes one kit pin: a map that puts two kit pins on one port (EN on a supply port
would power the DUT from the enable source) is refused, as is a port left out of the map."""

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
    pinmap: dict[str, str | list[str] | None] = field(default_factory=dict)   # kit pin -> DUT port(s), None: absent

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
        unknown = [k for k in self.pinmap if k not in self.pins]
        if unknown:
            raise UrvikError(f"pin map names {' '.join(map(str, unknown))}, not a kit pin (kit pins: {' '.join(self.pins)})")
        conn: dict[str, str] = {}                          # DUT port -> kit pin
        for pin in self.pins:
            target = self.pinmap.get(pin, pin)
            if target is None:                             # the DUT has no such pin
                continue
            targets = [target] if isinstance(target, str) else list(target) if isinstance(target, (list, tuple)) else []
            if not targets or not all(isinstance(t, str) for t in targets):
                raise UrvikError(f"pin map: kit pin {pin} -> {target!r}: expected a port name, a list of "
                                 f"port names, or None (no such pin on the DUT)")
            for t in targets:
                if t.upper() not in upper:
                    raise UrvikError(f"{self.netlist}: {self.subckt} has no port '{t}' for kit pin {pin} "
                                     f"(ports: {' '.join(ports)}); give a pin map")
                port = upper[t.upper()]
                if conn.get(port, pin) != pin:
                    raise UrvikError(f"pin map puts kit pins {conn[port]} and {pin} both on port '{port}' of "
                                     f"{self.subckt}: one DUT port takes one kit pin (map a pin the DUT lacks "
                                     f"to None)")
                conn[port] = pin
        unmapped = [p for p in ports if p not in conn]
        if unmapped:
            raise UrvikError(f"{self.netlist}: ports {' '.join(unmapped)} of {self.subckt} are not in the pin map")
        return (f".include {self.netlist.resolve()}\n"
                f".subckt urvik_dut {' '.join(self.pins)}\n"
                f"XDUT {' '.join(conn[p] for p in ports)} {self.subckt}\n"
                ".ends urvik_dut\n")
