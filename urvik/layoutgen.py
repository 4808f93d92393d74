"""Data-driven analog layout: a block's LVS netlist + a row plan -> a stand-alone Magic Tcl script.

The script draws every device with the kit's own generators (`magic::gencell`, nothing copied)
and routes with one simple, robust scheme:

* devices stand in rows, bottom-aligned; gate contacts at the bottom of each device (botc);
* every terminal (each source/drain strip, each gate finger, the guard ring = body, resistor
  ends, MIM plates) drops a vertical metal2 line into the channel *below* its row;
* a row marked `up` is drawn mirrored (gate contacts on top, devices top-aligned) and rises into
  the channel *above* it instead, so two rows (typically pfets over nfets) share one channel and
  nets between them need no trunk. Tracks in a shared channel are ordered by where their
  landings come from (above first, below last; `Plan.track_top/track_bottom` pin sensitive
  nets to an edge); where a landing from below would meet one from above at the same x on
  metal2, the lower device is moved right in small steps until no track order clashes;
* the channel holds one horizontal metal3 track per net (via2 where a line meets its track),
  as long as the net's landings (no full-width tracks);
* a net present in several channels gets one vertical metal4 trunk (via3 on each of its tracks);
* pfets with body on VDD share one nwell per row; pfets with another body stand >= 2.5 um away.

The device geometry (where strips, gate pads and rings lie) is read from cells the generators
draw in a probe run of Magic, so the script follows the schematic's W/L/nf when they change.
Coordinates are Magic internal units (0.005 um, magscale 1 2).
"""

from __future__ import annotations

import dataclasses
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .errors import UrvikError

UM = 200          # internal units per um
# extracted length a bend of a folded (snake) resistor adds, measured on res_xhigh_po_0p35: 0.25-0.33 um
# with 7 to 15 legs, 0.7 um with 3 (the extracted L then 0.5 % long, inside LVS's 1 % tolerance)
SNAKE_BEND_UM = 0.28


def u(v_um: float) -> int:
    return int(round(v_um * UM))


# --------------------------------------------------------------------------------------------
# netlist


@dataclass
class Device:
    name: str                 # instance name without the leading X (M1, CC, RG)
    model: str
    nets: list[str]
    params: dict[str, float]
    up: bool = False          # routed into the channel above its row (gate contacts on top)
    ports: list[str] | None = None   # a block's own layout cell placed as an instance: its pins

    @property
    def kind(self) -> str:
        m = self.model
        if self.ports is not None:
            return "cell"
        if "pnp" in m:
            return "pnp"
        if "nfet" in m:
            return "nmos"
        if "pfet" in m:
            return "pmos"
        if "cap_mim" in m:
            return "cap"
        if "res_" in m:
            return "res"
        raise UrvikError(f"device {self.name}: model {m} has no layout generator here")

    def net(self, term: str) -> str:
        if self.kind == "cell":
            return self.nets[self.ports.index(term)]
        order = {"nmos": "dgsb", "pmos": "dgsb", "cap": ["c0", "c1"], "res": ["r1", "r2", "b"],
                 "pnp": ["c", "b", "e"]}[self.kind]
        return self.nets[list(order).index(term)]


def _num(v: str) -> float:
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", v.strip().lower())
    if not m:
        raise ValueError(v)
    return float(m[1]) * mult.get(m[2] or "", 1.0)


def read_netlist(path: Path, subckt: str) -> tuple[list[str], list[Device]]:
    """Pins and devices of one subcircuit of an xschem LVS netlist (X calls to kit devices)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise UrvikError(f"{path}: no .subckt {subckt}")
    pins = [p for p in m[1].split() if "=" not in p]
    devs = []
    for line in m[2].splitlines():
        line = line.strip()
        if not line or line[0] in "*." or line[0].upper() != "X":
            continue
        toks = line.split()
        params = {}
        pos = []
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                try:
                    params[k.lower()] = _num(v)
                except ValueError:
                    pass
            else:
                pos.append(t)
        devs.append(Device(toks[0][1:], pos[-1], pos[:-1], params))
    return pins, devs


# --------------------------------------------------------------------------------------------
# generator parameters and probe


def gen_params(d: Device) -> list[tuple[str, str]]:
    p = d.params
    if d.kind in ("nmos", "pmos"):
        nf = int(p.get("nf", 1))
        wf = p["w"] / nf
        if abs(round(wf * UM) - wf * UM) > 1e-6:
            raise UrvikError(f"device {d.name}: W/nf = {wf} um is off the 0.005 um grid")
        top, bot = ("1", "0") if d.up else ("0", "1")
        return [("w", f"{wf:g}"), ("l", f"{p['l']:g}"), ("m", "1"), ("nf", str(nf)),
                ("guard", "1"), ("topc", top), ("botc", bot)]
    if d.kind == "cap":
        out = [("w", f"{p['w']:g}"), ("l", f"{p['l']:g}")]
        if "nx" in p:                 # an array of equal units (the schematic's m), plates joined per column
            out += [("nx", str(int(p["nx"]))), ("ny", str(int(p["ny"])))]
        if max(p["w"], p["l"]) > 30:  # the generator clips a unit to 30 um unless told its limit
            out += [("wmax", f"{p['w']:g}"), ("lmax", f"{p['l']:g}")]
        return out
    if d.kind == "res":
        w = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}[d.model.rsplit("_", 1)[1]]
        if "nx" in p:                 # one folded strip (snake) of nx legs; l is per leg
            return [("w", f"{w:g}"), ("l", f"{p['leg']:g}"), ("nx", str(int(p["nx"]))), ("snake", "1")]
        return [("w", f"{w:g}"), ("l", f"{p['l']:g}")]
    if d.kind == "pnp":
        return []
    raise AssertionError


def gen_key(d: Device) -> tuple:
    return (d.model, tuple(gen_params(d)), d.up and d.kind == "cap")


def parse_mag(text: str) -> tuple[dict[str, list[tuple[int, int, int, int]]], tuple[int, int, int, int]]:
    layers: dict[str, list] = {}
    cur = None
    fixed = None
    for line in text.splitlines():
        if line.startswith("<< "):
            cur = line[3:-3].strip()
            continue
        if line.startswith("rect ") and cur not in (None, "checkpaint", "properties"):
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            layers.setdefault(cur, []).append((x1, y1, x2, y2))
        elif line.startswith("string FIXED_BBOX"):
            fixed = tuple(map(int, line.split()[2:6]))
    return layers, fixed


def components(rects: list) -> list[tuple[int, int, int, int]]:
    """Bounding boxes of groups of touching rectangles."""
    n = len(rects)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(n):
        a = rects[i]
        for j in range(i + 1, n):
            b = rects[j]
            if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                parent[find(i)] = find(j)
    groups: dict[int, list] = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rects[i])
    return sorted((min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g))
                  for g in groups.values())


MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
# The kit's fixed devices (pnp) are its own cells, read from the kit: `writeall` would write them
# back into the kit. Every cell read from the kit's libs.ref is made read-only first.
PROTECT_KIT = ("foreach c [cellname list allcells] { if {![catch {cellname list filepath $c} fp] && "
               "[string match *libs.ref* $fp]} { cellname writeable $c false } }")


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(tools.pdk_root() / MAGIC_RC), str(script)]


def probe(keys: list[tuple]) -> dict[tuple, tuple[dict, tuple]]:
    """Draw each distinct device once in a scratch Magic run; its layers and FIXED_BBOX."""
    tools.require("magic")
    with tempfile.TemporaryDirectory(prefix="urvik_probe_") as tmp:
        tmp = Path(tmp)
        lines = ["load probe -force", "snap internal", "units internal"]
        for i, (model, params, _) in enumerate(keys):
            lines += ["box values 0 0 0 0",
                      f"magic::gencell sky130::{model} P{i} " + " ".join(f"{k} {v}" for k, v in params),
                      "select clear"]
        lines += [PROTECT_KIT, "writeall force", "quit -noprompt"]
        (tmp / "probe.tcl").write_text("\n".join(lines) + "\n")
        proc = subprocess.run(magic_cmd(tmp / "probe.tcl"), cwd=tmp, capture_output=True, text=True,
                              timeout=300, stdin=subprocess.DEVNULL)
        top = tmp / "probe.mag"
        if not top.is_file():
            raise UrvikError(f"magic probe run failed: {(proc.stderr or proc.stdout)[-400:]}")
        uses = {m[2]: (m[1], m[3]) for m in re.finditer(r"^use (\S+)\s+(\S+)[ \t]*(\S*)", top.read_text(), re.M)}
        out = {}
        for i, key in enumerate(keys):
            cell, where = uses.get(f"P{i}", (None, ""))
            # a fixed device (pnp) is the kit's own cell, read where the kit keeps it
            folder = Path(where.replace("$PDKPATH", str(tools.pdk_root() / "sky130A"))) if where else tmp
            if cell is None or not (folder / f"{cell}.mag").is_file():
                raise UrvikError(f"magic probe: device {key[0]} {key[1]} was not drawn")
            layers, fixed = parse_mag((folder / f"{cell}.mag").read_text())
            out[key] = (layers, fixed or (0, 0, 0, 0))
        return out


# --------------------------------------------------------------------------------------------
# per-device terminals (local coordinates)


@dataclass
class Vert:
    """A metal2 line from (x, y_top) down to the net's track; `paint` draws the via stack at the top."""
    term: str
    x: int
    y_top: int
    paint: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


def _box(cx, cy, hx, hy):
    return (cx - hx, cy - hy, cx + hx, cy + hy)


def via1_stack(cx, cy, mcon=False):
    p = [("metal1", _box(cx, cy, 26, 32)), ("metal2", _box(cx, cy, 26, 32)), ("via1", _box(cx, cy, 26, 26))]
    if mcon:
        p.insert(0, ("mcon", _box(cx, cy, 17, 17)))
    return p


@dataclass
class Shape:
    """A placed-device template: footprint, verticals, and layers the row needs to know of."""
    kind: str
    fixed: tuple
    bbox: tuple          # footprint in local coordinates (all drawn layers + our via stacks)
    verts: list[Vert]
    nwell: tuple | None = None


def shape_of(kind: str, layers: dict, fixed: tuple, up: bool = False) -> Shape:
    allr = [r for rs in layers.values() for r in rs]
    bbox = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    verts: list[Vert] = []
    nwell = components(layers["nwell"])[0] if "nwell" in layers else None
    if kind in ("nmos", "pmos"):
        m1 = components(layers["metal1"])
        strips = [r for r in m1 if (r[3] - r[1]) > (r[2] - r[0]) or (r[3] - r[1]) > 60]
        sy1 = min(r[1] for r in strips) if strips else 0
        sy2 = max(r[3] for r in strips) if strips else 0
        if up:
            gates = [r for r in m1 if r not in strips and r[1] >= sy2]
        else:
            gates = [r for r in m1 if r not in strips and r[3] <= sy1]
        # source/drain strips alternate s d s d ... (netgen permutes s and d)
        if len(strips) < 2 or not gates:
            raise UrvikError(f"probe: unexpected {kind} geometry ({len(strips)} strips, {len(gates)} gate pads)")
        strips.sort()
        for i, r in enumerate(strips):
            cx = (r[0] + r[2]) // 2
            cy = r[3] - 32 if up else r[1] + 32
            verts.append(Vert("s" if i % 2 == 0 else "d", cx, cy, via1_stack(cx, cy)))
        for r in sorted(gates):
            cx, cy = (r[0] + r[2]) // 2, (r[1] + r[3]) // 2
            verts.append(Vert("g", cx, cy, via1_stack(cx, cy)))
        ring = max(components(layers["locali"]), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        half = 17
        cx, cy = ring[0] + half, (ring[3] - half if up else ring[1] + half)
        verts.append(Vert("b", cx, cy, via1_stack(cx, cy, mcon=True)))
    elif kind == "res":
        if up:
            raise UrvikError("resistors cannot stand in a row routed up")
        end_paint: list[list] = [[], []]
        if "metal1" in layers:
            m1 = sorted(components(layers["metal1"]), key=lambda r: r[1])
        else:
            # a folded strip (snake) ends in bare poly contacts: add the li-metal1 contact the
            # straight strip has (viali and metal1 inside the end contact, the generator's offsets)
            m1 = []
            for i, (x1, y1, x2, y2) in enumerate(sorted(components(layers["xpolycontact"]), key=lambda r: r[1])):
                m1.append((x1 + 10, y1 + 5, x2 - 10, y2 - 6))
                end_paint[min(i, 1)] = [("viali", (x1 + 16, y1 + 17, x2 - 16, y2 - 18)), ("metal1", m1[-1])]
        bot, top = m1[0], m1[-1]
        cxb, cyb = (bot[0] + bot[2]) // 2, bot[1] + 32
        cxt, cyt = (top[0] + top[2]) // 2, top[3] - 32
        verts.append(Vert("r2", cxb, cyb, end_paint[0] + via1_stack(cxb, cyb)))
        jog = cxt + 120
        verts.append(Vert("r1", jog, cyt, end_paint[1] + via1_stack(cxt, cyt)
                          + [("metal2", (cxt, cyt - 32, jog + 15, cyt + 32))]))
        ring = max(components(layers["locali"]), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        cx, cy = ring[0] + 17, ring[1] + 17
        verts.append(Vert("b", cx, cy, via1_stack(cx, cy, mcon=True)))
    elif kind == "cap":
        m3s = components(layers["metal3"])
        m3 = (min(r[0] for r in m3s), min(r[1] for r in m3s), max(r[2] for r in m3s), max(r[3] for r in m3s))
        m4 = components(layers["metal4"])
        # one top plate (metal4) per column of an array, each with its bottom-plate strip to its right
        biggest = max(m4, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        plates = sorted(r for r in m4 if r == biggest or (r[2] - r[0] > 400 and r[3] - r[1] > 400))
        ypad = m3[1] - 300 - 50          # via3/via2 stack centre: m3 pad 1.5 um below the bottom plate
        if up:
            ypad = m3[3] + 300 + 50
        for i, plate in enumerate(plates):
            nxt = plates[i + 1][0] if i + 1 < len(plates) else None
            bstrip = [r for r in m4 if r not in plates and r[0] > plate[2] and (nxt is None or r[2] < nxt)]
            bstrip = max(bstrip, key=lambda r: r[3] - r[1])
            # the top plate reaches its edge (where the landing meets it) along its whole width, or
            # (arrays) only at a tab: land on the tab then
            edge = [r for r in layers["metal4"] if plate[0] <= r[0] and r[2] <= plate[2]
                    and (r[3] >= plate[3] - 10 if up else r[1] <= plate[1] + 10)]
            x0 = plate[0] + 100
            if edge and not any(r[0] <= x0 - 40 and x0 + 40 <= r[2] for r in edge):
                tab = max(edge, key=lambda r: r[2] - r[0])
                x0 = (tab[0] + tab[2]) // 2
            for term, x in (("c0", x0), ("c1", (bstrip[0] + bstrip[2]) // 2)):
                if up:
                    m4r = (x - 40, (plate[3] if term == "c0" else bstrip[3]) - 10, x + 40, ypad + 40)
                else:
                    m4r = (x - 40, ypad - 40, x + 40, plate[1] + 10 if term == "c0" else bstrip[1] + 10)
                paint = [("metal4", m4r),
                         ("metal3", _box(x, ypad, 50, 50)), ("via3", _box(x, ypad, 32, 32)),
                         ("metal2", _box(x, ypad, 28, 37)), ("via2", _box(x, ypad, 28, 28))]
                verts.append(Vert(term, x, ypad, paint))
    elif kind == "pnp":
        if up:
            raise UrvikError("bipolar transistors cannot stand in a row routed up")
        # the kit's fixed pnp: collector ring (psub tap, li), base ring (nwell tap, li), emitter
        # (li + metal1 square) in the middle; collector and base taken at the lower-left corner of
        # their rings, the emitter at its centre
        li = sorted(components(layers["locali"]), key=lambda r: -(r[2] - r[0]) * (r[3] - r[1]))
        col, base = li[0], li[1]
        em = components(layers["metal1"])[0]
        ccon = min(components(layers["psubdiffcont"]))
        bcon = min(components(layers["nsubdiffcont"]))
        cc = ((ccon[0] + ccon[2]) // 2, col[1] + (ccon[0] + ccon[2]) // 2 - col[0])
        bc = ((bcon[0] + bcon[2]) // 2, base[1] + (bcon[0] + bcon[2]) // 2 - base[0])
        ec = ((em[0] + em[2]) // 2, (em[1] + em[3]) // 2)
        verts.append(Vert("c", cc[0], cc[1], via1_stack(*cc, mcon=True)))
        verts.append(Vert("b", bc[0], bc[1], via1_stack(*bc, mcon=True)))
        verts.append(Vert("e", ec[0], ec[1], via1_stack(*ec)))
    else:
        raise AssertionError(kind)
    allp = [r for v in verts for _, r in v.paint]
    bbox = (min(bbox[0], *(r[0] for r in allp)), min(bbox[1], *(r[1] for r in allp)),
            max(bbox[2], *(r[2] for r in allp)), max(bbox[3], *(r[3] for r in allp)))
    return Shape(kind, fixed, bbox, verts, nwell)


# --------------------------------------------------------------------------------------------
# a block's own layout cell placed as an instance (hierarchical: LVS compares it as its subcircuit)

M4_PLANE = ("metal4", "via3", "via4", "metal5", "mimcap", "mimcapcontact", "mimcap2", "mimcap2contact")
M3_PLANE = ("metal3", "via2", "via3", "mimcap", "mimcapcontact")


def _cell_geometry(path: Path):
    """Paint of a .mag with its children's paint (transformed, recursively), its uses' boxes and its port labels."""
    text = path.read_text()
    layers, _ = parse_mag(text)
    boxes = [r for rs in layers.values() for r in rs]
    for m in re.finditer(r"^use (\S+)\s+\S+.*\n(?:timestamp.*\n)?transform (.*)\nbox (.*)$", text, re.M):
        a, b, c, d, e, f = map(int, m[2].split())
        child = path.parent / f"{m[1]}.mag"
        if child.is_file():
            sub, _sb, _sp = _cell_geometry(child)
        else:
            sub = {}
        x1, y1, x2, y2 = map(int, m[3].split())

        def tr(r):
            xs = (a * r[0] + b * r[1] + c, a * r[2] + b * r[3] + c)
            ys = (d * r[0] + e * r[1] + f, d * r[2] + e * r[3] + f)
            return (min(xs), min(ys), max(xs), max(ys))
        boxes.append(tr((x1, y1, x2, y2)))
        for lay, rs in sub.items():
            layers.setdefault(lay, []).extend(tr(r) for r in rs)
    ports = {}
    for m in re.finditer(r"^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\nport ", text, re.M):
        ports[m[6]] = (m[1], tuple(map(int, m.group(2, 3, 4, 5))))
    return layers, boxes, ports


def shape_of_cell(path: Path, pins: list[str], up: bool) -> Shape:
    """A built block cell (its ports labelled on metal3 tracks, as layoutgen draws them) as a row
    element. Each pin leaves the cell on metal5, which the cell does not use: a via3/via4 stack on
    the pin's track where no metal4 of the cell is near, a metal5 line straight up (routed up) or
    down to 1.5 um outside the cell, and there a via4/via3/via2 stack onto the metal2 landing that
    the channel routing continues. Pins are at least 3.5 um apart (metal5 width and spacing 1.6 um)."""
    if not path.is_file():
        raise UrvikError(f"{path}: layout cell not found (build its block first)")
    layers, boxes, ports = _cell_geometry(path)
    if any(layers.get(k) for k in ("metal5", "via4")):
        raise UrvikError(f"{path.name}: the cell uses metal5; its pins cannot leave on metal5")
    bbox = (min(r[0] for r in boxes), min(r[1] for r in boxes), max(r[2] for r in boxes), max(r[3] for r in boxes))
    m4 = [r for k in M4_PLANE for r in layers.get(k, [])]
    m3 = components([r for k in M3_PLANE for r in layers.get(k, [])])
    verts: list[Vert] = []
    used: list[int] = []
    y_out = bbox[3] + 300 + 160 if up else bbox[1] - 300 - 160
    for pin in pins:
        if pin not in ports:
            raise UrvikError(f"{path.name}: no port label {pin}")
        _lay, lab = ports[pin]
        cx, cy = (lab[0] + lab[2]) // 2, (lab[1] + lab[3]) // 2
        track = [r for r in m3 if r[0] <= cx <= r[2] and r[1] <= cy <= r[3]]
        if not track:
            raise UrvikError(f"{path.name}: port {pin} is not on a metal3 track")
        t = track[0]
        # on the track first, else on the track lengthened (its y belongs to this net in its channel)
        inside = list(range(t[0] + 40, t[2] - 39, 20))
        outside = sorted(range(max(t[0] - 4000, bbox[0] + 200), min(t[2] + 4000, bbox[2] - 200), 20),
                         key=lambda x: min(abs(x - t[0]), abs(x - t[2])))
        for x in inside + [x for x in outside if not t[0] + 40 <= x <= t[2] - 40]:
            pad = (x - 130 - 60, cy - 130 - 60, x + 130 + 60, cy + 130 + 60)
            if any(r[0] < pad[2] and pad[0] < r[2] and r[1] < pad[3] and pad[1] < r[3] for r in m4):
                continue
            if any(abs(x - u) < 700 for u in used):
                continue
            break
        else:
            raise UrvikError(f"{path.name}: no room on the track of port {pin} for a via stack to metal5")
        used.append(x)
        line = (x - 160, min(cy, y_out), x + 160, max(cy, y_out))
        paint = [("metal3", (min(x - 38, t[0]), t[1], max(x + 38, t[2]), t[3])),
                 ("via3", _box(x, cy, 32, 32)), ("metal4", _box(x, cy, 130, 130)),
                 ("via4", _box(x, cy, 118, 118)), ("metal5", _box(x, cy, 160, 160)), ("metal5", line),
                 ("metal5", _box(x, y_out, 160, 160)), ("via4", _box(x, y_out, 118, 118)),
                 ("metal4", _box(x, y_out, 130, 130)), ("via3", _box(x, y_out, 32, 32)),
                 ("metal3", _box(x, y_out, 50, 50)), ("via2", _box(x, y_out, 28, 28)),
                 ("metal2", _box(x, y_out, 28, 37))]
        verts.append(Vert(pin, x, y_out, paint))
    allp = [r for v in verts for _, r in v.paint]
    bbox = (min(bbox[0], *(r[0] for r in allp)), min(bbox[1], *(r[1] for r in allp)),
            max(bbox[2], *(r[2] for r in allp)), max(bbox[3], *(r[3] for r in allp)))
    return Shape("cell", (0, 0, 0, 0), bbox, verts, None)


# --------------------------------------------------------------------------------------------
# plan: rows, placement, channels, tracks, trunks


@dataclass
class Row:
    devices: list[str]
    gap: float = 0.6                       # um between footprints
    gaps: dict[str, float] = field(default_factory=dict)   # um before a given device
    up: bool = False                       # route into the channel above (shared with the row above)
    align: str = "center"                  # center | left | right in the block's width


@dataclass
class Plan:
    rows: list[Row]
    nf: dict[str, int] = field(default_factory=dict)          # layout finger count overrides
    split: dict[str, int] = field(default_factory=dict)       # device -> k parallel parts <name>_a, _b ...
    power: tuple[str, ...] = ("VDD", "VSS")
    # sensitive nets whose tracks go to the edge of every channel they use (short metal2 drops):
    # track_top next to the row above (inside the power track), track_bottom next to the row below
    track_top: tuple[str, ...] = ()
    track_bottom: tuple[str, ...] = ()
    nwell_net: str = "VDD"
    cap_array: dict[str, tuple[int, int]] = field(default_factory=dict)   # MIM with m units: nx columns x ny rows
    snake: dict[str, int] = field(default_factory=dict)       # resistor -> odd number of legs of one folded strip
    # blocks placed as instances of their own layout cell: subcircuit name -> its built .mag (ports labelled)
    cells: dict[str, Path] = field(default_factory=dict)
    # "x": no metal4 trunk within a MIM's x range (whole height); "crossing": only trunks that would
    # cross the MIM's row are kept out of its x range
    cap_keepout: str = "x"


PITCH = 144          # signal track pitch (0.72 um): 0.4 um metal3 + 0.32 um space
TW = 80              # signal track width
PTW = 200            # power track width (1.0 um)
PHW = 150            # power trunk half width (metal4 1.5 um wide, four per supply)
CH_MARGIN = 140      # 0.7 um between a row's lowest via pad and the first track / last track and next row
MIN_CH = 500         # 2.5 um channel at least (HV nwell spacing)


@dataclass
class Placed:
    dev: Device
    shape: Shape
    ox: int
    oy: int
    row: int


def build_plan(devs: list[Device], plan: Plan, shapes: dict[str, Shape]):
    """x of every device per row (rows centred on the widest) and the nets each row's channel carries."""
    names = {d.name: d for d in devs}
    listed = [n for r in plan.rows for n in r.devices]
    unknown = [n for n in listed if n not in names]
    if unknown:
        raise UrvikError(f"row plan names devices not in the netlist: {' '.join(unknown)}")
    rows = [Row(list(r.devices), r.gap, dict(r.gaps), r.up, r.align) for r in plan.rows]
    missing = [d for d in devs if d.name not in listed]
    if missing:                # new devices: a row of their own at the bottom (nfets, then pfets)
        def rank(d):
            if d.kind != "pmos":
                return 0
            return 1 if d.net("b") == plan.nwell_net else 2
        missing.sort(key=rank)
        gaps = {}
        for i, d in enumerate(missing):
            if i and (rank(d) == 2 or rank(d) != rank(missing[i - 1])):
                gaps[d.name] = 3.0
        rows.append(Row([d.name for d in missing], gap=0.6, gaps=gaps))
    # rows from the top down; y is set after channel heights are known
    row_x: list[list[tuple[str, int]]] = []
    for r in rows:
        x = 0
        xs = []
        for i, n in enumerate(r.devices):
            s = shapes[n]
            if i:
                x += u(r.gaps.get(n, r.gap))
            xs.append((n, x - s.bbox[0]))
            x += s.bbox[2] - s.bbox[0]
        row_x.append(xs)
    width = max(xs[-1][1] + shapes[xs[-1][0]].bbox[2] for xs in row_x)
    # centre each row (or align it left / right)
    for r, xs in zip(rows, row_x):
        w = xs[-1][1] + shapes[xs[-1][0]].bbox[2]
        off = {"left": 0, "right": width - w}.get(r.align, (width - w) // 2)
        xs[:] = [(n, x + off) for n, x in xs]
    # channel content per row: nets and their verticals
    chan_nets: list[list[str]] = []
    for xs in row_x:
        nets = []
        for n, _ in xs:
            for v in shapes[n].verts:
                net = names[n].net(v.term)
                if net not in nets:
                    nets.append(net)
        chan_nets.append(nets)
    return row_x, chan_nets, width, rows


def expand(devs: list[Device], plan: Plan) -> list[Device]:
    """Apply the plan's finger counts and splits: a device split in k becomes k parallel parts
    <name>_a, <name>_b, ... (W/k and nf/k each), so pairs can be interleaved (ABBA); LVS merges them."""
    out = []
    for d in devs:
        p = dict(d.params)
        m = int(p.get("m", 1))
        if d.kind in ("nmos", "pmos") and m > 1:      # m parallel copies: m times the fingers (same finger W)
            p.update(w=p["w"] * m, nf=int(p.get("nf", 1)) * m, m=1)
        elif d.kind == "cap" and (m > 1 or d.name in plan.cap_array):
            nx, ny = plan.cap_array.get(d.name, (m, 1))
            if nx * ny != m:
                raise UrvikError(f"device {d.name}: cap_array {nx} x {ny} is not its m={m}")
            p.update(nx=nx, ny=ny, m=1)
        elif d.kind in ("pnp", "res", "cell") and m > 1:
            raise UrvikError(f"device {d.name}: m={m} is not supported for a {d.kind}")
        if d.kind == "res" and d.name in plan.snake:
            nx = plan.snake[d.name]
            if nx % 2 == 0:
                raise UrvikError(f"device {d.name}: a snake needs an odd number of legs (ends at top and bottom)")
            # Magic extracts a folded strip as its legs plus about 0.28 um per bend
            p.update(nx=nx, leg=round((p["l"] - SNAKE_BEND_UM * (nx - 1)) / nx / 0.005) * 0.005)
        if d.name in plan.nf:
            p["nf"] = plan.nf[d.name]
        k = plan.split.get(d.name, 1)
        if k == 1:
            out.append(Device(d.name, d.model, d.nets, p, ports=d.ports))
            continue
        nf = int(p.get("nf", 1))
        if d.kind not in ("nmos", "pmos") or nf % k:
            raise UrvikError(f"device {d.name}: cannot split nf={nf} into {k} parts")
        for i in range(k):
            q = dict(p, w=p["w"] / k, nf=nf // k)
            out.append(Device(f"{d.name}_{chr(97 + i)}", d.model, d.nets, q))
    return out


def emit(block: str, netlist: Path, plan: Plan, pin_order: list[str]) -> str:
    pins, devs = read_netlist(netlist, block)
    for d in devs:
        if d.model in plan.cells:
            d.ports = read_netlist(netlist, d.model)[0]
    devs = expand(devs, plan)
    for r in plan.rows:
        if r.up:
            for d in devs:
                if d.name in r.devices:
                    d.up = True
    names = {d.name: d for d in devs}
    keys = {d.name: gen_key(d) for d in devs if d.kind != "cell"}
    probed = probe(sorted(set(keys.values()))) if keys else {}
    shapes = {n: shape_of(names[n].kind, *probed[k], up=names[n].up) for n, k in keys.items()}
    for d in devs:
        if d.kind == "cell":
            shapes[d.name] = shape_of_cell(plan.cells[d.model], d.ports, d.up)
    if plan.rows and plan.rows[0].up:
        raise UrvikError("the first row cannot be routed up")

    # landings from the row above and the row below one channel must not meet at one x on metal2:
    # a clash that no track order avoids moves the lower device right (0.25 um steps) and retries
    extra: dict[str, float] = {}
    for _attempt in range(200):
        xrows = []
        for r in plan.rows:
            gaps = dict(r.gaps)
            for n, e in extra.items():
                if n in r.devices:
                    gaps[n] = r.gaps.get(n, r.gap) + e
            xrows.append(Row(r.devices, r.gap, gaps, r.up, r.align))
        xplan = dataclasses.replace(plan, rows=xrows)
        row_x, chan_nets, width, rows = build_plan(devs, xplan, shapes)
        # channel c lies below row c; a row routed up uses the channel of the row above
        chan_of_row = [ri - 1 if r.up else ri for ri, r in enumerate(rows)]
        power = set(plan.power)

        def tw(net):
            return PTW if net in power else TW

        # landings per channel: net -> [(x, from_above)]
        land: dict[int, dict[str, list[tuple[int, bool]]]] = {}
        for ri, xs in enumerate(row_x):
            c = chan_of_row[ri]
            for n, x in xs:
                for v in shapes[n].verts:
                    land.setdefault(c, {}).setdefault(names[n].net(v.term), []).append((x + v.x, not rows[ri].up, n))

        def order_c(c):
            """Tracks top to bottom: nets landing from above first, from below last (power at its side),
            and a net landing from above never below one landing from below at the same x (m2 clash)."""
            nets = land.get(c, {})
            key = {}
            for net, ls in nets.items():
                f = sum(1 for _, a, _d in ls if not a) / len(ls)          # share of landings from below
                if net in power:             # old default: first power net on top, second at the bottom
                    if not any(not a for ls2 in nets.values() for _, a, _d in ls2):
                        f = -1.0 if net == plan.power[0] else 2.0
                    else:
                        f = -1.0 if f < 0.5 else 2.0
                if net in plan.track_top:
                    f = -0.5
                elif net in plan.track_bottom:
                    f = 1.5
                key[net] = (f, net)
            after: dict[str, set] = {n: set() for n in nets}         # net -> nets that must lie below it
            for na, la in nets.items():
                for nb, lb in nets.items():
                    if na == nb:
                        continue
                    if any(a and not b and abs(xa - xb) < 86 for xa, a, _da in la for xb, b, _db in lb):
                        after[na].add(nb)
            indeg = {n: 0 for n in nets}
            for n in nets:
                for m in after[n]:
                    indeg[m] += 1
            out_, ready = [], [n for n in nets if indeg[n] == 0]
            while ready:
                ready.sort(key=lambda n: key[n])
                n = ready.pop(0)
                out_.append(n)
                for m in after[n]:
                    indeg[m] -= 1
                    if indeg[m] == 0:
                        ready.append(m)
            if len(out_) != len(nets):            # cyclic: plain key order, must then be clash-free
                out_ = sorted(nets, key=lambda n: key[n])
            pos = {n: i for i, n in enumerate(out_)}
            bad = sorted({db for na, la in nets.items() for nb, lb in nets.items()
                          if na != nb and pos[na] > pos[nb]
                          for xa, a, _da in la if a for xb, b, db in lb if not b and abs(xa - xb) < 86})
            return out_, bad

        orders = {}
        clash = []
        for c in sorted(land):
            orders[c], bad = order_c(c)
            clash += bad
        if not clash:
            break
        extra[clash[0]] = extra.get(clash[0], 0.0) + 0.25
    else:
        raise UrvikError(f"metal2 landings clash in a shared channel near {' '.join(clash)}: move it in the row plan")

    # y: rows stacked downward from 0
    y = 0
    placed: list[Placed] = []
    tracks: dict[tuple[int, str], int] = {}     # (channel, net) -> y centre

    def lay_channel(c, top, min_bottom):
        t = top - CH_MARGIN
        for net in orders.get(c, []):
            t -= tw(net) // 2
            tracks[(c, net)] = t
            t -= tw(net) // 2 + (PITCH - TW)
        return min(t + (PITCH - TW) - CH_MARGIN, min_bottom)

    for ri, xs in enumerate(row_x):
        h = max(shapes[n].bbox[3] - shapes[n].bbox[1] for n, _ in xs)
        bottom = y - h
        for n, x in xs:
            if rows[ri].up:       # top-aligned: gate pads and landings in one line under the channel
                placed.append(Placed(names[n], shapes[n], x, y - shapes[n].bbox[3], ri))
            else:
                placed.append(Placed(names[n], shapes[n], x, bottom - shapes[n].bbox[1], ri))
        y = lay_channel(ri, bottom, bottom - MIN_CH)
    layout_bottom = y

    out: list[str] = []
    P = out.append

    def paint(layer, r):
        P(f"urv_p {layer} {r[0]} {r[1]} {r[2]} {r[3]}")

    # devices
    for pd in placed:
        if pd.dev.kind == "cell":      # the block's own layout cell, its origin at (ox, oy)
            P(f"urv_cell {pd.dev.model} X{pd.dev.name} {pd.ox} {pd.oy}")
            continue
        fx, fy = pd.ox + pd.shape.fixed[0], pd.oy + pd.shape.fixed[1]
        params = " ".join(f"{k} {v}" for k, v in gen_params(pd.dev))
        P(f"urv_dev {pd.dev.model} X{pd.dev.name} {fx} {fy} {{{params}}}")
    # nwell: one per row over the pfets whose body is the nwell net
    for ri in range(len(row_x)):
        wells = [(pd.ox + pd.shape.nwell[0], pd.oy + pd.shape.nwell[1], pd.ox + pd.shape.nwell[2],
                  pd.oy + pd.shape.nwell[3]) for pd in placed
                 if pd.row == ri and pd.shape.nwell and pd.dev.net("b") == plan.nwell_net]
        if wells:
            r = (min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells), max(w[3] for w in wells))
            paint("nwell", r)
            inside = [pd.dev.name for pd in placed if pd.row == ri and not pd.shape.nwell
                      and pd.shape.kind != "cap"             # a MIM is metal only: no well spacing
                      and pd.ox + pd.shape.bbox[0] < r[2] + 400 and pd.ox + pd.shape.bbox[2] > r[0] - 400]
            if inside:
                raise UrvikError(f"row {ri}: {' '.join(inside)} would stand in (or within 2 um of) the "
                                 f"{plan.nwell_net} nwell: keep nfets out of the pfets' stretch of the row")
            for pd in placed:
                if pd.row == ri and pd.shape.nwell and pd.dev.net("b") != plan.nwell_net:
                    nw = (pd.ox + pd.shape.nwell[0], pd.ox + pd.shape.nwell[2])
                    if nw[0] < r[2] + 400 and nw[1] > r[0] - 400:
                        raise UrvikError(f"{pd.dev.name}: its nwell ({pd.dev.net('b')}) is within 2 um of the "
                                         f"{plan.nwell_net} nwell of row {ri}: add a gap in the row plan")
    # verticals and via2 onto tracks
    via2_at: dict[tuple[int, str], list[int]] = {}
    span: dict[tuple[int, str], list[int]] = {}
    for pd in placed:
        for v in pd.shape.verts:
            net = pd.dev.net(v.term)
            for layer, r in v.paint:
                paint(layer, (r[0] + pd.ox, r[1] + pd.oy, r[2] + pd.ox, r[3] + pd.oy))
            x = v.x + pd.ox
            c = chan_of_row[pd.row]
            ty = tracks[(c, net)]
            yt = v.y_top + pd.oy
            paint("metal2", (x - 15, min(ty, yt), x + 15, max(ty, yt)))
            via2_at.setdefault((c, net), []).append(x)
            span.setdefault((c, net), []).append(x)
    # trunks: nets on several channels
    chans_of: dict[str, list[int]] = {}
    for (ri, net) in tracks:
        chans_of.setdefault(net, []).append(ri)
    cap_x = [(pd.ox + pd.shape.bbox[0] - 100, pd.ox + pd.shape.bbox[2] + 100,
              pd.oy + pd.shape.bbox[1] - 100, pd.oy + pd.shape.bbox[3] + 100)
             for pd in placed if pd.shape.kind == "cap"]
    trunks: list[tuple[int, int]] = []        # (x centre, half width)
    trunk_of: dict[str, list[int]] = {}

    def free(x, hw, ys=None):
        if x - hw < 0 or x + hw > width:
            return False
        for a, b, c1, c2 in cap_x:
            crosses = plan.cap_keepout == "x" or ys is None or (min(ys) - 40 < c2 and c1 < max(ys) + 40)
            if crosses and a - hw - 60 < x < b + hw + 60:
                return False
        return all(abs(x - tx) >= hw + thw + 70 for tx, thw in trunks)

    # power nets get two wide trunks (near each end); signals one, near the middle of their lines
    multi = sorted((n for n, cs in chans_of.items() if len(cs) > 1), key=lambda n: (n not in power, n))
    for net in multi:
        xs = sorted(x for (ri, n), lst in via2_at.items() if n == net for x in lst)
        ys_net = [tracks[(ri, net)] for ri in chans_of[net]]
        hw = PHW if net in power else 40
        wants = [width * k // 8 for k in (1, 3, 5, 7)] if net in power else [xs[len(xs) // 2]]
        for want in wants:
            for k in range(0, 2 * width, 10):
                cand = want + (k // 2 if k % 4 == 0 else -(k // 2))
                if free(cand, hw, ys_net):
                    trunks.append((cand, hw))
                    trunk_of.setdefault(net, []).append(cand)
                    break
            else:
                raise UrvikError(f"no room for a metal4 trunk of {net}")
    for net, xs_t in trunk_of.items():
        ys = [tracks[(ri, net)] for ri in chans_of[net]]
        hw = PHW if net in power else 40
        for tx in xs_t:
            paint("metal4", (tx - hw, min(ys) - 40, tx + hw, max(ys) + 40))
            for ri in chans_of[net]:
                ty = tracks[(ri, net)]
                offs = (-120, 0, 120) if net in power else (0,)
                for o in offs:
                    paint("metal3", _box(tx + o, ty, 38, 38))
                    paint("via3", _box(tx + o, ty, 32, 32))
                    paint("metal4", _box(tx + o, ty, 40, 40))
                span[(ri, net)].extend([tx - hw, tx + hw])
    # via2 (merging close same-net landings) and tracks
    for key, xs in via2_at.items():
        ri, net = key
        ty = tracks[key]
        xs = sorted(set(xs))
        last = None
        for x in xs:
            if last is not None and x - last < 100:
                paint("metal2", (last, ty - 37, x, ty + 37))
                continue
            paint("metal2", _box(x, ty, 28, 37))
            paint("via2", _box(x, ty, 28, 28))
            last = x
    for key, ty in tracks.items():
        xs = span[key]
        h = tw(key[1]) // 2
        x1, x2 = min(xs) - 40, max(xs) + 40
        if x2 - x1 < 160:                       # metal3 minimum area (0.24 um2)
            x1, x2 = (x1 + x2) // 2 - 80, (x1 + x2) // 2 + 80
        paint("metal3", (x1, ty - h, x2, ty + h))
    # ports: a label on the net's first track (metal3), indices in the symbol's pin order
    for idx, pin in enumerate(pin_order, 1):
        keys_p = sorted(k for k in tracks if k[1] == pin)
        if not keys_p:
            raise UrvikError(f"pin {pin} has no track (no device touches it)")
        ri, _ = keys_p[0]
        ty = tracks[keys_p[0]]
        x = min(span[keys_p[0]])
        h = tw(pin) // 2
        P(f"urv_port {pin} {idx} {x - 40} {ty - h} {x + 40} {ty + h}")
    # internal nets: a plain label (no port) on the first track, so extraction keeps the schematic's
    # net names (parasitics per net can be read off the extracted netlist)
    for net in sorted({k[1] for k in tracks} - set(pin_order)):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            continue
        key = sorted(k for k in tracks if k[1] == net)[0]
        ty, x, h = tracks[key], min(span[key]), tw(net) // 2
        P(f"urv_label {net} {x - 40} {ty - h} {x + 40} {ty + h}")
    header = [
        f"# {block}: layout built from the kit's device generators (magic::gencell) and routed by",
        "# urvik/layoutgen.py. GENERATED by blocks/" + block + "/mag/gen_layout.py from the schematic's",
        "# LVS netlist: do not edit; regenerate (make layout-tcl) after schematic changes.",
        f"# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/{MAGIC_RC} {block}.tcl   (writes {block}.mag,",
        f"# the device cells and {block}.gds into the current folder). Units: internal (0.005 um).",
        f"# devices {len(devs)}, rows {len(row_x)}, bounding box {width / UM:.2f} x {-layout_bottom / UM:.2f} um",
        "crashbackups stop",
        "drc off",
        "units internal",
        "snap internal",
        f"load {block} -force",
        "box values 0 0 0 0",
        "proc urv_dev {model inst x y params} {",
        "    box values ${x}i ${y}i ${x}i ${y}i",
        "    magic::gencell sky130::$model $inst {*}$params",
        "    select clear",
        "}",
        "proc urv_p {layer x1 y1 x2 y2} {",
        "    box values ${x1}i ${y1}i ${x2}i ${y2}i",
        "    paint $layer",
        "}",
        "proc urv_label {name x1 y1 x2 y2} {",
        "    box values ${x1}i ${y1}i ${x2}i ${y2}i",
        "    label $name FreeSans 0.4 0 0 0 c metal3",
        "}",
        "proc urv_port {name idx x1 y1 x2 y2} {",
        "    box values ${x1}i ${y1}i ${x2}i ${y2}i",
        "    label $name FreeSans 0.4 0 0 0 c metal3",
        "    port make $idx",
        "    port use [expr {$name eq \"VDD\" ? \"power\" : $name eq \"VSS\" ? \"ground\" : \"signal\"}]",
        "    port class inout",
        "}",
        f"load {block}",
    ]
    cells = sorted({d.model for d in devs if d.kind == "cell"})
    if cells:       # a block cell is read from the current folder, where its own script wrote it
        header[6:6] = [f"# uses block: {c} (its layout cell {c}.mag, built first into the current folder by "
                       f"blocks/{c}/mag/{c}.tcl)" for c in cells]
        header[-1:-1] = [
            "proc urv_cell {cell inst x y} {",
            "    box values ${x}i ${y}i ${x}i ${y}i",
            "    getcell $cell child 0 0",
            "    identify $inst",
            "    expand",
            "    select clear",
            "}",
        ]
    footer = [
        f"load {block}",
        "select top cell",
    ] + ([PROTECT_KIT] if any(d.kind == "pnp" for d in devs) else []) + [
        "writeall force",
        f"gds write {block}.gds",
        "quit -noprompt",
    ]
    return "\n".join(header + out + footer) + "\n"


def script_main(block: str, generate, here: Path, doc: str, argv: list[str] | None = None) -> int:
    """The command line of a block's mag/gen_layout.py: write <block>.tcl, or --check that it is current."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--check", action="store_true", help=f"fail if {block}.tcl is not what the schematic gives")
    args = ap.parse_args(argv)
    text = generate()
    path = here / f"{block}.tcl"
    if args.check:
        if not path.is_file() or path.read_text() != text:
            print(f"{path}: out of date with the schematic; run python blocks/{block}/mag/gen_layout.py",
                  file=sys.stderr)
            return 1
        print(f"{path.name}: up to date")
        return 0
    path.write_text(text)
    print(f"written: {path}")
    return 0
