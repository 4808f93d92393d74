# URVIK

A verification kit for our own SKY130 analog IP in duty-cycled sensor front ends (power up for a
few microseconds, convert, shut down): hand analysis as code, benches over corners and mismatch,
every figure held against a written specification, layout sign-off and a generated datasheet.

```sh
make datasheet   # the main job: set up, characterise every block, write its datasheet (about 77 min on 6 cores)
make test        # the test suite (fast tier + tool-backed tier); CI runs this; ends by printing the unmet list
```

Both set themselves up on a fresh machine: a project-local `.venv` (Python 3.11; numpy,
matplotlib, PyYAML, rich, pytest) and a check that ngspice, xschem, magic, netgen, klayout and
`$PDK_ROOT/sky130A` are there, failing with one line that names what is missing. `make help`
lists the other targets (`spec`, `hand`, `check`, `benchmark`, `drc`, `lvs`, `pex`, `signoff`,
`faults`, `layout-tcl`, `unmet`, `release`, `test-fast`, `clean`); `JOBS=N` limits parallel runs,
`CORNERS=ci|full|<names>` picks the corner set, `VIEW=layout` runs `make check` on the R+C
extracted layout instead of the schematic.

`make datasheet` runs the hand analysis, then every bench over full PVT (tt ss ff sf fs x
-40/27/125 C x 3.0/3.3/3.6 V) plus Monte Carlo twice, on the schematic netlist and on the R+C
extracted layout (built from its Magic script, LVS-matched first), holds each row of the frozen
table against its limit and writes the datasheet with both columns side by side, the commit it
was made from and its figures as data (`datasheet/data.json`), then samples every row over
mismatch in both views (below). It costs about 77 minutes on 6 of this machine's cores for both
blocks (the job of commit 25f55d5, 2026-12-18: rrio_amp 30 min, ramp_gen 46 min; rrio_amp's alone
took 28.7 min on all 8 cores at commit a5b02db;
`make benchmark` estimates it without running the Monte Carlo, see Speed). `make test` runs the fast tier, then: the layout
built from its script with zero errors on both DRC decks, a unique LVS match and an extracted
netlist; the benches and the spec check at the CI corners (tt_27C_3v3, ss_125C_3v0, ff_m40C_3v6
and a 100-sample fixed-seed Monte Carlo) on the schematic and on the extracted layout; the
benches against behavioural amplifiers with known answers; every planted fault (`make
faults`); and every bench of both blocks with and without each part of the speed recipe (Speed). Every row must pass at the CI corners, on the schematic and after extraction, or be in
the unmet list. For ramp_gen the corner sets add the kit's passive corners ll/hh/hl/lh (R and C
low/high, which alone move its slope), and `make test` runs its check at its CI corners (the
three above plus ll_m40C_3v0 and hh_125C_3v0) on the schematic, with the area from its layout;
its layout (rrio_amp placed as its own cell) is signed off in `make test` like the amplifier's,
but its post-layout check (6 minutes on 3 cores) is not part of it. The sign-off and post-layout
targets run on the blocks that have a layout (`LAYOUT_BLOCKS`: a `mag/<b>.tcl`), the planted
faults on the blocks that define them (`FAULT_BLOCKS`: a `faults.py`).

## What is not met or not built: the unmet list

`unmet.yaml` holds every figure not yet met and every part of the brief not yet built or shown,
one entry each: block, kind (`view`, `row`, `mismatch`, `crosscheck`, `faults`, `hand`), the row
or part, the view, what is missing, the best measured figure with its corner, view and commit,
and the attempts made. `make test` prints it at the end of every run ("unmet: none" when it is
empty) and fails when it is not true to the repository's data, both ways: an open item without
an entry, an entry that is met or built now (stale), or a best figure that is not the committed
datasheet's. What is open is worked out, not written by hand (`urvik/unmet.py`): from the
datasheets' data (which views ran over which corner set, each row's status, which rows saw
mismatch), the blocks' folders (`faults.py`), the tests marked `@pytest.mark.crosscheck(block,
row)` (a reported figure held against an independent simulation or closed form) and the hand
reports. `urvik unmet --update` rewrites the generated parts and keeps what people wrote
(missing, attempts). An entry may be declared out of reach (`out_of_reach:` with the analysis)
only after three recorded attempts; it stays listed with its best figure. `make release TAG=<name>`
tags the commit with its datasheets and is refused while any entry is not declared out of reach,
while the list is not true to the data, or while a datasheet is older than its block's design
files. No test is skipped or expected to fail: what is not met is in this list instead.

A row that a bench could not measure at some corner is NOT MEASURED, never a pass on the other
corners: a gain margin where the phase never reaches -180 deg in the sweep, a DC gain where the
loop gain is not flat at the sweep's start, an output still moving at the end of the start-up
window (no settling time, no quiescent current), a common mode whose loop-gain run failed (the
others keep their figures). The datasheet and `urvik check` print the reason.

## Every row over mismatch

The field's test is "meets its spec over corners AND mismatch". Each block's `spec.yaml` states
the rule (`mismatch:`, read by `urvik/mismatch.py`; the limits never change): every row is sampled
with the kit's mismatch models (`<process>_mm`) at the corner where the full PVT run found it
worst, at that corner's temperature and supply; sample *i* draws its devices with seed
20261216 + *i*. Held against the limit is mean - 3 sigma for a lower limit and mean + 3 sigma for
an upper one, with its 95 % confidence interval (normal theory) and the worst sample with its
seed. Samples: 200 a row on the schematic; on the extracted layout 200 for the rows whose
schematic 3-sigma margin is under 10 % and 50 for the others. A sample without a figure makes the
row NOT MEASURED. Rows that are a Monte Carlo figure themselves (the offset) and the area are not
sampled again.

- `make datasheet` samples every row of both views after the PVT run and writes a mismatch table
  per view (row, corner, mean, sigma, 3-sigma value, interval, worst sample and seed, margin,
  result), histograms of the rows with the least margin, and a command for every sample past the
  limit; `urvik run rrio_amp:startup --corners sf_mm_125C_3v6 --seed 20261220` reruns a sample by
  hand, to the same figure (`.option seed`).
- Samples run in batches of up to 20 per ngspice start (`setseed` and `reset` per sample, each in
  its own folder): the library loads once per batch; a batch whose run fails is re-run sample by
  sample, and a sample's figures do not depend on its batch (a test holds them equal).
- `make mismatch [SAMPLES=n ROWS=a,b VIEW=layout]` samples rows at the worst corners of the
  committed datasheet. CI runs 8 samples of every row that binds (schematic margin under 10 %,
  or failing) and holds each one equal to the datasheet's sample of the same seed.
- The committed rrio_amp datasheet's post-layout column ran with ngspice's KLU solver (`.option
  klu`; loop gain and start-up equal to the default solver's to 1e-4, 2-2.5 times faster), which
  refuses noise analysis: its post-layout noise rows are not measured. The kit no longer sets it.

## Blocks

| block | what | status | datasheet |
|---|---|---|---|
| rrio_amp | rail-to-rail I/O class-AB amplifier, common-gate compensation (one MIM Cc) | spec frozen (milestone 1); schematic, benches, layout (DRC 0 on both decks, LVS match, 0.02977 mm2) and planted faults done. Datasheet of commit a5b02db (5th iteration, both views over full PVT and the rule's Monte Carlo): schematic, all 20 rows pass over full PVT; over mismatch (200 samples a row at its worst corner) 15 of 18 pass: Iq 155.6 uA, GM 9.76 dB and PSRR at DC 57.0 dB (mean -/+ 3 sigma) fail. After extraction, over full PVT 17 of 20 pass: PM 59.33 deg (sf/125 C/3.0 V), enable 2.015 us (sf/-40 C/3.6 V) and GM 9.23 dB (ss/27 C/3.0 V) fail; over mismatch (200 or 50 samples by the rule) 13 of 18 pass: PM, Iq, enable, GM and PSRR at DC fail. Not shown yet: several cross-checks (`unmet.yaml`) | [datasheet](blocks/rrio_amp/datasheet.md), [design](blocks/rrio_amp/design.md), [hand analysis](blocks/rrio_amp/hand_report.md), [milestone 1](blocks/rrio_amp/milestone1.md) |
| ramp_gen | ramp of an 8-bit single-slope ADC: VBE/R bias (pnp_05v5, res_xhigh_po) charging a MIM capacitor, reset/start, buffered by rrio_amp; DNL/INL of every code from a behavioural converter driven by the simulated ramp | spec frozen (milestone 1); schematic, ramp bench and behavioural converter done; layout (rrio_amp placed as its own cell; DRC 0 on both decks, LVS match, 0.0586 mm2). Datasheet of commit 25f55d5 (both views over full PVT, 81 corners, and the rule's Monte Carlo): schematic, all 15 rows pass; over mismatch (200 samples a row) 14 of 14 pass (slope spread 64.1 % at 3 sigma). After extraction 74 of 81 corners ran and pass every row; at the other 7 (tt, ss at 3.0/3.3 V, ll, hh, hl, lh, all at 27 C) the disabled operating point failed every DC method, so every bench row is not measured (only the area passes); over mismatch 11 of 12 sampled rows pass, the disabled current not measured (one sample's operating point failed), the slope rows not sampled. Not shown yet: planted faults, cross-checks (`unmet.yaml`) | [datasheet](blocks/ramp_gen/datasheet.md), [design](blocks/ramp_gen/design.md), [hand analysis](blocks/ramp_gen/hand_report.md), [milestone 1](blocks/ramp_gen/milestone1.md) |

## Speed

Every bench batches its analyses in one ngspice start (the loop-gain bench runs 3 common modes x
(op + 2 AC), the CM sweep 23, the swing bench 70 levels, Monte Carlo 20 samples a start), and runs
go in parallel over the cores with a progress bar. ngspice runs single-threaded with a passive
OpenMP wait policy: its OpenMP threads otherwise spin against each other when several runs share
few cores (two runs on two cores went from 10 s to 6 minutes each).

Each bench also runs a speed recipe that changes where ngspice starts and how it solves, never
what it solves (`tests/test_speed_recipe.py` runs every bench in both views at its nominal
corner, its binding corner and one Monte Carlo sample once more with each part taken out of a copy
of the run folder, and holds every value equal within 0.01 dB, 0.01 deg, 0.05 %):

- **warm-started operating points**: after an op, `source warm.ngs` (`urvik/warmstart.py`) makes
  its solution every MOSFET's first Newton iterate in the next op; BSIM4's own first iterate never
  converged by plain Newton on rrio_amp, so every op stepped gmin (630 iterations on its extracted
  layout) where a warm one takes 3-15. `reset` (a new Monte Carlo draw) drops it: the first op of
  each sample starts cold;
- **the corner's one section of the kit's library** (`sky130_<section>.lib.spice` in the run
  folder, the same kit files): 0.15 s a start instead of 3.4-5 s;
- **KLU** (`.option klu`) except in noise (ngspice refuses it) and start-up (it moved the disabled
  current by 0.11 %); ramp_gen's bench solves its disabled operating point with the default solver
  and its transient under KLU;
- **`.save`** of what each deck reads instead of `.save all`;
- the **CM sweep**'s AC runs stop at 10 Hz (it reads the DC gain), and **THD** integrates the
  second of 2 periods at 50 ns instead of the last of 5 at 20 ns.

The datasheet run with the recipe (commit 25f55d5) repeated the schematic views of the datasheets
before it (commits eefc870 and 52adcba) seed by seed: every row's worst PVT value within 0.05 %
at the same corner, every row's mean -/+ 3 sigma over its 200 samples within 0.02 %; of 6,400
single samples the largest changes were 0.58 % in an enable time (a band-entry crossing) and
0.0074 LSB in ramp_gen's converter INL (its numerical floor at a 5 ns step).

Per run on the extracted layout (tt 27 C, this machine): rrio_amp's loop gain 2.0 s, CM sweep
4.2 s, swing 6.9 s, THD 8.0 s, slew 6.3 s, start-up 5.5 s (27.7, 153.7, 298.8, 116.3, 21.9 and
10.9 s before); ramp_gen's conversion 17-19 s (75 s before; a 38 us transient at a 5 ns step).

`make benchmark` runs every view's full PVT set of both blocks, timed, and prices the datasheet
job's Monte Carlo at the rule's sample counts from those runs (`urvik/benchmark.py`). The
datasheet job of commit 25f55d5 (2026-12-18, on 6 of this machine's 8 cores while CI ran on the
other two; 76.7 min in all with the hand analysis, layout builds and plots; rrio_amp's datasheet
was made again at commit a5b02db after a comment-only change of its spec.yaml, with the same
figures to 8 digits but the post-layout PSRR at DC over mismatch, 54.04 -> 54.03 dB) and
`make benchmark`'s estimate of it (`make benchmark` on commit f82409c, 2026-12-18, the same 6 cores: 77.9 min in all; it also found the same 7 failing post-layout corners and exits 1 for them):

| block, view | full PVT: runs, wall, ngspice time | Monte Carlo: samples, wall, ngspice time | benchmark's estimate of the view's job |
|---|---|---|---|
| rrio_amp, schematic | 363, 92 s, 374 s | 3,200, 215 s, 1,253 s | 5.5 min (measured 5.1) |
| rrio_amp, post-layout | 363, 425 s, 1,812 s | 2,200, 990 s, 5,793 s | 24.2 min (measured 23.6) |
| ramp_gen, schematic | 81, 41 s, 237 s | 1,800, 829 s, 4,865 s | 15.1 min (measured 14.5) |
| ramp_gen, post-layout | 81 (7 failed: their disabled operating point), 262 s, 1,339 s | 550, 1,713 s, 8,984 s | 33.1 min (measured 32.9) |

The target the speed issue set, both blocks' whole job within 25 minutes on 8 cores, is not met:
24,657 s of ngspice time, about 58 minutes on 8 cores at the parallel efficiency this run had
(the benchmark's estimate: 77.9 min on 6 cores). Before the recipe the same job did not finish: rrio_amp's post-layout
Monte Carlo alone had done 24 of 51 starts in 85 minutes. rrio_amp is 37 % of it now (9,232 s);
ramp_gen's Monte Carlo is 56 %: 1,800 schematic samples at 2.7 s and 550 post-layout samples at
16 s, each one conversion, a 38 us transient at a 5 ns maximum step (7,700 time points; at 20 ns
the INL at the clock edges moved from 0.036 to 0.051 LSB, so the step stays).

CI (`.ci/run` = `make test`, fresh clone, empty HOME, `CI=true`, `taskset -c 0,1`; commit f82409c,
2026-12-18, while `make benchmark` ran on the other six cores: **340 tests, all passed, 29.2 min of
tests, 29.4 min in all** with set-up and the unmet list printed at the end; `make test` prints
the time per test module):

| test module (what it runs) | 2 cores |
|---|---|
| test_speed_recipe: every bench of both blocks, both views, at 3 points, with and without each part of the recipe (76 comparisons) | 1196 s |
| test_benches: rrio_amp's benches and spec check at the CI corners on the schematic and on the R+C extracted layout (layout built, DRC, LVS, PEX first), the ideal-amplifier benches | 163 s |
| test_ngspice: the runner on good and failing decks (one deck whose operating point no DC method finds takes most of it) | 163 s |
| test_faults: 15 planted faults (3 schematic kinds, 4 layout kinds x 3 seeded places) | 89 s |
| test_mismatch_tools: samples reproducible by seed, CI's short run at the binding rows against the datasheet's samples | 45 s |
| the others (sign-off of both layouts, ramp_gen's CI check, hand analysis, CLI, fast tier) | about 93 s |
| **total** (with set-up) | **29.4 min**, within the 60-minute budget |

## Tree

```
Makefile                 the user's interface (make help)
pyproject.toml           the urvik package and its few dependencies
unmet.yaml               the unmet list: what is not met or not built (make test prints it)
.ci/run                  CI: make test
urvik/                   shared by every block
  cli.py                 `urvik env|spec|hand|milestone|check|datasheet|benchmark|run|drc|lvs|pex|signoff|faults|unmet|release`
  ngspice.py             batch runs, one folder each under build/, parallel, timeouts, error reading
  warmstart.py           warm.ngs: a solved operating point as every MOSFET's first Newton iterate next time
  benchmark.py           `urvik benchmark`: every view's full PVT timed, the datasheet job's Monte Carlo priced
  bench.py               xschem batch netlisting of benches, (bench x corner) jobs, per-bench reducers
  dut.py                 the device under test: netlist + subcircuit + pin map -> urvik_dut wrapper
  check.py               worst value per row over corners, margin, PASS/FAIL/NOT MEASURED, JSON under build/
  unmet.py               the unmet list: what is open, worked out from the data; strict both ways; release gate
  faults.py              plants a block's faults (its faults.py) on copies under build/, and the whole suite
  layout_faults.py       layout faults (short, open, spacing, resize) at seeded places of a built layout
  signoff.py             layout build, Magic and KLayout DRC, netgen LVS (read from its report), R+C PEX, area
  layoutgen.py           netlist-driven layout: kit device generators in rows, channel routing -> Magic Tcl
  corners.py             (process, temperature, supply)[, mismatch]: tt_27C_3v3 ...; ci and full sets
  spec.py                spec.yaml loading and validation, limits and margins
  milestone.py           milestone1.md: written once, then holds spec.yaml frozen
  handcalc.py            hand-analysis math: Pelgrom, loop metrics, eqs. (4)-(7) and the model with C1
  hand.py, datasheet.py  drivers: per-block hand analysis, datasheet writer (plots, per-corner tables, commit)
  tools.py, report.py    tool/kit checks with version lines; the kit library's one-section file; atomic writes
blocks/rrio_amp/
  spec.yaml              the specification table (data): brief figure, limit, unit, condition, reason
  milestone1.md          frozen record of milestone 1 (generated once)
  sizing.yaml            device roles, sizes and currents (hand analysis and schematic)
  hand.py                the block's hand analysis; hand/tb_devices.spice its ngspice deck
  xschem/                rrio_amp.sch/.sym (the amplifier), tb_*.sch (the benches), dut_amp.sym,
                         xschemrc (the kit's set-up plus this folder)
  benches.py             which bench measures which rows, at which corners, with which parameters
  faults.py              the planted schematic faults: which devices, how far, which row must fail
  plots.py               the datasheet's plots, from the benches' wrdata files
  mag/                   rrio_amp.tcl (Magic script that draws the layout; generated from the schematic
                         by gen_layout.py, which holds the row plan), rrio_amp.mag (its top cell,
                         refreshed only by `make layout-tcl`; a test holds it equal to a fresh build)
  datasheet/             the datasheet's PNG plots and data.json (its figures and commit; generated)
  hand_report.md         generated hand analysis, per corner, with the planted-fault prediction
  design.md              design reasoning
  datasheet.md           generated
blocks/ramp_gen/         the same layout of files (mag/ramp_gen.tcl places rrio_amp's own cell: regenerate
                         it with `make layout-tcl` after the amplifier's layout changes), plus:
  behavioural.py         8-bit single-slope converter (comparator, counter, clock) driven by a ramp waveform:
                         DNL/INL of every code, missing codes
  xschem/tb_ramp.sch     one conversion per corner (ramp at every clock edge, major codes, reset, start-up,
                         currents); ramp.txt, the waveform the behavioural converter reads
tests/                   test_*.py; cases/ holds inputs the project wrote (decks, behavioural amplifiers
                         with known answers, malformed specs, netgen/KLayout report samples, a small .mag);
                         speed_recipe.py takes one part of the speed recipe out of a run folder's copy
                         (test_speed_recipe.py); a session guard fails the run if any test changed a
                         tracked file
build/                   everything generated (git-ignored; URVIK_BUILD=<folder> puts it elsewhere)
```

## Running a deck by hand

`urvik run <deck> --corners tt_27C_3v3,ss_125C_3v0 --param name=value` lays out
`build/runs/<deck>/<corner>/` with `corner.spice` (temperature, `vdd`, and the corner's section
of the kit's combined library, loaded from `sky130_<section>.lib.spice` beside it: that one
section's `.include`s of the kit's own files, 0.15 s to load instead of 3.4-5 s for the whole
library), `params.spice`, `dut.spice`, `warm.ngs` (the warm start a bench sources after an
operating point) and `.spiceinit`; `cd` there and `ngspice <deck>` to open it interactively. Every bench run leaves such a folder under
`build/rrio_amp/runs/<bench>/<corner>_<bench>/`. Every run has a folder of its own (a corner
named twice runs once; two identical jobs get `<corner>` and `<corner>_2`). Ctrl-C kills the
running ngspice and starts no queued one; a killed run leaves no log or result that reads as
whole. `URVIK_BUILD=<folder>` moves build/ (a read-only checkout; an unwritable build folder is
one line, not a traceback). To open a bench in xschem:
`cd blocks/rrio_amp/xschem && xschem tb_loopgain.sch`.

## Another team's amplifier

The benches instantiate `urvik_dut` with the pins VDD VSS INP INN OUT EN IBIAS; `urvik.dut.Dut`
wraps any netlist's subcircuit onto them through a pin map (see `tests/test_benches.py`, which
characterises an ideal amplifier whose ports are named and ordered differently). The map says
everything, no adapter subcircuit: a kit pin mapped to `None` is absent (an amplifier without EN
or IBIAS; the bench's source then drives nothing), a list ties several of the amplifier's ports
to one kit pin (`{"VSS": ["vneg", "pd"]}`: a power-down pin held at VSS), and a map that puts two
kit pins on one port is refused. A check of another netlist reports no row that belongs to our
layout (the area).
