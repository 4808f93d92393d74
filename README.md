# URVIK

A verification kit for our own SKY130 analog IP in duty-cycled sensor front ends (power up for a
few microseconds, convert, shut down): hand analysis as code, benches over corners and mismatch,
every figure held against a written specification, layout sign-off and a generated datasheet.

```sh
make datasheet   # the main job: set up, characterise every block, write its datasheet
make test        # the test suite (fast tier + tool-backed tier); CI runs this
```

Both set themselves up on a fresh machine: a project-local `.venv` (Python 3.11; numpy,
matplotlib, PyYAML, rich, pytest) and a check that ngspice, xschem, magic, netgen, klayout and
`$PDK_ROOT/sky130A` are there, failing with one line that names what is missing. `make help`
lists the other targets (`spec`, `hand`, `test-fast`, `clean`); `JOBS=N` limits parallel runs.

## Blocks

| block | what | status | datasheet |
|---|---|---|---|
| rrio_amp | rail-to-rail I/O class-AB amplifier, common-gate compensation (one MIM Cc) | milestone 1: spec frozen from hand analysis | [datasheet](blocks/rrio_amp/datasheet.md), [hand analysis](blocks/rrio_amp/hand_report.md), [milestone 1](blocks/rrio_amp/milestone1.md) |

## Tree

```
Makefile                 the user's interface (make help)
pyproject.toml           the urvik package and its few dependencies
.ci/run                  CI: make test
urvik/                   shared by every block
  cli.py                 `urvik env|spec|hand|milestone|datasheet|run`
  ngspice.py             batch runs, one folder each under build/, parallel, timeouts, error reading
  corners.py             (process, temperature, supply)[, mismatch]: tt_27C_3v3 ...; ci and full sets
  spec.py                spec.yaml loading and validation, limits and margins
  milestone.py           milestone1.md: written once, then holds spec.yaml frozen
  handcalc.py            hand-analysis math: Pelgrom, loop metrics, eqs. (4)-(7) and the model with C1
  hand.py, datasheet.py  drivers: per-block hand analysis, datasheet writer
  tools.py, report.py    tool/kit checks with version lines; atomic file writes
blocks/rrio_amp/
  spec.yaml              the specification table (data): brief figure, limit, unit, condition, reason
  milestone1.md          frozen record of milestone 1 (generated once)
  sizing.yaml            device roles, sizes and currents (hand analysis and schematic)
  hand.py                the block's hand analysis; hand/tb_devices.spice its ngspice deck
  hand_report.md         generated hand analysis, per corner, with the planted-fault prediction
  design.md              design reasoning
  datasheet.md           generated
tests/                   test_*.py; cases/ holds inputs the project wrote (decks, malformed specs)
build/                   everything generated (git-ignored)
```

## Running a deck by hand

`urvik run <deck> --corners tt_27C_3v3,ss_125C_3v0 --param name=value` lays out
`build/runs/<deck>/<corner>/` with `corner.spice` (the kit's combined library section,
temperature, `vdd`), `params.spice`, `dut.spice` and `.spiceinit`; `cd` there and
`ngspice <deck>` to open it interactively.
