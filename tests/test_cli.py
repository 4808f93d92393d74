"""Bad input at the command line: one clear line, a non-zero exit, no partial result."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from urvik import ROOT, corners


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


# ---- runs never share a folder: a corner named twice runs once ----

def test_a_corner_named_twice_runs_once():
    got = [c.name for c in corners.corner_set("tt_27C_3v3,ss_125C_3v0,tt_27C_3v3, ss_125C_3v0,ff_m40C_3v6")]
    assert got == ["tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6"]


@pytest.mark.tools
def test_repeated_corner_on_the_command_line(cases, tmp_path):
    """Once crashed: both jobs cleared and wrote build/runs/deck_divider/tt_27C_3v3 at the same time."""
    p = urvik("-q", "-j", "2", "run", str(cases / "deck_divider.spice"), "--corners", "tt_27C_3v3,tt_27C_3v3",
              "--param", "r_top=2000", env={"URVIK_BUILD": str(tmp_path / "build")})
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == ["tt_27C_3v3 vmid=1.1"]
    assert [d.name for d in (tmp_path / "build" / "runs" / "deck_divider").iterdir()] == ["tt_27C_3v3"]


# ---- a build folder that cannot be written: one line, not a traceback ----

@pytest.mark.parametrize("where", ["under_a_file", "sysfs"])
def test_unwritable_build_folder_is_one_line(cases, tmp_path, where):
    """URVIK_BUILD moves build/ (a read-only checkout points it elsewhere). Places that refuse a
    folder even to root (the tests run as root in CI, where chmod blocks nothing): a path under a
    regular file (ENOTDIR), and sysfs, which creates no folder at its top (EPERM, or EROFS where
    it is mounted read-only)."""
    if where == "under_a_file":
        blocker = tmp_path / "a_file"
        blocker.write_text("not a folder\n")
        build = blocker / "build"
    else:
        assert Path("/sys").is_mount(), "/sys is not sysfs here: this case would create /sys/urvik_build"
        build = Path("/sys/urvik_build")
    p = urvik("-q", "run", str(cases / "deck_divider.spice"), "--param", "r_top=1000", env={"URVIK_BUILD": str(build)})
    assert p.returncode == 2, p.stderr
    assert "Traceback" not in p.stderr
    assert p.stderr.strip().splitlines() == [one_error_line(p)]
    assert one_error_line(p).startswith(f"urvik: error: cannot write {build}")
    assert p.stdout == ""
    assert not build.exists()


# ---- Ctrl-C: queued runs never start, running ngspice is killed, nothing reads as a result ----

def _ngspice_under(folder: Path) -> dict[int, Path]:
    """Live (not zombie) ngspice processes whose working folder is under `folder`: pid -> folder."""
    found = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            argv0 = (d / "cmdline").read_bytes().split(b"\0")[0]
            if os.path.basename(argv0) != b"ngspice":
                continue
            state = (d / "stat").read_text().rsplit(")", 1)[1].split()[0]
            cwd = Path(os.readlink(d / "cwd"))
        except OSError:                     # gone meanwhile, or not ours to read
            continue
        if state != "Z" and cwd.is_relative_to(folder):
            found[int(d.name)] = cwd
    return found


@pytest.mark.tools
def test_ctrl_c_stops_queued_and_running_runs(cases, tmp_path):
    """Four corners of a deck lasting 12 million fixed steps (about 35 s alone) on two jobs: Ctrl-C
    once two ngspice runs have started. Left alone they would finish and print their results."""
    names = ["tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6", "sf_27C_3v3"]
    runs = tmp_path / "build" / "runs" / "deck_long"
    env = {**os.environ, "URVIK_BUILD": str(tmp_path / "build")}
    cli = subprocess.Popen([sys.executable, "-m", "urvik.cli", "-q", "-j", "2", "run", str(cases / "deck_long.spice"),
                            "--corners", ",".join(names)], cwd=ROOT, env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                           # as a terminal would: SIGINT raises KeyboardInterrupt even if this test's parent ignores it
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        running: dict[int, Path] = {}
        while cli.poll() is None and len(running) < 2:
            running = _ngspice_under(runs)
            time.sleep(0.2)
        assert cli.poll() is None and len(running) == 2, (running, cli.poll())
        cli.send_signal(signal.SIGINT)
        out, err = cli.communicate()
    finally:
        if cli.poll() is None:
            cli.kill()
    assert cli.returncode == 130, err
    assert err.strip().splitlines() == ["urvik: interrupted"], err
    assert out == ""                                    # no result line, partial or whole
    assert _ngspice_under(runs) == {}                   # the running ngspice were killed
    started = {p.name for p in running.values()}
    assert started <= set(names) and len(started) == 2
    for name in set(names) - started:                   # the queued corners never started
        assert not (runs / name).exists(), name
    # killed, not waited for: a run that had finished would have written its log (proof by state, not
    # by a stopwatch: a busy machine may stop it late, never let it finish)
    for name in started:
        assert not (runs / name / "ngspice.log").exists(), name
