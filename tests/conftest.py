import hashlib
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def rrio_hand():
    """The rrio_amp block's hand module (loaded the way the kit loads it)."""
    from urvik.hand import load_block_module
    return load_block_module("rrio_amp", "hand")


@pytest.fixture(scope="session")
def signoff_flow():
    """signoff_flow(block): the steps of `urvik signoff <block>`, run once per session and block."""
    done: dict[str, dict] = {}

    def get(block: str) -> dict:
        if block not in done:
            from urvik import signoff
            done[block] = signoff.run_steps(block, "signoff")["steps"]
        return done[block]
    return get


# ---- time per test module (the README's per-phase CI times come from this summary) ----
_MODULE_S: dict[str, float] = {}


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::")[0]
    _MODULE_S[mod] = _MODULE_S.get(mod, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _MODULE_S:
        return
    terminalreporter.write_sep("-", "time per test module (set-up + calls + tear-down)")
    for mod, t in sorted(_MODULE_S.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{t:8.1f} s  {mod}")


# ---- tests never rewrite tracked files: every git-tracked file hashed at session start and end ----
_TRACKED: dict[str, str] = {}
_TRACKED_ERROR: list[str] = []


def tracked_hashes(root: Path = ROOT) -> dict[str, str]:
    """sha256 of every file `git ls-files` lists (skipping nothing); 'missing' for one deleted."""
    proc = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True)
    if proc.returncode != 0:
        raise RuntimeError(f"git ls-files in {root}: {proc.stderr.decode(errors='replace').strip()}")
    out = {}
    for raw in proc.stdout.split(b"\0"):
        if not raw:
            continue
        name = os.fsdecode(raw)
        path = root / name
        try:
            out[name] = hashlib.sha256(path.read_bytes()).hexdigest()
        except FileNotFoundError:
            out[name] = "missing"
        except IsADirectoryError:             # a submodule: its checked-out commit
            out[name] = "dir:" + subprocess.run(["git", "rev-parse", "HEAD"], cwd=path, capture_output=True,
                                                text=True).stdout.strip()
    return out


def changed_files(before: dict[str, str], after: dict[str, str]) -> list[str]:
    return sorted(n for n in before.keys() | after.keys() if before.get(n) != after.get(n))


def pytest_sessionstart(session):
    try:
        _TRACKED.update(tracked_hashes())
    except (OSError, RuntimeError) as exc:        # no git, or not a checkout: the guard cannot hold
        _TRACKED_ERROR.append(str(exc))


@pytest.hookimpl(tryfirst=True)                     # before the terminal summary, so its lines show there
def pytest_sessionfinish(session, exitstatus):
    rep = session.config.pluginmanager.get_plugin("terminalreporter")

    def say(line: str) -> None:
        if rep:
            rep.write_line(line, red=True, bold=True)
        else:
            print(line)

    if _TRACKED_ERROR:
        say(f"tracked-file guard could not list the tracked files: {_TRACKED_ERROR[0]}")
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
        return
    try:
        changed = changed_files(_TRACKED, tracked_hashes())
    except (OSError, RuntimeError) as exc:
        say(f"tracked-file guard could not list the tracked files: {exc}")
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
        return
    if changed:
        if rep:
            rep.write("\n")
            rep.write_sep("!", "tracked files changed", red=True)
        say(f"the test session changed {len(changed)} tracked file(s) (tests must write under build/ or tmp only):")
        for name in changed:
            say(f"    {name}")
        if session.exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
            session.exitstatus = pytest.ExitCode.TESTS_FAILED
