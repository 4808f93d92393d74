"""Writes ramp_gen.tcl (the Magic script that builds the ramp generator's layout) from the schematic.

    python blocks/ramp_gen/mag/gen_layout.py           # regenerate ramp_gen.tcl
    python blocks/ramp_gen/mag/gen_layout.py --check   # exit 1 if the committed script is stale

The schematic (xschem/ramp_gen.sch, netlisted for LVS) gives every device, its W/L/m and nets; this
file gives only the row plan. The buffer XAMP is rrio_amp's own layout cell: its script
(blocks/rrio_amp/mag/rrio_amp.tcl) is run first into build/ramp_gen/layoutgen/cells/ and the cell's
bounding box and pin tracks are read from there, so a new amplifier layout needs this script
regenerated (--check says so). Needs xschem and magic."""

from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from urvik import BUILD, layoutgen, signoff  # noqa: E402
from urvik.layoutgen import Plan, Row  # noqa: E402

BLOCK = "ramp_gen"
PINS = ["VDD", "VDDA", "VSS", "EN", "RST", "RAMP"]   # the symbol's pin order (port indices)
AMP = "rrio_amp"

# Top to bottom. C1 (12 MIM units, 4 x 3) and, in the height it sets, the pMOS mirror's lower
# devices (20/1, one finger each: W = 20 um is a model bin edge; the ramp halves outside) and R1
# (one folded strip of three legs); the nfets rise into the channel under them. The reset devices
# (MRST, MRD, MRN; MRP below them) stand together at the left end: RST and RSTB swing 3 V in 5 ns
# when the ramp starts, and with MRN at the far end their tracks ran 100 um along G and VBP
# (4.7 fF RST-G: the ramp current dipped 11 % for a microsecond, INL 1.1 LSB at hh 125 C after
# extraction); now RST-G is below 0.1 fF. The two pnps beside the small pfets, and one fifth of MPB
# (the buffer's IBIAS, 10 fingers of 1.7/4) between them and MS3B. The mirror's matched upper
# devices (2.5/20 fingers, two per unit: MPRT x 4, MPDT x 2, MP1T x 2) stand in two rows as a 2-D
# common centroid: the two ramp halves crosswise, the diode MPDT and the core's MP1T one above the
# other, the rest of MPB at the ends. M1/M2 interdigitated ABBA. rrio_amp at the
# bottom, its pins rising on metal5 into the last channel; the block is as wide as rrio_amp.
PLAN = Plan(
    rows=[
        Row(["C1", "MPRB_a", "MPDB", "MP1B", "MPRB_b", "R1"], gap=0.6, gaps={"MPRB_a": 1.0, "R1": 2.6}),
        Row(["MRST", "MRD", "MRN", "M1_a", "M2_a", "M2_b", "M1_b", "MS1", "MS2", "MS4", "MEN", "MDN"], up=True),
        Row(["MRP", "MEP", "MDP", "MS3", "MS3B", "MPB_a", "Q1", "Q2"], gaps={"Q1": 2.6}),
        Row(["MPB_b", "MPRT_a", "MPDT", "MPB_c"], up=True),
        Row(["MPB_d", "MP1T", "MPRT_b", "MPB_e"]),
        Row(["AMP"], up=True),
    ],
    nf={"M1": 2, "M2": 2},
    split={"MPB": 5, "MPRT": 2, "MPRB": 2, "M1": 2, "M2": 2},
    cap_array={"C1": (4, 3)},
    snake={"R1": 3},
    power=("VDD", "VSS", "VDDA"),    # 1 um supply tracks (metal3), four 1.5 um metal4 trunks where a supply spans channels
    cap_keepout="crossing",
)


def generate() -> str:
    work = BUILD / BLOCK / "layoutgen"
    net = signoff.lvs_netlist(BLOCK, work)
    signoff.build_cells([AMP], work / "cells")
    plan = Plan(**{**PLAN.__dict__, "cells": {AMP: work / "cells" / f"{AMP}.mag"}})
    return layoutgen.emit(BLOCK, net, plan, PINS)


if __name__ == "__main__":
    sys.exit(layoutgen.script_main(BLOCK, generate, HERE, __doc__))
