"""rrio_amp's planted schematic faults (urvik/faults.py plants them on copies under build/; the
layout kinds are drawn by urvik/layout_faults.py at seeded places of any block's layout)."""

SCHEMATIC_SEED = 20261216
# input and output devices the seed chooses from, the factor they are drawn at, and the row that
# must fail: a tenth of the input pair's area triples its VT mismatch (Pelgrom); a tenth-width
# output device loses the gm that holds the output pole above the UGB (measured at tt: PM 65 -> 49
# deg for M24, -> 56 deg for M23; at a quarter width M23 still gave 62 deg, so a quarter is no fault)
INPUT_PAIRS = (("M1", "M2"), ("M3", "M4"))
OUTPUT_DEVICES = ("M23", "M24")
MISSIZE = {"input": (0.1, "offset_3sigma_mv", "offset_mc"), "output": (0.1, "pm_deg", "loopgain")}
# the common-gate compensation devices, shrunk step by step until the phase margin fails; the
# hand analysis predicts where (hand.py: extra['cg_shrink'])
CG_DEVICES = ("M25", "M26")
CG_STEPS = [1.0, 0.85, 0.7, 0.55, 0.4, 0.25]
