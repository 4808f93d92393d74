# rrio_amp: design reasoning

Rail-to-rail input/output class-AB amplifier with common-gate (current-buffer) frequency
compensation after "A Rail-to-Rail Input/Output Amplifier Using Common-Gate Frequency
Compensation" (Fig. 1, eqs. (1)-(7)), in `sky130_fd_pr__{n,p}fet_g5v0d10v5` at
3.3 V with one `cap_mim_m3_1` as Cc. Sizes live in `sizing.yaml` (one row per device role, read by
the hand analysis now and by the schematic later); the figures quoted here come from
`hand_report.md` (generated) and the frozen table in `milestone1.md`.

## Now (datasheet of commit a5b02db, 2026-12-18)

The schematic meets every row over full PVT; over mismatch Iq, GM and PSRR at DC fail. The first
post-layout run over full PVT (the benches now run the extracted layout about as fast as they
ran the schematic before; 'The benches' speed recipe' below) shows what binds: phase margin
59.33 deg at sf/125 C/3.0 V, gain margin 9.23 dB at ss/27 C/3.0 V and the enable time 2.015 us at
sf/-40 C/3.6 V, all after extraction, and over mismatch PM, GM, Iq and enable. Next: the Monte
Carlo statistics issue (PSRR at DC fails on the statistic, not on a sample), then the rrio_amp
design issue. Figures: 'Status against the frozen table' below.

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
  diode stacks M17/M18 and M19/M20 (replicas of M15/M23 and M16/M24, fed by M22 and M21; since
  the 5th iteration the output replicas M18 and M20 are each two L = 0.5 devices in series,
  M18/M18B and M20/M20B, for four times the area of one): two
  translinear loops set the output devices' quiescent current (~55 uA typical; replica ratios in the
  sizing table).
- **Common-gate compensation.** M26 (nMOS, drain GP, source CX) and M25 (pMOS, source CX, drain
  GN) in series across GP-GN, gates on VCGN/VCGP; the ONE Cc (MIM 35.87 x 27 um,
  ~1.95 pF) runs from OUT to CX.
  The series branch carries the same current in both devices (reference: I_D25 = I_D26), fed by
  the summing branch and taken from M15/M16. A Cc current into CX splits between M26 (into GP) and
  M25 (into GN); both reach the output devices in phase, so eqs. (4)-(7)'s g_m26 is gm25 + gm26.
- **CG bias.** MG1 (6.3 uA) -> MG2 (replica of M26, half width) -> MG3 (replica of M25) -> MRG
  to VSS: VCGN - VCGP = VGS(M26) + VSG(M25) at 6.3 uA, so M25/M26 carry about twice MG1's
  current whatever the supply. MOS capacitors MDCN (nfet 6.51/10, VCGN to VSS) and MDCP (pfet
  40/10, VCGP to VDD) hold both gate lines at AC ground near 40 MHz, where the gain margin is
  decided. At the bottom sits a resistor, not a diode: the HV devices' body effect (Vth 0.8 ->
  1.2 V at 1.3 V source) left no headroom at 3.0 V for a third VGS. M25 and MG3 have their
  n-wells tied to their sources (own wells) for the same reason. **MRG** (4th iteration) is that
  resistor: an nfet 0.42/1.55 in triode, gate on VCGN. It replaced a res_xhigh_po (L = 6 um) that
  could not serve both ends of the temperature range. VCGP has a window: low enough that MG1
  keeps its VDS (VCGN = VCGP + the CG stack, which grows cold: MG1 sat in triode at ss/sf -40 C/
  3.0 V and the CG current fell 10 %, GM -0.9 dB), high enough that M25 keeps its VDS (CX - GN;
  at fs/125 C/3.0 V it sat 30 mV from triode, and a shorter resistor cost 4-9 deg of PM there).
  The poly resistor's VCGP is flat to falling with temperature (tc1 -2.5e-3/K): 0.22-0.24 V at
  every corner. The triode nfet's resistance follows its mobility, T^1.5, so VCGP rises with
  temperature: 0.09-0.10 V at -40 C, 0.15 V typical, 0.27 V at fs/125 C/3.0 V. MG1's margin at
  ss/-40 C/3.0 V went from -34 to +68 mV, M25's at fs/125 C/3.0 V from 30 to 55 mV. Disabled,
  MPD5 pulls VCGN to VSS and MRG turns off with it; VCGP floats, and the disabled current stayed
  0.17 nA at 27 C (8 nA at 125 C, leakage).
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

4th iteration: with the narrower CG and output devices the model's own CG resonance peaks back
over 0 dB (last crossing 145 MHz, PM 5 deg, hand_report.md), while the simulated loop at the same
corners has 68-70 deg with one crossing at 11-18 MHz: the lumped model (one C1, one Cx) overstates
the resonance's Q at these sizes. It still gives eqs. (1), (5)-(6), the offset and the noise; for
the loop the benches decide, and the CG-shrink fault reports no hand prediction.

## Sizing reasons (sizing.yaml, drawn in the schematic; a test holds the two equal)

| role | devices | size W/L (um) | current | reason |
|---|---|---|---|---|
| in_n | M1, M2 | 100/2 | 5.3 uA | weak inversion for gm/I; W*L = 200 um2 for 0.58 mV sigma(VT) each |
| in_p | M3, M4 | 200/2 | 5.7 uA | pfet A_VT is 12 mV*um (vs 8.2): twice the area for the same sigma |
| tail_n, tail_p | M27, M28 | 21.5/20, 72/15 (nf 3) | 10.7, 11.3 uA | same L as the bias diodes they mirror; 10.7/11.3 uA (6 at first, 9.5 in the 3rd iteration) go with the larger Cc of the 4th iteration: the UGB at the range ends stays >= 6 MHz |
| src_p | M5, M6 | 101.92/10.9 (nf 4) | 21.8 uA | 5th iteration: L 12 -> 10.9 (+9 % current into the summing branches, so Isum is a larger share of it and the CG current's error moves the output current less); fold (5.3 uA) + branch (14.7 uA); 94 um in the 3rd iteration, +8.4 % with the CG current (4th); 118/15 measured the same loop but 29.5 um fingers failed latch-up spacing (LU.3) and the layout outgrew 0.03 mm2; L = 12 also cuts the VBP line's charge: enable-to-settled 1.85 -> 1.62 us worst |
| snk_n | M9, M10 | 19.44/8.75 | 20.3 uA | the mirror (L = 9 until the 4th iteration; 8.75 with the same W/L: +0.6 deg, -0.4 dB): its gate-node pole (L2) must sit near the UGB: L = 8 -> 9 gained ~1.5 dB GM for ~1 deg PM and cut the offset (4.65 -> 4.40 mV); L = 20 (first sizing) halved the UGB, L = 12 cost 2 MHz of UGB |
| cas_p, cas_n | M7, M8 / M11, M12 | 48/1, 72/1 (nf 4) | 14.7 uA | cascodes, wide for low VDSAT; M11/M12 36 -> 72 um in the 5th iteration (low-side swing +1.2 % per 50 % of width, at no Iq); M7/M8 60 -> 48 um (4th iteration: less C at GP and FPL/FPR); M11/M12 at 0.8x cost 1 % of swing at sf/125 C and stayed at 36; M11/M12 24 -> 36 um (3rd iteration): GN may rise further before M12 leaves saturation, output swing at sf/125 C/3.0 V 89.9 -> 91.1 %. Gate bias MCN 0.75/9 (VCN up): the sinks ran in triode at ss/-40 C/3.0 V; MCP 0.75/5 (L = 3 put M7/M8 in triode at fs/125 C). Cascode bias branches 5 -> 2.5 -> 1.25 uA (MCN1 7.81/15, MCP1 2.5/20; MCN and MCP twice as long for the same gate voltages) to free Iq for the output stage |
| ab_p, ab_n | M15 / M16 | 8.32/1, 4.8/1 | 1-3 uA | class-AB control; class-AB bias M21/M22 at 2.16 uA (13.49/15, 4.32/20) with replicas M17 9.36/1, M19 3.47/1, M18 2 x 4.4/0.5, M20 2 x 2.82/0.5 in series (5th iteration: the single 1.16/0.5 and 1.18/0.5 replicas set half of Iq's spread over mismatch; M15/M17 and M16/M19 wider for the swing the larger Isum had cost). 4th iteration: M15/M16 and their replicas at about half width (less C at GP and GN), the bias 14 % lower and the output replicas narrower (the output current at its new design point, below); M15/M17 at 0.4x cost 1 % of swing at sf/125 C, so they stayed at 0.52x. M15 and M17 stand in their own n-wells (bodies GP and PAB1): with the body at VDD, M17's 0.39 V of body effect put M22 in triode at sf/-40 C/3.0 V (VABP 0.22 V) and the output current fell to 37 uA there. M16 4 -> 6 um: swing +1.2 % at sf/125 C/3.0 V |
| cg_p, cg_n | M25 / M26 | 78.4/1 (nf 8), 41.72/1 (nf 4) | 11.8 uA | 4th iteration: 0.7 and 0.75 x the width at +13 % current (MG1 39.57/15, replicas MG3 39.2/1, MG2 20.86/1): the same gm_cg for less C at CX, GP and GN. 3rd iteration: twice the width at the same current (replicas MG3 56/1, MG2 28/1 doubled with them): more gm_cg per uA. MG1 31.25 -> 34.4 um (x1.1, 5.5 uA): DC gain +2 dB and GM +0.7 dB at sf/125 C (M15/M16 carry less, so the GP-GN conductance falls). More current (MG1 x1.4) starved M15/M16 (PM 17 deg); x2.5 width worse. MRG (CG bias, above) sets VCGP |
| out_p, out_n | M23 / M24 | 44.08/0.5 (nf 4), 13.2/0.5 (nf 2) | 42-55 uA | 5th iteration: M24 14.7 -> 13.2 with its replica M20 (low-side swing +0.9 %). 4th iteration: 0.7 x the width again, at 50 uA typical (55.9 before): C1 at GP/GN down 30 %, which the PM gains more from than it loses with the current; swing 91.0 % at sf/125 C/3.0 V. L = 0.5: C1 at GP/GN small. The output-side pole gm_out/C1 sets the PM: halving the current measured PM 54 -> 29 deg, x1.5 -> 60 deg. 0.7 x the 2nd iteration's widths (replicas M18/M20 scaled with them) at the same current: same PM, DC gain +2.9 dB, ends +0.1 MHz, Iq -2.5 uA (the output current's spread over PVT shrinks) |
| Cc | MIM | 35.87 x 27 | - | ~1.95 pF (+14 % in the 4th iteration): every 6 % of area buys ~2.2 deg PM for 0.3 MHz at the range ends, paid back by the tails. Not square: its height sets the second row's height, and 29.1 -> 31.4 um square grew the layout to 0.0301 mm2; 27 um high and 35.87 wide it fits the row's spare width |
| dec_cg | MDCN, MDCP | 6.51/10 nfet, 40/10 pfet | - | MDCN 10 -> 6.51 um in the 4th iteration (-0.3 dB GM, +0.3 deg PM per half of it);  MOS caps VCGN->VSS and VCGP->VDD: the CG gate lines must be AC grounds at 40 MHz; they moved the GM from 4.8 to 9.6-10.3 dB. 20/10 or 40/10 on VCGN (charged by MG1's 5 uA) slowed the enable to 1.95-2.27 us (not drawn in sizing.yaml: no hand-analysis role) |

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

- **Gain margin is set by the CG gate lines, not by Cc** (2nd iteration). The plateau above
  gm_cg/Cc ends in a lightly damped resonance near 40-50 MHz (phase -147 -> -202 deg within a
  factor 1.4 in frequency). MOS decoupling of VCGN/VCGP (nfet 10/10, pfet 40/10) raised the GM from
  4.8 to 10.3 dB worst; doubling the CG devices' width at the same current helped less, more CG
  current starved the class-AB devices, a slow mirror (sinks 50/20) gave GM 10-11 dB but PM 33-40.
- **Phase margin is set by the output-side pole gm_out/C1.** Output current x0.5: PM 29 deg;
  x1.5: 60; x2: 62.5 (ss/-40 C). The Iq for it came from halving the cascode-bias and class-AB bias
  branches (5 -> 2.5 uA each, replicas scaled with them). Iq is now the binding constraint
  (148.7 uA worst, fs/-40 C/3.6 V); every further PM gain measured so far costs Iq.
- **Headroom at 3.0 V.** The worst PM corners are ss/sf at -40 C/3.0 V: M22 (class-AB bias),
  MG1 and M28 sit at the triode edge there and the output current drops. Raising VCN (MCN L 4.5)
  saturated the sinks (+1.7 MHz UGB, +10 dB DC gain cold, offset 5.16 -> 4.66 mV).

## Third iteration: what moved the rows

Explored on netlist variants at the ten critical corners, then confirmed over full PVT:

- **The output current's spread is the Iq problem.** Iout = (Kp Ip^2 + Kn In^2) / Isum in the
  translinear loops, and Isum (M15 + M16) is the small difference between the summing branch
  (~14 uA) and the CG current (~10 uA): every percent of the CG current moves Iout several percent.
  It spanned 37-76 uA over PVT; narrower output devices with narrower replicas (0.7x) at the same
  design current, and M15/M17 in their own wells, tightened it and bought back 2.5 uA of Iq.
- **PM and GM trade one for the other at a fixed UGB and Iq.** Measured at sf/-40 C and sf/125 C:
  a faster sink mirror (L 9 -> 5) PM 61.6 -> 72.7 deg but GM 11.6 -> 2.6 dB; 200 fF from CX to VSS
  +1.5 deg / -1.3 dB; ideal decoupling of the cascode gates +1.7 deg / -1.9 dB; more CG current
  at the same branch -2.3 deg / +1.4 dB; 100 fF GP-GN -0.6 deg / +0.4 dB. Cc is the cheapest lever:
  +3 % of side gives ~+2.5 deg PM for -0.1 dB GM and -0.3 MHz at the range ends, which the tails
  (+5 %, ~1 uA of Iq) pay back.
- **Low-side swing** was set by the GN node's headroom: M11/M12 24 -> 36 um and M16 4 -> 6 um moved
  it 89.9 -> 92.4 % at sf/125 C/3.0 V.
- **Fingers.** The layout used other finger counts than the schematic for twelve devices (LVS
  compares total W); in the long-L mirrors that moved the currents (M21 -3 %, output current -8.6 %
  at sf/-40 C). The schematic now draws the layout's fingers, so the schematic view simulates the
  devices that are built.

## Fourth iteration (history, hand runs at the time): margins after extraction over full PVT

The 3rd iteration met every row at schematic level but, after R+C extraction, missed phase margin
at 12 of 45 corners (56.75 deg worst, sf/-40 C/3.0 V) and gain margin at two (9.2 dB). Extraction
costs 4.0-5.5 deg of PM at every corner and up to 2 dB of GM at -40 C/3.0 V (it adds 0.5 dB at
3.6 V). What closed it, measured:

- **MRG instead of the poly resistor** (CG bias, above): PM +0.9 deg and GM +0.6 dB after
  extraction at the worst corners; failing corners 12 -> 8 (PM) and 2 -> 1 (GM).
- **Sizing, tuned on a model of the extracted layout.** Each candidate was simulated at schematic
  level over all 45 corners (loop gain, start-up) and the extraction's per-corner change of the
  layout then at hand (PM, GM, UGB, range-end UGB) added to it; Iq from an operating point at
  sf/125 C/3.6 V. Fifteen sizing levers (mirror L, Cc, tails, CG current with the folding
  sources, output and class-AB widths, replica ratios, class-AB bias, CG width, cascodes, M13,
  MDCN, MRG's L) were stepped one at a time around the current design and a step taken that
  maximises the worst predicted PM with GM >= 10.3 dB, UGB >= 10.3 MHz, range-end UGB >= 6.1 MHz,
  Iq <= 148.5 uA and enable <= 1.9 us; six steps. Per step and lever the extraction-level slopes
  (worst corner) were, e.g.: mirror L -0.5 um +1.3 deg / -0.8 to -1.3 dB / UGB +0.43 MHz; Cc +6 % area
  +2.2 deg / 0 dB / range ends -0.3 MHz; tails +5 % -0.1 deg / -0.2 dB / ends +0.22 MHz / Iq
  +4.5 uA; CG current +5 % -0.6 deg / +0.4 dB / Iq +1.8 uA; class-AB bias -5 % -0.6 deg /
  -0.1 dB / Iq -6.3 uA; output devices -10 % width -0.1 to -0.3 deg / +0.1 dB / Iq -1.9 to
  -2.7 uA. What the steps settled on: output devices, CG devices and the class-AB devices
  narrower (less capacitance on GP, GN and CX), the class-AB bias and so the output current
  lower (50 uA typical) to pay for more CG current (11.8 uA) and more tail current (10.7/11.3
  uA), and with the UGB that bought, Cc +14 % and a slightly faster mirror. The model predicted
  62.8 deg / 10.3 dB at the last step; the laid-out, extracted design gave 61.8 / 10.5.
- **Swing and area, which the model did not see.** The full check of that point failed the
  swing (89.5 % at sf/125 C/3.0 V): M11/M12 back to 36 um and M15/M17 at 0.52 instead of 0.4 of
  their width gave 91.0 % for -0.4 dB of GM, which the mirror (L 8.6 -> 8.75) bought back for
  0.5 deg. A square 31.4 um Cc made the layout 183.6 um tall (0.0309 mm2); MG1 at 3 fingers and
  Cc 35.87 x 27 um bring it to 168.11 x 178.02 um = 0.02993 mm2.
- **Tried and left out.** A GP-GN capacitor (80 fF MIM: +0.35 dB GM at -40 C) is a second
  compensation capacitor, which the topology (one Cc) does not have. Input-range-end gm control
  (a current switch steering the idle pair's tail to the other) held the range-end UGB at 9.5 MHz
  but, at 3.0 V cold, steers at mid-range too; the folding branches then carry other currents and
  the output current rose (Iq 170 uA). Tails that rise with temperature (ideal, PTAT over the
  poly's tempco) gave +1.7 dB GM at -40 C but only +0.3 deg PM: PM at -40 C is not set by the
  higher UGB there. A resistor in series with Cc: +2.2 deg / -1.5 dB per 300 Ohm. A slow mirror
  (pole far below the UGB) with Cc halved: GM -2 dB. M28 on its own bias line (out of triode at
  -40 C/3.0 V): +0.6 deg / -0.3 dB for +2.4 uA.
- **The start-up bench's Iq** is now the mean over the last microsecond of the transient: a
  single time point caught the trapezoidal rule's current ringing, +-1.5 uA against an operating
  point, which is more than the row's margin.

## Fifth iteration (issue 13): every row over mismatch

**What mismatch did to the 4th-iteration design** (history: `urvik mismatch rrio_amp --samples 20`
at commit 413d8c0 on the design of 82f0613, each row at its worst PVT corner's `_mm` section;
mean / sigma / mean -/+ 3 sigma). Iq 149.8 / 7.56 / **172.5 uA** (sf_mm/125 C/3.6 V); swing 90.92 /
0.90 / **88.2 %** (sf_mm/125 C/3.0 V); GM 10.31 / 0.285 / **9.46 dB** (ss_mm/125 C/3.6 V); PM 65.7 /
1.46 / 61.3 deg (ff_mm/125 C/3.0 V, at a range end); CMRR at DC 89.1 / 9.5 / 60.5 dB and PSRR at DC
90.5 / 8.3 / 65.6 dB (random mismatch gives these dB figures a long upper tail, which the sigma of
the dB values carries into the statistic); every other row had a margin of more than 30 % of its
limit at 3 sigma or, for the UGBs and DC gain, a sigma under 1.5 %.

**Where Iq's spread came from** (history: one device's threshold moved at a time by a series gate
source, +-0.5 mV, at sf/125 C/3.6 V; contribution = |dIq/dVT| x the kit's sigma_VT = A / sqrt(W L),
A = 8.2 mV um nfet, 12 mV um pfet). The output replica diodes M18 (1.16/0.5 um, sigma_VT 15.8 mV:
4.3 uA, 34 % of the variance) and M20 (1.18/0.5: 2.65 uA, 13 %) enter the translinear loops that
set the output current directly; the common-gate group MG3, MG2, M25, M26 (3.0, 2.3, 2.1, 1.6 uA;
38 % together) sets the CG current, and the class-AB devices carry only Isum = summing branch - CG
current (14.75 - 12.33 = 2.4 uA), so every 0.1 uA of CG error moves the output current by several
uA. Root-sum-square 7.43 uA against the Monte Carlo's 8.08 (200 samples): the loop's curvature adds
the rest. The phase margin's sigma (1.05 deg at sf/-40 C/3.0 V) comes from the same replicas
(M18 0.77, M20 0.45 deg), the gain margin's from the CG group.

**Attempts** (schematic; history, runs on netlist variants; MC = mean + 3 sigma of Iq, 40-200
samples):

| attempt | change | Iq MC | PVT and other rows |
|---|---|---|---|
| c3 | M18, M20 as two series L = 0.5 devices, 4x the area each | 163.3 (sigma 5.76) | all rows kept; PM +0.3, GM +0.3 |
| c12 | c3-like stacks, folding sources L 12 -> 10.9 (Isum +9 %), MG1 -5 %, sinks 18.33/8.25 | 145.8 (3.65) | swing 86.3 % at sf/125 C/3.0 V: fails |
| c15 | c12 with M15/M16 1.5x wider, sinks as drawn | 145.2 at sf/125 C (3.25) | swing 88.9 %: fails; its cold Iq (140.5 nominal at ff/-40 C/3.6 V) never sampled |
| g1 (drawn) | c15 + M11/M12 72 um, M16/M19 4.8/3.47, M15/M17 8.32/9.36, M24 13.2, replica stacks 4.4/2.82, reference branch 0.7x | 157.1 at ff/-40 C/3.6 V (5.73); 144.4 at sf/125 C | every PVT row passes (swing 91.9 %, PM 65.1, GM 10.6); swing 90.7 and GM 10.06 at 3 sigma |
| h2 | g1 + M16 14.4/2 um | 147.0 at ff/-40 C | PM -3 to -4 deg (62.2 at sf/-40 C/3.0 V): rejected |
| h1 | h2 + M21 14.84 um | 152.1 | PM 63.0: rejected |

Also tried: the VBP reference branch at a quarter of its current (frees 7 uA; the enable time
becomes 3.5 us), replicas at L = 1 or stacked CG replicas (the output or CG current runs away).

**What binds now (g1).** The stacked replicas track the L = 0.5 output devices less well over
temperature: from 27 to -40 C the output current rises 7.4 % (1.3 % with a single M20), and at
-40 C it rises 20 % from 3.0 to 3.6 V (the output devices' drain sensitivity at VDD/2 against
diode-connected replicas). So Iq's worst corner moved from sf/125 C/3.6 V to ff and ss at -40 C/
3.6 V, where the sensitivities are 1.3-1.5x those at 27 C; the n-side loop (M20's two devices,
M19, M16, M24) carries 55 % of that variance, the CG group 26 %. The one lever that improves both
the cold trend and the spread, a longer M16, puts its gate area on GP/GN and costs 3-4 deg of PM.
Next to try: M16 at L 1.25-1.5 with M21 holding the hot output current, and 3 % more Cc (+1.1 deg)
spent on a 5 % lower class-AB bias (-6 uA everywhere); a bias that holds gm over temperature
(design.md, post-layout section (b)) would lower the cold output current and UGB together.

**Attempts on g1 after its datasheet** (history: variants of g1 in scratch copies, each layout
regenerated, DRC clean on Magic's deck, LVS match; "layout" = the R+C extracted netlist at the
nominal corner, Iq and swing on the schematic; MC = 20 samples at the committed worst corners,
indicative only: sigma within about +-30 %). g1 for reference: layout PM 59.33 deg (sf/125 C/3.0 V),
GM 9.43 / 10.15 dB (ss/125 C/3.0 V, ss/27 C/3.6 V), enable 2.015 us (sf/-40 C/3.6 V), Iq 139.57 uA
(ff/-40 C/3.6 V), swing 91.95 % (sf/125 C/3.0 V), range-end UGB 6.29 MHz.

| attempt | change against g1 | layout PM / GM ss125 / GM ss27 | enable | Iq | swing | ends | area mm2 |
|---|---|---|---|---|---|---|---|
| a1 | class-AB bias M21/M22 +10 % | 61.42 / 9.85 / 10.28 | 2.025 | 148.42 | 92.52 | 6.37 | 0.029998 |
| a2 | class-AB bias -10 % | 56.55 / 8.93 / 9.80 | 2.017 | 130.93 | 90.99 | 6.39 | 0.02961 |
| b1 | MDCN 6.51 -> 10 um | 59.20 / 9.60 / 10.27 | 2.031 | 139.57 | 91.95 | 6.38 | 0.02977 |
| b3 | MDCN 4.5 um | 59.43 / 9.28 / 10.03 | 2.017 | 139.57 | 91.95 | 6.29 | 0.02977 |
| c2 | M11/M12 72 -> 48 um | 61.03 / 9.64 / 10.20 | 1.954 | 139.57 | 91.43 | 6.38 | 0.02977 |
| c6 | M7/M8 48 -> 24 um | 59.57 / 9.80 / 10.36 | 2.017 | 140.25 | 90.97 | 6.21 | 0.02977 |
| d1 | Cc 4 % wider | 61.44 / 9.48 / 10.12 | 2.023 | 139.57 | 91.95 | 6.16 | 0.03003 (fails) |
| e3 | M16 6.0/1.25 + M21 14.84 | 58.70 / 9.48 / 10.15 | 2.012 | 136.77 | 91.87 | 6.28 | 0.03004 (fails) |
| f1 | sinks M9/M10 20.55/9.25 | 59.13 / 10.46 / 10.99 | 2.024 | 139.57 | 91.96 | 6.16 | 0.02995 |
| f2 | MG1 +5 % | 60.24 / 11.00 / 11.42 | 2.040 | 148.99 | 92.47 | 6.24 | 0.02983 |
| y4 | c2 + f1 | 60.72 / 10.64 / 11.02 | 1.959 | 139.57 | 91.44 | 6.14 | 0.02995 |
| w1 | y4 + M11/M12 3 fingers, Cc L 28, M27 22.6 | 62.17 / 10.37 / 10.63 | 1.985 | 141.41 | 91.74 | 6.09 | 0.02966 |
| A1 | p-pair n-well (M3/M4 bodies) on TP instead of VDD | 61.88 at ss125 (+0.6) / 10.86 / - | 1.979 | 139.61 | 91.77 | 6.21 (sf125, schematic) | 0.02977 |

Over mismatch: w1 gave layout PM 62.26 / 0.47 -> **60.87 deg (passes)**, GM 10.58 / 0.35 -> 9.53 dB
(fails), Iq 142.9 / 5.60 -> 159.7 uA (fails), swing 90.63 % at 3 sigma; y4 PM 58.1, GM 9.49 (both
fail). In short: 6 uA of Iq is worth 1.5-1.9 deg of PM through the class-AB bias (0.24-0.32 deg/uA),
a little better through a longer M16; the CG current (MG1) buys GM, 1.3-1.6 dB per 5 %, but costs
9 uA of Iq per 5 %; narrower n cascodes buy PM and enable time and cost swing; Cc buys PM but the
area (0.03 mm2) and the range-end UGB (6 MHz) leave about 4 %. GP's wiring is the only
capacitance that costs both PM (1.5 deg) and GM (1.85 dB at sf/125 C): removing each net's
capacitance from g1's extracted netlist in turn gave GP +1.5 deg / +1.85 dB, GN +1.5 / 0,
FNL/FNR +1.8 / -0.7, VCGN/VCGP +1.2 / -0.2, CX -0.4 / +0.8 dB.

**Layout attempts on GP** (history, the same way: layout variants of g1, DRC 0 on both decks, LVS
match). GP's 144 fF at sf/125 C/3.0 V are 103 fF of device capacitance (M23's gates 47.7 fF, M8's
drains 21.1, M26's 16.6, M15's source and well 13.4), 24 fF inside the device cells and about
17 fF of routing (three metal2 drops of ~21 um from row 1 across 24 of the channel's 27 tracks);
GN's 190 fF are 149 fF of devices (M12's drains 79.7 fF, near the linear region there) and ~18 fF
of routing. The routing the layout can change is therefore about 12 % of GP.

| attempt | change | area mm2 | GP wiring fF | PM sf125 / ss125 / ss27 | GM sf125 / ss125 / ss27 | enable |
|---|---|---|---|---|---|---|
| g1 | - | 0.02977 | 41.2 | 59.33 / 61.27 / 63.88 | 10.30 / 9.43 / 10.15 | 2.015 |
| P2b | M16 and M26 into row 0 beside M15 (GP drains next to GP's track) | 0.02928 | 36.0 | 59.84 / 61.80 / 64.39 | 10.48 / 9.61 / 10.21 | 1.978 |
| P5 | P2b + M23, M26 at 2 fingers (a device change: Iq -1.9 uA) | 0.02928 | 32.6 | 60.05 / 62.09 / 64.54 | 10.44 / 9.64 / 10.14 | 1.983 |
| P9 | P5 + Cc's plates swapped, Cc beside M12 (less CX) | 0.02928 | 32.6 | 59.20 / 61.42 / 63.86 | 10.85 / 9.92 / 10.43 | 1.986 |
| P8 | P5 + Cc 35.87 -> 37.66 um wide in the width P2b frees | 0.02928 | 32.6 | 62.37 / 64.30 / 66.56 | 10.58 / 9.71 / 10.13 | 1.986 |

P2b over the CI corners after extraction: 19 of 20 rows (GM 9.61 dB fails; PM 61.80, enable 1.953,
noise 31.65 nV/rtHz and 73.3 uV measured). P8 puts the range-end UGB at 6.04 MHz (fs/125 C/3.0 V).
Layout alone buys about 0.5 deg and 0.2 dB; with Cc in the width it frees, 3 deg of PM but not GM.

**A1: the pMOS pair's well on its tail (the root of the DC supply rejection's spread).** A
threshold moved by 1 mV at a time (sf/125 C/3.0 V) ranks the random part of the DC supply gain:
the two pairs M1-M4 (67 % of the variance, equal and opposite coefficients), the folding sources
M5/M6 (17 %) and the sinks M9/M10 (17 %); their root-sum-square, 4.9e-5 V/V, is the Monte Carlo's
5.0e-5. One mechanism: the p-pair tail M28 sits 59 mV from the triode edge (TP = Vcm + VSG of a
pair whose |VT| body effect raises to 1.07 V with its well on VDD), so a VDD step lands on its
VSD and the p tail current, with the p pair's gm, moves 14 %/V; the gm-weighted mix of the two
pairs' offsets and the folding mismatch divided by the total gm then move with VDD. With the well
on TP, |VT| is 0.93 V, M28 has 0.59 V of VSD and the current moves 3 %/V: the random part falls
4.5x (1.1e-5 V/V). Schematic over mismatch (40 samples): PSRR at DC 87.2 / 2.2 -> 80.7 dB
(passes; g1 57.0), GM 12.28 / 0.18 -> 11.75 dB (passes; g1 9.76), PM 64.7 deg, Iq unchanged
(154.8 at 3 sigma, fails), swing 90.45 %; costs: UGB -0.25 MHz, the range-end UGB at
sf/125 C/3.0 V 6.43 -> 6.21 MHz (its new worst corner). The four p-pair halves share one well
(abutted, ABBA kept); in four wells the layout grows to 0.0307 mm2.

**Next iteration: G3** (history: the best of 28 variants built on A1, each rebuilt, DRC 0 on both
decks, LVS match; not yet drawn in the tree, so no datasheet holds it). Changes against g1: A1 (the
p pair's well on TP, the four halves abutted in one well); Cc 35.87 x 29.5 um; tail M27
21.96/18, tail M28 58.2/10 (3 fingers: VBP's load, hence the enable time, -0.18 us); sinks M9/M10
21.66/9.75; n cascodes M11/M12 33 um (3 fingers); M16 5.76 and M19 4.16 um; output nfet M24 9.6 um
with M20/M20B 2.05 um (M24 sat near the triode edge at the low end of the swing: narrower buys
swing and Iq); MG1 35.7 um (-5 %: -4 uA of Iq for -0.8 to -1.0 dB of GM, which A1 and the longer
sinks pay for). Area 0.02973 mm2. Extracted layout, nominal: PM 63.53 / 64.39 / 66.39 deg (sf/125 C/
3.0 V, ss/125 C/3.0 V, ss/27 C/3.6 V), GM 12.20 / 11.62 / 11.79 dB, range-end UGB 6.29 (sf) and
6.12 MHz (fs/125 C/3.0 V), enable 1.805 us; schematic Iq 133.8 uA (ff/-40 C/3.6 V), swing 91.77 %.
Over mismatch (20 layout / 30 schematic samples at g1's worst corners, 95 % intervals): layout PM
63.57 - 3 x 0.714 = 61.43 deg [60.68, 62.18], GM 11.79 - 3 x 0.33 = 10.80 dB [10.46, 11.15], enable
1.849 us, range-end UGB 6.028 MHz [5.997, 6.059]; schematic Iq 134.14 + 3 x 4.39 = 147.31 uA
[143.6, 151.0], swing 91.00 %, PSRR DC 80.69 dB. Every sampled row passes at its 3-sigma value, two
narrowly (range-end UGB, Iq: both intervals cross the limit). The CI-corner check on the schematic
passes 20 of 20. What it needs before it stands: drawing it, the full PVT on both views (the tails'
shorter L copies the bias diodes less exactly over temperature), the rule's 200 samples, and the
worst corners re-found (the range-end UGB binds at fs/125 C at the n-pair end).

**G3 drawn and run (history: commit a6b2e12, reverted in aa31f9f).** G3 was drawn in the
schematic, sizing and row plan (DRC 0 on both decks, LVS match, 0.02973 mm2; ramp_gen's layout
regenerated around it, 0.05809 mm2) and `urvik datasheet rrio_amp --layout-corners ci
--layout-mc-samples 50` was started on it with 6 of this machine's 8 cores, ramp_gen's beside it on
3. Its schematic view finished:

- Full PVT (45 corners, 1174 s wall): **20 of 20 rows pass.** DC gain 87.84 dB (sf/125 C/3.0 V), UGB
  10.77 MHz (fs/125 C/3.3 V), PM 63.75 deg (fs/125 C/3.0 V), GM 11.32 dB (ss/27 C/3.6 V), range-end
  UGB 6.227 MHz (fs/125 C/3.0 V), Iq 135.4 uA (ss/-40 C/3.6 V), enable 1.678 us (sf/125 C/3.6 V),
  swing 91.77 % (sf/125 C/3.0 V), offset 4.41 mV (ss_mm/125 C/3.0 V), PSRR DC 88.2 dB, CMRR DC
  87.8 dB, THD -69.1 dB, slew 8.52 V/us.
- Over mismatch (200 samples a row at its worst corner, 3317 s wall): **18 of 18 sampled rows
  pass**, mean -/+ 3 sigma [95 % interval]: Iq 148.75 uA [147.36, 150.14] (ss_mm/-40 C/3.6 V;
  g1 155.6), GM 10.61 dB [10.54, 10.68] (g1 9.76), PSRR DC 79.71 dB [78.73, 80.69] (g1 57.0), PM
  61.49 deg [61.25, 61.74], range-end UGB 6.140 MHz [6.131, 6.149], swing 91.11 %, UGB 10.46 MHz,
  enable 1.693 us, DC gain 85.81 dB, CMRR DC 60.53 dB [57.57, 63.49] (mean 87.8, sigma 9.1: the long
  tail of a rejection in dB), THD -62.0 dB. Two intervals reach past the limit (Iq, CMRR DC).

Its post-layout Monte Carlo (18 rows x 50 samples) did not finish: after 85 minutes 24 of 51
ngspice starts were done, while the swing, THD and CM-sweep batches on the extracted netlist (10-20
samples a start) had each run over an hour, and ramp_gen's post-layout samples took 3.3 minutes
each (10 starts of 20 on 3 cores: over 4 hours). The batches at sf_mm/27 C/3.6 V (disabled current)
failed: the extracted netlist's disabled operating point failed gmin and source stepping for some
seeds, as ramp_gen's did at tt_27C_3v3 on commit 52adcba (its design.md). Both runs were stopped,
and G3 was reverted so that the tree and its committed datasheets describe the same design (g1);
re-apply it with `git revert aa31f9f 3f148b0` once a full run fits (issue 14: post-layout speed). The CI-corner check of G3's extracted
layout, run on its own afterwards (`urvik check rrio_amp --view layout`, 2172 s wall on 5 cores):
**20 of 20 rows pass** (g1: 17 of 20); PM 64.39 deg, GM 11.62 dB (g1 9.43), range-end UGB 6.319
MHz, enable 1.781 us, all at ss/125 C/3.0 V; Iq 134.7 uA (ff/-40 C/3.6 V), swing 94.19 %, noise
29.29 nV/rtHz and 71.1 uV (measured: the default solver), disabled current 0.115 nA at tt.

What G3 does to ramp_gen (its schematic view finished too: full PVT 15 of 15 rows, over mismatch 14
of 14 at 200 samples): its INL doubled, 0.42 -> 0.88 LSB at ll/-40 C/3.0 V, 0.993 LSB [0.981, 1.004]
at 3 sigma. Not the buffer's DC offset (it moves 0.2 mV over 0.8-2.4 V in both designs); we trace
it to its input capacitance, which loads C1 and changes with the common mode: as a follower at -40 C, 3.0 V,
15 uA into IBIAS, 470-620 fF with g1 and 246-580 fF with G3 (246 fF at 1.4 V, 386 at 1.8 V, 579 at
2.0 V): with the p pair's well on its tail node (A1) the gate-to-well capacitance is bootstrapped
while the pair conducts and no longer once it turns off near the top of the range. Before G3 is
re-applied: a well that stays bootstrapped, or a reason the ramp can afford it.

## Status against the frozen table

From the committed datasheet (commit a5b02db, 2026-12-18, `urvik datasheet rrio_amp`: both views
over full PVT and the rule's Monte Carlo, the first datasheet with the post-layout view over full
PVT; the 5th-iteration design, g1 above). Every figure below is that run's.

**Schematic, full PVT (45 corners): all 20 rows pass** (the same figures as the datasheet of
commit eefc870 to the digits shown, the THD within 0.002 dB): DC gain 86.3 dB (sf/125 C/3.0 V),
UGB 11.69 MHz (fs/125 C/3.0 V), PM 65.2 deg (sf/125 C/3.0 V), GM 10.52 dB (ss/27 C/3.6 V), UGB at
the range ends 6.35 MHz (fs/125 C/3.0 V), Iq 139.6 uA (ff/-40 C/3.6 V), enable 1.86 us
(sf/-40 C/3.6 V), swing 91.95 % (sf/125 C/3.0 V), offset 4.37 mV (ss_mm/125 C/3.0 V), area
0.02977 mm2.

**Schematic over mismatch (200 samples a row at its worst corner): 15 of 18 sampled rows pass.**
Fail: Iq 155.6 uA (140.2 + 3 x 5.13, ff_mm/-40 C/3.6 V; 2 of 200 samples above 150), GM 9.76 dB
(10.49 - 3 x 0.245, ss_mm/27 C/3.6 V; 4 samples below 10), PSRR at DC 57.0 dB (89.2 - 3 x 10.7;
no sample below 75.4 dB: the long upper tail of a rejection in dB). Least margin among the
passing rows: swing 90.8 %, CMRR at DC 61.2 dB, range-end UGB 6.29 MHz, enable 1.89 us, PM
63.4 deg.

**Post-layout (R+C extraction, LVS-matched), full PVT: 17 of 20 rows pass.** PM 59.33 deg at
sf/125 C/3.0 V (65.25 on the schematic there; its range-end part 64.0), enable 2.015 us at
sf/-40 C/3.6 V and GM 9.23 dB at ss/27 C/3.0 V fail. None of these corners had run on the
extracted layout before: the earlier datasheets' post-layout view covered the CI corners only,
where GM failed (9.43 dB at ss/125 C/3.0 V) and PM passed (61.3 deg).
**Post-layout over mismatch (the rule's counts: 200 samples for the rows tight on the schematic,
50 for the others): 13 of 18 pass.** Fail: PM 56.69 deg (59.31 - 3 x 0.87, sf_mm/125 C/3.0 V),
Iq 156.7 uA, enable 2.040 us (mean 2.018), GM 7.75 dB (9.25 - 3 x 0.50, ss_mm/27 C/3.0 V) and
PSRR at DC 54.0 dB (no sample below 75.0 dB). Noise, THD, swing, UGB and the rejections at 100 kHz
pass; the noise rows are measured post-layout for the first time (the noise deck runs without
KLU).

**What binds now.** Phase and gain margin after extraction, at corners the layout had not run
before; the enable time at sf/-40 C/3.6 V (0.015 us over on the layout, 0.14 us under on the
schematic), and Iq over mismatch. Next: the rrio_amp design issue (PM and GM after extraction at
the layout's own worst corners, over mismatch), after the Monte Carlo statistics issue (PSRR at DC
fails on the statistic of a dB figure, not on any sample).

**Not shown yet** (each an entry of `unmet.yaml`): an independent cross-check of several reported
figures; a hand prediction for the planted common-gate fault.

**Extraction trap found on the way** (urvik/signoff.py `fix_coupling_double_count`): Magic's
extresist adds each coupling capacitor of a net to the net's capacitance to substrate and
ext2spice still writes the coupling capacitor (magic issue #550), so every coupling C was counted
twice. On this layout that was 1.95 pF of false capacitance to ground over 29 nets (GP: 43 fF
where the .ext file gives 3.7 fF substrate + 39.5 fF coupling). The kit now scales each networked
net's ground capacitors back to its substrate capacitance; it moved the post-layout PM by +5 deg
and GM by +1.5 dB at the critical corners of the 2nd iteration.

## Post-layout: where the margin went in the 3rd iteration (history: hand runs on its extracted netlist)

All figures below are loop-gain/start-up runs of the R+C extracted netlist (or of netlist variants
of it and of the schematic), at 3.0 V where the rows bind; the datasheet gives the full run.

- **MIM overlap taken out of the extraction** (urvik/signoff.py `fix_mim_overlap`). Magic's
  sky130A tech keeps the MIM layer (capm) on a plane of its own without a shielding rule, so it
  counted the top plate's metal4 over the bottom plate's metal3 (84.03 aF/um2 x 823.7 um2 of
  contact = 69.2 fF) between OUT and CX, in parallel with the MIM device. The capm plate lies
  between the two metals and ends the field; the device model is the whole capacitance (the same
  fault was fixed in IHP's tech, IHP-Open-PDK #803/#853). Taking it out costs PM 1.9 deg at
  sf/-40 C (58.6 -> 56.75) and gives the range-end UGB +0.2 MHz (5.98 -> 6.18 at fs/125 C).
- **Where extraction loses, sf/-40 C/3.0 V:** schematic (simulation netlist, with its drain/source
  area estimates) PM 62.0 deg, GM 11.6 dB; extracted 56.75 / 9.6. With every parasitic C deleted
  from the extracted netlist: 61.5 / 11.2; with every R shorted as well: 61.6 / 11.6. So ~4.7 deg
  and ~1.6-2 dB are wiring capacitance, the R network ~0.1 deg / 0.3 dB and the extracted devices
  themselves 0.35 deg (drain/source areas equal the schematic's estimate on every net but FPL/FPR
  and the tails, +33 % and +17-30 %, where the layout splits the input pairs and folding sources).
  Note for variant work: the LVS netlist carries no drain/source areas and gives 63.9 / 12.0 at
  this corner; schematic deltas measured on it are 2 deg optimistic in absolute terms. Deleting the C of one net
  group at a time (PM / GM change at sf and ss, -40 C): GP +1.4 / +1.6 dB, GN +1.7 / +0.4,
  FNL/FNR +1.6 / -0.6, FPL/FPR +1.0 / +0.2, INP/INN +1.2 / -0.5, VCGN/VCGP/VCN/VCP +0.4 / +1.1,
  VSS +0.6 / +0.5, VDD +0.7 / +0.3, TP/TN +0.6 / +0.1, L1/L2 0 / -0.6.
- **Why PM and GM trade.** The CG loop (OUT -> Cc -> CX -> M26 -> GP -> M23 -> OUT) closes a local
  second-order loop: w_n^2 = gm_out gm_cg / (C_GP C_L), Q = Cc sqrt(gm_out / (gm_cg C_GP C_L)).
  With gm_out 1.5 mS, gm_cg 0.16-0.25 mS, C_GP ~150 fF, C_L 11.7 pF: f_n ~ 57 MHz and Q ~ 3-4, which
  the extracted loop gain shows (phase -126 deg at 20 MHz, -184 deg at 50 MHz, gain falling only
  8 dB between them). The gain margin is read at that peak: to first order GM ~ gm_cg / gm_in, so it
  rises only with CG current or falls with input-pair gm; PM rises with Cc. Each schematic lever
  measured moves one up and the other down at fixed Iq.
- **The temperature spread is the root.** The input pairs run in weak inversion from a constant
  IBIAS, so gm ~ I / (n U_T): the UGB is 17.2 MHz at -40 C and 10.9 MHz at 125 C (extracted, 3.0 V).
  PM and GM bind at 3.0 V, mostly cold (and at fs/125 C, not yet explained), the UGB and range-end UGB rows bind hot (10.9 vs 10, 6.18 vs 6), so neither Cc nor the
  tails can move far.
- **Variants with layout in the loop** (schematic edited, layout regenerated by gen_layout.py,
  DRC/LVS clean, extracted, benches at sf/ss/tt -40 C and fs/sf 125 C, 3.0 V; worst figures):

  | variant | PM deg | GM dB | ends MHz | Iq uA (sf/125/3.6) | enable us | area mm2 |
  |---|---|---|---|---|---|---|
  | as built | 56.75 | 9.22 | 6.18 | 148.1 | 1.72 | 0.02965 |
  | M25/M26 and their bias diodes at half width | 57.9 | 7.48 | 6.15 | 143.4 | 1.67 | 0.02965 |
  | same at 0.29x width | 59.98 | 6.54 | 6.20 | 142.3 | 1.65 | 0.02965 |
  | Cc +10 % area, tails +10 %, M5/M6 +3 %, M18/M20 +9 % | 59.05 | 8.51 | 6.10 | 145.3 | 1.76 | 0.03001 |
  | the same with VCGN's decoupling 3x | 59.24 | 8.79 | 6.07 | 145.2 | 2.06 | 0.0307 |

  Extra decoupling on the CG gates helps GM only (+0.5 dB per pF on VCGN, nothing on VCGP) and
  slows the start-up (charged from 5 uA); on the cascode gates VCP/VCN it trades again (+1.3 deg,
  -1.0 dB per pF). Halving the VBP reference branch (10 -> 5 uA) would free Iq but makes the
  enable 2.25 us.
- **What is left.** Closing PM >= 60 and GM >= 10 together post-layout needs ~+3.3 deg and +0.8 dB
  at once at -40 C. Tried and measured: an empty track on each side of GP's and GN's channel
  tracks (channel 1.4 um taller, 0.03014 mm2) moved PM by -0.03 deg and GM by +0.01 dB at
  sf/ss -40 C, so their wiring capacitance is not neighbour coupling in the channel but the drops,
  trunks and crossings. Candidates not yet done: (a) the Cc/tail variant above plus shorter GP/GN
  drops and trunks (GP's removal alone is worth +1.4 deg / +1.6 dB), with the area found by
  shrinking row 2 or putting the MIM over active devices; (b) input-pair
  current that tracks temperature (a constant-gm bias instead of mirroring IBIAS), which changes the
  block's bias interface and is a design decision for the brief's owner, not a sizing step.

## The benches' speed recipe (issue 24, 2026-12-17; commits 62a7350, 45a03fd, 25f55d5)

Nothing of the circuit changed; what changed is where ngspice starts and how it solves. Measured on
this machine with the extracted layout at tt 27 C (seconds per run; `tests/test_speed_recipe.py`
prints the same pairs at its points): loop gain 2.0 s (5.7 s without the warm start), CM sweep
4.2 s (39 s without the warm start), swing 6.9 s (90 s without the warm start), THD 8.0 s (39 s
over 5 periods at 20 ns), slew 6.3 s (15 s without KLU), start-up 5.5 s, noise 1.7 s (4.6 s
without the warm start), PSRR/CMRR 1.0 s. With none of the parts the issue's own measurement gave
27.7, 153.7, 298.8, 116.3, 21.9, 10.9, 8.0 and 7.5 s.

- **Warm start** (`urvik/warmstart.py`, `source warm.ngs` after an op in every deck with more than
  one operating point). BSIM4's default first iterate never converged by plain Newton on this
  amplifier: every op fell back to gmin stepping, 630 iterations on the extracted layout. From the
  previous solution an op takes 3-15. Two traps on the way: BSIM4 reports a p-channel device's vds,
  vgs, vbs with the sign turned, and with the values written back unturned every later op still
  stepped gmin (630 iterations, no gain); and the loop-gain bench went straight from the low end of
  the input range (0.2 V) to the high end (3.1 V), where Newton from the other pair's state failed
  and fell back to gmin stepping (1,089 iterations): it now visits them in ascending order, through
  mid-range. The bench's clamp diode carries `off`.
- **One-section library**: 0.15 s a start instead of 3.4-5 s (the same kit files).
- **KLU** in every deck but noise (ngspice 45 refuses it) and start-up (it moved the disabled
  current by 0.11 %: 0.184464 -> 0.184265 nA on the extracted layout at tt 27 C).
- **`.save`** of what each deck reads (a noise analysis saves nothing unless its own vectors are
  named: `inoise_spectrum inoise_total`).
- **CM sweep** AC to 10 Hz (it reads only the DC gain and the offset); **THD** over the second of 2
  periods at 50 ns instead of the last of 5 at 20 ns: the THD moved 0.0017 dB (tt, extracted
  layout), the bench's floor (the input's own THD through the same integration) rose from -164 to
  -137 dB, still more than 40 dB below every figure (a test holds that).

The test runs every bench at the nominal corner, its binding corner and one Monte Carlo sample, in
both views, with each part taken out of a copy of the run folder, and holds every value equal
within 0.01 dB, 0.01 deg and 0.05 % (1 uV for offsets, 0.1 pA for the disabled current). The
datasheet run with the recipe (commit 25f55d5) also repeats the schematic view of the one before
it (commit eefc870) seed by seed: every row's worst PVT value within 0.05 % at the same corner,
every row's mean -/+ 3 sigma over 200 samples within 0.02 %; of the 3,600 single samples, 4
moved by more than 0.05 %: two enable times (1.8596 -> 1.8705 us at seed 20261384: the last
entry into the 0.1 % band is a threshold crossing that can jump by part of a ringing period), one
disabled current (0.051 %) and one PSRR at DC (0.084 dB of 145 dB).

## Known weak spots to watch in simulation

- UGB halves at the ends of the input range (one pair): 7.0 MHz worst by hand, row `ugb_cm_ends_mhz`.
- Large-signal CMRR across the hand-over is mismatch-limited (~50 dB by hand); reported by the CM sweep.
