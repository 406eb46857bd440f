# ovgate: draw -> DRC -> extract -> LVS -> simulate -> characterize -> views -> block
# `make` installs what is missing, builds and checks everything; `make test` runs the tests.
# Every public target makes sure the venv exists, then runs ONE inner make over the stamp
# files of its stages, so shared stages are never built twice at once under -j.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
OV := $(PY) -m ovgate
B := build
S := $(B)/stamp
J ?= $(shell nproc)
MAKEFLAGS += -j$(J) --no-print-directory
INNER = $(MAKE) -f $(firstword $(MAKEFILE_LIST))

# the outer make runs public targets one after another (their inner makes are parallel)
ifeq ($(MAKELEVEL),0)
.NOTPARALLEL:
endif

PUBLIC := all cells drc lvs xor lef block checks signoff study sim lib datasheets gates kit-compare icg-compare margins \
          montecarlo update-views orfs corners
.PHONY: setup test clean $(PUBLIC) $(addprefix _,$(PUBLIC))

all: setup
	@$(INNER) _all
$(filter-out all,$(PUBLIC)): setup
	@$(INNER) _$@

setup: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh $(PYTHON) $(VENV)
	@touch $@

# everything `make` builds first (the tests read it, and check that it left the committed
# reports unchanged); -k so that every failure shows up in pytest
test: setup
	-@$(INNER) -k _all
	@$(PY) -m pytest -n $(J) -q -rfE; rc=$$?; \
	  if [ $$rc = 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; exit $$rc

clean:
	rm -rf $(B)

ifneq ($(wildcard $(PY)),)
# cell lists come from the registry (the drawing scripts themselves)
CELLS := $(shell $(OV) list --names)
ROW := $(shell $(OV) list --names --kind logic,tie,tap,fill,decap,icg,latch,flop)
LVS_CELLS := $(shell $(OV) list --names --kind logic,tie,decap,study,icg,latch,flop)
LOGIC := $(shell $(OV) list --names --kind logic)
SEQ := $(shell $(OV) list --names --kind icg,latch,flop)
DRAW_SRC := $(wildcard ovgate/rules.py ovgate/geometry.py ovgate/template.py ovgate/devices.py ovgate/plan.py \
                       ovgate/draw.py ovgate/cells/*.py)
draw = $(addprefix $(S)/draw.,$(1))
# the two tt corner sessions of `sim` (characterization and constraint bisection of every cell,
# ~9 min each) are the longest tasks of `make`: the stages off that path yield the CPU to them
BG := nice -n 10
# a stage reruns when its own code changes, not only its cells
SIM_SRC := $(wildcard ovgate/sim/*.py)
CHAR_SRC := $(SIM_SRC) $(wildcard ovgate/char/*.py ovgate/templates/*)
# the checkers' code: the DRC stages (cells, array, blocks) rerun when it changes
DRC_SRC := $(wildcard ovgate/check/drc_*.py ovgate/magic.py ovgate/placement.py)
BLOCK_SRC := $(wildcard lib/*.lib blocks/*.tcl platform/ovgate/*.tcl ovgate/block/flow.py ovgate/block/gds.py \
                        ovgate/block/netlist.py ovgate/block/rtl.py ovgate/block/synth.py ovgate/check/lvs.py) $(DRC_SRC)

$(S)/draw.%: $(DRAW_SRC)
	@mkdir -p $(@D)
	$(OV) draw $* && touch $@
$(S)/drc.%: $(S)/draw.% $(S)/draw.ovgate__tap_1 $(DRC_SRC)
	$(OV) drc $* && touch $@
$(S)/ext.%: $(S)/draw.% ovgate/extract.py ovgate/magic.py
	$(OV) extract $* && touch $@
$(S)/lvs.%: $(S)/ext.% schematics/%.spice
	$(OV) lvs $* && touch $@
$(S)/xor.%: $(S)/draw.%
	$(OV) xor $* && touch $@
$(S)/array: $(call draw,$(CELLS)) $(DRC_SRC)
	$(OV) drc --array && touch $@
# views are regenerated into build/; `make update-views` installs them into lib/ to commit
$(S)/lef: $(call draw,$(ROW))
	$(OV) lef --out $(B)/lef/ovgate.lef && touch $@
$(S)/block: $(call draw,$(ROW)) lib/ovgate.lef $(BLOCK_SRC) $(wildcard blocks/rowcells/*)
	$(OV) block rowcells && touch $@
# issue 15: the latch array from RTL (Yosys, OpenROAD with CTS, sign-off, STA, gate-level simulation)
$(S)/latcharray: $(call draw,$(ROW)) lib/ovgate.lef lib/ovgate.v $(BLOCK_SRC) $(wildcard blocks/latcharray/*)
	$(OV) block latcharray && touch $@
# its transistor-level bench: ngspice on the Magic extraction (devices + capacitance), tt 0.5 V
$(S)/latcharray-spice: $(S)/latcharray ovgate/block/transistor.py ovgate/sim/ngspice.py
	$(BG) $(OV) block latcharray --spice && touch $@
$(S)/sim: $(addprefix $(S)/ext.,$(LVS_CELLS)) $(CHAR_SRC)
	$(OV) sim && $(OV) lib && touch $@
$(S)/datasheets: $(S)/sim ovgate/char/datasheet.py $(wildcard lib/ovgate__*.lib)
	$(OV) datasheets && touch $@
$(S)/gates: $(S)/sim ovgate/char/gates.py $(addprefix $(S)/drc.,$(SEQ)) $(addprefix $(S)/lvs.,$(SEQ))
	$(OV) gates && touch $@
$(S)/kit-compare: $(addprefix $(S)/ext.,$(LOGIC) ovgate__dfxtp_1) $(CHAR_SRC)
	$(BG) $(OV) kit-compare && touch $@
$(S)/icg-compare: $(addprefix $(S)/ext.,$(SEQ)) $(CHAR_SRC)
	$(BG) $(OV) icg-compare && touch $@
$(S)/margins: $(addprefix $(S)/ext.,$(SEQ)) $(CHAR_SRC)
	$(BG) $(OV) margins && touch $@
# not run by `make` or CI: 50 mismatch samples of each clock gate's lowest supply
$(S)/montecarlo: $(addprefix $(S)/ext.,$(SEQ)) $(CHAR_SRC)
	$(OV) montecarlo && touch $@
# not run by `make` or CI (issue 16): every Liberty cell at every sign-off corner into lib/, a few
# sessions at a time (the machine is shared); the tt corners are the sim stage's
CORNER_JOBS ?= 3
$(S)/corners: $(S)/sim $(addprefix $(S)/ext.,$(LVS_CELLS)) $(CHAR_SRC)
	$(BG) $(OV) corners --jobs $(CORNER_JOBS) --install && touch $@
$(S)/study: $(addprefix $(S)/ext.,ovgate__dnor8_conv ovgate__dnor8_cf) $(SIM_SRC) $(wildcard ovgate/study/*.py)
	$(BG) $(OV) study && touch $@

_cells: $(call draw,$(CELLS))
_drc: $(addprefix $(S)/drc.,$(CELLS)) $(S)/array
_lvs: $(addprefix $(S)/lvs.,$(LVS_CELLS))
_xor: $(addprefix $(S)/xor.,$(CELLS))
_lef: $(S)/lef
_block: $(S)/block $(S)/latcharray $(S)/latcharray-spice
_checks: _drc _lvs _xor _lef _block
_signoff:
	@$(INNER) _checks; rc=$$?; $(OV) signoff; exit $$rc
_study: $(S)/study
_sim _lib: $(S)/sim
_datasheets: $(S)/datasheets
_gates: $(S)/gates
_kit-compare: $(S)/kit-compare
_icg-compare: $(S)/icg-compare
_margins: $(S)/margins
_montecarlo: $(S)/montecarlo
_corners: $(S)/corners
# ORFS on platform/ovgate/ (slow; not part of `make` or CI); ORFS's own make decides what to redo in build/orfs/
_orfs: $(call draw,$(ROW)) $(S)/latcharray
	$(OV) orfs latcharray
# one inner make for everything, the study first: it is the longest stage and needs only the
# two dnor8 extractions, so it runs beside the checks; the sign-off report comes last either way
_all:
	@$(INNER) _study _checks _sim _datasheets _gates _kit-compare _icg-compare _margins; rc=$$?; $(OV) signoff; exit $$rc
# install the regenerated views into lib/ and datasheets/ (then commit them)
_update-views: $(S)/sim $(S)/lef
	$(OV) lib --install && $(OV) verilog && $(OV) spice && $(OV) datasheets --install && $(OV) lef
endif
