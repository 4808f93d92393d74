# ramp_gen: milestone 1 - specification confirmed by hand analysis, then frozen

Written by `urvik milestone ramp_gen` on 2026-12-16 from `spec.yaml` and the hand analysis over tt_m40C_3v0, tt_27C_3v0, tt_125C_3v0, ss_m40C_3v0, ss_27C_3v0, ss_125C_3v0, ff_m40C_3v0, ff_27C_3v0, ff_125C_3v0, ll_m40C_3v0, ll_27C_3v0, ll_125C_3v0, hh_m40C_3v0, hh_27C_3v0, hh_125C_3v0, hl_m40C_3v0, hl_27C_3v0, hl_125C_3v0, lh_m40C_3v0, lh_27C_3v0, lh_125C_3v0 (`hand_report.md`). From here on the table is frozen: `make test` fails if a row below is missing from spec.yaml or its brief figure or limit differs.

| row | brief figure | hand analysis (worst, corner) | limit | unit | decision | reason |
|---|---|---|---|---|---|---|
| ramp_start_v | - | 0.471 (ff_125C_3v0) | >= 0.3 | V | added | The buffer must follow the ramp from its start: 0.3 V from VSS keeps its output devices out of the rail (rrio_amp's swing is >= 90 % of VDD, 0.15 V a side) with margin. The start is Q2's VEB at the ramp current: hand analysis 0.471 V worst (125 C). |
| ramp_end_v | - | 2.407 (ll_m40C_3v0) | <= 2.7 | V | added | VDD - 0.3 V at the lowest supply (3.0 V): the buffer's range with margin, and the ramp source (self-cascode pMOS) must stay in saturation to the end. Hand analysis: 2.407 V worst (ll, -40 C), at the source's compliance (2.40 V) there; the buffer's input capacitance, which the hand analysis leaves out, lowers it. |
| slope_nom_err_pct | - | 0.068 (tt_27C_3v0) | <= 10 | % | added | The design point is 2 IU / C1 from the hand analysis (0 % there by construction). What it leaves out lowers the slope: the buffer's input capacitance in parallel with C1 (an upper bound of its gate area gives ~13 %, in a follower most of it is bootstrapped) and the mirror's output conductance. 10 % says the drawn circuit is the designed one without hiding a wrong C1 or IU. |
| slope_spread_pct | - | 59.249 (ll_m40C_3v0) | <= 65 | % | added | IU = VEB/R1 and the slope IU/C1 move with VEB (-2 mV/K) and with R1 (+-15 %) and C1 (+-11 %) at the passive corners: hand analysis 59 % worst (ll, -40 C). It is the ADC's gain error, which the system calibrates; the limit holds it where the range stays inside the buffer's (ramp_end_v). On silicon the resistor's TC (-0.25 %/K in the model card, not applied by ngspice) flattens the temperature part: 35 % (hand). |
| ramp_inl_lsb | - | 0.217 (ll_m40C_3v0) | <= 1 | LSB | added | An 8-bit converter's customary +-1 LSB. Hand analysis: 0.22 LSB worst (ll, -40 C, where the ramp ends at the source's compliance) from the source's output characteristic; the rest of the budget is for the buffer's input capacitance, which changes as its input pairs hand over and which the hand analysis does not model. |
| dnl_major_lsb | - | 0.00415 (ll_m40C_3v0) [ramp_dnl_lsb] | <= 0.5 | LSB | added | Same as dnl_lsb, checked on the transistor-level ramp itself where a binary counter changes most bits and at both ends (the start holds MRST's charge-injection transient, which the hand analysis does not model; its local DNL from the source alone is 0.004 LSB). |
| reset_time_us | - | 0.688 (hh_125C_3v0) | <= 2 | us | added | Dead time between conversions: 2 us is 8 % of the 25.6 us conversion; the limit is that allowance, not the hand figure. Hand analysis: 0.69 us worst (hh, 125 C), MRST (R_on 3.8 kOhm hot) discharging C1 to half an LSB, R_on C1 ln(2 span/LSB); the buffer slewing back at its reduced bias takes at most 0.49 us (hl, 125 C). |
| startup_us | - | 3.932 (hh_125C_3v0) | <= 5 | us | added | Duty-cycled front end: power up, convert, shut down. Hand analysis: 3.9 us worst (hh, 125 C): the buffer's frozen enable time (2 us at 10 uA IBIAS) scaled by the lower bias it gets there, plus the core's node G. 5 us keeps start-up below a fifth of a conversion. |
| idd_gen_ua | - | 18.945 (ll_m40C_3v0) | <= 25 | uA | added | Hand analysis: 13.3 uA typical, 18.9 uA worst (ll, -40 C: IU = VEB/R1 is 41 % up); 10.7 uA of it is the buffer's IBIAS. The limit keeps the generator below a sixth of the buffer's 150 uA. |
| idd_total_ua | - | 234.0 (ll_m40C_3v0) | <= 250 | uA | added | The buffer's Iq limit is 150 uA at 10 uA IBIAS and scales with the IBIAS it gets here (up to 15 uA at ll, -40 C): hand analysis 234 uA worst, 163 uA typical, both on the buffer's limit, not its design. |
| idis_27c_na | - | 50.054 (tt_27C_3v0) | <= 100 | nA | added | Duty cycling: the off state must not matter against the on state (15 uA for 30 us per conversion). The buffer's own limit is 50 nA; the generator's devices add leakage only (hand: 50 nA on the buffer's limit). |
| area_mm2 | - | 0.051 (-) | <= 0.06 | mm2 | added | Hand estimate 0.051 mm2: the buffer at its 0.03 mm2 limit, 0.016 mm2 of MIM for C1 (25.6 pF), the device groups, R1 and the pnps. C1 is set by the slope (IU and the clock), not by matching. |
| dnl_lsb | - | 0.00415 (ll_m40C_3v0) | <= 0.5 | LSB | added | Half an LSB keeps every code at least half an LSB wide (no missing codes with margin). Hand analysis 0.004 LSB from the source alone; the start transient of the first codes, which it does not model, takes the rest. |
| inl_lsb | - | 0.217 (ll_m40C_3v0) | <= 1 | LSB | added | As ramp_inl_lsb (the converter's INL is the ramp's at its transitions), found here by sweeping the input through the behavioural converter: 8-bit +-1 LSB; hand analysis 0.22 LSB. |
| missing_codes | - | 0 (tt_m40C_3v0) | <= 0 | codes | added | An 8-bit converter gives all 256 codes. Hand analysis: none (no code has DNL <= -1). |

## Figures behind the decisions

- `ramp_start_v` = 0.471 V worst (ff_125C_3v0): ramp start: VEB of Q2 at the ramp current.
- `ramp_end_v` = 2.407 V worst (ll_m40C_3v0): ramp at the 256th clock edge.
- `slope_spread_pct` = 59.249 % worst (ll_m40C_3v0): max |slope / slope(tt 27 C) - 1| over the hand corners.
- `slope_spread_tc_pct` = 35.231 % worst (ll_m40C_3v0): the same with the model card's xhigh_po TC applied (ngspice does not apply it).
- `end_headroom_v` = -0.00691 V worst (ll_m40C_3v0): source's compliance voltage minus the ramp's end (>0: saturated to the end).
- `margin_branch1_v` = 0.413 V worst (ss_m40C_3v0): compliance of MP1 minus VEB + VGS(M1) (bias branch 1 headroom).
- `margin_branch2_v` = 0.693 V worst (ss_m40C_3v0): VBP - (VEB + VDSAT(M2)) (bias branch 2 headroom).
- `ibias_ua` = 6.187 uA worst (hh_125C_3v0): the buffer's IBIAS from MPB (its limits hold at 10 uA).
- `lsb_mv` = 2.058 mV worst (hh_125C_3v0): LSB = span / 256.
