"""The unmet list: `unmet.yaml` at the root holds every figure not yet met and every part of the
brief not yet built or shown, one entry each; CI prints it at the end of every `make test`.

It is strict both ways. `open_items()` works out what is open from what the repository holds now:
the datasheets' data (`blocks/<b>/datasheet/data.json`: which views ran over which corner set,
each row's status and figures, which rows saw mismatch), the blocks' folders (planted faults:
`blocks/<b>/faults.py`), the tests' cross-check markers (`@pytest.mark.crosscheck(block, row, ...)`
on a test that holds a reported figure against an independent simulation or closed form) and the
hand reports (a prediction they could not make). `problems()` compares that with the list: an open
item without an entry fails, an entry whose item is no longer open fails as stale, and an entry's
`best` must be the figure the data gives now (`urvik unmet --update` writes it).

An entry may be declared out of reach only with three recorded attempts and the analysis that shows
why; it stays in the list with its best figure. `urvik release` refuses while any entry is not.
"""

from __future__ import annotations

import ast
import json
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BLOCKS, ROOT, spec
from .errors import SpecError, UrvikError
from .report import write_atomic

UNMET_PATH = ROOT / "unmet.yaml"
TESTS = ROOT / "tests"
VIEWS = ("schematic", "layout")
FULL_SET = "full"
#: rows measured on the layout itself, not by a bench: mismatch does not move them
LAYOUT_ROWS = ("area_mm2",)
MIN_ATTEMPTS = 3

KINDS = {
    "view": "a view not yet run over full PVT + Monte Carlo for the datasheet",
    "row": "a row that fails or is not measured in the datasheet's run",
    "mismatch": "a row not yet held over device mismatch (Monte Carlo at its worst corner), or one that fails there",
    "crosscheck": "a reported figure without an independent cross-check (a test against a second simulation or a closed form)",
    "faults": "a block without planted faults",
    "hand": "a prediction the hand analysis does not make",
}
ENTRY_KEYS = ("block", "kind", "what", "view", "missing", "best", "attempts", "out_of_reach")


@dataclass(frozen=True)
class Item:
    """Something open, as worked out from the repository's data."""
    block: str
    kind: str
    what: str              # the row, or the part (a corner set, planted faults, a prediction)
    view: str              # schematic | layout | '' where no view applies
    missing: str           # what is missing (default text for a new entry)
    best: str              # the best measured figure, with corner, view and commit

    @property
    def key(self) -> str:
        return key_of(self.block, self.kind, self.what, self.view)


def key_of(block: str, kind: str, what: str, view: str = "") -> str:
    return "/".join(x for x in (block, kind, what, view) if x)


@dataclass
class Entry:
    """An entry of unmet.yaml."""
    block: str
    kind: str
    what: str
    view: str
    missing: str
    best: str
    attempts: list[dict] = field(default_factory=list)
    out_of_reach: str | None = None       # the analysis that shows why, once three attempts failed

    @property
    def key(self) -> str:
        return key_of(self.block, self.kind, self.what, self.view)


# ------------------------------------------------------------------------------------------ inputs

def blocks(root: Path = BLOCKS) -> list[str]:
    return sorted(p.name for p in root.iterdir() if (p / "spec.yaml").is_file())


def _fmt(v) -> str:
    from .check import fmt
    return fmt(v)


def crosschecked(tests: Path = TESTS) -> dict[str, set[str]]:
    """{block: rows} held by a test marked `@pytest.mark.crosscheck("block", "row", ...)`. Read from
    the test sources (the marker is what says a test is an independent cross-check; CI runs it)."""
    out: dict[str, set[str]] = {}
    for path in sorted(tests.glob("test_*.py")):
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            if not (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                    and node.func.attr == "crosscheck"):
                continue
            args = [a.value for a in node.args if isinstance(a, ast.Constant) and isinstance(a.value, str)]
            if len(args) != len(node.args) or len(args) < 2:
                raise SpecError(f"{path.name}:{node.lineno}: crosscheck marker needs literal (block, row, ...)")
            out.setdefault(args[0], set()).update(args[1:])
    return out


def load_data(block: str, root: Path = BLOCKS) -> dict | None:
    path = root / block / "datasheet" / "data.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise SpecError(f"{path}: not valid JSON ({exc})") from None


def _is_mismatch_corner(name: str) -> bool:
    return "_mm_" in name


def _where(data: dict, view: str) -> str:
    return f"{view}, datasheet {data.get('date', '?')[:10]}, commit {str(data.get('commit', '?'))[:7]}"


def _row_figure(r: dict) -> str:
    if r.get("worst") is None:
        return f"no figure ({r.get('note') or 'not measured'})"
    text = f"{_fmt(r['worst'])} {r['unit']} at {r['corner']} (limit {r['limit']}, margin {_fmt(r['margin'])})"
    if r.get("unmeasured"):
        text += f"; not measured at {', '.join(sorted(r['unmeasured']))}"
    return text


def _mm_figure(m: dict) -> str:
    """A row over mismatch: its statistic, the samples behind it and the worst sample."""
    if m.get("stat") is None:
        return f"no statistic at {m['corner']} ({m.get('note') or 'not measured'})"
    sign = "-" if str(m["limit"]).startswith(">") else "+"
    return (f"{_fmt(m['stat'])} {m['unit']} = mean {_fmt(m['mean'])} {sign} 3 x sigma {_fmt(m['sigma'])} over {m['n']} "
            f"samples at {m['corner']} (limit {m['limit']}, margin {_fmt(m['margin'])}); worst sample "
            f"{_fmt(m['worst'])} (seed {m['worst_seed']})" + (f"; {m['note']}" if m.get("note") else ""))


def hand_gaps(block: str, root: Path = BLOCKS) -> list[str]:
    """Predictions the committed hand report says it could not make ('**Prediction:** none ...')."""
    path = root / block / "hand_report.md"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("**Prediction:** none")]


def open_items(root: Path = BLOCKS, tests: Path = TESTS) -> dict[str, Item]:
    """Everything open now, by key (`root`: the blocks folder; `tests`: where the markers are)."""
    items: list[Item] = []
    checked = crosschecked(tests)
    for block in blocks(root):
        s = spec.load(root / block / "spec.yaml")
        data = load_data(block, root)
        views = (data or {}).get("views", {})
        has_layout = (root / block / "mag" / f"{block}.tcl").is_file()
        for view in VIEWS:
            if view == "layout" and not has_layout:
                items.append(Item(block, "view", "layout", view, "no layout script: no layout, no post-layout view",
                                  "none"))
                continue
            res = views.get(view)
            if res is None:
                items.append(Item(block, "view", "full PVT + Monte Carlo", view,
                                  f"no {view} run in the committed datasheet", "none"))
                continue
            rows = {r["name"]: r for r in res["rows"]}
            if res["corners"] != FULL_SET:
                n_pass = sum(r["status"] == "PASS" for r in rows.values())
                least = min((r for r in rows.values() if r.get("margin") is not None),
                            key=lambda r: r["margin"] / max(abs(float(r["limit"].split()[-1])), 1e-30), default=None)
                best = f"{res['corners']} corners only: {n_pass} of {len(rows)} rows pass" + (
                    f"; least margin {least['name']} {_row_figure(least)}" if least else "")
                items.append(Item(block, "view", "full PVT + Monte Carlo", view,
                                  f"the datasheet's {view} view covers the '{res['corners']}' corner set only",
                                  f"{best} ({_where(data, view)})"))
            for r in rows.values():
                if r["status"] != "PASS":
                    items.append(Item(block, "row", r["name"], view,
                                      f"{r['status'].lower()} over the '{res['corners']}' corner set",
                                      f"{_row_figure(r)} ({_where(data, view)})"))
            mm = {r["name"]: r for r in (res.get("mismatch") or {}).get("rows", [])}
            for r in rows.values():
                if r["name"] in LAYOUT_ROWS or any(_is_mismatch_corner(c) for c in r.get("per_corner", {})):
                    continue            # the layout's own figure, or a Monte Carlo figure already
                m = mm.get(r["name"])
                if m is None:
                    items.append(Item(block, "mismatch", r["name"], view,
                                      f"no Monte Carlo in the datasheet's {view} view: the row is held over PVT only",
                                      f"PVT only: {_row_figure(r)} ({_where(data, view)})"))
                elif m["status"] != "PASS":
                    items.append(Item(block, "mismatch", r["name"], view,
                                      f"{m['status'].lower()} over mismatch at its worst corner",
                                      f"{_mm_figure(m)} ({_where(data, view)})"))
                elif m["n"] < m["required"]:
                    items.append(Item(block, "mismatch", r["name"], view,
                                      f"{m['n']} Monte Carlo samples where the rule asks for {m['required']}",
                                      f"{_mm_figure(m)} ({_where(data, view)})"))
        sch = {r["name"]: r for r in views.get("schematic", {}).get("rows", [])}
        for row in s.rows:
            if row.name in checked.get(block, set()):
                continue
            fig = _row_figure(sch[row.name]) + f" ({_where(data, 'schematic')})" if row.name in sch else "none"
            items.append(Item(block, "crosscheck", row.name, "",
                              "no test holds this reported figure against an independent simulation or closed form",
                              f"reported: {fig}"))
        if not (root / block / "faults.py").is_file():
            items.append(Item(block, "faults", "planted faults", "",
                              "no planted faults (blocks/<b>/faults.py): nothing shows the checks catch a broken block",
                              "none planted"))
        for i, line in enumerate(hand_gaps(block, root)):
            items.append(Item(block, "hand", "fault prediction" + (f" {i + 1}" if i else ""), "",
                              "the hand analysis makes no prediction for a planted fault", line.replace("**", "")))
    out: dict[str, Item] = {}
    for it in items:
        if it.key in out:
            raise UrvikError(f"unmet: two open items share the key {it.key}")
        out[it.key] = it
    return out


# ------------------------------------------------------------------------------------------ the file

def load(path: Path = UNMET_PATH) -> list[Entry]:
    """unmet.yaml as entries; SpecError (one line) when it is malformed."""
    if not path.is_file():
        raise SpecError(f"{path.name}: the unmet list is missing")
    try:
        raw = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SpecError(f"{path.name}: not valid YAML ({getattr(exc, 'problem', exc)})") from None
    raw = (raw or {}).get("unmet", None) if isinstance(raw, dict) else None
    if not isinstance(raw, list):
        raise SpecError(f"{path.name}: expected a mapping with a list 'unmet' (empty when all is met)")
    entries, seen = [], set()
    for i, e in enumerate(raw, 1):
        where = f"{path.name}: entry {i}"
        if not isinstance(e, dict):
            raise SpecError(f"{where}: an entry must be a mapping")
        unknown = sorted(set(e) - set(ENTRY_KEYS))
        lacking = [k for k in ("block", "kind", "what", "missing", "best") if not e.get(k)]
        if unknown or lacking:
            raise SpecError(f"{where}: " + "; ".join(
                ([f"unknown key(s) {', '.join(unknown)}"] if unknown else [])
                + ([f"missing {', '.join(lacking)}"] if lacking else [])))
        if e["kind"] not in KINDS:
            raise SpecError(f"{where}: kind '{e['kind']}' is not one of {', '.join(KINDS)}")
        attempts = e.get("attempts") or []
        if not isinstance(attempts, list) or not all(
                isinstance(a, dict) and a.get("tried") and a.get("gave") for a in attempts):
            raise SpecError(f"{where}: attempts must be a list of {{tried: ..., gave: ...}}")
        entry = Entry(str(e["block"]), e["kind"], str(e["what"]), str(e.get("view") or ""), str(e["missing"]),
                      str(e["best"]), attempts, e.get("out_of_reach") or None)
        if entry.key in seen:
            raise SpecError(f"{where}: {entry.key} is listed twice")
        seen.add(entry.key)
        entries.append(entry)
    return entries


def problems(entries: list[Entry], items: dict[str, Item]) -> list[str]:
    """What makes the list wrong: open items it lacks, stale entries, out-of-date best figures,
    out-of-reach claims without three attempts and an analysis."""
    out = []
    have = {e.key: e for e in entries}
    for key, it in items.items():
        if key not in have:
            out.append(f"not listed: {key} - {it.missing}; best: {it.best}")
    for e in entries:
        it = items.get(e.key)
        if it is None:
            out.append(f"stale: {e.key} is met or built now: take it out of {UNMET_PATH.name}")
            continue
        if e.best != it.best:
            out.append(f"out of date: {e.key} best figure is now '{it.best}' (listed: '{e.best}')")
        if e.out_of_reach and (len(e.attempts) < MIN_ATTEMPTS or not str(e.out_of_reach).strip()):
            out.append(f"{e.key}: declared out of reach with {len(e.attempts)} recorded attempt(s); "
                       f"{MIN_ATTEMPTS} and the analysis are required")
    return out


def release_blockers(entries: list[Entry]) -> list[str]:
    """Entries a release may not ship with: every one not declared out of reach."""
    return [e.key for e in entries if not e.out_of_reach]


def updated(entries: list[Entry], items: dict[str, Item]) -> list[Entry]:
    """The list made true to the data: stale entries out, new open items in (with their default
    'missing' text), every best figure refreshed; what people wrote (missing, attempts, analysis) kept."""
    have = {e.key: e for e in entries}
    out = []
    for key, it in items.items():
        e = have.get(key)
        if e is None:
            e = Entry(it.block, it.kind, it.what, it.view, it.missing, it.best)
        e.best = it.best
        out.append(e)
    return out


HEADER = """\
# The unmet list: every figure not yet met and every part of the brief not yet built or shown.
# CI prints it at the end of every `make test` and fails when it is not true to the repository's
# data (an open item missing here, an entry that is met now, a best figure out of date):
# `urvik unmet --update` rewrites the generated parts (best figures, new and stale entries) and
# keeps what people wrote (missing, attempts, out_of_reach). An entry may be declared out of
# reach only with three recorded attempts (tried/gave) and the analysis in out_of_reach.
# kinds: """ + "; ".join(f"{k}: {v}" for k, v in KINDS.items()) + "\n"


def dump(entries: list[Entry]) -> str:
    rows = []
    for e in entries:
        d = {"block": e.block, "kind": e.kind, "what": e.what}
        if e.view:
            d["view"] = e.view
        d.update({"missing": e.missing, "best": e.best, "attempts": e.attempts, "out_of_reach": e.out_of_reach})
        rows.append(d)
    return HEADER + yaml.safe_dump({"unmet": rows}, sort_keys=False, width=110, allow_unicode=True)


def write(entries: list[Entry], path: Path = UNMET_PATH) -> None:
    write_atomic(path, dump(entries))


def render(entries: list[Entry]) -> list[str]:
    """The list as CI prints it."""
    if not entries:
        return ["unmet: none"]
    n_oor = sum(bool(e.out_of_reach) for e in entries)
    lines = [f"unmet: {len(entries)} item(s) ({n_oor} declared out of reach) - {UNMET_PATH.name}"]
    for e in entries:
        tag = " [out of reach]" if e.out_of_reach else ""
        lines.append(f"  {e.key}{tag}: {e.missing}")
        lines.append(f"      best: {e.best}" + (f"; {len(e.attempts)} attempt(s)" if e.attempts else ""))
    return lines
