"""Warm-started operating points: where Newton starts, not what the circuit is.

BSIM4's default start (vds 0.1 V, vgs vth0 + 0.1 V for every device) never converges by plain
Newton on our amplifiers, so every `op`, and the op inside every `ac`, `noise` and `tran`, falls
back to gmin stepping: 600-1000 Newton iterations on rrio_amp's extracted netlist. After an op has
converged, a bench deck runs `source warm.ngs`, a control script the kit writes into the run folder:
for every MOSFET it reads the terminal voltages of that solution and writes them back as the
device's initial condition (`alter @m.<path>[ic] = [ vds vgs vbs ]`), which BSIM4 uses as its first
Newton iterate in the next operating point; that one then converges in a few iterations. The
solution is the same (ngspice's own convergence tolerances decide it); only the first iterate
moves. `reset` (a new Monte Carlo draw) drops the alters: the first op of a sample starts cold.

BSIM4 reports vds/vgs/vbs in its internal n-channel sense (type x voltage) but takes `ic` as the
terminal voltages, so a p-channel device's values change sign on the way back.

The devices are found by walking the deck's hierarchy (the bench's top level, the kit's DUT
wrapper in dut.spice, the DUT netlist) down to the kit's MOSFET subcircuits, whose inner M
device the kit's model files name. A path the walk got wrong stops the run: ngspice cannot read
a vector of a device that does not exist (an `Error:` line, a failed run)."""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from . import tools
from .errors import UrvikError

#: the script every bench deck sources after an operating point (written into each run folder)
SCRIPT = "warm.ngs"

#: kit model files whose subcircuits hold the MOSFETs a design may instantiate
_KIT_FET_FILES = ("continuous/models_fet.spice",)

_QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


def _logical_lines(text: str) -> list[str]:
    """Lines with `+` continuations joined, comments and blank lines dropped, lower case (ngspice's
    device names are case-insensitive and it reports them in lower case)."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:]
            continue
        out.append(line)
    return [re.sub(r"\s*;.*$|\s\$\s.*$", "", l).lower() for l in out]


def _instance(line: str) -> tuple[str, str]:
    """(instance name, subcircuit name) of an X line: the last name before the first param=value
    (quoted or braced expressions dropped first: they may hold spaces)."""
    tokens = _QUOTED.sub("", line).replace("=", "= ").split()
    name = tokens[0]
    head = []
    for tok in tokens[1:]:
        if tok.endswith("="):
            break
        head.append(tok)
    if not head:
        raise UrvikError(f"cannot read the subcircuit of instance line: {line[:120]}")
    return name, head[-1]


def parse(text: str) -> tuple[list[str], dict[str, list[str]]]:
    """(top-level lines, {subckt name: its body lines}) of a netlist; .control blocks skipped."""
    top: list[str] = []
    subs: dict[str, list[str]] = {}
    current: str | None = None
    in_control = False
    for line in _logical_lines(text):
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith(".subckt"):
            parts = line.split()
            if len(parts) < 2:
                raise UrvikError(f"malformed .subckt line: {line[:120]}")
            current = parts[1]
            subs[current] = []
            continue
        if line.startswith(".ends"):
            current = None
            continue
        (subs[current] if current is not None else top).append(line)
    return top, subs


@lru_cache(maxsize=None)
def kit_mosfets() -> dict[str, tuple[tuple[str, str], ...]]:
    """{kit subckt name: ((inner M device name, 'n' or 'p'), ...)} for every MOSFET subcircuit of
    the kit's model files; the channel type from the kit's naming (nfet/pfet in the name)."""
    base = tools.sky130_lib().parent
    out: dict[str, tuple[tuple[str, str], ...]] = {}
    for rel in _KIT_FET_FILES:
        path = base / rel
        if not path.is_file():
            raise UrvikError(f"{path}: kit model file not found (needed to warm-start operating points)")
        _, subs = parse(path.read_text(errors="replace"))
        for name, body in subs.items():
            kind = "p" if "pfet" in name else "n" if "nfet" in name else None
            devices = tuple((l.split()[0], kind) for l in body if l.startswith("m"))
            if kind and devices:
                out[name] = devices
    if not out:
        raise UrvikError(f"no MOSFET subcircuit found in the kit's {', '.join(_KIT_FET_FILES)}")
    return out


def mosfets(deck_text: str, extra: list[str] = ()) -> list[tuple[str, str]]:
    """(ngspice device path, 'n'/'p') of every kit MOSFET the deck instantiates, walking the top
    level of `deck_text` through the subcircuits defined there and in `extra` (netlist texts)."""
    top, subs = parse(deck_text)
    for text in extra:
        subs.update(parse(text)[1])
    kit = kit_mosfets()
    found: list[tuple[str, str]] = []

    def walk(lines: list[str], prefix: str, stack: tuple[str, ...]) -> None:
        for line in lines:
            if not line.startswith("x"):
                continue
            inst, sub = _instance(line)
            path = prefix + inst
            if sub in kit:
                found.extend((f"m.{path}.{m}", kind) for m, kind in kit[sub])
            elif sub in subs:
                if sub in stack:
                    raise UrvikError(f"subcircuit {sub} instantiates itself ({' > '.join(stack)})")
                walk(subs[sub], path + ".", stack + (sub,))
            # anything else (a kit resistor, capacitor or bipolar) keeps ngspice's own first iterate

    walk(top, "", ())
    return found


def script(devices: list[tuple[str, str]]) -> str:
    """The control script (`source warm.ngs` after a converged op): the op's terminal voltages of
    every MOSFET become its initial condition for the next operating point."""
    lines = ["*ng_script",
             "* warm start (written by urvik): each MOSFET's vds vgs vbs of the operating point just solved",
             "* become its initial condition [ic], where Newton starts in the next operating point",
             "* (BSIM4 reports p-channel voltages with the sign turned; `ic` takes terminal voltages).",
             "* The reads happen in a scratch plot: in a plot of thousands of vectors each let is slow.",
             f"* {len(devices)} MOSFETs",
             "set urvik_warm_from = $curplot",
             "setplot new"]
    for path, kind in devices:
        sign = "-" if kind == "p" else ""
        lines += [f"let urvik_w1 = {sign}@{path}[vds]",
                  f"let urvik_w2 = {sign}@{path}[vgs]",
                  f"let urvik_w3 = {sign}@{path}[vbs]",
                  f"alter @{path}[ic] = [ $&urvik_w1 $&urvik_w2 $&urvik_w3 ]"]
    lines += ["destroy $curplot", "setplot $urvik_warm_from", ""]
    return "\n".join(lines)


def write(deck: Path, dut_texts: list[str], folder: Path) -> int:
    """Write warm.ngs for `deck` (with the DUT's netlist texts) into `folder`; the MOSFET count."""
    devices = mosfets(deck.read_text(), dut_texts)
    (folder / SCRIPT).write_text(script(devices))
    return len(devices)
