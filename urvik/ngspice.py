"""Run ngspice decks in batch, one folder per run, in parallel, and read their results.

A bench deck is an ordinary ngspice deck. It pulls in three files that the kit writes into the
run folder, so the folder can be re-run by hand with `ngspice -b <deck>`:

* `corner.spice` - `.lib sky130_<section>.lib.spice <section>`, `.temp`, `.param vdd=`
  (and `.option seed=<n>` for a Monte Carlo sample: its mismatch draw)
* `params.spice` - the bench's `.param` values for this run
* `dut.spice`    - `.include` of the device under test's netlist (when the bench has one)
* `sky130_<section>.lib.spice` - the corner's one section of the kit's combined library (the same
  kit files; corner.spice loads it: 0.15 s instead of 3.4-5 s, see tools.sky130_section)
* `warm.ngs`     - the warm start a deck sources after an operating point (urvik.warmstart)

and `.spiceinit` holds the kit's ngspice settings plus `set` variables (e.g. `urvik_seed`).
The deck reports by lines `URVIK key=value ...` on standard output and a last line `URVIK_DONE`.
A run that exits non-zero, prints an ngspice `Error:`, fails to converge, times out, leaves a
value empty or never prints `URVIK_DONE` raises SimulationError naming deck, corner and the
message ngspice gave: nothing that did not run is reported as passed.

Every job of a batch gets a folder of its own (a repeated job gets `_2`...). Each ngspice runs in
its own process group; Ctrl-C stops a batch within moments: queued runs never start, running ones
are killed, and none leaves an ngspice.log or a result.
"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable

from . import tools, warmstart
from .corners import Corner
from .dut import Dut
from .errors import SimulationError

DEFAULT_TIMEOUT_S = 600.0

# ngspice's words for a run that did not give valid results (stdout or stderr). A failed *dynamic*
# or true gmin stepping that ngspice recovers from by source stepping is not one. Source stepping is
# the last of the operating-point methods: when it fails ngspice does not abort, it falls back to a
# transient from ramped supplies ("Transient op") and reports that end state as the operating point
# without saying it is not a DC solution (ramp_gen's extracted netlist, disabled: -53 to +57 uA
# where the converged point gives 0.4 nA), so that failure ends the run too.
_FATAL = re.compile(
    r"^\s*(Error\b.*|.*\bTimestep too small.*|.*\bsingular matrix.*|.*simulation\(s\) aborted.*"
    r"|.*\bno convergence\b.*|.*\bfailed to converge.*|.*\bsource stepping failed.*"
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
    # Monte Carlo sample: the mismatch draw of a *_mm corner, fixed by `.option seed=<seed>` in
    # corner.spice (the same seed gives the same draw, in this run and in a re-run by hand)
    seed: int | None = None
    # several Monte Carlo samples in one ngspice start (the library is loaded once): the deck's
    # .control block runs once per seed after `setseed <seed>` and `reset` (which draws the same
    # devices as `.option seed=<seed>` in a fresh start), each in its own folder s<seed>/
    seeds: tuple[int, ...] | None = None

    def __post_init__(self):
        if (self.seed is not None or self.seeds) and not self.corner.mismatch:
            raise SimulationError(f"{self.deck.name}: a seed draws device mismatch, but corner {self.corner.name} has "
                                  "none (give a *_mm corner, e.g. tt_mm_27C_3v3)")
        if self.seed is not None and self.seeds:
            raise SimulationError(f"{self.deck.name}: one seed or a batch of seeds, not both")

    @property
    def label(self) -> str:
        where = f" seed {self.seed}" if self.seed is not None else \
            f" seeds {self.seeds[0]}..{self.seeds[-1]}" if self.seeds else ""
        return f"{self.deck.name} @ {self.corner.name}{where}" + (f" [{self.tag}]" if self.tag else "")


@dataclass
class Result:
    job: Job
    records: list[dict[str, float | str]]
    workdir: Path
    elapsed_s: float
    by_seed: dict[int, list[dict[str, float | str]]] | None = None    # a batch of samples: each one's records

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


_CONTROL = re.compile(r"^\.control\s*$(.*?)^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
_TAIL = re.compile(r"^\s*echo URVIK_DONE\s*\n\s*quit\s*\n?\Z", re.MULTILINE)


def batch_deck(text: str, seeds: tuple[int, ...], name: str = "deck") -> str:
    """The deck with its one .control block run once per seed: `setseed`, `reset` (a new draw, the
    same as `.option seed` in a fresh start), `cd s<seed>` (the sample's files land in its folder),
    one `URVIK_SAMPLE seed=<n>` line, the block's body, `destroy all`; URVIK_DONE after the last."""
    blocks = _CONTROL.findall(text)
    if len(blocks) != 1:
        raise SimulationError(f"{name}: cannot batch Monte Carlo samples: {len(blocks)} .control blocks (one needed)")
    body = blocks[0]
    tail = _TAIL.search(body)
    if not tail:
        raise SimulationError(f"{name}: cannot batch Monte Carlo samples: its .control block does not end with "
                              "`echo URVIK_DONE` and `quit`")
    body = body[:tail.start()]
    loop = (".control\n"
            f"foreach urvik_sample {' '.join(str(x) for x in seeds)}\n"
            "  setseed $urvik_sample\n  reset\n  cd s$urvik_sample\n  echo URVIK_SAMPLE seed=$urvik_sample\n"
            + body + "  destroy all\n  cd ..\nend\necho URVIK_DONE\nquit\n.endc\n")
    m = _CONTROL.search(text)
    return text[:m.start()] + loop + text[m.end():]


def split_samples(stdout: str, seeds: tuple[int, ...], label: str) -> dict[int, list[dict]]:
    """A batch's result lines per sample (after each `URVIK_SAMPLE seed=<n>` line)."""
    out: dict[int, list[dict]] = {}
    current = None
    for line in stdout.splitlines():
        if line.startswith("URVIK_SAMPLE seed="):
            current = int(line.split("=", 1)[1])
            out[current] = []
        elif line.startswith("URVIK ") and current is not None:
            out[current] += parse_records(line)
    lacking = [sd for sd in seeds if not out.get(sd)]
    if lacking:
        raise SimulationError(f"{label}: no result line for seed(s) {', '.join(map(str, lacking[:5]))}")
    return out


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
    # the corner's one section of the kit's library (the same kit files; see tools.sky130_section)
    lib = f"sky130_{c.lib_section}.lib.spice"
    _write_atomic(workdir / lib, tools.sky130_section(c.lib_section))
    _write_atomic(
        workdir / "corner.spice",
        f"* corner {c.name} (written by urvik): section {c.lib_section} of the kit's combined/sky130.lib.spice\n"
        f".lib {lib} {c.lib_section}\n"
        + (f".option seed={job.seed}\n" if job.seed is not None else "")
        + f".temp {c.temp_c:g}\n"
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
    # warm.ngs: the deck sources it after an operating point (urvik.warmstart)
    warmstart.write(job.deck, [dut] + ([job.dut.netlist.read_text()] if job.dut else []), workdir)
    init = tools.spinit().read_text()
    init += "".join(f"set {k}={v}\n" for k, v in job.variables.items())
    _write_atomic(workdir / ".spiceinit", init)
    deck = workdir / job.deck.name
    if job.seeds:
        _write_atomic(deck, batch_deck(job.deck.read_text(), job.seeds, job.deck.name))
        for sd in job.seeds:
            (workdir / f"s{sd}").mkdir()
    else:
        shutil.copyfile(job.deck, deck)
    return deck


class Interrupted(Exception):
    """A run stopped because its batch was interrupted (Ctrl-C, or another run's fatal error):
    no result and no ngspice.log are left, so nothing of it reads as a finished run."""


class _Batch:
    """The ngspice processes of one run_many call: none starts once the batch is cancelled, and
    cancelling kills every running one (its whole process group)."""

    def __init__(self):
        self._lock = threading.Lock()
        self._procs: set[subprocess.Popen] = set()
        self.cancelled = False

    def start(self, argv: list[str], cwd: Path) -> subprocess.Popen:
        with self._lock:
            if self.cancelled:
                raise Interrupted("batch cancelled before this run started")
            proc = _popen(argv, cwd)
            self._procs.add(proc)
            return proc

    def finished(self, proc: subprocess.Popen) -> None:
        with self._lock:
            self._procs.discard(proc)

    def cancel(self) -> None:
        with self._lock:
            self.cancelled = True
            for proc in self._procs:
                _kill(proc)


def _popen(argv: list[str], cwd: Path) -> subprocess.Popen:
    # its own session and process group: a terminal's Ctrl-C reaches urvik alone, which then kills
    # the group (ngspice and anything it spawned) instead of leaving ngspice to its own handler
    return subprocess.Popen(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            stdin=subprocess.DEVNULL, env=_ENV, start_new_session=True)


def _kill(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def run(job: Job, workdir: Path, timeout_s: float = DEFAULT_TIMEOUT_S, _batch: _Batch | None = None) -> Result:
    """Run one job in `workdir`; Result or SimulationError (Interrupted if its batch was cancelled)."""
    if _batch is not None and _batch.cancelled:
        raise Interrupted("batch cancelled before this run started")
    prepare(job, workdir)
    return execute(job, workdir, timeout_s, _batch)


def execute(job: Job, workdir: Path, timeout_s: float = DEFAULT_TIMEOUT_S, _batch: _Batch | None = None) -> Result:
    """Run ngspice on a folder `prepare` laid out for `job` (as it is now: a copy changed by hand
    runs as changed); Result or SimulationError."""
    tools.require("ngspice")
    deck = workdir / job.deck.name
    if not deck.is_file():
        raise SimulationError(f"{job.label}: {deck} not found (prepare the run folder first)")
    t0 = time.monotonic()
    argv = ["ngspice", "-b", deck.name]
    proc = _batch.start(argv, workdir) if _batch is not None else _popen(argv, workdir)
    # a batch of Monte Carlo samples runs the deck once per sample: its allowance is one run's per sample
    timeout_s = timeout_s * (len(job.seeds) if job.seeds else 1)
    try:
        stdout, stderr = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        _kill(proc)
        proc.communicate()
        raise SimulationError(f"{job.label}: timed out after {timeout_s:g} s (run folder {workdir})") from None
    except BaseException:             # Ctrl-C in a direct call: no ngspice left running
        _kill(proc)
        proc.communicate()
        raise
    finally:
        if _batch is not None:
            _batch.finished(proc)
    if _batch is not None and _batch.cancelled:
        raise Interrupted(f"{job.label}: interrupted (run folder {workdir})")
    proc = subprocess.CompletedProcess(proc.args, proc.returncode, stdout, stderr)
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
    by_seed = split_samples(proc.stdout, job.seeds, job.label) if job.seeds else None
    return Result(job, records, workdir, elapsed, by_seed)


def default_jobs() -> int:
    """The cores this process may use (a taskset or CI limit counts), not the machine's total."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def workdirs(jobs: list[Job], root: Path) -> list[Path]:
    """One distinct folder per job, root/<deck>/<corner>[_tag]; a job that would share a folder with
    an earlier one (the same deck, corner and tag twice) gets `_2`, `_3`... so no two runs ever
    clear or write the same folder."""
    used: set[Path] = set()
    out = []
    for job in jobs:
        base = job.corner.name + (f"_s{job.seed}" if job.seed is not None else "") \
            + (f"_s{job.seeds[0]}-{job.seeds[-1]}" if job.seeds else "") + (f"_{job.tag}" if job.tag else "")
        folder, n = root / job.deck.stem / base, 1
        while folder in used:
            n += 1
            folder = root / job.deck.stem / f"{base}_{n}"
        used.add(folder)
        out.append(folder)
    return out


def run_many(
    jobs: Iterable[Job],
    root: Path,
    n_jobs: int | None = None,
    timeout_s: float = DEFAULT_TIMEOUT_S,
    progress: bool = True,
    on_done: Callable[[Job, Result | SimulationError], None] | None = None,
) -> tuple[list[Result], list[SimulationError]]:
    """Run jobs in parallel, each in its own folder root/<deck>/<corner>[_tag] (`_2`, `_3`... added
    when two jobs would share one). Failed runs are returned, never dropped.

    Ctrl-C (KeyboardInterrupt), or any error that is not a failed run (e.g. an unwritable folder),
    stops the whole batch: queued runs never start, running ngspice processes are killed, and the
    exception is raised again; no result of the batch is returned."""
    jobs = list(jobs)
    results: list[Result] = []
    failures: list[SimulationError] = []
    folders = workdirs(jobs, root)
    root.mkdir(parents=True, exist_ok=True)

    bar = _Progress(len(jobs), enabled=progress)
    batch = _Batch()
    pool = ThreadPoolExecutor(max_workers=max(1, n_jobs or default_jobs()))
    try:
        futures = {pool.submit(run, job, folder, timeout_s, batch): job for job, folder in zip(jobs, folders)}
        for fut in as_completed(futures):
            job = futures[fut]
            try:
                outcome: Result | SimulationError = fut.result()
                results.append(outcome)
            except SimulationError as exc:
                exc.job = job                  # which (deck, corner) failed: its rows were not measured there
                outcome = exc
                failures.append(exc)
            bar.advance(job.label, ok=not isinstance(outcome, SimulationError))
            if on_done:
                on_done(job, outcome)
    except BaseException:
        batch.cancel()                         # no new ngspice starts; the running ones are killed
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        pool.shutdown(wait=True)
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
