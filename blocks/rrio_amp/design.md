# rrio_amp: design reasoning

Rail-to-rail input/output class-AB amplifier with common-gate (current-buffer) frequency
compensation after reference 000 (Fig. 1, eqs. 1-7), in `sky130_fd_pr__{n,p}fet_g5v0d10v5` at
3.3 V with one `cap_mim_m3_1` as Cc. Sizes live in `sizing.yaml` (one row per device role, read by
the hand analysis now and by the schematic later); the figures quoted here come from
`hand_report.md` (generated) and the frozen table in `milestone1.md`.

## Topology as we draw it

- **Input stage.** nMOS pair M1/M2 with tail M27, pMOS pair M3/M4 with tail M28. Eq. (1) with the
  kit's VGS and VDSAT gives Vsup,min = 2.30 V typical, 2.49 V worst (ss, -40 C): below the 3.0 V
  minimum supply, so the pairs overlap by >= 0.46 V at every hand corner and the input is rail to rail.
- **Summing stage.** Folded cascode: pMOS sources M5/M6 with cascodes M7/M8 take the nMOS pair's
  drains; nMOS sinks M9/M10 with cascodes M11/M12 take the pMOS pair's. The left branch closes
  through the floating current source M13/M14 onto the sinks' gate (mirror); the right branch
  carries the gate nodes GP (M23) and GN (M24).
- **Class-AB control.** M15 (pMOS) and M16 (nMOS) between GP and GN, gates from the diode stacks
  M17-M22; they set the output devices' quiescent current and tie GP and GN together in signal,
  so the first stage drives both output devices (gm_out = gm23 + gm24).
- **Common-gate compensation.** Our reading of reference 000: M26 (nMOS, drain GP, source C) and
  M25 (pMOS, source C, drain GN) in series across GP-GN, gates on bias lines, C the common source
  node; the ONE Cc runs from OUT to C. The series branch carries the same current in both devices
  (the reference notes I_D25 = I_D26), is fed by the summing branch (M6/M8 above, M10/M12 below)
  and takes its current from M15/M16 - exactly the trade-off the reference describes. A Cc current
  into C splits between M26 (into GP) and M25 (into GN); both reach the output devices in phase, so
  in eqs. (4)-(7) g_m26 is gm25 + gm26.
- **Power-down.** EN low: switches pull GP to VDD and GN to VSS (output devices off, OUT high
  impedance) and cut the IBIAS mirror; all in g5v0d10v5 devices (issue 3).

## Why the hand analysis does not stop at eq. (7)

Eq. (4)'s model has no capacitance at the output devices' gates (C1). With C1 (here ~355 fF:
the output devices' gates and the cascode drains) the non-dominant poles become a pair with
wn^2 = gm_out*gm_cg/(C1*CL) and damping ~ 0.5*sqrt(gm_cg*C1*CL/gm_out)/Cc. A first sizing with
2 uA in the CG branch and gm_cg = 60 uS gave a loop whose gain peaked back over 0 dB (PM ~ 0)
while eqs. (5)-(7) promised 160 deg. Hence:

- the CG branch runs 10 uA (gm_cg ~ 330 uS, 3x gm_in),
- the output devices use L = 1 um (C1 up, damping up, gds down),
- UGB, PM and GM are computed from the model with C1, Cx and the folding-node pole, judged at the
  last 0 dB crossing (`urvik.handcalc.loop_metrics`), and `pm_eq_deg` is kept only to show the gap.

The same model predicts the planted phase-margin fault: PM falls below 60 deg when M25/M26 are
shrunk to k = 0.61 of their width (W(M26) = 17 um, W(M25) = 34 um) at fixed gate bias.

## Sizing reasons (sizing.yaml)

| role | devices | size (um) | current | reason |
|---|---|---|---|---|
| in_n | M1, M2 | 100/2 | 3 uA | weak inversion for gm/I; W*L = 200 um2 for 0.58 mV sigma(VT) each |
| in_p | M3, M4 | 200/2 | 3 uA | pfet A_VT is 12 mV*um (vs 8.2): twice the area for the same sigma |
| tail_n, tail_p | M27, M28 | 6/6, 18/6 | 6 uA | long L for output resistance; 6 uA / Cc sets SR = 6 V/us |
| src_p | M5, M6 | 100/15 | 16 uA | carry fold (3 uA) + branch (13 uA); long L lowers gm (their mismatch is referred by gm_src/gm_in) and W*L = 1500 um2 keeps it at 0.3 mV |
| snk_n | M9, M10 | 32/20 | 16 uA | as src_p; L = 20 um is the models' longest bin |
| cas_p, cas_n | M7, M8 / M11, M12 | 26/1, 10/1 | 13 uA | cascodes: gm*ro gain for Rs ~ 100 MOhm |
| ab_p, ab_n | M15 / M16 | 8/1, 4/1 | 1.5 uA | class-AB control; the rest of the branch goes to the CG devices |
| cg_p, cg_n | M25 / M26 | 56/1, 28/1 | 10 uA | damping of the non-dominant pair (see above) |
| out_p, out_n | M23 / M24 | 180/1, 60/1 | 30 uA | gm_out ~ 1 mS for the non-dominant poles; L = 1 for C1 and gain |
| Cc | MIM | 22 x 22 | - | 0.98 pF with the kit's density: UGB = gm_in/(2 pi Cc) = 18 MHz typical |

IBIAS = 10 uA: the gate lines of the long mirrored devices (several pF) must charge in well under
the 2 us enable-to-settled budget (hand: 0.78 us at 10 uA line current; 1.4 us at 5 uA).

Quiescent current (designed): 2 x 16 (sources) + 6 (pMOS tail) + 30 (output) + 50 (IBIAS, its
mirrors, class-AB and cascode bias) = 118 uA against the 150 uA limit.

## Known weak spots to watch in simulation

- UGB halves at the ends of the input range (one pair): 7.0 MHz worst by hand, row `ugb_cm_ends_mhz`.
- Output swing by hand is 90.9 % worst (125 C, 4 UT saturation edge): the thinnest margin.
- Large-signal CMRR across the hand-over is mismatch-limited (~50 dB by hand); reported by the CM sweep.
