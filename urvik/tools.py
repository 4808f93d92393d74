"""Where the EDA tools and the process kit are, and one clear line when something is missing."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .errors import ToolMissing

#: Tools the kit drives; each checked by name on PATH.
TOOLS = ("ngspice", "xschem", "magic", "netgen", "klayout")


def pdk_root() -> Path:
    """$PDK_ROOT with sky130A inside, or ToolMissing naming what is wrong."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolMissing("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise ToolMissing(f"PDK_ROOT={root} has no sky130A folder")
    return path


def sky130_lib() -> Path:
    """The combined model library (loads several times faster than libs.tech/ngspice's)."""
    lib = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise ToolMissing(f"sky130 model library not found: {lib}")
    return lib


def sky130_section(section: str) -> str:
    """One section of the combined model library as a file of its own: the same `.param` lines and
    the same `.include`s of the kit's unchanged files (made absolute), inside `.lib <section>` ...
    `.endl`. ngspice reads the includes of all 19 sections of sky130.lib.spice whichever one a deck
    selects (3.4-5 s a start); this file loads in about 0.15 s and defines the same models."""
    lib = sky130_lib()
    lines = lib.read_text().splitlines()
    start = [i for i, l in enumerate(lines) if l.split()[:2] == [".lib", section]]
    end = [i for i, l in enumerate(lines) if l.split()[:2] == [".endl", section]]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ToolMissing(f"{lib}: no single section '.lib {section}' ... '.endl {section}'")
    out = [f"* section {section} of {lib.name} (written by urvik; the kit's own files, included unchanged)"]
    for line in lines[start[0]:end[0] + 1]:
        words = line.split()
        if words[:1] == [".include"]:
            if len(words) != 2:
                raise ToolMissing(f"{lib}: cannot read the include line '{line}' of section {section}")
            target = lib.parent / words[1].strip("'\"")
            if not target.is_file():
                raise ToolMissing(f"{lib}: section {section} includes {words[1]}, not found")
            line = f".include {target}"
        elif words[:1] == [".lib"] and words[1:2] != [section]:
            raise ToolMissing(f"{lib}: section {section} refers to another section ('{line}'), not supported")
        out.append(line)
    return "\n".join(out) + "\n"


def spinit() -> Path:
    init = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not init.is_file():
        raise ToolMissing(f"sky130 ngspice init file not found: {init}")
    return init


def require(*names: str) -> None:
    """Raise ToolMissing for the first tool not on PATH."""
    for name in names:
        if shutil.which(name) is None:
            raise ToolMissing(f"{name} not found on PATH: install it or add it to PATH")


def check_all() -> list[str]:
    """Check every tool and the kit; return their version lines. Raises on the first missing one."""
    pdk_root()
    sky130_lib()
    require(*TOOLS)
    return [f"{name}: {version(name)}" for name in TOOLS] + [f"PDK_ROOT: {pdk_root()}"]


def kit_version() -> str:
    """The process kit's identity for reports: open_pdks build and sky130_fd_pr commit from
    sky130A/.config/nodeinfo.json (no folder of this machine)."""
    import json
    info = pdk_root() / "sky130A" / ".config" / "nodeinfo.json"
    try:
        d = json.loads(info.read_text())
        return (f"sky130A: open_pdks {d['build']['open_pdks']}, sky130_fd_pr "
                f"{d['reference']['sky130_fd_pr'][:12]}")
    except (OSError, ValueError, KeyError, TypeError) as exc:
        return f"sky130A: version unknown ({info.name} not readable: {exc.__class__.__name__})"


_VERSION_ARGS = {
    "ngspice": ["-v"],
    "xschem": ["-v"],
    "magic": ["-dnull", "-noconsole", "--version"],
    "netgen": ["-batch", "quit"],
    "klayout": ["-v"],
}


def version(name: str) -> str:
    """First non-empty line a tool prints about its version (for datasheets and reports)."""
    try:
        out = subprocess.run(
            [name, *_VERSION_ARGS.get(name, ["--version"])],
            capture_output=True, text=True, timeout=20, stdin=subprocess.DEVNULL,
        )
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"unknown ({exc.__class__.__name__})"
    for line in (out.stdout + out.stderr).splitlines():
        line = line.strip(" *")
        if line and ("ngspice" in line or any(c.isdigit() for c in line)):
            return line
    return "unknown"
