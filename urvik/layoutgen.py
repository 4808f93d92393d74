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

    @property
    def kind(self) -> str:
        m = self.model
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
        order = {"nmos": "dgsb", "pmos": "dgsb", "cap": ["c0", "c1"], "res": ["r1", "r2", "b"]}[self.kind]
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
        return [("w", f"{p['w']:g}"), ("l", f"{p['l']:g}")]
    if d.kind == "res":
        w = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}[d.model.rsplit("_", 1)[1]]
        return [("w", f"{w:g}"), ("l", f"{p['l']:g}")]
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
        lines += ["writeall force", "quit -noprompt"]
        (tmp / "probe.tcl").write_text("\n".join(lines) + "\n")
        proc = subprocess.run(magic_cmd(tmp / "probe.tcl"), cwd=tmp, capture_output=True, text=True,
                              timeout=300, stdin=subprocess.DEVNULL)
        top = tmp / "probe.mag"
        if not top.is_file():
            raise UrvikError(f"magic probe run failed: {(proc.stderr or proc.stdout)[-400:]}")
        uses = dict((m[2], m[1]) for m in re.finditer(r"^use (\S+)\s+(\S+)", top.read_text(), re.M))
        out = {}
        for i, key in enumerate(keys):
            cell = uses.get(f"P{i}")
            if cell is None or not (tmp / f"{cell}.mag").is_file():
                raise UrvikError(f"magic probe: device {key[0]} {key[1]} was not drawn")
            out[key] = parse_mag((tmp / f"{cell}.mag").read_text())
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
        m1 = sorted(components(layers["metal1"]), key=lambda r: r[1])
        bot, top = m1[0], m1[-1]
        cxb, cyb = (bot[0] + bot[2]) // 2, bot[1] + 32
        cxt, cyt = (top[0] + top[2]) // 2, top[3] - 32
        verts.append(Vert("r2", cxb, cyb, via1_stack(cxb, cyb)))
        jog = cxt + 120
        verts.append(Vert("r1", jog, cyt, via1_stack(cxt, cyt) + [("metal2", (cxt, cyt - 32, jog + 15, cyt + 32))]))
        ring = max(components(layers["locali"]), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        cx, cy = ring[0] + 17, ring[1] + 17
        verts.append(Vert("b", cx, cy, via1_stack(cx, cy, mcon=True)))
    elif kind == "cap":
        m3 = components(layers["metal3"])[0]
        m4 = components(layers["metal4"])
        plate = max(m4, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        bstrip = [r for r in m4 if r != plate and r[0] > plate[2]]
        bstrip = max(bstrip, key=lambda r: r[3] - r[1])
        ypad = m3[1] - 300 - 50          # via3/via2 stack centre: m3 pad 1.5 um below the bottom plate
        if up:
            ypad = m3[3] + 300 + 50
        for term, x in (("c0", plate[0] + 100), ("c1", (bstrip[0] + bstrip[2]) // 2)):
            if up:
                m4 = (x - 40, (plate[3] if term == "c0" else bstrip[3]) - 10, x + 40, ypad + 40)
            else:
                m4 = (x - 40, ypad - 40, x + 40, plate[1] + 10 if term == "c0" else bstrip[1] + 10)
            paint = [("metal4", m4),
                     ("metal3", _box(x, ypad, 50, 50)), ("via3", _box(x, ypad, 32, 32)),
                     ("metal2", _box(x, ypad, 28, 37)), ("via2", _box(x, ypad, 28, 28))]
            verts.append(Vert(term, x, ypad, paint))
    else:
        raise AssertionError(kind)
    allp = [r for v in verts for _, r in v.paint]
    bbox = (min(bbox[0], *(r[0] for r in allp)), min(bbox[1], *(r[1] for r in allp)),
            max(bbox[2], *(r[2] for r in allp)), max(bbox[3], *(r[3] for r in allp)))
    return Shape(kind, fixed, bbox, verts, nwell)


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
        if d.name in plan.nf:
            p["nf"] = plan.nf[d.name]
        k = plan.split.get(d.name, 1)
        if k == 1:
            out.append(Device(d.name, d.model, d.nets, p))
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
    devs = expand(devs, plan)
    for r in plan.rows:
        if r.up:
            for d in devs:
                if d.name in r.devices:
                    d.up = True
    names = {d.name: d for d in devs}
    keys = {d.name: gen_key(d) for d in devs}
    probed = probe(sorted(set(keys.values())))
    shapes = {n: shape_of(names[n].kind, *probed[k], up=names[n].up) for n, k in keys.items()}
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
    cap_x = [(pd.ox + pd.shape.bbox[0] - 100, pd.ox + pd.shape.bbox[2] + 100) for pd in placed if pd.shape.kind == "cap"]
    trunks: list[tuple[int, int]] = []        # (x centre, half width)
    trunk_of: dict[str, list[int]] = {}

    def free(x, hw):
        if x - hw < 0 or x + hw > width:
            return False
        if any(a - hw - 60 < x < b + hw + 60 for a, b in cap_x):
            return False
        return all(abs(x - tx) >= hw + thw + 70 for tx, thw in trunks)

    # power nets get two wide trunks (near each end); signals one, near the middle of their lines
    multi = sorted((n for n, cs in chans_of.items() if len(cs) > 1), key=lambda n: (n not in power, n))
    for net in multi:
        xs = sorted(x for (ri, n), lst in via2_at.items() if n == net for x in lst)
        hw = PHW if net in power else 40
        wants = [width * k // 8 for k in (1, 3, 5, 7)] if net in power else [xs[len(xs) // 2]]
        for want in wants:
            for k in range(0, 2 * width, 10):
                cand = want + (k // 2 if k % 4 == 0 else -(k // 2))
                if free(cand, hw):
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
    footer = [
        f"load {block}",
        "select top cell",
        "writeall force",
        f"gds write {block}.gds",
        "quit -noprompt",
    ]
    return "\n".join(header + out + footer) + "\n"
