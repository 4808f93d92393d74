"""Fast tier: no committed file names a folder of this machine (the checkout, the build folder,
the process kit's or a home folder); the datasheet writer turns run folders into `build/...`."""

import os
import re
import subprocess

from urvik import BUILD, ROOT, tools
from urvik.datasheet import portable

MACHINE = re.compile(r"(^|[\s('\"=])(/work/|/home/|/root/|/opt/|/tmp/|/usr/)")


def test_the_writer_names_run_folders_from_the_build_folder_and_the_checkout_as_dot():
    msg = f"ngspice: source stepping failed (log {BUILD}/ramp_gen/layout/runs/tb_ramp/tt_27C_3v3_ramp/ngspice.log)"
    out = portable(msg)
    assert str(ROOT) not in out and str(BUILD) not in out
    assert "(log build/ramp_gen/layout/runs/" in out or "(log $URVIK_BUILD/ramp_gen/layout/runs/" in out
    assert portable(f"see {ROOT}/blocks/x/y.sch") == "see blocks/x/y.sch"


def test_no_committed_text_file_names_a_folder_of_this_machine():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files, "git ls-files listed nothing"
    found = []
    for name in files:
        if not name.endswith((".md", ".yaml", ".json", ".sch", ".sym", ".tcl", ".spice", ".toml", ".txt")) \
                and name not in ("Makefile", ".ci/run"):
            continue
        text = (ROOT / name).read_text(errors="replace")
        for needle in {str(ROOT), str(BUILD), os.environ.get("PDK_ROOT") or "/nonexistent-kit-folder"}:
            if needle and needle in text:
                found.append(f"{name}: {needle}")
        if MACHINE.search(text):
            found.append(f"{name}: {MACHINE.search(text).group(0).strip()}")
    assert not found, found[:10]
