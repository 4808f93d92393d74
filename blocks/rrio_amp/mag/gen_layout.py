"""Writes rrio_amp.tcl (the Magic script that builds the amplifier's layout) from the schematic.

    python blocks/rrio_amp/mag/gen_layout.py           # regenerate rrio_amp.tcl
    python blocks/rrio_amp/mag/gen_layout.py --check   # exit 1 if the committed script is stale

The schematic (xschem/rrio_amp.sch, netlisted for LVS) gives every device, its W/L/nf and nets;
this file gives only the row plan: which devices stand in which row, left to right. A device the
plan does not name (added to the schematic later) gets a row of its own at the bottom, so the
script still builds and passes LVS; move it into a row for a compact layout. Needs xschem and
magic (the device generators are probed for their geometry)."""

from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from urvik import BUILD, layoutgen, signoff  # noqa: E402
from urvik.layoutgen import Plan, Row  # noqa: E402

BLOCK = "rrio_amp"
PINS = ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"]   # the symbol's pin order (port indices)

# Rows come in pairs around one routing channel: a row routed down (gate contacts at the bottom)
# and, below the channel, a row routed up (gate contacts on top), so nets between the two rows
# need no metal4 trunk. The high-impedance nodes of the output stage (GP, GN), the folding nodes of
# the nfet input pair (FPL/FPR), the Miller node CX and OUT each stay in a single channel.
PLAN = Plan(
    rows=[
        # pfets, body VDD: output pfet, GP pull-up, floating source M15, cascodes M7/M8, folding sources M5/M6
        # M15 sits in its own nwell (body GP), so at the row's end: 2.6 um keeps it 2 um from the VDD nwell
        Row(["M15", "M23", "MPD3", "M8", "M7", "M5_a", "M6_a", "M6_b", "M5_b", "M5_c", "M6_c", "M6_d", "M5_d", "M18", "M18B"], gap=0.4,
            gaps={"M23": 2.6}),
        # nfets under them (routed up into the same channel): output nfet, GN pull-down, floating
        # source M16, CG device M26, cascodes M12/M11, class-AB M14; M25 (own nwell) and Cc; nfet input pair
        Row(["M25", "M24", "MPD4", "M16", "M26", "M12", "M11", "M14", "M9", "M10", "CC", "M27", "M1_a", "M2_a", "M2_b", "M1_b"],
            gaps={"M24": 2.6, "M26": 1.5, "CC": 0.6, "M27": 0.6}, up=True, align="left"),
        # pfets routed up into a channel of their own right under row 1 (short FNL/FNR/L2 trunks):
        # input pair M3/M4 with its tail M28, M13, class-AB bias, enables; MG3 in its own nwell
        Row(["M17", "M28", "M3_a", "M4_a", "M4_b", "M3_b", "M13", "MCP", "MEP", "MPD2", "MPD7", "MPD9",
             "MDCP", "MG3"], gaps={"MG3": 2.6, "M28": 2.6}, up=True),   # M17 at the row's start: own nwell (body PAB1)
        # nfet bias mirrors and enables, MRG (sets VCGP)
        Row(["M19", "M20", "M20B", "MG2", "MCN", "MSIB", "MEN", "MPD1", "MPD5", "MPD6", "MPD8",
             "MBN", "MBN2", "MCP1", "M22", "MDCN", "MRG"]),
        # pfet bias mirrors (L = 15 um), routed up into the channel of the nfet mirrors
        Row(["MBP", "MCN1", "M21", "MG1"], up=True),
    ],
    # fewer, taller fingers for the long-channel mirrors (LVS compares total W; nf is free)
    nf={"M5": 4, "M6": 4, "M23": 4, "MBP": 4, "MCN1": 1, "M21": 1, "MG1": 3, "MBN": 1, "MBN2": 1,
        "M25": 8, "M26": 4, "MG3": 4, "MG2": 2, "MDCP": 2},
    # input pairs and the first-stage pfet loads in two halves each, interleaved A B B A in their row
    # the output stage's gate nodes next to their devices in the shared channel
    track_top=("GP",), track_bottom=("GN",),
    split={"M1": 2, "M2": 2, "M3": 2, "M4": 2, "M5": 4, "M6": 4},
)


def generate() -> str:
    net = signoff.lvs_netlist(BLOCK, BUILD / BLOCK / "layoutgen")
    return layoutgen.emit(BLOCK, net, PLAN, PINS)


if __name__ == "__main__":
    sys.exit(layoutgen.script_main(BLOCK, generate, HERE, __doc__))
