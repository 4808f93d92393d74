# URVIK

A verification kit for our own SKY130 analog IP in duty-cycled sensor front ends (power up for a
few microseconds, convert, shut down): hand analysis as code, benches over corners and mismatch,
every figure held against a written specification, layout sign-off and a generated datasheet.

```sh
make datasheet   # the main job: set up, characterise every block, write its datasheet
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
mismatch in both views (below). The committed datasheets ran the post-layout view at the CI corners
only, and fewer samples than the rule (rrio_amp: `--layout-corners ci --layout-mc-samples 50`
over 16 rows, 25 min schematic PVT + 72 min schematic Monte Carlo + 54 min post-layout on 8 cores;
ramp_gen: `--layout-corners ci --layout-mc-samples 20`, 100 min on 5 cores of a shared machine): what
they leave out is in the unmet list. A run on rrio_amp's G3 (2026-12-17, this machine's 8 cores, every row sampled
post-layout: 18 rows x 50 samples, with ramp_gen's run beside it) was stopped after its schematic
view (20 + 75 min): its post-layout Monte Carlo had done 24 of 51 ngspice starts in 85 minutes, the
swing, THD and CM-sweep batches on the extracted netlist taking over an hour each, and ramp_gen's
post-layout samples 3.3 minutes each (issue 14). `make test` runs the fast tier, then: the layout
built from its script with zero errors on both DRC decks, a unique LVS match and an extracted
netlist; the benches and the spec check at the CI corners (tt_27C_3v3, ss_125C_3v0, ff_m40C_3v6
and a 100-sample fixed-seed Monte Carlo) on the schematic and on the extracted layout; the
benches against behavioural amplifiers with known answers; and every planted fault (`make
faults`). Every row must pass at the CI corners, on the schematic and after extraction, or be in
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
| rrio_amp | rail-to-rail I/O class-AB amplifier, common-gate compensation (one MIM Cc) | spec frozen (milestone 1); schematic, benches, layout (DRC 0 on both decks, LVS match, 0.02977 mm2) and planted faults done. Datasheet of commit eefc870 (5th iteration): all 20 rows pass over full PVT on the schematic; over mismatch (200 samples a row at its worst corner) 15 of 18 pass: Iq 155.6 uA, GM 9.76 dB and PSRR at DC 57.0 dB (mean -/+ 3 sigma) fail. After extraction at the CI corners 17 of 20 pass (GM 9.43 dB fails, noise not measured); over mismatch (50 samples) PM 57.1 deg, GM, Iq and enable fail. Not shown yet: post-layout full PVT, 200 post-layout samples, several cross-checks (`unmet.yaml`) | [datasheet](blocks/rrio_amp/datasheet.md), [design](blocks/rrio_amp/design.md), [hand analysis](blocks/rrio_amp/hand_report.md), [milestone 1](blocks/rrio_amp/milestone1.md) |
| ramp_gen | ramp of an 8-bit single-slope ADC: VBE/R bias (pnp_05v5, res_xhigh_po) charging a MIM capacitor, reset/start, buffered by rrio_amp; DNL/INL of every code from a behavioural converter driven by the simulated ramp | spec frozen (milestone 1); schematic, ramp bench and behavioural converter done; layout (rrio_amp placed as its own cell; DRC 0 on both decks, LVS match, 0.0586 mm2). Datasheet of commit 52adcba (mirror copies 2.5/20): all 15 rows pass over full PVT (81 corners) on the schematic; over mismatch (200 samples a row) 14 of 14 pass (slope spread 64.1 % at 3 sigma). After extraction the tt_27C_3v3 run failed (its disabled operating point failed every DC method), so the rows are not measured there; the other CI corners pass; over mismatch (20 samples) 13 of 14 pass, the slope spread not measured. Not shown yet: post-layout over full PVT and the rule's post-layout samples, planted faults, cross-checks (`unmet.yaml`) | [datasheet](blocks/ramp_gen/datasheet.md), [design](blocks/ramp_gen/design.md), [hand analysis](blocks/ramp_gen/hand_report.md), [milestone 1](blocks/ramp_gen/milestone1.md) |

## Speed

Every bench batches its analyses in one ngspice start (the loop-gain bench runs 3 common modes x
(op + 2 AC), the CM sweep 23, the swing bench 31 levels, Monte Carlo all its samples), and runs
go in parallel over the cores with a progress bar. ngspice is run single-threaded with a passive
OpenMP wait policy: its OpenMP threads otherwise spin against each other when several runs share
few cores (two runs on two cores went from 10 s to 6 minutes each). `make benchmark` times a
corner set. The committed rrio_amp datasheet's run (commit 811c8b1, 8 cores): **schematic, full
PVT + Monte Carlo, 363 ngspice starts: 414 s wall**, 2920 s of ngspice time of which 54 % went into
analyses (a start costs 3.7 s of library load); **post-layout at the CI corners, 25 starts: 476 s
wall**, 1887 s of ngspice time: the R+C extracted layout (about 2100 R and 1400 C) simulates 3-5x
slower than the schematic. ramp_gen's (commit f65e995, 4 cores, beside the amplifier's run):
schematic 81 corners 138 s, post-layout CI corners 149 s. A full post-layout PVT + Monte Carlo
datasheet run was tried on 2026-12-16: 69 of its 363 starts were done after ~18 minutes on 6 cores,
with the swing and Monte Carlo benches still ahead, i.e. several hours; it was stopped, so the
committed datasheets' post-layout columns are at the CI corners (an item of the unmet list).

CI (`.ci/run` = `make test`, fresh clone, empty HOME, `CI=true`, `taskset -c 0,1`, measured
2026-12-17 on commit fd923de: **209 tests, all passed, 1586 s of tests, 26.7 min in all** with
set-up and the unmet list printed at the end; the other six cores were partly busy, so the times
are an upper bound; `make test` prints the time per test module):

| test module (what it runs) | 2 cores |
|---|---|
| test_benches: rrio_amp's benches and spec check at the CI corners on the schematic and on the R+C extracted layout (layout built, DRC, LVS, PEX first), the ideal-amplifier benches | 1217 s |
| test_faults: 15 planted faults (3 schematic kinds, 4 layout kinds x 3 seeded places) | 162 s |
| test_ramp_tools: ramp_gen's spec check at its five CI corners, hand analysis, CLI | 62 s |
| test_bench_honesty: the benches on behavioural amplifiers that fail to settle, never cross 0 dB or -180 deg, fail at one common mode | 31 s |
| test_ngspice, test_hand_rrio, test_ramp_signoff, test_signoff, test_area_crosscheck, test_cli, test_dut, test_cg_bias, fast tier | about 115 s |
| **total** (with set-up) | **26.7 min**, within the 60-minute budget |

The layout view dominates: the swing bench steps 20 mV within 0.5 V of each rail (gap-free,
about 70 points), which on the extracted netlist costs several minutes per corner.

Monte Carlo of every row (committed datasheets, 2026-12-17): rrio_amp's schematic, 18 rows x 200
samples at 17 (bench, corner) pairs, **72 min wall on 8 cores** (23,357 s of ngspice time; the
swing bench is the largest share) after a 25-minute full-PVT run; its post-layout view, 16 rows x
50 samples at the CI corners' worst-corner set, 42 min (ramp_gen's run shared the machine).
ramp_gen's (commit 52adcba): schematic, 14 rows x 200 samples at 10 corners, 34 min on 5 cores
(9,812 s of ngspice time); post-layout, 20 samples at each, 68 min (17,533 s: about 75 s a sample,
10x the schematic's). Batching samples (20 a start)
cut the ngspice time 2.8x against one start a sample (measured on a 20-sample run of every
rrio_amp row: 4,784 s -> 1,710 s).

## Tree

```
Makefile                 the user's interface (make help)
pyproject.toml           the urvik package and its few dependencies
unmet.yaml               the unmet list: what is not met or not built (make test prints it)
.ci/run                  CI: make test
urvik/                   shared by every block
  cli.py                 `urvik env|spec|hand|milestone|check|datasheet|benchmark|run|drc|lvs|pex|signoff|faults|unmet|release`
  ngspice.py             batch runs, one folder each under build/, parallel, timeouts, error reading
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
  tools.py, report.py    tool/kit checks with version lines; atomic file writes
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
                         a session guard fails the run if any test changed a tracked file
build/                   everything generated (git-ignored; URVIK_BUILD=<folder> puts it elsewhere)
```

## Running a deck by hand

`urvik run <deck> --corners tt_27C_3v3,ss_125C_3v0 --param name=value` lays out
`build/runs/<deck>/<corner>/` with `corner.spice` (the kit's combined library section,
temperature, `vdd`), `params.spice`, `dut.spice` and `.spiceinit`; `cd` there and
`ngspice <deck>` to open it interactively. Every bench run leaves such a folder under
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
