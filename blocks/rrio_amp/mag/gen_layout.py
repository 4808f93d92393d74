"""Writes rrio_amp.tcl (the Magic script that builds the amplifier's layout) from the schematic.

    python blocks/rrio_amp/mag/gen_layout.py           # regenerate rrio_amp.tcl
    python blocks/rrio_amp/mag/gen_layout.py --check   # exit 1 if the committed script is stale

The schematic (xschem/rrio_amp.sch, netlisted for LVS) gives every device, its W/L/nf and nets;
this file gives only the row plan: which devices stand in which row, left to right. A device the
plan does not name (added to the schematic later) gets a row of its own at the bottom, so the
script still builds and passes LVS; move it into a row for a compact layout. Needs xschem and
magic (the device generators are probed for their geometry)."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from urvik import BUILD, layoutgen, signoff  # noqa: E402
from urvik.layoutgen import Plan, Row  # noqa: E402

BLOCK = "rrio_amp"
PINS = ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"]   # the symbol's pin order (port indices)

PLAN = Plan(
    rows=[
        # pfets, body VDD (one nwell per row): output stage, folding current sources, cascodes
        Row(["M17", "M18", "M23", "M5_a", "M6_a", "M6_b", "M5_b", "M7", "M8"]),
        # pfets: enables, input pair M3/M4 with its tail M28; MG3 and M25 (own body) in own nwells
        Row(["MEP", "MPD2", "MPD3", "MPD7", "MPD9", "MCP", "M15", "M13", "M3_a", "M4_a", "M4_b", "M3_b", "M28", "MG3", "M25"],
            gaps={"MG3": 2.6, "M25": 2.6}),
        # pfet bias mirrors (L = 15 um)
        Row(["MBP", "MCN1", "M21", "MG1"]),
        # nfets: input pair M1/M2, folded cascode M9-M12, class-AB and CG devices, Cc, RG, enables
        Row(["MSIB", "MEN", "MPD1", "MPD4", "MPD5", "MPD6", "MPD8", "MCN", "M1_a", "M2_a", "M2_b", "M1_b", "M9", "M10", "M11", "M12",
             "M14", "M16", "M19", "M20", "MG2", "M26", "M24", "RG", "CC"],
            gaps={"CC": 1.5, "RG": 1.0}),
        # nfet bias mirrors (L = 20 um)
        Row(["MBN", "MBN2", "MCP1", "M22", "M27"]),
    ],
    # fewer, taller fingers for the long-channel pfet mirrors (LVS compares total W; nf is free)
    nf={"MBP": 4, "MCN1": 2, "M21": 2, "MG1": 2},
    # input pairs and the first-stage pfet loads in two halves each, interleaved A B B A in their row
    split={"M1": 2, "M2": 2, "M3": 2, "M4": 2, "M5": 2, "M6": 2},
)


def generate() -> str:
    net = signoff.lvs_netlist(BLOCK, BUILD / BLOCK / "layoutgen")
    return layoutgen.emit(BLOCK, net, PLAN, PINS)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail if rrio_amp.tcl is not what the schematic gives")
    args = ap.parse_args()
    text = generate()
    path = HERE / f"{BLOCK}.tcl"
    if args.check:
        if not path.is_file() or path.read_text() != text:
            print(f"{path}: out of date with the schematic; run python {Path(__file__).relative_to(HERE.parents[2])}",
                  file=sys.stderr)
            return 1
        print(f"{path.name}: up to date")
        return 0
    path.write_text(text)
    print(f"written: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
