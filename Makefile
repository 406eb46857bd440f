# ovgate: draw -> DRC -> extract -> LVS -> simulate -> characterize -> views -> block
# `make` installs what is missing, builds and checks everything; `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
OV := $(PY) -m ovgate
B := build
J ?= $(shell nproc)
MAKEFLAGS += -j$(J) --no-print-directory

.PHONY: all setup cells drc lvs xor lef block study sim lib datasheets kit-compare update-views checks signoff test clean
all: signoff
	@$(MAKE) study sim datasheets kit-compare

setup: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh $(PYTHON) $(VENV)
	@touch $@

# cell lists come from the registry (the drawing scripts themselves)
CELLS = $(shell $(OV) list --names)
LVS_CELLS = $(shell $(OV) list --names --kind logic,tie,decap,study)
SRC := $(shell find ovgate -name '*.py' 2>/dev/null)

$(B)/stamp/draw.%: $(SRC) | setup
	@mkdir -p $(@D)
	$(OV) draw $* && touch $@
$(B)/stamp/drc.%: $(B)/stamp/draw.% $(B)/stamp/draw.ovgate__tap_1
	$(OV) drc $* && touch $@
$(B)/stamp/ext.%: $(B)/stamp/draw.%
	$(OV) extract $* && touch $@
$(B)/stamp/lvs.%: $(B)/stamp/ext.% schematics/%.spice
	$(OV) lvs $* && touch $@
$(B)/stamp/xor.%: $(B)/stamp/draw.%
	$(OV) xor $* && touch $@
$(B)/stamp/array: $(addprefix $(B)/stamp/draw.,$(CELLS))
	$(OV) drc --array && touch $@

# views are regenerated into build/; `make update-views` installs them into lib/ to commit
ROW_STAMPS = $(addprefix $(B)/stamp/draw.,$(shell $(OV) list --names --kind logic,tie,tap,fill,decap))
$(B)/stamp/lef: $(ROW_STAMPS)
	$(OV) lef --out $(B)/lef/ovgate.lef && touch $@
$(B)/stamp/block: $(ROW_STAMPS) lib/ovgate.lef $(wildcard lib/*.lib) $(wildcard blocks/rowcells/*)
	$(OV) block rowcells && touch $@
SIM_CELLS = $(shell $(OV) list --names --kind logic,tie,decap,study)
$(B)/stamp/sim: $(addprefix $(B)/stamp/ext.,$(SIM_CELLS))
	$(OV) sim && $(OV) lib && touch $@
$(B)/stamp/datasheets: $(B)/stamp/sim
	$(OV) datasheets && touch $@
$(B)/stamp/kit-compare: $(addprefix $(B)/stamp/ext.,$(shell $(OV) list --names --kind logic))
	$(OV) kit-compare && touch $@
sim lib: setup
	@$(MAKE) $(B)/stamp/sim
datasheets: setup
	@$(MAKE) $(B)/stamp/datasheets
kit-compare: setup
	@$(MAKE) $(B)/stamp/kit-compare
# install the regenerated views into lib/ and datasheets/ (then commit them)
update-views: setup
	@$(MAKE) $(B)/stamp/sim $(B)/stamp/lef
	$(OV) lib --install && $(OV) verilog && $(OV) datasheets --install && $(OV) lef

$(B)/stamp/study: $(addprefix $(B)/stamp/draw.,ovgate__dnor8_conv ovgate__dnor8_cf)
	$(OV) study && touch $@
study: setup
	@$(MAKE) $(B)/stamp/study
lef: setup
	@$(MAKE) $(B)/stamp/lef
block: setup
	@$(MAKE) $(B)/stamp/block

cells: setup
	@$(MAKE) $(addprefix $(B)/stamp/draw.,$(CELLS))
drc: setup
	@$(MAKE) $(addprefix $(B)/stamp/drc.,$(CELLS)) $(B)/stamp/array
lvs: setup
	@$(MAKE) $(addprefix $(B)/stamp/lvs.,$(LVS_CELLS))
xor: setup
	@$(MAKE) $(addprefix $(B)/stamp/xor.,$(CELLS))
checks: setup
	@$(MAKE) drc lvs xor lef block
signoff: setup
	@$(MAKE) checks; rc=$$?; $(OV) signoff; exit $$rc

# the checks build what the tests read; -k so that every failure shows up in pytest
test: setup
	-@$(MAKE) -k checks
	@$(PY) -m pytest -n $(J) -q -rfE; rc=$$?; \
	  if [ $$rc = 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; exit $$rc

clean:
	rm -rf $(B)
