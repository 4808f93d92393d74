"""Run ngspice decks in batch, one folder per run, in parallel, and read their results.

A bench deck is an ordinary ngspice deck. It pulls in three files that the kit writes into the
run folder, so the folder can be re-run by hand with `ngspice -b <deck>`:

* `corner.spice` - `.lib <PDK_ROOT>/.../combined/sky130.lib.spice <section>`, `.temp`, `.param vdd=`
* `params.spice` - the bench's `.param` values for this run
* `dut.spice`    - `.include` of the device under test's netlist (when the bench has one)

and `.spiceinit` holds the kit's ngspice settings plus `set` variables (e.g. `urvik_seed`).
The deck reports by lines `URVIK key=value ...` on standard output and a last line `URVIK_DONE`.
A run that exits non-zero, prints an ngspice `Error:`, fails to converge, times out, leaves a
value empty or never prints `URVIK_DONE` raises SimulationError naming deck, corner and the
message ngspice gave: nothing that did not run is reported as passed.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable

from . import tools
from .corners import Corner
from .dut import Dut
from .errors import SimulationError

DEFAULT_TIMEOUT_S = 600.0

# ngspice's words for a run that did not give valid results (stdout or stderr). A failed *dynamic*
# gmin or source stepping that ngspice recovers from by another method is not one: if every method
# fails, ngspice reports the analysis as aborted, which is caught here.
_FATAL = re.compile(
    r"^\s*(Error\b.*|.*\bTimestep too small.*|.*\bsingular matrix.*|.*simulation\(s\) aborted.*"
    r"|.*\bno convergence\b.*|.*\bfailed to converge.*"
    r"|.*\bmeas\b.*\bfailed!.*|Fatal.*)$",
    re.IGNORECASE | re.MULTILINE,
)


# ngspice is built with OpenMP: every start would spawn a thread per core and, with several runs in
# parallel on few cores, the threads spin against each other (two runs on two cores: 9 s -> 6 min;
# even with one OpenMP thread its helper spins unless the wait policy is passive). Parallelism
# comes from running many single-threaded ngspice processes instead.
_ENV = {**os.environ, "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}


@dataclass
class Job:
    deck: Path
    corner: Corner
    params: dict[str, float] = field(default_factory=dict)
    tag: str = ""
    variables: dict[str, str | int | float] = field(default_factory=dict)
    dut: "Dut | None" = None

    @property
    def label(self) -> str:
        return f"{self.deck.name} @ {self.corner.name}" + (f" [{self.tag}]" if self.tag else "")


@dataclass
class Result:
    job: Job
    records: list[dict[str, float | str]]
    workdir: Path
    elapsed_s: float

    def first(self) -> dict[str, float | str]:
        return self.records[0]


def _value(text: str) -> float | str:
    try:
        return float(text)
    except ValueError:
        return text


def parse_records(stdout: str) -> list[dict[str, float | str]]:
    """Every `URVIK k=v k=v` line as a dict; values that read as numbers become floats."""
    records = []
    for line in stdout.splitlines():
        if not line.startswith("URVIK "):
            continue
        rec: dict[str, float | str] = {}
        for item in line.split()[1:]:
            key, sep, val = item.partition("=")
            if not sep:
                raise ValueError(f"malformed result item '{item}' in line: {line}")
            rec[key] = _value(val)
        records.append(rec)
    return records


def _write_atomic(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def prepare(job: Job, workdir: Path) -> Path:
    """Lay out a self-contained run folder; returns the deck path inside it."""
    if not job.deck.is_file():
        raise SimulationError(f"{job.deck}: bench deck not found")
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    c = job.corner
    _write_atomic(
        workdir / "corner.spice",
        f"* corner {c.name} (written by urvik)\n"
        f".lib {tools.sky130_lib()} {c.lib_section}\n"
        f".temp {c.temp_c:g}\n"
        f".param vdd={c.vdd_v:g}\n",
    )
    _write_atomic(
        workdir / "params.spice",
        "* bench parameters (written by urvik)\n"
        + "".join(f".param {k}={v:g}\n" if isinstance(v, (int, float)) else f".param {k}={v}\n"
                  for k, v in job.params.items()),
    )
    dut = job.dut.wrapper() if job.dut else ""
    _write_atomic(workdir / "dut.spice", "* device under test (written by urvik)\n" + dut)
    init = tools.spinit().read_text()
    init += "".join(f"set {k}={v}\n" for k, v in job.variables.items())
    _write_atomic(workdir / ".spiceinit", init)
    deck = workdir / job.deck.name
    shutil.copyfile(job.deck, deck)
    return deck


def run(job: Job, workdir: Path, timeout_s: float = DEFAULT_TIMEOUT_S) -> Result:
    """Run one job in `workdir`; Result or SimulationError."""
    tools.require("ngspice")
    deck = prepare(job, workdir)
    t0 = time.monotonic()
    try:
        proc = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
            timeout=timeout_s, stdin=subprocess.DEVNULL, env=_ENV,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{job.label}: timed out after {timeout_s:g} s (run folder {workdir})") from None
    elapsed = time.monotonic() - t0
    _write_atomic(workdir / "ngspice.log", proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    fatal = _FATAL.search(proc.stderr) or _FATAL.search(proc.stdout)
    if fatal:
        raise SimulationError(f"{job.label}: ngspice: {fatal.group(0).strip()} (log {workdir / 'ngspice.log'})")
    if proc.returncode != 0:
        tail = (proc.stderr.strip() or proc.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise SimulationError(f"{job.label}: ngspice exited {proc.returncode}: {tail[0]}")
    if "URVIK_DONE" not in proc.stdout:
        raise SimulationError(f"{job.label}: deck ended without URVIK_DONE (crashed or quit early); log {workdir / 'ngspice.log'}")
    try:
        records = parse_records(proc.stdout)
    except ValueError as exc:
        raise SimulationError(f"{job.label}: {exc}") from None
    if not records:
        raise SimulationError(f"{job.label}: deck reported no URVIK result line")
    for rec in records:
        empty = [k for k, v in rec.items() if v == ""]
        if empty:
            raise SimulationError(f"{job.label}: no value for {', '.join(empty)} (a measurement failed)")
    return Result(job, records, workdir, elapsed)


def default_jobs() -> int:
    """The cores this process may use (a taskset or CI limit counts), not the machine's total."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def run_many(
    jobs: Iterable[Job],
    root: Path,
    n_jobs: int | None = None,
    timeout_s: float = DEFAULT_TIMEOUT_S,
    progress: bool = True,
    on_done: Callable[[Job, Result | SimulationError], None] | None = None,
) -> tuple[list[Result], list[SimulationError]]:
    """Run jobs in parallel, each in root/<deck>/<corner>[_tag]. Failed runs are returned, never dropped."""
    jobs = list(jobs)
    results: list[Result] = []
    failures: list[SimulationError] = []

    def workdir(job: Job) -> Path:
        return root / job.deck.stem / (job.corner.name + (f"_{job.tag}" if job.tag else ""))

    bar = _Progress(len(jobs), enabled=progress)
    with ThreadPoolExecutor(max_workers=max(1, n_jobs or default_jobs())) as pool:
        futures = {pool.submit(run, job, workdir(job), timeout_s): job for job in jobs}
        for fut in as_completed(futures):
            job = futures[fut]
            try:
                outcome: Result | SimulationError = fut.result()
                results.append(outcome)
            except SimulationError as exc:
                outcome = exc
                failures.append(exc)
            bar.advance(job.label, ok=not isinstance(outcome, SimulationError))
            if on_done:
                on_done(job, outcome)
    bar.close()
    order = {id(j): i for i, j in enumerate(jobs)}
    results.sort(key=lambda r: order[id(r.job)])
    return results, failures


class _Progress:
    """A rich progress bar on a terminal, one line per finished run otherwise (CI logs)."""

    def __init__(self, total: int, enabled: bool):
        self.total, self.done, self.failed = total, 0, 0
        self.enabled = enabled and total > 0
        self._rich = None
        if self.enabled and os.isatty(2):
            from rich.progress import Progress
            self._rich = Progress(transient=True)
            self._task = self._rich.add_task("ngspice", total=total)
            self._rich.start()

    def advance(self, label: str, ok: bool) -> None:
        self.done += 1
        self.failed += not ok
        if not self.enabled:
            return
        if self._rich:
            self._rich.update(self._task, advance=1, description=f"ngspice ({self.failed} failed)")
        else:
            print(f"  [{self.done}/{self.total}] {'ok  ' if ok else 'FAIL'} {label}", flush=True)

    def close(self) -> None:
        if self._rich:
            self._rich.stop()


LOAD_ONLY_DECK = Path(__file__).resolve().parent / "decks" / "load_only.spice"


def startup_cost_s(root: Path, corner: Corner, repeats: int = 3) -> float:
    """Median wall time of an ngspice start that only loads the corner's library."""
    times = []
    for i in range(repeats):
        res = run(Job(LOAD_ONLY_DECK, corner, {}), root / f"load_only_{i}")
        times.append(res.elapsed_s)
    return sorted(times)[len(times) // 2]
