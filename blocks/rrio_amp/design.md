# rrio_amp: design reasoning

Rail-to-rail input/output class-AB amplifier with common-gate (current-buffer) frequency
compensation after reference 000 (Fig. 1, eqs. 1-7), in `sky130_fd_pr__{n,p}fet_g5v0d10v5` at
3.3 V with one `cap_mim_m3_1` as Cc. Sizes live in `sizing.yaml` (one row per device role, read by
the hand analysis now and by the schematic later); the figures quoted here come from
`hand_report.md` (generated) and the frozen table in `milestone1.md`.

## Topology as we draw it (xschem/rrio_amp.sch)

- **Input stage.** nMOS pair M1/M2 (100/2, 4 fingers) with tail M27, pMOS pair M3/M4 (200/2) with
  tail M28. Eq. (1) with the kit's VGS and VDSAT gives Vsup,min = 2.40 V typical, 2.49 V worst
  (ss, -40 C): below the 3.0 V minimum supply, so the pairs overlap at every hand corner. The CM
  sweep confirms it: DC gain stays >= 60 dB from VSS to VDD (`icmr_pct_vdd` = 100 %).
- **Summing stage.** Folded cascode: pMOS sources M5/M6 with cascodes M7/M8 take the nMOS pair's
  drains; nMOS sinks M9/M10 with cascodes M11/M12 take the pMOS pair's. The left branch closes
  through the floating current source M13/M14 onto node L2, the sinks' gate (low-voltage cascode
  mirror); the right branch carries the gate nodes GP (M23) and GN (M24).
- **Class-AB control.** M15 (pMOS, GP -> GN) and M16 (nMOS, GP -> GN), gates VABP/VABN from the
  diode stacks M17/M18 and M19/M20 (replicas of M15/M23 and M16/M24, fed by M22 and M21): two
  translinear loops set the output devices' quiescent current (~36 uA typical).
- **Common-gate compensation.** M26 (nMOS, drain GP, source CX) and M25 (pMOS, source CX, drain
  GN) in series across GP-GN, gates on VCGN/VCGP; the ONE Cc (MIM 22 x 22 um) runs from OUT to CX.
  The series branch carries the same current in both devices (reference: I_D25 = I_D26), fed by
  the summing branch and taken from M15/M16. A Cc current into CX splits between M26 (into GP) and
  M25 (into GN); both reach the output devices in phase, so eqs. (4)-(7)'s g_m26 is gm25 + gm26.
- **CG bias.** MG1 (5 uA) -> MG2 (replica of M26, half width) -> MG3 (replica of M25) -> RG
  (res_xhigh_po_0p35, L = 7 um, ~0.26 V) to VSS: VCGN - VCGP = VGS(M26) + VSG(M25) at 5 uA, so
  M25/M26 carry 10 uA whatever the supply. The resistor, not a diode, sits at the bottom because
  the HV devices' body effect (Vth 0.8 -> 1.2 V at 1.3 V source) left no headroom at 3.0 V for a
  third VGS. M25 and MG3 have their n-wells tied to their sources (own wells) for the same reason.
- **Power-down.** EN low: MSIB opens the IBIAS path, MPD1 pulls VBN to VSS, MPD2 VBP to VDD,
  MPD3 GP to VDD and MPD4 GN to VSS: both output devices off, OUT high impedance, every bias
  branch off; MPD5-MPD9 pull VCGN, VABN, VCN to VSS and VABP, VCP to VDD, because bias lines left
  floating gave 5-55 nA (and a 4.8 uA state at one corner); now 0.1-0.2 nA at 27 C. ENB from the
  inverter MEP/MEN.

## Why the hand analysis does not stop at eq. (7)

Eq. (4)'s model has no capacitance at the output devices' gates (C1). With C1 (here ~355 fF:
the output devices' gates and the cascode drains) the non-dominant poles become a pair with
wn^2 = gm_out*gm_cg/(C1*CL) and damping ~ 0.5*sqrt(gm_cg*C1*CL/gm_out)/Cc. A first sizing with
2 uA in the CG branch and gm_cg = 60 uS gave a loop whose gain peaked back over 0 dB (PM ~ 0)
while eqs. (5)-(7) promised 160 deg. Hence:

- the CG branch runs 10 uA (gm_cg ~ 330 uS, 3x gm_in),
- UGB, PM and GM are computed from the model with C1, Cx and the folding-node pole, judged at the
  last 0 dB crossing (`urvik.handcalc.loop_metrics`), and `pm_eq_deg` is kept only to show the gap.

The same model predicts the planted phase-margin fault (hand_report.md): PM falls below 60 deg
when M25/M26 are shrunk to k ~ 0.8 of their width at fixed gate bias. Simulated, PM falls
monotonically as they shrink (55, 49, -3 deg at k = 1, 0.7, 0.5), but the unshrunk design is
already below 60 deg, so the fault test cannot yet confirm the predicted size.

## Sizing reasons (sizing.yaml, drawn in the schematic; a test holds the two equal)

| role | devices | size W/L (um) | current | reason |
|---|---|---|---|---|
| in_n | M1, M2 | 100/2 | 3 uA | weak inversion for gm/I; W*L = 200 um2 for 0.58 mV sigma(VT) each |
| in_p | M3, M4 | 200/2 | 3 uA | pfet A_VT is 12 mV*um (vs 8.2): twice the area for the same sigma |
| tail_n, tail_p | M27, M28 | 12/20, 37.5/15 | 6 uA | same L as the bias diodes they mirror; 6 uA / Cc sets SR |
| src_p | M5, M6 | 100/15 | 16 uA | fold (3 uA) + branch (13 uA); long L lowers gm (their mismatch is referred by gm_src/gm_in) |
| snk_n | M9, M10 | 20/8 | 16 uA | the mirror: L = 8 keeps its gate-node pole (L2) near 10 MHz; L = 20 (first sizing) put a pole-zero doublet at 2.5 MHz and halved the UGB to 8.7 MHz. W = 20 (not 13): VDSAT 0.46 V at sf/125 C left no room under GN for the cascode |
| cas_p, cas_n | M7, M8 / M11, M12 | 60/1, 24/1 | 13 uA | cascodes, wide for low VDSAT: at sf/125 C/3.0 V the 26/1 and 10/1 first sizing ran in triode (DC gain 65 dB, swing 43 %); MCP 1.5/2 and MCN 1.5/3 place their gates |
| ab_p, ab_n | M15 / M16 | 8/1, 4/1 | ~1.5 uA | class-AB control; the rest of the branch goes to the CG devices |
| cg_p, cg_n | M25 / M26 | 56/1, 28/1 | 10 uA | damping of the non-dominant poles; less (7 uA) or much more current measured worse |
| out_p, out_n | M23 / M24 | 90/0.5, 30/0.5 | ~36 uA | L = 0.5 (not 1): C1 at GP/GN halves; measured PM 37 -> 55 deg at tt |
| Cc | MIM | 22 x 22 | - | 0.98 pF: UGB 16.5 MHz at tt, mid-range |

IBIAS = 10 uA: the gate lines of the long mirrored devices (several pF) must charge well inside
the 2 us enable-to-settled budget (measured 1.47 us at tt).

## What simulation taught that the hand analysis missed

Measured with the benches (tt, 27 C, 3.3 V unless said):

- **Mirror doublet.** The sinks' gate node L2 carries both sinks' gate capacitance driven by
  ~1/gm9: with L = 20 um sinks this pole sat at 2.5 MHz and the loop gain above it lost half the
  signal (UGB 8.7 MHz against 18.6 predicted). L = 8 um moves it near 10 MHz; it still costs
  phase near the UGB, and a faster mirror (L = 4) exposed a lightly damped resonance (GM < 3 dB).
- **A gain plateau above the CG zero.** Above gm_cg/Cc the loop gain flattens (Cc no longer sets
  it) and a resonance near 40 MHz brings the phase to -180 deg there: the gain margin (4.5 dB) is
  nearly independent of Cc and CL. Ideal decoupling of the CG gate lines VCGN/VCGP raised the GM to
  8.5 dB but cost PM: the CG devices' gates are not AC grounds at 40 MHz.
- **PM depends on CL** (62 deg at 2 pF, 37 deg at 10 pF with L = 1 outputs): the output-side
  pole gm_out*Cc/(C1*CL) matters; hence L = 0.5 output devices.
- The hand model's PM (> 100 deg) is therefore not a prediction of the drawn circuit; its offset
  (5.1-5.4 mV 3 sigma) is: Monte Carlo gives 5.4 mV (200 samples).

## Status against the frozen table (schematic, full PVT + Monte Carlo: datasheet.md)

16 of 20 rows pass over all 45 PVT corners (and Monte Carlo for the offset): DC gain (83 dB worst,
sf/125 C/3.0 V), UGB (11.4 MHz), UGB at the range ends (6.6 MHz), Iq (135 uA), enable-to-settled
(1.56 us), output swing (91.3 %), disabled current (0.17 nA at 27 C), slew (8.5 V/us), THD
(-69.6 dB), noise, PSRR, CMRR and the rail-to-rail input range.
Fails: phase margin (38.7 deg worst, ss/-40 C/3.0 V; 51 deg at tt), gain margin (6.3 dB), and the
3 sigma offset (5.8 mV at ff/-40 C/3.6 V, 200/60-sample Monte Carlo). Area waits for the layout.

Next iterations, in the order the measurements point to: (0) the worst PM is at ss/-40 C/3.0 V,
where the weak-inversion input pairs' gm (I/(n*UT)) is highest and the UGB reaches 18.6 MHz while
the non-dominant poles do not follow: a bias current rising with temperature (constant-gm or PTAT,
e.g. from the ramp block's pnp_05v5 reference) would hold the UGB, and the PM with it; (1) lower the sinks' mismatch without
slowing L2 (less sink current: feed the CG branch from separate sources into the cascodes, tried
once: GM 17-20 dB but PM 34-38 deg with the slower mirror - needs the mirror pole moved at the same
time); (2) raise the output-side pole (gm_out/C1) within the current budget (20 uA left);
(3) hot-corner gain and swing: output devices' gds at 125 C.

## Known weak spots to watch in simulation

- UGB halves at the ends of the input range (one pair): 7.0 MHz worst by hand, row `ugb_cm_ends_mhz`.
- Large-signal CMRR across the hand-over is mismatch-limited (~50 dB by hand); reported by the CM sweep.
