"""Planted layout faults, each on a copy of the built layout under build/<b>/faults/<name>/.

Kinds (each planted at several places picked by a fixed seed, so the suite is not tuned to one spot):

    short    a metal3 bridge between the tracks of two signal nets that run side by side -> LVS fails
    open     a metal3 track cut between two of its connections                         -> LVS fails
    spacing  a metal3 strip drawn closer to a track than metal3 spacing allows         -> DRC fails (both decks)
    resize   one transistor drawn 3 % narrower in the layout only                     -> LVS property error

The places come from the built top cell (.mag): every net carries a label on its metal3 track, the
track is the band of metal3 under that label, and its connections are the via2/via3 cuts in the band.
"""

from __future__ import annotations

import random
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, signoff
from .errors import UrvikError

UNIT_UM = 0.005
M3_SPACE_UM = 0.3           # sky130 m3.2
SUPPLIES = ("VDD", "VSS")
SEED = 20261216
RESIZE = 0.97               # 3x netgen's 1 % W tolerance; narrower, so the device stays inside its old outline


@dataclass
class Track:
    net: str
    x1: int
    x2: int
    y1: int
    y2: int
    cuts: list[int]          # x centres of via2/via3 on the track


@dataclass
class Fault:
    kind: str
    where: str
    check: str               # the check expected to catch it
    edits: list[str]         # Magic commands (short, open, spacing) - empty for resize
    resize: tuple[str, float] | None = None   # (instance, factor) for resize


def _sections(mag: str) -> dict[str, list[tuple[int, int, int, int]]]:
    out: dict[str, list] = {}
    layer = None
    for line in mag.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            layer = m[1]
            continue
        if line.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(map(int, line.split()[1:5])))
    return out


def tracks(mag_path: Path) -> dict[str, Track]:
    """The labelled metal3 track of every net in the top cell."""
    text = mag_path.read_text()
    sec = _sections(text)
    m3 = sec.get("metal3", [])
    cuts = sec.get("via2", []) + sec.get("via3", [])
    out = {}
    for m in re.finditer(r"^[fr]label metal3 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+(?: \S+ \S+ \S+ \S+ \S+)? (\S+)$",
                         text, re.M):
        lx1, y1, lx2, y2 = map(int, m.groups()[:4])
        net = m.groups()[4]
        band = sorted(r for r in m3 + cuts if r[1] >= y1 and r[3] <= y2)
        # the run of touching pieces in the band that holds the label
        x1, x2 = lx1, lx2
        changed = True
        while changed:
            changed = False
            for r in band:
                if r[0] <= x2 and r[2] >= x1 and (r[0] < x1 or r[2] > x2):
                    x1, x2 = min(x1, r[0]), max(x2, r[2])
                    changed = True
        xs = sorted((c[0] + c[2]) // 2 for c in cuts if c[1] >= y1 and c[3] <= y2 and x1 <= c[0] and c[2] <= x2)
        out[net] = Track(net, x1, x2, y1, y2, xs)
    return out


def _free(rects, box) -> bool:
    x1, y1, x2, y2 = box
    return not any(r[0] < x2 and r[2] > x1 and r[1] < y2 and r[3] > y1 for r in rects)


def candidates(mag_path: Path) -> dict[str, list[Fault]]:
    """Every place each layout fault kind can be planted (before the seeded pick)."""
    text = mag_path.read_text()
    sec = _sections(text)
    metal3 = sec.get("metal3", []) + sec.get("via2", []) + sec.get("via3", [])
    trk = {n: t for n, t in tracks(mag_path).items() if n not in SUPPLIES}
    w = int(0.4 / UNIT_UM)
    out: dict[str, list[Fault]] = {"short": [], "open": [], "spacing": []}
    names = sorted(trk)
    for a in names:
        for b in names:
            ta, tb = trk[a], trk[b]
            if a >= b or not (tb.y2 < ta.y1 or ta.y2 < tb.y1):
                continue
            lo, hi = (ta, tb) if ta.y2 < tb.y1 else (tb, ta)
            if hi.y1 - lo.y2 > 4 * w:                      # side by side only
                continue
            x_lo, x_hi = max(ta.x1, tb.x1) + w, min(ta.x2, tb.x2) - w
            if x_hi - x_lo < w:
                continue
            xm = (x_lo + x_hi) // 2 // 2 * 2
            bridge = (xm - w // 2, lo.y2, xm + w // 2, hi.y1)
            if _free([r for r in metal3 if not (r[1] >= lo.y1 and r[3] <= lo.y2) and not (r[1] >= hi.y1 and r[3] <= hi.y2)],
                     bridge):
                out["short"].append(Fault("short", f"{a}-{b} (metal3 bridge at x={xm * UNIT_UM:.2f} um)", "LVS",
                                          [_paint("metal3", (bridge[0], lo.y1, bridge[2], hi.y2))]))
    for n in names:
        t = trk[n]
        for c1, c2 in zip(t.cuts, t.cuts[1:]):
            if c2 - c1 > 4 * w:
                xm = (c1 + c2) // 2 // 2 * 2
                out["open"].append(Fault("open", f"{n} (metal3 cut at x={xm * UNIT_UM:.2f} um)", "LVS",
                                         [_erase("metal3", (xm - w // 2, t.y1, xm + w // 2, t.y2))]))
                break
        # a 2 um strip of metal3 0.15 um above the track, where nothing else is near
        gap = int(0.15 / UNIT_UM)
        x1 = (t.x1 + t.x2) // 2 // 2 * 2
        strip = (x1, t.y2 + gap, x1 + int(2.0 / UNIT_UM), t.y2 + gap + w)
        halo = (strip[0] - int(0.5 / UNIT_UM), t.y2 + 1, strip[2] + int(0.5 / UNIT_UM), strip[3] + int(0.5 / UNIT_UM))
        if strip[2] < t.x2 and _free(metal3, halo):
            out["spacing"].append(Fault("spacing", f"{n} (metal3 strip {gap * UNIT_UM:.2f} um from its track, "
                                        f"rule {M3_SPACE_UM} um)", "DRC", [_paint("metal3", strip)]))
    return out


def resize_candidates(script: Path) -> list[Fault]:
    out = []
    for m in re.finditer(r"^urv_dev (\S+) (X\w+) -?\d+ -?\d+ \{w ([\d.]+) ", script.read_text(), re.M):
        if "fet" not in m[1] or re.search(r"_[a-z]$", m[2]):   # transistors; split parts merge in LVS
            continue
        out.append(Fault("resize", f"{m[2][1:]} W x{RESIZE} in the layout only", "LVS property", [], (m[2], RESIZE)))
    return out


def _paint(layer, box) -> str:
    return f"box values {box[0]}i {box[1]}i {box[2]}i {box[3]}i; paint {layer}"


def _erase(layer, box) -> str:
    return f"box values {box[0]}i {box[1]}i {box[2]}i {box[3]}i; erase {layer}"


def pick(block: str, per_kind: int = 3, seed: int = SEED) -> list[Fault]:
    """`per_kind` places of each kind, chosen by `seed` from the built layout."""
    od = signoff.outdir(block)
    top = od / f"{block}.mag"
    if not top.is_file():
        signoff.build(block, copy_back=False)
    rng = random.Random(seed)
    cands = candidates(top)
    cands["resize"] = resize_candidates(signoff.block_script(block))
    chosen = []
    for kind in ("short", "open", "spacing", "resize"):
        if len(cands[kind]) < per_kind:
            raise UrvikError(f"{block}: only {len(cands[kind])} places for a '{kind}' fault (need {per_kind})")
        chosen += rng.sample(cands[kind], per_kind)
    return chosen


def plant(block: str, fault: Fault, name: str) -> Path:
    """Copy of the built layout with the fault, in build/<b>/faults/<name>/ (with its GDS)."""
    src = signoff.outdir(block)
    od = BUILD / block / "faults" / name
    if od.exists():
        shutil.rmtree(od)
    od.mkdir(parents=True)
    if fault.resize:
        inst, k = fault.resize
        text = signoff.block_script(block).read_text()

        def redraw(m):
            # the kit's generator draws a device up from its (x, y): the height changes at the top.
            # Keep the edge with the gate contacts, where the wiring lands, in place: nothing to do
            # for rows routed down (botc 1); rows routed up (topc 1 botc 0) move down by the change
            w0 = float(m[4])
            w = min(round(w0 * k / UNIT_UM), round(w0 / UNIT_UM) - 1) * UNIT_UM     # on grid, never unchanged
            up = re.search(r"\btopc 1\b", m[5]) and re.search(r"\bbotc 0\b", m[5])
            dy = -round((w - w0) / UNIT_UM) if up else 0
            return f"{m[1]}{int(m[2]) + dy}{m[3]}" + f"{w:.3f}".rstrip("0").rstrip(".") + m[5]
        new, n = re.subn(rf"^(urv_dev \S+ {inst} -?\d+ )(-?\d+)( \{{w )([\d.]+)( [^}}]*\}})", redraw, text, count=1,
                         flags=re.M)
        if not n:
            raise UrvikError(f"{inst}: not in the layout script")
        (od / f"{block}.tcl").write_text(new)
        signoff.run_magic_script(od / f"{block}.tcl", od, "magic build fault")
    else:
        for f in src.glob("*.mag"):
            shutil.copy2(f, od / f.name)
        script = [f"load {block} -dereference", "units internal", "snap internal", "select top cell", "expand"]
        script += fault.edits + ["select clear", "writeall force", f"gds write {block}.gds"]
        signoff.magic(";\n".join(["crashbackups stop"]) + "\n" + "\n".join(script), od, "plant fault")
    for f in (f"{block}.mag", f"{block}.gds"):
        if not (od / f).is_file():
            raise UrvikError(f"planting {fault.kind} at {fault.where}: magic wrote no {f}")
    return od
