"""Corners: (process, temperature, supply), with or without device mismatch.

Names read like `tt_27C_3v3`, `ss_125C_3v0`, `ff_m40C_3v6`; a mismatch corner adds `_mm`
after the process (`tt_mm_27C_3v3`) and takes the kit's `<process>_mm` library section.
The kit's passive corners `ll hh hl lh` (MOS typical; resistors low/high, capacitors low/high,
in that order) are known too, for blocks whose figures hang on R and C; the `full` set stays the
five MOS corners.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .errors import CornerError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_PROCESSES = ("ll", "hh", "hl", "lh")       # MOS tt; (resistor, capacitor) low/high
TEMPS_C = (-40, 27, 125)
VDDS_V = (3.0, 3.3, 3.6)

_NAME = re.compile(r"^(?P<proc>[a-z]{2})(?P<mm>_mm)?_(?P<temp>m?\d+)C_(?P<vint>\d)v(?P<vfrac>\d+)$")


@dataclass(frozen=True, order=True)
class Corner:
    process: str
    temp_c: float
    vdd_v: float
    mismatch: bool = False

    def __post_init__(self):
        if self.process not in PROCESSES + RC_PROCESSES:
            raise CornerError(f"unknown process corner '{self.process}' (known: {', '.join(PROCESSES + RC_PROCESSES)})")
        if not -55 <= self.temp_c <= 175:
            raise CornerError(f"temperature {self.temp_c} C is outside the models' range (-55..175 C)")
        if not 0.5 <= self.vdd_v <= 5.5:
            raise CornerError(f"supply {self.vdd_v} V is outside the g5v0d10v5 devices' range")

    @property
    def lib_section(self) -> str:
        """Section of libs.tech/combined/sky130.lib.spice to load."""
        return f"{self.process}_mm" if self.mismatch else self.process

    @property
    def name(self) -> str:
        temp = f"m{-int(self.temp_c)}" if self.temp_c < 0 else f"{int(self.temp_c)}"
        vint, vfrac = f"{self.vdd_v:.1f}".split(".")
        return f"{self.lib_section}_{temp}C_{vint}v{vfrac}"

    def __str__(self) -> str:
        return self.name


def parse(name: str) -> Corner:
    """`tt_27C_3v3` -> Corner; a clear CornerError for anything else."""
    m = _NAME.match(name.strip())
    if not m:
        raise CornerError(
            f"unknown corner '{name}': expected <process>[_mm]_<temp>C_<V>v<dV>, e.g. tt_27C_3v3 or ss_m40C_3v0"
        )
    temp = m["temp"]
    temp_c = -float(temp[1:]) if temp.startswith("m") else float(temp)
    return Corner(m["proc"], temp_c, float(f"{m['vint']}.{m['vfrac']}"), bool(m["mm"]))


#: Typical plus the two extremes that bound speed and headroom.
CI_SET = ("tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6")


def corner_set(which: str) -> list[Corner]:
    """`ci`, `full`, or a comma-separated list of corner names (a corner named twice runs once, in the
    place it was first named)."""
    if which == "ci":
        return [parse(n) for n in CI_SET]
    if which == "full":
        return [Corner(p, t, v) for p, t, v in itertools.product(PROCESSES, TEMPS_C, VDDS_V)]
    names = [n for n in which.split(",") if n.strip()]
    if not names:
        raise CornerError("empty corner list")
    return list(dict.fromkeys(parse(n) for n in names))
