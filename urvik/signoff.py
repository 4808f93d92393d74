"""Layout sign-off of a block `blocks/<b>/`: build, DRC (Magic full deck and KLayout deck), LVS, PEX, area.

Everything is written under build/<b>/signoff/:

    sch/<b>.spice         schematic netlist for LVS (xschem, lvs_netlist=1, top_is_subckt=1)
    <b>.mag, *.mag, <b>.gds   the layout built by blocks/<b>/mag/<b>.tcl (device cells regenerated)
    <b>_lvs.spice, lvs.out    extracted netlist and netgen's report
    <b>_pex.spice         R+C extracted subcircuit <b>, pins in the symbol's order (a bench DUT)
    build.json drc_magic.json drc_klayout.json lvs.json pex.json signoff.json

Each check returns a dict (also written as JSON, atomically) with `passed` and, on failure, `reason`.
Tools are run in batch; a missing tool, an unset PDK_ROOT or a crashed tool is one UrvikError line.
"""

from __future__ import annotations

import json
import re
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import BLOCKS, BUILD, tools
from .errors import UrvikError
from .report import write_atomic

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
UNIT_UM = 0.005                     # Magic internal unit (magscale 1 2)

def symbol_pins(block: str) -> list[str]:
    """The DUT pin order the benches use (benches.py DUT pins), else the symbol's pin order."""
    try:
        from .bench import load_block
        return list(load_block(block).DUT["pins"])
    except (UrvikError, ImportError, AttributeError, KeyError, FileNotFoundError):
        pass
    sym = BLOCKS / block / "xschem" / f"{block}.sym"
    if not sym.is_file():
        raise UrvikError(f"{sym}: symbol not found")
    pins = []
    for m in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", sym.read_text(), re.M):
        n = re.search(r"name=(\S+)", m[1])
        if n:
            pins.append(n[1])
    if not pins:
        raise UrvikError(f"{sym}: no pins")
    return pins


def outdir(block: str) -> Path:
    return BUILD / block / "signoff"


def _block_dir(block: str) -> Path:
    d = BLOCKS / block
    if not d.is_dir():
        raise UrvikError(f"no block '{block}' (looked in {d})")
    return d


def _run(cmd: list[str], cwd: Path, what: str, timeout: float = 1200) -> subprocess.CompletedProcess:
    tools.require(cmd[0])
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UrvikError(f"{what}: {cmd[0]} did not finish in {timeout:.0f} s")
    except OSError as exc:
        raise UrvikError(f"{what}: {cmd[0]} could not start ({exc})")
    (cwd / f"{what.replace(' ', '_')}.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode < 0 or proc.returncode > 1 or "Segmentation fault" in proc.stderr:
        raise UrvikError(f"{what}: {cmd[0]} crashed (exit {proc.returncode}): "
                         f"{(proc.stderr or proc.stdout).strip()[-300:]}")
    return proc


def _magic(script: str, cwd: Path, what: str, timeout: float = 1200) -> subprocess.CompletedProcess:
    cwd.mkdir(parents=True, exist_ok=True)
    path = cwd / f"{what.replace(' ', '_')}.tcl"
    path.write_text(script + "\nputs URVIK_DONE\nquit -noprompt\n")
    proc = run_magic_script(Path(path.name), cwd, what, timeout)
    if "URVIK_DONE" not in proc.stdout:
        raise UrvikError(f"{what}: magic stopped before the end of its script: "
                         f"{(proc.stderr or proc.stdout).strip()[-300:]}")
    return proc


def magic(script: str, cwd: Path, what: str) -> subprocess.CompletedProcess:
    """Run a Magic Tcl script in batch in `cwd` (fails unless it reaches its end)."""
    return _magic(script, cwd, what)


def block_script(block: str) -> Path:
    return _block_dir(block) / "mag" / f"{block}.tcl"


def used_blocks(script: Path) -> list[str]:
    """Blocks whose own layout cell a layout script places (its '# uses block: <b>' lines)."""
    return re.findall(r"^# uses block: (\S+)", script.read_text(), re.M)


def build_cells(blocks: list[str], od: Path) -> list[str]:
    """Run each block's own layout script in `od` (its top cell and device cells, for a block
    that places it as an instance); the cells written there, checked non-empty."""
    od.mkdir(parents=True, exist_ok=True)
    written = []
    for b in blocks:
        script = block_script(b)
        if not script.is_file():
            raise UrvikError(f"{script}: layout script not found (needed as a cell)")
        top = od / f"{b}.mag"
        # a cell left from an earlier build would be loaded and painted over instead of rebuilt
        # (a stale rrio_amp cell once gave ramp_gen a layout 1 um narrower than a clean checkout's)
        top.unlink(missing_ok=True)
        proc = run_magic_script(script, od, f"magic build {b}")
        if not top.is_file():
            raise UrvikError(f"{script}: magic wrote no {top.name}: {(proc.stderr or proc.stdout).strip()[-300:]}")
        written.append(b)
    return written


def run_magic_script(script: Path, cwd: Path, what: str, timeout: float = 1200) -> subprocess.CompletedProcess:
    """Run a Magic Tcl script file (like blocks/<b>/mag/<b>.tcl) in batch in `cwd`."""
    return _run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.pdk_root() / MAGICRC), str(script)],
                cwd, what, timeout)


def _save(block: str, name: str, res: dict, od: Path | None = None) -> dict:
    write_atomic((od or outdir(block)) / f"{name}.json", json.dumps(res, indent=2) + "\n")
    return res


# ------------------------------------------------------------------------------------------ netlist


def lvs_netlist(block: str, out: Path | None = None) -> Path:
    """The schematic netlisted by xschem for LVS (subcircuit with the kit's device calls)."""
    bd = _block_dir(block)
    tools.pdk_root()
    sch = bd / "xschem" / f"{block}.sch"
    rc = bd / "xschem" / "xschemrc"
    for f in (sch, rc):
        if not f.is_file():
            raise UrvikError(f"{f}: not found")
    out = out or outdir(block) / "sch"
    out.mkdir(parents=True, exist_ok=True)
    net = out / f"{block}.spice"
    if net.exists():
        net.unlink()
    proc = _run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out),
                 "--tcl", "set lvs_netlist 1; set top_is_subckt 1", str(sch)], out, "xschem lvs", 120)
    if not net.is_file() or ".subckt" not in net.read_text():
        raise UrvikError(f"{sch}: xschem LVS netlisting failed: {(proc.stderr or proc.stdout).strip()[-300:]}")
    if "IS MISSING" in net.read_text():
        raise UrvikError(f"{sch}: a symbol was not found in the LVS netlist")
    return net


# ------------------------------------------------------------------------------------------ build


def _strip_stamps(text: str) -> str:
    return re.sub(r"^timestamp \d+\n", "", text, flags=re.M)


def build(block: str, copy_back: bool = False) -> dict:
    """Run blocks/<b>/mag/<b>.tcl in build/<b>/signoff/: <b>.mag, its device cells and <b>.gds.

    Writes nothing under blocks/ unless `copy_back`: only the explicit regenerating command
    (`make layout-tcl`) refreshes the committed top cell blocks/<b>/mag/<b>.mag from this fresh
    build; sign-off, checks and tests build into build/ alone (a test holds the committed cell
    equal to a fresh build's, timestamps aside)."""
    bd = _block_dir(block)
    tools.pdk_root()
    script = bd / "mag" / f"{block}.tcl"
    if not script.is_file():
        raise UrvikError(f"{script}: layout script not found")
    od = outdir(block)
    od.mkdir(parents=True, exist_ok=True)
    stale = [od / f"{n}.json" for n in ("build", "drc_magic", "drc_klayout", "lvs", "pex", "area", "signoff")]
    for f in list(od.glob("*.mag")) + list(od.glob("*.gds")) + list(od.glob("*.ext")) + stale:
        if f.exists():
            f.unlink()
    t0 = time.monotonic()
    build_cells(used_blocks(script), od)      # block cells the script places, from their own scripts
    proc = run_magic_script(script, od, "magic build")
    top, gds = od / f"{block}.mag", od / f"{block}.gds"
    if not top.is_file() or not gds.is_file():
        raise UrvikError(f"{script}: magic wrote no {top.name}/{gds.name}: {(proc.stderr or proc.stdout).strip()[-300:]}")
    uses = re.findall(r"^use (\S+)", top.read_text(), re.M)
    # a kit fixed device (pnp) is used from the kit's folder ($PDKPATH), every other cell from here
    where = {m[1]: Path(m[2].replace("$PDKPATH", str(tools.pdk_root() / "sky130A")))
             for m in re.finditer(r"^use (\S+)\s+\S+[ \t]+(\S+)", top.read_text(), re.M)}
    empty = [u for u in set(uses) if not (where.get(u, od) / f"{u}.mag").is_file()
             or "<< " not in (where.get(u, od) / f"{u}.mag").read_text()]
    if empty:
        raise UrvikError(f"{script}: device cells missing or empty: {' '.join(sorted(empty))}")
    if copy_back:                 # the committed top cell follows the script (timestamps aside)
        dst = bd / "mag" / f"{block}.mag"
        new = top.read_text()
        if not dst.is_file() or _strip_stamps(dst.read_text()) != _strip_stamps(new):
            write_atomic(dst, new)
    res = {"passed": True, "mag": str(top), "gds": str(gds), "devices": len(uses),
           "seconds": round(time.monotonic() - t0, 2)}
    return _save(block, "build", res)


def _need_layout(block: str, od: Path | None = None) -> Path:
    """The built top cell; built here if missing (in `od`, a planted-fault copy, it must exist)."""
    top = (od or outdir(block)) / f"{block}.mag"
    if not top.is_file():
        if od is not None:
            raise UrvikError(f"{top}: no layout in {od}")
        build(block)
    return top


# ------------------------------------------------------------------------------------------ DRC


def parse_magic_drc(stdout: str) -> dict[str, int]:
    """'RULE: <why> (<n>)' lines printed by the DRC script -> {rule: count}."""
    rules: dict[str, int] = {}
    for m in re.finditer(r"^RULE: (.*) \((\d+)\)\s*$", stdout, re.M):
        rules[m[1]] = rules.get(m[1], 0) + int(m[2])
    return rules


def drc_magic(block: str, od: Path | None = None) -> dict:
    """`od`: another folder holding a built layout (a planted-fault copy); default build/<b>/signoff."""
    _need_layout(block, od)
    od = od or outdir(block)
    t0 = time.monotonic()
    proc = _magic("\n".join([
        "crashbackups stop", "drc euclidean on", "drc style drc(full)", "drc on", "snap internal",
        f"load {block} -dereference", "select top cell", "expand", "drc check", "drc catchup",
        'foreach {why boxes} [drc listall why] { puts "RULE: $why ([llength $boxes])" }',
        'puts "BBOX [box values]"',
    ]), od, "drc magic")
    rules = parse_magic_drc(proc.stdout)
    total = sum(rules.values())
    res = {"passed": total == 0, "tool": "magic drc(full)", "errors": total, "rules": rules,
           "seconds": round(time.monotonic() - t0, 2)}
    if total:
        res["reason"] = f"{total} Magic DRC errors: " + "; ".join(f"{k} ({v})" for k, v in rules.items())
    m = re.search(r"^BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", proc.stdout, re.M)
    if m:
        x1, y1, x2, y2 = map(int, m.groups())
        res["bbox_um"] = [round(v * UNIT_UM, 3) for v in (x1, y1, x2, y2)]
    return _save(block, "drc_magic", res, od)


def parse_lyrdb(path: Path) -> dict[str, int]:
    """KLayout report database -> {category: number of items}."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise UrvikError(f"{path}: KLayout DRC report unreadable ({exc})")
    counts: dict[str, int] = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        try:
            mult = max(1, int(item.findtext("multiplicity") or 1))
        except ValueError:
            mult = 1
        counts[cat] = counts.get(cat, 0) + mult
    return counts


def drc_klayout(block: str, od: Path | None = None) -> dict:
    top = _need_layout(block, od)
    od = od or outdir(block)
    deck = tools.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    if not deck.is_file():
        raise UrvikError(f"KLayout DRC deck not found: {deck}")
    gds, rdb = od / f"{block}.gds", od / f"{block}_drc.lyrdb"
    if rdb.exists():
        rdb.unlink()
    t0 = time.monotonic()
    proc = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={rdb}",
                 "-rd", f"topcell={block}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                 "-rd", "thr=4"], od, "drc klayout")
    if not rdb.is_file():
        raise UrvikError(f"KLayout DRC wrote no report: {(proc.stderr or proc.stdout).strip()[-300:]}")
    rules = parse_lyrdb(rdb)
    total = sum(rules.values())
    res = {"passed": total == 0, "tool": "klayout sky130A_mr.drc (feol beol offgrid)", "errors": total,
           "rules": rules, "report": str(rdb), "seconds": round(time.monotonic() - t0, 2)}
    if total:
        res["reason"] = f"{total} KLayout DRC items: " + "; ".join(f"{k} ({v})" for k, v in rules.items())
    return _save(block, "drc_klayout", res, od)


# ------------------------------------------------------------------------------------------ LVS


def parse_netgen_report(text: str) -> dict:
    """Pass only on 'Circuits match uniquely.' as the final result, no property errors, pins matched."""
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    res: dict = {"final": final[-1].strip() if final else None}
    problems = []
    if not final:
        problems.append("netgen report has no final result")
    elif not final[-1].strip().startswith("Circuits match uniquely"):
        problems.append(f"final result: {final[-1].strip()}")
    if re.search(r"Property errors were found|match uniquely with property errors", text):
        problems.append("property errors")
    if re.search(r"failed pin matching|with port errors|pin lists are not equivalent|\(no matching pin\)", text, re.I):
        problems.append("pins did not match")
    if re.search(r"Netlists do not match", text):
        problems.append("netlists do not match")
    m = re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", text)
    if m:
        res["devices"] = [int(m[-1][0]), int(m[-1][1])]
    m = re.findall(r"Number of nets:\s*(\d+)\s*\*?\*?\s*\|\s*Number of nets:\s*(\d+)", text)
    if m:
        res["nets"] = [int(m[-1][0]), int(m[-1][1])]
    res["passed"] = not problems
    if problems:
        res["reason"] = "; ".join(dict.fromkeys(problems))
    return res


def _subckt_ports(path: Path, name: str) -> list[str]:
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise UrvikError(f"{path}: no .subckt {name}")
    return [p for p in m[1].split() if "=" not in p]


def lvs(block: str, od: Path | None = None) -> dict:
    _need_layout(block, od)
    od = od or outdir(block)
    t0 = time.monotonic()
    sch = lvs_netlist(block, od / "sch")
    (od / "ext").mkdir(exist_ok=True)
    lay = od / f"{block}_lvs.spice"
    if lay.exists():
        lay.unlink()
    _magic("\n".join([
        "crashbackups stop", f"load {block} -dereference", "select top cell", "expand",
        "extract path ext", "extract all", "ext2spice lvs", f"ext2spice -p ext -o {lay.name}",
    ]), od, "extract lvs")
    if not lay.is_file():
        raise UrvikError(f"extraction for LVS wrote no {lay.name} (see {od / 'extract_lvs.log'})")
    report = od / "lvs.out"
    if report.exists():
        report.unlink()
    setup = tools.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    _run(["netgen", "-batch", "lvs", f"{lay} {block}", f"{sch} {block}", str(setup), str(report), "-json"],
         od, "netgen lvs")
    if not report.is_file():
        raise UrvikError("netgen wrote no report")
    res = parse_netgen_report(report.read_text())
    lay_pins = {p.upper() for p in _subckt_ports(lay, block)}
    sch_pins = {p.upper() for p in _subckt_ports(sch, block)}
    if lay_pins != sch_pins:
        res["passed"] = False
        res["reason"] = "; ".join(filter(None, [res.get("reason"), f"layout pins {sorted(lay_pins)} != "
                                                f"schematic pins {sorted(sch_pins)}"]))
    res.update(report=str(report), seconds=round(time.monotonic() - t0, 2))
    return _save(block, "lvs", res, od)


# ------------------------------------------------------------------------------------------ PEX


def pex(block: str, pins: list[str] | None = None) -> dict:
    """R+C extraction of a flattened copy -> build/<b>/signoff/<b>_pex.spice, subckt <b>, symbol pin order."""
    _need_layout(block)
    od = outdir(block)
    pins = pins or symbol_pins(block)
    t0 = time.monotonic()
    flat = f"{block}_flat"
    raw = od / f"{flat}_pex.spice"
    for f in (raw, od / f"{block}_pex.spice"):
        if f.exists():
            f.unlink()
    _magic("\n".join([
        "crashbackups stop", f"load {block} -dereference", "select top cell", "expand",
        f"flatten {flat}", f"load {flat}", "select top cell",
        "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
        "extresist tolerance 10", "extresist all",
        "ext2spice lvs", "ext2spice hierarchy off", "ext2spice cthresh 0", "ext2spice rthresh 0",
        f"ext2spice extresist on", f"ext2spice -o {raw.name}",
    ]), od, "extract pex")
    if not raw.is_file():
        raise UrvikError(f"PEX extraction wrote no {raw.name} (see {od / 'extract_pex.log'})")
    # the flattened cell keeps its labels but not its ports: ext2spice writes a flat deck whose
    # label nodes carry the pin names; wrap it into the subcircuit with the DUT pin order
    text = re.sub(r"\n\+", " ", raw.read_text())
    if re.search(r"^\.subckt", text, re.I | re.M):
        raise UrvikError(f"{raw}: unexpected .subckt in the flat PEX deck")
    body = [l for l in text.splitlines() if l.strip().lower() != ".end"]
    nodes = {t for l in body if l[:1].upper() in "XRC" for t in l.split()[1:]}
    missing = [p for p in pins if p not in nodes]
    if missing:
        raise UrvikError(f"PEX netlist lacks pins {' '.join(missing)} (labels missing from the layout?)")
    ext = od / f"{flat}.ext"
    if not ext.is_file():
        raise UrvikError(f"PEX extraction wrote no {ext.name} (see {od / 'extract_pex.log'})")
    body, fix = fix_coupling_double_count(body, ext.read_text())
    body, mim = fix_mim_overlap(body, mim_contact_areas(od))
    text = "\n".join([f".subckt {block} " + " ".join(pins)] + body + [f".ends {block}", ""])
    out = od / f"{block}_pex.spice"
    write_atomic(out, f"* {block}: R+C extracted by Magic from a flattened copy (urvik signoff pex)\n" + text)
    n_dev = len(re.findall(r"^X", text, re.M))
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    res = {"passed": n_dev > 0, "netlist": str(out), "subckt": block, "pins": pins, "devices": n_dev,
           "resistors": n_r, "capacitors": n_c, "double_counted_coupling_removed_ff": fix["removed_ff"],
           "nets_corrected": fix["nets"],
           "mim_overlap_removed_ff": mim["removed_ff"], "seconds": round(time.monotonic() - t0, 2)}
    if not n_dev:
        res["reason"] = "PEX netlist holds no devices"
    return _save(block, "pex", res)


_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _spice_value(tok: str) -> float:
    m = re.fullmatch(r"(-?[\d.]+(?:[eE][-+]?\d+)?)([afpnum]?)f?", tok, re.I)
    if not m:
        raise UrvikError(f"PEX netlist: cannot read the value '{tok}'")
    return float(m[1]) * _SI[m[2].lower()]


def _scale_caps(lines: list[str], out: list[str], idx: list[int], k: float) -> float:
    """Scale the capacitors on lines `idx` (read from `lines`, written to `out`) by k; farads removed."""
    removed = 0.0
    for i in idx:
        t = lines[i].split(maxsplit=4)
        v = _spice_value(t[3])
        t[3] = f"{v * k * 1e15:.9g}f"
        out[i] = " ".join(t)
        removed += v * (1 - k)
    return removed


def fix_coupling_double_count(lines: list[str], ext_text: str, ground: str = "VSS") -> tuple[list[str], dict]:
    """Undo Magic's double count of coupling capacitance in an `extresist` netlist.

    `extresist` adds every coupling capacitor of a net to that net's capacitance to substrate
    (resis/ResReadExt.c; magic issue #550) and spreads the sum over the net's resistor-network
    nodes, while ext2spice still writes the coupling capacitor itself: a coupling C is then counted
    once between the two nets and again from each of them to ground. Measured here on rrio_amp:
    for every net with an R network the capacitance to ground equals the .ext file's substrate
    capacitance plus all its coupling (GP: 3.7 + 39.5 fF). This scales each such net's capacitors to
    ground (`ground`, the substrate node) so that they sum to the substrate capacitance the .ext file
    gives for the net, keeping their distribution over the R network and every coupling capacitor."""
    cscale = 1.0
    sub: dict[str, float] = {}
    for l in ext_text.splitlines():
        t = l.split()
        if t[:1] == ["scale"] and len(t) >= 3:
            cscale = float(t[2])
        elif t[:1] == ["node"] and len(t) >= 4:
            sub[t[1].strip('"')] = float(t[3]) * cscale * 1e-18       # attofarads in the .ext
    to_ground: dict[str, list[int]] = {}
    has_network: set[str] = set()
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 4 and t[0][:1].upper() == "C" and ground in (t[1], t[2]):
            node = t[2] if t[1] == ground else t[1]
            base = node.split(".")[0]
            to_ground.setdefault(base, []).append(i)
            if "." in node:
                has_network.add(base)
    out = list(lines)
    removed, nets = 0.0, []
    for base in sorted(has_network):
        if base == ground or base not in sub:
            continue
        idx = to_ground[base]
        vals = [_spice_value(lines[i].split()[3]) for i in idx]
        total = sum(vals)
        if total <= sub[base] or total <= 0:
            continue
        removed += _scale_caps(lines, out, idx, sub[base] / total)
        nets.append(base)
    return out, {"removed_ff": round(removed * 1e15, 1), "nets": len(nets)}


M4_M3_AREACAP_AF_UM2 = 84.03   # sky130A.tech: "defaultoverlap allm4 metal4 allm3 metal3 84.03"


def mim_contact_areas(cell_dir: Path) -> dict[tuple[float, float], float]:
    """(w, l) of every generated cap_mim_m3_1 cell in `cell_dir` -> its mimcapcontact area in um2."""
    areas = {}
    for mag in cell_dir.glob("sky130_fd_pr__cap_mim_m3_1_*.mag"):
        text = mag.read_text()
        m = re.search(r"string parameters w (\S+) l (\S+)", text)
        sec = re.search(r"<< mimcapcontact >>\n((?:rect .*\n)+)", text)
        if not (m and sec):
            continue
        a = 0.0
        for r in sec[1].splitlines():
            x1, y1, x2, y2 = map(int, r.split()[1:5])
            a += (x2 - x1) * (y2 - y1) * UNIT_UM * UNIT_UM
        areas[(float(m[1]), float(m[2]))] = a
    return areas


def fix_mim_overlap(lines: list[str], contact_um2: dict[tuple[float, float], float]) -> tuple[list[str], dict]:
    """Take out the metal4-over-metal3 overlap capacitance Magic adds across a MIM capacitor.

    In the kit's Magic tech the MIM layer (capm) lies on its own plane with no shielding rule, so
    the extractor counts the top plate's metal4 over the bottom plate's metal3 as parasitic overlap
    capacitance (84.03 aF/um2) between the capacitor's two terminals, in parallel with the MIM device
    itself. Physically the capm plate (the top electrode, tied to that metal4) lies between the two
    metals and terminates the field: the device model (2 fF/um2 area + perimeter) is the whole
    capacitance. The same mistake was fixed for IHP's tech (IHP-Open-PDK #803, #853). This subtracts
    contact area x 84.03 aF/um2 per MIM device from the coupling capacitors between its two nets
    (scaled in proportion, never below zero); the rest of their coupling (routing) stays."""
    excess: dict[frozenset, float] = {}
    for l in lines:
        t = l.split()
        if t and t[0][:1].upper() == "X" and any("cap_mim_m3_1" in x for x in t):
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            w, ln = float(kv.get("w", 0)), float(kv.get("l", 0))
            if (w, ln) not in contact_um2:
                raise UrvikError(f"MIM {t[0]} w={w} l={ln}: no generated cell to measure its plate")
            m = float(kv.get("m", kv.get("mult", 1)))
            key = frozenset(x.split(".")[0] for x in t[1:3])
            excess[key] = excess.get(key, 0.0) + m * contact_um2[(w, ln)] * M4_M3_AREACAP_AF_UM2 * 1e-18
    out = list(lines)
    removed = 0.0
    for key, ex in excess.items():
        idx = [i for i, l in enumerate(lines) if (t := l.split()) and len(t) >= 4 and t[0][:1].upper() == "C"
               and frozenset(x.split(".")[0] for x in t[1:3]) == key and len(key) == 2]
        vals = [_spice_value(lines[i].split()[3]) for i in idx]
        total = sum(vals)
        if total <= 0:
            continue
        removed += _scale_caps(lines, out, idx, max(0.0, total - ex) / total)
    return out, {"removed_ff": round(removed * 1e15, 1), "mim_pairs": len(excess)}


def pex_dut(block: str):
    """The extracted netlist as a bench DUT (urvik.dut.Dut). Not with `.option klu`: its loop-gain and
    start-up figures equal the default solver's, but ngspice 45 refuses a noise analysis under KLU."""
    from .dut import Dut
    pins = symbol_pins(block)
    return Dut(outdir(block) / f"{block}_pex.spice", block, tuple(pins))


# ------------------------------------------------------------------------------------------ area, all


_GDS_BBOX = """
import pya
ly = pya.Layout()
ly.read(gds)
tops = ly.top_cells()
b = tops[0].dbbox()
print("BBOX_UM", len(tops), tops[0].name, b.left, b.bottom, b.right, b.top)
"""


def gds_bbox_um(block: str, od: Path | None = None) -> list[float]:
    """Bounding box of the built GDS's top cell (KLayout): the signed-off layout with every layer
    Magic writes on output, the generated implants included (Magic's own cell box leaves out the
    HV implant, which can stand 5 nm beyond it)."""
    od = od or outdir(block)
    gds = od / f"{block}.gds"
    if not gds.is_file():
        raise UrvikError(f"{gds}: no GDS (build the layout first)")
    script = od / "gds_bbox.py"
    script.write_text(_GDS_BBOX)
    proc = _run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(script)], od, "gds bbox")
    line = [l for l in proc.stdout.splitlines() if l.startswith("BBOX_UM")]
    if proc.returncode != 0 or not line:
        raise UrvikError(f"{gds}: KLayout could not read the bounding box ({proc.stderr.strip()[-200:]})")
    _, n_tops, name, *box = line[0].split()
    if n_tops != "1" or name != block:
        raise UrvikError(f"{gds}: expected one top cell {block}, found {n_tops} (first {name})")
    return [round(float(v), 4) for v in box]


def area(block: str, limit_mm2: float | None = None) -> dict:
    x1, y1, x2, y2 = gds_bbox_um(block)
    a = (x2 - x1) * (y2 - y1) * 1e-6
    res = {"width_um": round(x2 - x1, 3), "height_um": round(y2 - y1, 3), "area_mm2": round(a, 5),
           "passed": limit_mm2 is None or a <= limit_mm2}
    if limit_mm2 is not None:
        res["limit_mm2"] = limit_mm2
        if a > limit_mm2:
            res["reason"] = f"area {a:.4f} mm2 > {limit_mm2} mm2"
    return _save(block, "area", res)


def area_limit(block: str) -> float | None:
    """The '<= x' limit of the spec row area_mm2, if the block's table has one."""
    path = BLOCKS / block / "spec.yaml"
    if not path.is_file():
        return None
    from . import spec
    for row in spec.load(path).rows:
        if row.name == "area_mm2" and row.limit.op == "<=":
            return row.limit.value
    return None


STEPS = {
    "drc": ("build", "drc_magic", "drc_klayout", "area"),
    "lvs": ("build", "lvs"),
    "pex": ("build", "pex"),
    "signoff": ("build", "drc_magic", "drc_klayout", "lvs", "pex", "area"),
}


def run_steps(block: str, which: str, echo=None) -> dict:
    """Run the steps of `urvik drc|lvs|pex|signoff`; `echo` gets one summary line per step. The
    layout is built under build/ only (the committed .mag is left alone: see build())."""
    funcs = {"build": build, "drc_magic": drc_magic, "drc_klayout": drc_klayout, "lvs": lvs, "pex": pex,
             "area": lambda b: area(b, area_limit(b))}
    steps = {}
    for name in STEPS[which]:
        steps[name] = funcs[name](block)
        if echo:
            echo(summary_line(name, steps[name]))
    res = {"passed": all(s["passed"] for s in steps.values()), "steps": steps}
    if which == "signoff":
        _save(block, "signoff", res)
    return res


def summary_line(name: str, res: dict) -> str:
    status = "PASS" if res.get("passed") else "FAIL"
    if name.startswith("drc"):
        detail = f"{res['errors']} errors ({res['tool']})"
    elif name == "lvs":
        detail = res.get("final") or "-"
        if res.get("devices"):
            detail += f", devices {res['devices'][0]}/{res['devices'][1]}"
    elif name == "pex":
        detail = f"{res['devices']} devices, {res['resistors']} R, {res['capacitors']} C -> {res['netlist']}"
    elif name == "area":
        detail = f"{res['width_um']} x {res['height_um']} um = {res['area_mm2']} mm2"
    elif name == "build":
        detail = f"{res['devices']} device cells -> {res['gds']}"
    else:
        detail = ""
    if not res.get("passed") and res.get("reason"):
        detail += f" -- {res['reason']}"
    secs = f" [{res['seconds']} s]" if "seconds" in res else ""
    return f"{name:12s} {status}  {detail}{secs}"
