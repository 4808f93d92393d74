"""Bad input at the command line: one clear line, a non-zero exit, no partial result."""

import os
import subprocess
import sys

import pytest

from urvik import ROOT


def urvik(*args, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
        e = {k: v for k, v in e.items() if v is not None}
    return subprocess.run([sys.executable, "-m", "urvik.cli", *args], cwd=ROOT, capture_output=True, text=True,
                          env=e, timeout=600)


def one_error_line(proc):
    lines = [l for l in proc.stderr.splitlines() if l.startswith("urvik: error:")]
    assert len(lines) == 1, proc.stderr
    return lines[0]


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "urvik.cli", "env"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "PDK_ROOT is not set" in one_error_line(p)


def test_pdk_root_without_sky130(tmp_path):
    p = urvik("env", env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2 and "has no sky130A" in one_error_line(p)


def test_missing_tool(tmp_path):
    # a PATH that holds only python: ngspice and the rest are missing
    p = urvik("env", env={"PATH": os.path.dirname(sys.executable)})
    assert p.returncode == 2 and "not found on PATH" in one_error_line(p)


def test_unknown_block():
    p = urvik("spec", "no_such_block")
    assert p.returncode == 2


def test_unknown_corner(cases):
    p = urvik("run", str(cases / "deck_divider.spice"), "--corners", "tt_27C_3v3,zz_27C_3v3")
    assert p.returncode == 2 and "unknown process corner 'zz'" in one_error_line(p)


@pytest.mark.tools
def test_nonconverging_deck_exits_nonzero(cases):
    p = urvik("-q", "run", str(cases / "deck_nonconvergent.spice"))
    assert p.returncode == 2
    assert "deck_nonconvergent.spice @ tt_27C_3v3" in p.stderr and "singular matrix" in p.stderr
    assert "URVIK" not in p.stdout


def test_spec_command_prints_table():
    p = urvik("spec", "rrio_amp")
    assert p.returncode == 0 and "offset_3sigma_mv" in p.stdout
