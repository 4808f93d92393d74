# ramp_gen: design reasoning

The ramp of an 8-bit single-slope ADC (issue 6): a counter clocked at 10 MHz starts when RST
falls and stops when a comparator sees RAMP cross the input, so a conversion is 256 clocks
(25.6 us) and code k begins where the ramp stands at clock edge k. What matters is therefore the
ramp's value at the 255 clock edges: evenly spaced (DNL, INL, missing codes), inside the range
the buffer and the comparator can use (start and end voltage), and a slope that does not wander
too far (the ADC's gain error, calibrated by the system). Sizes: `sizing.yaml`; equations and
per-corner figures: `hand.py` / `hand_report.md`; the frozen table: `spec.yaml` / `milestone1.md`;
measurements: `datasheet.md`.

## Now (datasheet of commit 25f55d5, 2026-12-18)

The schematic meets every row over full PVT and over mismatch. After extraction 74 of 81 corners
meet every row; at the 7 others (all at 27 C) the bench's disabled operating point fails every DC
method, so post-layout every bench row stands as not measured: that binds now, and it is the next
issue's first item (a disabled operating point that converges). Details under 'Status and what is
left' below; the bench's simulation speed under 'The bench's speed'.

## Circuit (xschem/ramp_gen.sch: 26 kit devices and the buffer)

- **Bias core, IU = VEB(Q1)/R1.** Q1 (pnp_05v5_W3p40L3p40, diode-connected to VSS) carries IU
  from MP1; M1 (diode, source on Q1's emitter) and M2 (gate shared, source on R1) run at the same
  current with the same size and the same source-to-body situation, so VGS(M1) = VGS(M2) and R1
  sees VEB. M2's drain is the pMOS mirror's diode (VBP), which closes the loop. The loop gain is
  about 0.1 ((1/gm1 + r_e(Q1)), about 120 kOhm at 0.5 uA, against M2's 1/gm2 + R1 = 1.4 MOhm), so the loop
  is stable without compensation; the zero-current state is left by the start-up circuit.
- **R1**: one res_xhigh_po_0p35 strip, L = 179 um: 1.32 MOhm in the models (2582 Ohm per drawn
  square: the model's width reduction on 0.35 um), IU = 0.50 uA at tt 27 C. xhigh_po because
  1.3 MOhm in rpoly would be ten times the area.
- **Mirror**: self-cascode pMOS units, an upper device that sets the current (long for output
  resistance and matching) under a lower 20/1 device on the same gate (cascodes it with about
  0.1-0.2 V of extra headroom, no cascode bias needed). The matched upper devices (diode MPDT,
  core MP1T, ramp source MPRT) are two 2.5/20 copies per unit (W/L 2/8 per unit, in the same
  size bin as the 2/8 they replaced, so IU's copies did not move: 38.468 against 38.481 mV/us at
  tt); the ramp source is two units (MPRT, 4 copies). Since issue 13 they have 6.25x the gate area
  of a 2/8 device: their threshold mismatch set the slope's spread over mismatch (below). The
  buffer's IBIAS comes from MPB, 10 copies of 1.7/4 (about 20 units' current: W trimmed so it
  stays within 0 to +5 % of the old MPB's, +1.3 % at tt, +4.6 % at hh 125 C, 0 at ll -40 C;
  rrio_amp's limits hold at 10 uA), a quarter of the gate area of the 20 x 2/8 it replaced,
  because VBP's settling sets the start-up time (below). Copies rather than wider devices: one
  W = 4 against two W = 2 gave 8 % less current in the kit's models (another size bin).
- **Ramp**: 2 IU (1.0 uA) into C1 = 25.6 pF (12 MIM units of 32.5 x 32.5 um, cap_mim_m3_1):
  39 mV/us, a 1.0 V span over 256 clocks, LSB 3.9 mV at tt. C1's bottom plate sits on Q2's
  emitter (a second pnp diode carrying the ramp current), which lifts the ramp's start to VEB
  (0.47-0.81 V over temperature): the buffer's and the comparator's inputs never have to work at
  VSS, and the start tracks the same VEB that sets the current. MRST (nfet 1/0.5, gate RST) shorts
  C1; MRD, the same device with source and drain on E2 and gate RSTB, takes back the channel charge
  MRST dumps on E2 when it opens.
- **Buffer**: rrio_amp as a unity-gain follower of C1's top plate (VC) onto RAMP, on its own supply
  pin VDDA (its current is measured apart); its EN is the block's EN, its IBIAS comes from MPB.
- **Enable and start-up**: EN low pulls VBP to VDD (MDP) and G to VSS (MDN): every branch off, the
  buffer disabled (0.1 nA at 27 C measured). While G is low after enabling, a weak pull-up
  (MS3/MS3B, 0.42/20 twice in series) lifts X and MS1 pulls VBP down; once current flows, MS2
  (gate G) holds X low. MS4 holds X low while disabled.

## Why these numbers

- **IU and C1 from the clock and the range.** With 10 MHz and 256 codes the span is slope x 25.6 us.
  The range must stay between 0.3 V and VDD - 0.3 V at 3.0 V (the buffer's swing with margin), and
  the slope moves with VEB/R1 (VEB -2 mV/K, R1 and C1 by their passive corners): at ll -40 C the
  slope is 1.59x the typical one. A 1.0 V typical span from 0.68 V puts the highest end at 2.37 V
  (ll, -40 C) against a 2.40 V compliance of the ramp source at 3.0 V. IU = 0.5 uA keeps C1 at
  25.6 pF (0.016 mm2 of MIM); halving IU would halve C1 but puts the ramp current near the
  leakage and the buffer's IBIAS would need a 40:1 mirror.
- **Slope spread** (59 % simulated, frozen limit 65 %): a VBE/R current is CTAT, and in ngspice the
  xhigh_po body resistor does not move with temperature (the model writes it as an expression of
  its terminal voltages, which ngspice turns into a behavioural resistor without the card's
  tc1 = -2.5e-3/K). On silicon the resistor's TC nearly cancels VEB's, and the hand analysis
  estimates a 35 % spread with the card's TC applied. The spread is a gain error; DNL/INL are
  taken against the converter's own end-point LSB.
- **Linearity** comes from the ramp source's output resistance (self-cascode) and from the buffer's
  input capacitance, which adds to C1 and changes as its input pairs hand over: the hand analysis
  (source only) gives 0.22 LSB INL worst, the transistor-level ramp 0.44 LSB (ll, -40 C, 3.0 V,
  where the ramp ends nearest the source's compliance; 0.05 LSB at tt). The slope is 1.8 % below
  the design value at tt: the buffer's input capacitance, mostly bootstrapped in a follower.
- **The start of the ramp**: when RST falls MRST's channel charge and the emitter's recovery
  through Q2 (r_e = n Vt / 1 uA = 26 kOhm) widen or narrow code 1: code 1 is 0.915 LSB wide at
  hh 125 C (the worst DNL of the block, 0.085-0.096 LSB), where the ramp current is smallest.
- **Reset**: MRST (R_on about 3.8 kOhm hot) discharges C1 with R_on C1 = 0.1 us; RAMP is back
  within half an LSB in 0.96 us worst (hh 125 C, the buffer slewing down at its lowest bias).

## Verification

- `urvik hand ramp_gen`: the kit's device data at tt/ss/ff and ll/hh/hl/lh x -40/27/125 C (3.0 V),
  then the ramp by integration of the source's simulated I(V) at the clock edges.
- `xschem/tb_ramp.sch`, one ngspice start per corner, one URVIK result line: the disabled current
  (op, EN low), then one transient (EN rises with RST high, RST falls at 8.5 us, 256 clocks, RST
  rises): the ramp at all 257 clock edges by `meas`, its INL against the end-point line, the code
  widths at the major codes 0/1, 63/64, 127/128, 191/192, 254/255, the times the ramp crosses the
  ideal levels of codes 64/128/192 (in clocks), start-up and reset to half an LSB, the currents.
  The waveform goes to `ramp.txt`.
- `behavioural.py`: the 8-bit converter (ideal comparator with optional offset and delay, a counter
  of the clock's edges, saturation at 255) is driven by that simulated waveform: an input sweep of
  64 steps per LSB gives every code transition, DNL and INL of every code (end-point LSB) and the
  codes never given. It reads the waveform itself (time points at most 5 ns apart, linear in between: at
  60 mV/us that is 0.3 mV, well under a tenth of an LSB, between points), not a model fitted to it, so
  there is no fit error to state. Its INL agrees with ngspice's `meas`-based ramp INL within 0.01 LSB at every
  corner (two computations of the same thing; the tool-tier test holds them within 0.05).
- Corners: CI = the kit's tt_27C_3v3, ss_125C_3v0, ff_m40C_3v6 plus ll_m40C_3v0 (highest slope,
  highest end) and hh_125C_3v0 (lowest slope, smallest LSB, lowest start); full = 45 MOS corners
  plus the 4 passive corners x 3 temperatures x 3 supplies (81 runs, about 5 minutes on 3 cores).

## Measured (schematic, full PVT: 81 corners, datasheet.md of commit 52adcba)

| row | worst | corner | limit |
|---|---|---|---|
| ramp start | 0.471 V | sf 125 C 3.6 V | >= 0.3 |
| ramp end | 2.378 V | ll -40 C 3.6 V | <= 2.7 |
| slope vs design (tt 27 C 3.3 V) | 1.87 % | | <= 10 |
| slope spread | 59.1 % | ll -40 C 3.6 V | <= 65 |
| ramp INL (ngspice) / converter INL | 0.416 / 0.419 LSB | ll -40 C 3.0 V | <= 1 |
| steps at the major codes / converter DNL | 0.083 (hh 125 C 3.6 V) / 0.081 LSB (hh 125 C 3.0 V) | | <= 0.5 |
| missing codes | 0 | every corner | 0 |
| reset / start-up | 0.96 / 2.79 us | hh 125 C 3.0 V | <= 2 / <= 5 |
| IDD generator / with the buffer (conversion average) | 19.4 / 203 uA | lh / ll -40 C 3.6 V | <= 25 / <= 250 |
| disabled, 27 C | 0.22 nA | sf 3.6 V | <= 100 |

The mirror's 2.5/20 copies (issue 13) moved only the start-up time (2.37 us at hl 125 C before,
now 2.79 us at hh 125 C: their gate area on VBP, with MPB's quarter of it) and the INL a little
(0.439 -> 0.419 LSB: the longer devices' output resistance).

The buffer's current follows the ramp's level (its class-AB output stage and the input pairs'
hand-over): in one run at lh -40 C 3.3 V it went from 149 uA at the start to 186 uA at the
end of the ramp, at an IBIAS near 15 uA. Supply currents are averaged over the conversion: a single time point also catches
the trapezoidal rule's point-to-point ringing of branch currents while MRST shorts C1 (22.0 /
16.3 uA alternating samples around a 19.1 uA mean in one run), which first made the VDD current
look non-monotonic in the supply.

## Layout (mag/: ramp_gen.tcl generated by gen_layout.py, ramp_gen.mag)

`python blocks/ramp_gen/mag/gen_layout.py` writes the Magic script from the schematic's LVS netlist
and a row plan (urvik/layoutgen.py, as for rrio_amp); `urvik signoff ramp_gen` (or `make signoff`)
builds it under build/ramp_gen/signoff/, after running rrio_amp's own script there.

- **Devices** all from the kit's generators: the two pnp_05v5_W3p40L3p40 (the kit's fixed cell,
  read from the kit and kept read-only: `writeall` would otherwise write it back into the kit),
  R1 as one folded res_xhigh_po_0p35 strip of three 59.48 um legs (extracted L = 179.9 um
  against the schematic's 179: +0.5 %, inside netgen's 1 % tolerance), C1 as one 4 x 3 cap_mim_m3_1 array of the
  schematic's 32.5 um units (the generator clips a unit to 30 um unless told its limit), and the
  g5v0d10v5 devices with their guard rings. The schematic's copies (m) are fingers of the same
  finger width, so the extracted netlist simulates the same size bins; the 20/1 devices stay one
  finger (20 um is a bin edge).
- **The buffer** is rrio_amp's own layout cell, placed as an instance (hierarchical LVS compares it
  with rrio_amp's schematic). Its pins leave on metal5, which the amplifier does not use: a
  via3/via4 stack on each pin's metal3 track where no metal4 of the cell is near, a metal5 line up
  out of the cell and a stack down onto the routing channel above it. The positions are read from
  the amplifier's built cell when the script is generated: **a new rrio_amp layout needs
  `make layout-tcl`** (it regenerates rrio_amp.tcl, then ramp_gen.tcl);
  `gen_layout.py --check` and the tool tests say when the script is stale.
- **Plan**, top to bottom: C1 with the mirror's 20/1 devices and R1 in the height C1 sets; the
  nfets (M1/M2 interdigitated ABBA) rising into the channel under them; the small pfets and the
  pnps with one fifth of MPB; the mirror's matched upper devices (2.5/20 copies) in two rows as a
  2-D common centroid (the rest of MPB at the ends, the two ramp halves crosswise, MPDT over MP1T
  in the middle); rrio_amp at the bottom.
  Supplies (VDD, VSS, VDDA) on 1 um metal3 tracks, VDD and VSS joined by four 1.5 um metal4 trunks.
- **RST next to the bias core.** In the first plan MRN stood at the far end of the nfet row, so RST
  and RSTB ran 100 um along G and VBP: 4.7 fF from RST to G. RST falls 3 V in 5 ns when the ramp
  starts, the core's current dipped 11 % and took a microsecond to recover: after extraction the
  first codes narrowed and INL reached 1.13 LSB at hh 125 C (DNL 0.86). The reset devices now stand
  together at one end; RST to G or VBP is below 1 fF and the rows pass again.
- **Measured**: 167.2 x 350.3 um = 0.0586 mm2 since the 2.5/20 mirror copies (0.0584 before; limit 0.06; rrio_amp is 0.0298 of it, C1's array
  0.0142); Magic drc(full) 0, KLayout deck 0; netgen: circuits match uniquely, no property
  errors (27 devices at the top, the buffer 56/56); R+C extraction 181 devices, about 4100 R and
  2200 C.
- **Post-layout at the CI corners** (history: the datasheet of commit 4653971, 2/8 mirror, 380 s on 2 cores):
  every row passes. Against the schematic: slope error at tt 3.0 % (1.8 %), reset 1.17 us at
  hh 125 C (0.96), start-up 3.16 us (2.37), DNL 0.05 LSB, INL 0.46 LSB (ll -40 C, as in the
  schematic). Before the MIM fix below the slope error was 7.0 %, 4.4 % of it 1.13 pF that the
  extraction put between VC and E2:
  Magic counts the metal4-metal3 overlap (84 aF/um2) across C1's MIM area in addition to the MIM
  device, although the capm top plate (on VC) lies between the two and terminates that field: a
  double count (about 4 % of C1). Since 2026-12-16 the shared PEX step takes it out
  (urvik/signoff.py `fix_mim_overlap`, contact area x 84.03 aF/um2 per MIM); the committed
  datasheet's post-layout columns since then are from that extraction.
- **Post-layout over full PVT, before the MIM fix** (`urvik -j 3 datasheet ramp_gen`, 87 min on 3 cores of a loaded
  machine; not the committed datasheet, whose post-layout column is at the CI corners): 78 of 81
  corners ran, the three fs 125 C runs hit the 3600 s timeout. Every row passes (end 2.288 V,
  spread 58.2 %, INL 0.43 LSB, DNL 0.13 LSB, reset 1.17 us, start-up 3.19 us, IDD 19.3 / 198 uA)
  except the disabled current at ss 27 C 3.0/3.3 V: 10.7 / 15.6 uA from the bench's operating
  point. That is the solver, not the layout: the same extracted netlist at ss 27 C 3.3 V with
  EN low gives 0.21 nA in a plain `op` and 56 uA with `.option gmin=1e-15` (every node of the
  disabled generator is high-impedance, and the 4000-resistor netlist lets the operating-point
  iteration stop in a different state); the other 76 corners give 0.2-4 nA. To be settled before
  the post-layout full-PVT column is committed (a transient into the disabled state, or nodesets).

## The bench's speed (issue 24, 2026-12-17; commits 62a7350, 45a03fd)

One conversion is a 38 us transient at a 5 ns maximum step: 7,700 time points, 3,710 equations
on the extracted layout. Measured on this machine (extracted layout, ss 125 C 3.0 V): 17-19 s a
run with the recipe, 43-44 s without KLU, 22-26 s without the one-section library; the warm start
gains nothing here (the transient, not the operating point, is the cost), and the run was 75 s a
sample before. The solvers: the disabled operating point with ngspice's default one, the transient
under KLU (`option klu` in the control block). Under KLU from the start, the cold disabled op failed
every DC method on the schematic at ff -40 C 3.3 V, where the default solver converges; on the
extracted layout at tt 27 C it is the other way round (the default solver fails there, the known
failure below). The step stays: at 20 ns the schematic's INL at the clock edges moved from 0.036 to
0.051 LSB and the major codes' DNL from 0.0013 to 0.027 LSB (tt 27 C). The converter's INL from the
written waveform has a numerical floor of about 0.006 LSB at 5 ns (extracted layout, tt_mm -40 C
3.0 V, seed 20261216: 0.3259 LSB under KLU, 0.3315 with the default solver, 0.3259 with either at
2.5 ns); the recipe's equality test allows 0.01 LSB on LSB-valued figures for that reason.

## Status and what is left

- From the committed datasheet (commit 25f55d5, 2026-12-18, `urvik datasheet ramp_gen`: both
  views over full PVT, 81 corners, and the rule's Monte Carlo; the first with the post-layout view
  over full PVT), with the 5th-iteration amplifier as its buffer. Schematic, full PVT: every row
  of the frozen table passes, the area from the layout's bounding box (0.0586 mm2; hand estimate
  0.051); the figures equal those of the datasheet of commit 52adcba.
- Over mismatch on the schematic (200 samples a row at its worst PVT corner, mean -/+ 3 sigma):
  **14 of 14 sampled rows pass**. The slope spread, which failed with the 2/8 mirror (69.5 % at
  3 sigma, 30 samples), is 59.35 + 3 x 1.58 = 64.1 % [63.6, 64.6] at ll_mm/-40 C/3.6 V (worst
  sample 63.4 %). Where its sigma comes from (history: one threshold moved at a time, and Monte
  Carlo with parts of the mismatch switched off): at 2/8 the diode MPDT (67 % of the MOS variance)
  and the ramp source MPRT (29 %); the kit's mismatch also moves R1's body (4.64 %/sqrt(W L) in the
  xhigh_po model), which alone leaves about 0.8-0.9 % points of sigma: below that only a larger R1
  helps, and C1's row has no width for it.
- Post-layout over full PVT: 74 of 81 corners ran and every row passes there (INL 0.436 LSB at
  ll/-40 C/3.0 V, start-up 3.54 us and reset 1.135 us at hh/125 C/3.0 V, end 2.359 V, IDD
  202 uA). At the other 7, all at 27 C (tt, ss at 3.0 and 3.3 V, ll, hh, hl, lh at 3.3 V), the
  bench's first analysis, the disabled operating point, failed every DC method on the extracted
  netlist (gmin and source stepping); the kit ends such a run (before, ngspice's transient fallback
  printed a number that is no DC solution: -53 to +57 uA as the disabled current at sf_mm 27 C
  3.6 V for 18 of 20 seeds). So every bench row is not measured post-layout, and the slope rows
  (measured against the tt slope) have no figure at all. The earlier datasheets ran only the CI
  corners, where tt was the one failure. Next (issue 25): a disabled operating point that
  converges for any netlist and draw. The 1e15 Ohm shunts did not help at these corners; at tt
  27 C the op converged under KLU, which failed it on the schematic at ff -40 C 3.3 V ('The bench's
  speed' above).
- Post-layout over mismatch (the rule's counts: 50 samples, 200 for the rows tight on the
  schematic): 11 of 12 sampled rows pass (INL 0.565 LSB, start-up 3.64 us, reset 1.16 us,
  IDD 219 uA at 3 sigma); the disabled current is not measured (49 of 50 samples: seed 20261255's
  operating point at sf_mm 27 C 3.6 V failed), the slope error and spread are not sampled (no
  post-layout PVT figure to take their worst corner from).
- With G3, rrio_amp's next design (drawn at commit a6b2e12, then reverted; rrio_amp's design.md,
  'G3 drawn and run'), this block's schematic view passed again over full PVT (15 of 15 rows) and
  mismatch (14 of 14 at 200 samples), but its INL doubled: 0.88 LSB at ll/-40 C/3.0 V, 0.993 LSB
  [0.981, 1.004] at 3 sigma. We trace it to G3's input capacitance, which changes more with the
  common mode and loads C1 (measured there; the buffer's DC offset over the range moved 0.2 mV).
  On that commit the extracted layout's disabled operating point converged at tt_27C_3v3 (`urvik
  check ramp_gen --view layout`: 15 of 15 rows pass at the CI corners, INL 0.92 LSB at ll/-40 C/
  3.0 V, disabled current 0.148 nA at tt), so the failure above depends on the netlist; its
  post-layout samples took 3.3 minutes each on this machine and the datasheet run was stopped.
- Why the disabled current is not in a run of its own yet: the conversion's transient starts from
  the same disabled operating point (EN low at t = 0), so a separate run would fail the same way
  and the conversion with it. What would help: an operating point that converges for any draw
  (nodesets from the schematic's disabled solution, or entering the disabled state by a transient
  from an enabled start).
- What is not yet shown is in the unmet list (`unmet.yaml`): the post-layout rows at the 7
  corners above, planted faults, and an independent cross-check of every figure but the area.
- The layout is generated against rrio_amp's committed (5th-iteration) layout; `make layout-tcl`
  regenerates it after any change of the amplifier's layout, and a test fails on a stale script.
- Not run: supply ramp-up with EN already high, the comparator's own input
  behaviour (its offset and delay are parameters of the behavioural converter, zero in the check).
- The buffer is rrio_amp as it stands in the tree: its input pairs set part of the ramp's INL and
  the slope's 1.8 % offset, and its IBIAS current sets the reset and start-up times. A resized
  rrio_amp changes these numbers; re-run `urvik check ramp_gen`.
