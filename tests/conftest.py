import os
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
