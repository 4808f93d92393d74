# URVIK: the user's interface. `make help` lists the targets.
# Everything installs itself into .venv (project-local) and writes under build/ (git-ignored).

SHELL   := /bin/bash
PYTHON  ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
URVIK   := $(VENV)/bin/urvik
PYTEST  := $(VENV)/bin/pytest
JOBS    ?=
BLOCKS  := rrio_amp ramp_gen
# blocks with a layout (a Magic script): sign-off and post-layout views
LAYOUT_BLOCKS := $(foreach b,$(BLOCKS),$(if $(wildcard blocks/$(b)/mag/$(b).tcl),$(b)))
# blocks with planted faults (blocks/<b>/faults.py names its devices and rows; urvik/faults.py plants them)
FAULT_BLOCKS  := $(foreach b,$(BLOCKS),$(if $(wildcard blocks/$(b)/faults.py),$(b)))
J       := $(if $(JOBS),-j $(JOBS),)

.PHONY: help setup env spec hand check mismatch datasheet benchmark test test-fast clean drc lvs pex signoff layout-tcl faults unmet release

help:  ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 14

setup: $(VENV)/.installed  ## create .venv and install the kit (idempotent)

$(VENV)/.installed: pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "urvik needs Python 3.11, found " + sys.version.split()[0] + " at $(PYTHON)")'
	@test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

env: setup  ## check ngspice, xschem, magic, netgen, klayout and the sky130A kit (PDK_ROOT)
	@$(URVIK) env

spec: env  ## validate and print every block's specification table
	@for b in $(BLOCKS); do $(URVIK) spec $$b || exit $$?; done

hand: env  ## hand analysis of every block (figures per corner, hand_report.md)
	@for b in $(BLOCKS); do $(URVIK) $(J) hand $$b || exit $$?; done

check: env  ## spec check at the CI corners (CORNERS=full: full PVT + MC; VIEW=layout: extracted layout)
	@for b in $(BLOCKS); do $(URVIK) $(J) check $$b --corners $(or $(CORNERS),ci) --view $(or $(VIEW),schematic) || exit $$?; done

mismatch: env  ## every row over mismatch at its worst corner of the committed datasheet (SAMPLES=n, ROWS=a,b, VIEW=layout)
	@for b in $(BLOCKS); do $(URVIK) $(J) mismatch $$b --view $(or $(VIEW),schematic) $(if $(SAMPLES),--samples $(SAMPLES),) \
	  $(if $(ROWS),--rows $(ROWS),) || exit $$?; done

benchmark: env  ## every view's full PVT timed, the datasheet job's cost estimated (VIEW=schematic|layout)
	@$(URVIK) $(J) benchmark $(BLOCKS) --corners $(or $(CORNERS),full) --view $(or $(VIEW),both)

datasheet: env  ## the main job: characterise every block and write its datasheet
	@for b in $(BLOCKS); do $(URVIK) $(J) datasheet $$b || exit $$?; done

drc: env  ## build every block's layout; DRC with Magic drc(full) and the KLayout deck; area
	@for b in $(LAYOUT_BLOCKS); do $(URVIK) drc $$b || exit $$?; done

lvs: env  ## build every block's layout and compare it with the schematic (netgen)
	@for b in $(LAYOUT_BLOCKS); do $(URVIK) lvs $$b || exit $$?; done

pex: env  ## R+C extracted netlist of every block's layout (build/<b>/signoff/<b>_pex.spice)
	@for b in $(LAYOUT_BLOCKS); do $(URVIK) pex $$b || exit $$?; done

signoff: env  ## layout sign-off of every block: build, DRC (both decks), LVS, PEX, area
	@for b in $(LAYOUT_BLOCKS); do $(URVIK) signoff $$b || exit $$?; done

faults: env  ## plant schematic and layout faults on copies; fails unless every one is caught
	@for b in $(FAULT_BLOCKS); do $(URVIK) $(J) faults $$b || exit $$?; done

layout-tcl: setup  ## regenerate blocks/*/mag/<b>.tcl from the schematics and <b>.mag from a fresh build of it (needs xschem and magic)
	@for b in $(LAYOUT_BLOCKS); do $(VENV)/bin/python blocks/$$b/mag/gen_layout.py || exit $$?; \
	  $(VENV)/bin/python -c 'import sys; from urvik import signoff; signoff.build(sys.argv[1], copy_back=True)' $$b \
	  || exit $$?; echo "blocks/$$b/mag/$$b.mag: the top cell of a fresh build"; done

test: env  ## the whole test suite (fast tier and tool-backed tier); ends by printing the unmet list
	@rc=0; $(PYTEST) -q || rc=$$?; echo; $(URVIK) unmet || { [ $$rc -ne 0 ] || rc=1; }; exit $$rc

unmet: setup  ## print the unmet list (what is not met or not built); fails if it is not true to the data
	@$(URVIK) unmet

release: env  ## tag TAG=<name> with the datasheets; refused while the unmet list holds an item not out of reach
	@test -n "$(TAG)" || { echo "make release: give TAG=<name>" >&2; exit 2; }
	@$(URVIK) release $(TAG)

test-fast: setup  ## only the tests that need no EDA tool
	@$(PYTEST) -q -m "not tools"

clean:  ## remove build/ (runs, reports, layouts)
	rm -rf build
