"""Test helper: run one bench at one corner (or one Monte Carlo sample) twice, as the kit runs it and
with one part of the speed recipe taken out of a copy of its run folder, and compare every value.

The parts (the kit's product has no switch for any of them; each "without" is a patch applied here
to the copy, the way the issue that asked for them measured them):

* onelib - corner.spice loads the kit's whole combined/sky130.lib.spice instead of the one-section
           file written beside it;
* warm   - warm.ngs does nothing (no initial conditions altered) and the bench's clamp diode loses
           its `off`;
* klu    - the deck's `.option klu` line is removed (the default sparse solver);
* saves  - `.save all` is added (every node and branch, as before);
* fstop  - the CM sweep's AC runs go to 1 GHz again (urvik_fstop 1e9);
* thd    - the THD bench's transient runs 5 periods at 20 ns steps and integrates the last one.

Every URVIK value of every record and every value the bench's reducer makes of them is compared with
a tolerance from its name (TOL below)."""

from __future__ import annotations

import math
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from urvik import BLOCKS, bench, ngspice, tools
from urvik.corners import Corner

PARTS = ("onelib", "warm", "klu", "saves", "fstop", "thd")


# ---------------------------------------------------------------- patches on the plain copy
def _sub_once(text: str, pattern: str, repl: str, what: str, count: int = 1, flags=re.MULTILINE) -> str:
    new, n = re.subn(pattern, repl, text, flags=flags)
    if n != count:
        raise AssertionError(f"cannot take out {what}: pattern {pattern!r} found {n} times, expected {count}")
    return new


def _edit(path: Path, fn) -> None:
    path.write_text(fn(path.read_text()))


def without_onelib(folder: Path, deck: str) -> None:
    _edit(folder / "corner.spice", lambda t: _sub_once(
        t, r"^\.lib sky130_(\S+)\.lib\.spice (\S+)$", rf".lib {tools.sky130_lib()} \2", "the one-section library"))


def without_warm(folder: Path, deck: str) -> None:
    text = (folder / deck).read_text()
    if not re.search(r"^\s*source warm\.ngs\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise AssertionError(f"{deck} does not source warm.ngs: no warm start to take out")
    (folder / "warm.ngs").write_text("*ng_script\n* warm start taken out (test copy)\n")
    if re.search(r"^dcl ", text, re.MULTILINE | re.IGNORECASE):
        text = _sub_once(text, r"^(dcl .*) off$", r"\1", "the clamp diode's off", flags=re.MULTILINE | re.IGNORECASE)
    (folder / deck).write_text(text)


def without_klu(folder: Path, deck: str) -> None:
    """Every `.option klu` line (the whole run) and `option klu` control command (the analyses after
    it) removed."""
    def fn(t: str) -> str:
        new, n = re.subn(r"^\s*\.?option klu\s*\n", "", t, flags=re.MULTILINE | re.IGNORECASE)
        if n == 0:
            raise AssertionError("cannot take out KLU: no `.option klu` or `option klu` line in the deck")
        return new
    _edit(folder / deck, fn)


def without_saves(folder: Path, deck: str) -> None:
    def fn(t: str) -> str:
        if re.search(r"^\.save all", t, re.MULTILINE | re.IGNORECASE):
            raise AssertionError(f"{deck} saves everything already: no minimal saves to take out")
        return _sub_once(t, r"^(\.include dut\.spice\s*)$", r"\1\n.save all", "the saves")
    _edit(folder / deck, fn)


def without_fstop(folder: Path, deck: str) -> None:
    _edit(folder / ".spiceinit", lambda t: _sub_once(t, r"^set urvik_fstop=\S+$", "set urvik_fstop=1e9", "the AC stop"))


def without_thd(folder: Path, deck: str) -> None:
    def fn(t: str) -> str:
        t = _sub_once(t, r"^tran 50n 200u 0 50n$", "tran 20n 500u 0 20n", "the THD transient")
        return _sub_once(t, r"from=100u to=200u", "from=400u to=500u", "the THD window", count=4)
    _edit(folder / deck, fn)


PATCH = {"onelib": without_onelib, "warm": without_warm, "klu": without_klu, "saves": without_saves,
         "fstop": without_fstop, "thd": without_thd}


# ---------------------------------------------------------------- tolerances
#: (relative, absolute) by the value's name; the first suffix that matches decides
TOL = (
    ("_db", 0.0, 0.01),            # dB
    ("_deg", 0.0, 0.01),           # degrees
    ("_mv", 5e-4, 1e-3),           # mV: 0.05 % or 1 uV
    ("_na", 5e-4, 1e-4),           # nA: 0.05 % or 0.1 pA
    ("_clk", 0.0, 5e-3),           # clock periods: crossing times between time points up to 5 ns (0.05 clk)
                                   # apart, to a tenth of that
    ("_lsb", 0.0, 1e-2),           # LSB: the converter's INL from a waveform sampled at time points up to 5 ns
                                   # apart has a numerical floor of this order (2026-12-17, extracted layout,
                                   # tt_mm -40 C 3.0 V seed 20261216: 0.3259 with KLU and with a 2.5 ns step
                                   # under either solver, 0.3315 with the default solver at 5 ns)
    ("", 5e-4, 1e-6),              # everything else: 0.05 % or 1e-6 of its unit
)
#: values that say how the run was set up, not what it measured (the sweep's last frequency)
NOT_FIGURES = {"f_end_hz", "tdb_end_db", "tph_end_deg"}


def tolerance(key: str, ref: float) -> float:
    for suffix, rel, ab in TOL:
        if key.endswith(suffix):
            return max(rel * abs(ref), ab)
    raise AssertionError("unreachable")


def differences(a: dict, b: dict, where: str, skip: set[str] = frozenset()) -> list[str]:
    """Every numeric value of `a` and `b` that differs by more than its tolerance, or that one has and
    the other lacks; NaN equals NaN only (a figure measured in one run and not the other differs)."""
    out = []
    for key in sorted(set(a) | set(b)):
        if key in skip or key in NOT_FIGURES:
            continue
        if key not in a or key not in b:
            out.append(f"{where} {key}: only in {'the fast run' if key in a else 'the plain run'}")
            continue
        x, y = a[key], b[key]
        if not isinstance(x, float) or not isinstance(y, float):
            if x != y:
                out.append(f"{where} {key}: {x!r} vs {y!r}")
            continue
        if math.isnan(x) or math.isnan(y):
            if not (math.isnan(x) and math.isnan(y)):
                out.append(f"{where} {key}: {x} vs {y}")
            continue
        tol = tolerance(key, y)
        if abs(x - y) > tol:
            out.append(f"{where} {key}: {x:.8g} (fast) vs {y:.8g} (plain), |diff| {abs(x - y):.3g} > {tol:.3g}")
    return out


# ---------------------------------------------------------------- one comparison
_LOCK = threading.Lock()
_NETLISTS: dict[tuple, Path] = {}
_DUTS: dict[tuple, object] = {}


def deck_of(block: str, b: bench.Bench, build: Path) -> Path:
    with _LOCK:
        key = (block, b.schematic, str(build))
        if key not in _NETLISTS:
            _NETLISTS[key] = bench.xschem_netlist(BLOCKS / block, b.schematic, build / "netlist")
        return _NETLISTS[key]


def dut_for(block: str, view: str, build: Path):
    with _LOCK:
        key = (block, view, str(build))
        if key not in _DUTS:
            if view == "layout":
                from urvik.check import layout_view
                _DUTS[key] = layout_view(block, need_dut=True)[1]
            else:
                _DUTS[key] = bench.dut_of(block, build / "dut")
        return _DUTS[key]


@dataclass
class Pair:
    where: str
    fast_s: float
    plain_s: float
    diffs: list[str] = field(default_factory=list)
    fast_values: dict = field(default_factory=dict)
    plain_values: dict = field(default_factory=dict)


@dataclass
class Point:
    """Where a bench is compared: a corner, and a Monte Carlo seed (None: no mismatch draw)."""
    corner: Corner
    seed: int | None = None
    variables: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.corner.name + (f"_s{self.seed}" if self.seed is not None else "")


def job_for(block: str, bench_name: str, view: str, point: Point, build: Path) -> tuple[ngspice.Job, bench.Bench]:
    mod = bench.load_block(block)
    b = next(x for x in mod.BENCHES if x.name == bench_name)
    deck = deck_of(block, b, build)
    dut = dut_for(block, view, build)
    job = ngspice.Job(deck, point.corner, b.params(point.corner), tag=b.name,
                      variables={**b.variables(point.corner, "ci"), **point.variables}, dut=dut, seed=point.seed)
    return job, b


def run_folder(job: ngspice.Job, folder: Path, patch: str | None, timeout_s: float):
    """Lay out `folder` for `job`, take `patch` out of it (None: as the kit runs it), run it; the
    Result or the exception it raised."""
    try:
        ngspice.prepare(job, folder)
        if patch:
            PATCH[patch](folder, job.deck.name)
        return ngspice.execute(job, folder, timeout_s)
    except Exception as exc:                # reported by the caller: a run that fails is never a pass
        return exc


def pair(where: str, part: str, b: bench.Bench, corner: Corner, fast, fast_dir: Path, plain, plain_dir: Path,
         skip: set[str] = frozenset()) -> Pair:
    """Compare a run as the kit makes it with one that has `part` taken out: every record value and
    every reduced value."""
    for name, res in (("fast", fast), ("plain", plain)):
        if isinstance(res, Exception):
            raise AssertionError(f"{where}: the {name} run ({part} {'in' if name == 'fast' else 'taken out'}) "
                                 f"failed: {res}")
    out = Pair(where, fast.elapsed_s, plain.elapsed_s)
    if len(fast.records) != len(plain.records):
        out.diffs.append(f"{where}: {len(fast.records)} result lines (fast) vs {len(plain.records)} (plain)")
    for i, (ra, rb) in enumerate(zip(fast.records, plain.records)):
        out.diffs += differences(ra, rb, f"{where} line {i + 1}", skip)
    out.fast_values = bench._reduce(b, corner, fast.records, fast_dir)
    out.plain_values = bench._reduce(b, corner, plain.records, plain_dir)
    out.diffs += differences(out.fast_values, out.plain_values, f"{where} ->", skip)
    return out
