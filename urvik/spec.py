"""Specification tables (blocks/<name>/spec.yaml): loading, validation, and limit checks.

A table has `block`, `conditions` (the fixed conditions of every row) and `rows`, one per figure:

    - name: dc_gain_db            # identifier used by benches and checks
      quantity: DC open-loop gain # words
      condition: Vcm = VDD/2, CL = 10 pF
      brief: ">= 80"              # the brief's figure as written; null for rows the brief did not limit
      limit: ">= 80"              # the limit held against measurements: '>= x' or '<= x'
      unit: dB
      hand: dc_gain_db            # the hand-analysis figure that backs it (or null)
      decision: confirmed         # confirmed | revised | added
      reason: ...                 # why; required unless confirmed

and `mismatch`, the rule by which every row is held over device mismatch (urvik/mismatch.py).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import SpecError

_LIMIT = re.compile(r"^\s*(>=|<=)\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DECISIONS = ("confirmed", "revised", "added")
ROW_KEYS = ("name", "quantity", "condition", "brief", "limit", "unit", "hand", "decision", "reason")


@dataclass(frozen=True)
class Limit:
    op: str
    value: float

    @classmethod
    def parse(cls, text, where: str) -> "Limit":
        m = _LIMIT.match(str(text))
        if not m:
            raise SpecError(f"{where}: limit '{text}' is not of the form '>= number' or '<= number'")
        return cls(m[1], float(m[2]))

    def passes(self, value: float) -> bool:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return False
        return value >= self.value if self.op == ">=" else value <= self.value

    def margin(self, value: float) -> float:
        """Distance to the limit on the passing side (negative when failing)."""
        return value - self.value if self.op == ">=" else self.value - value

    def worst(self, values):
        """The value nearest to failing."""
        return min(values) if self.op == ">=" else max(values)

    def __str__(self) -> str:
        return f"{self.op} {self.value:g}"


@dataclass(frozen=True)
class Row:
    name: str
    quantity: str
    condition: str
    brief: Limit | None
    limit: Limit
    unit: str
    hand: str | None
    decision: str
    reason: str


@dataclass(frozen=True)
class Spec:
    block: str
    path: Path
    conditions: dict
    rows: tuple[Row, ...]
    mismatch: dict | None = None      # the Monte Carlo rule (urvik.mismatch.Rule reads and checks it)

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise SpecError(f"{self.path}: no row '{name}'")


def load(path: Path) -> Spec:
    """Read and validate a spec table; SpecError names the file and the row at fault."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: spec table not found") from None
    except yaml.YAMLError as exc:
        mark = getattr(exc, "problem_mark", None)
        line = f" line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}:{line} not valid YAML ({getattr(exc, 'problem', exc)})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping with block, conditions and rows")
    for key in ("block", "conditions", "rows"):
        if key not in data:
            raise SpecError(f"{path}: missing top-level key '{key}'")
    if not isinstance(data["rows"], list) or not data["rows"]:
        raise SpecError(f"{path}: 'rows' must be a non-empty list")
    if not isinstance(data["conditions"], dict):
        raise SpecError(f"{path}: 'conditions' must be a mapping")
    rows, seen = [], set()
    for i, raw in enumerate(data["rows"], 1):
        where = f"{path}: row {i}" + (f" '{raw.get('name')}'" if isinstance(raw, dict) and raw.get("name") else "")
        if not isinstance(raw, dict):
            raise SpecError(f"{where}: a row must be a mapping")
        missing = [k for k in ROW_KEYS if k not in raw]
        if missing:
            raise SpecError(f"{where}: missing {', '.join(missing)}")
        unknown = sorted(set(raw) - set(ROW_KEYS))
        if unknown:
            raise SpecError(f"{where}: unknown key(s) {', '.join(unknown)}")
        name = raw["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise SpecError(f"{where}: name must be lower_snake_case")
        if name in seen:
            raise SpecError(f"{where}: duplicate row name")
        seen.add(name)
        if raw["decision"] not in DECISIONS:
            raise SpecError(f"{where}: decision must be one of {', '.join(DECISIONS)}")
        brief = Limit.parse(raw["brief"], where + " brief") if raw["brief"] is not None else None
        limit = Limit.parse(raw["limit"], where)
        if raw["decision"] == "added" and brief is not None:
            raise SpecError(f"{where}: an added row has no brief figure (brief: null)")
        if raw["decision"] != "added" and brief is None:
            raise SpecError(f"{where}: a brief row needs its brief figure")
        if raw["decision"] == "confirmed" and limit != brief:
            raise SpecError(f"{where}: confirmed but limit {limit} differs from the brief's {brief}")
        if raw["decision"] != "confirmed" and not str(raw["reason"] or "").strip():
            raise SpecError(f"{where}: a {raw['decision']} limit needs its engineering reason")
        for key in ("quantity", "condition", "unit"):
            if not isinstance(raw[key], str) or not raw[key].strip():
                raise SpecError(f"{where}: '{key}' must be a non-empty string")
        rows.append(Row(name, raw["quantity"], raw["condition"], brief, limit, raw["unit"],
                        raw["hand"], raw["decision"], str(raw["reason"] or "")))
    unknown = sorted(set(data) - {"block", "conditions", "rows", "mismatch"})
    if unknown:
        raise SpecError(f"{path}: unknown top-level key(s) {', '.join(unknown)}")
    mm = data.get("mismatch")
    if mm is not None and not isinstance(mm, dict):
        raise SpecError(f"{path}: 'mismatch' must be a mapping (the Monte Carlo rule)")
    return Spec(str(data["block"]), path, data["conditions"], tuple(rows), mm)
