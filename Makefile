# Drokeep.  `make` builds the library's columns, gives them every view and their routed block and prints
# a table per column; `make test` runs every check and ends with the wall time of each step.  Both set
# up the Python venvs first.  Steps run in parallel where they do not share a run folder (one folder per
# step, cell and corner under build/); JOBS cores in all (default: nproc).
SHELL := /bin/bash
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

NPROC := $(shell nproc)
JOBS ?= $(NPROC)
MAKEFLAGS += -j$(JOBS) --no-print-directory
# test files run side by side (pytest-xdist, one file per worker)
TEST_JOBS ?= $(JOBS)
TESTS ?= tests

# the library's columns (specs/<column>.yaml), every one with every view, all in one block
COLUMNS ?= col4_conv col8_conv col16_conv col20_conv col32_conv
SPECS := $(COLUMNS:%=specs/%.yaml)
BUILD ?= build
VENV ?= .venv
SYSPY ?= python3
PY := $(VENV)/bin/python
# pinned Python packages (the EDA tools and the kit are taken from the machine, see README.md)
PINS := gdstk==1.0.2 klayout==0.30.12 numpy==2.4.6 PyYAML==6.0.5 pytest==9.2.0 pytest-xdist==3.8.0
# klayout-pex (the lower-bound extractor beside Magic) wants Python 3.12 or newer: a venv of its own
# from Debian's python3 (3.13)
KPEX_VENV ?= .kpex
KPEX_PY ?= /usr/bin/python3
KPEX_PINS := klayout-pex==0.6.12 klayout==0.30.12
export DROKEEP_KPEX := $(abspath $(KPEX_VENV))/bin/kpex

# every ngspice run: the SG13G2 models, one thread; Yosys's abc hangs with a long TMPDIR
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export TMPDIR := /tmp
export DROKEEP_BUILD := $(abspath $(BUILD))

DKL := $(PY) -m drokeep $(SPECS:%=--spec %) --out $(BUILD)
ST := $(BUILD)/stamp
CORNERS := typ slow
# every recipe that does a step's work runs under `$(TIMED) <step> --`, which appends its start and end
# to TIMES; `make test` prints the wall time of each step from it at the end
TIMES := $(BUILD)/times.tsv
TIMED := $(PY) -m drokeep.steptime $(TIMES)

CORE_SRC := $(wildcard drokeep/__init__.py drokeep/rules.py drokeep/kit.py drokeep/spec.py \
              drokeep/template.py drokeep/netlist.py cdl/*.cdl) $(SPECS)
LAYOUT_SRC := $(wildcard drokeep/layout/*.py)
CHAR_SRC := $(wildcard drokeep/char/*.py)
VIEWS_SRC := $(wildcard drokeep/views/*.py)
FLOW_SRC := $(wildcard drokeep/flow/*.py drokeep/flow/*/* )

.PHONY: all test test-steps setup build abut drc lvs pex vectors bench char lib views block xor figures \
        pytest clean help

## all: build the columns, sign them off, measure them, give them every view and their block
all: views block xor drc lvs vectors bench
	@$(MAKE) figures

## test: build and characterize what the tests need, then run every test (pytest); ends with the
## wall time of each step
# (never the committed views: the tests compare them with freshly regenerated ones)
test: | setup
	@mkdir -p $(BUILD) && rm -f $(TIMES)
	@rc=0; $(MAKE) test-steps || rc=$$?; $(PY) -m drokeep.steptime $(TIMES) --report; exit $$rc
test-steps: build abut pex char
	@$(MAKE) pytest

# exit 5 (no test collected) is a failure like any other
pytest: | setup
	@rc=0; $(TIMED) pytest -- $(PY) -m pytest $(TESTS) -q -p no:cacheprovider --durations=20 \
	  $(if $(filter-out 0 1,$(TEST_JOBS)),-n $(TEST_JOBS) --dist loadfile) $(PYTEST_ARGS) || rc=$$?; \
	if [ $$rc = 5 ]; then echo "pytest: no test ran (exit 5): failing"; fi; exit $$rc

## setup: the venvs with the pinned packages (reinstalls only when the pins change)
setup: $(VENV)/pins.txt $(KPEX_VENV)/pins.txt

$(KPEX_VENV)/pins.txt: FORCE
	@test -x $(KPEX_VENV)/bin/python || $(KPEX_PY) -m venv $(KPEX_VENV)
	@echo '$(KPEX_PINS)' | cmp -s - $@ || { $(KPEX_VENV)/bin/python -m pip install -q \
	  --disable-pip-version-check $(KPEX_PINS) && echo '$(KPEX_PINS)' > $@ \
	  && echo "setup: $(KPEX_VENV) with $(KPEX_PINS)"; }

$(VENV)/pins.txt: FORCE
	@test -x $(PY) || $(SYSPY) -m venv $(VENV)
	@echo '$(PINS)' | cmp -s - $@ || { $(PY) -m pip install -q --disable-pip-version-check $(PINS) \
	  && echo '$(PINS)' > $@ && echo "setup: $(VENV) with $(PINS)"; }

FORCE:

# cell names come from the specs (slices once, in order, then the columns)
ifeq ($(filter clean help setup,$(MAKECMDGOALS)),)
-include $(BUILD)/cells.mk
endif
$(BUILD)/cells.mk: $(CORE_SRC) drokeep/cli.py | $(VENV)/pins.txt
	@mkdir -p $(@D)
	@$(PY) -c 'from drokeep import spec, cli; s = [spec.load(p) for p in "$(SPECS)".split()]; \
	  print("CELLS :=", *cli.cell_names(s)); print("ARRAY :=", cli.ARRAY)' > $@

## build: GDS of every slice and column (build/gds), their CDLs (build/cdl)
build: $(ST)/build
$(ST)/build: $(CORE_SRC) $(LAYOUT_SRC) | $(VENV)/pins.txt
	@mkdir -p $(BUILD)
	$(TIMED) build -- $(DKL) build
	@mkdir -p $(@D) && touch $@

## abut: the abutment array of every column (build/gds/dk_abut.gds)
abut: $(ST)/abut
$(ST)/abut: $(ST)/build drokeep/layout/abut.py
	$(TIMED) abut -- $(DKL) abut
	@touch $@

## drc: kit DRC of every cell (deep), every column and the abutment array also flat
drc: $(foreach c,$(CELLS) $(ARRAY),$(ST)/drc-$(c)) $(foreach c,$(COLUMNS:%=dk_%) $(ARRAY),$(ST)/drcflat-$(c))
$(ST)/drc-%: $(ST)/abut drokeep/signoff/drc.py
	$(TIMED) drc -- $(DKL) drc --cell $* --jobs 1
	@touch $@
$(ST)/drcflat-%: $(ST)/abut drokeep/signoff/drc.py
	$(TIMED) drc -- $(DKL) drc --cell $* --flat --jobs 1
	@touch $@

## lvs: kit LVS of every cell against its CDL (the written schematic, cdl/)
lvs: $(foreach c,$(CELLS),$(ST)/lvs-$(c))
$(ST)/lvs-%: $(ST)/build drokeep/signoff/lvs.py
	$(TIMED) lvs -- $(DKL) lvs --cell $*
	@touch $@

## pex: each column's extracted netlists, Magic and klayout-pex (build/pex)
pex: $(foreach c,$(COLUMNS),$(ST)/pex-$(c))
$(ST)/pex-%: $(ST)/build $(wildcard drokeep/signoff/pex.py) | $(KPEX_VENV)/pins.txt
	$(TIMED) pex -- $(PY) -m drokeep --spec specs/$*.yaml --out $(BUILD) pex
	@touch $@

## vectors: each column's vector set in ngspice at each corner against the Verilog model
vectors: $(foreach c,$(COLUMNS),$(foreach k,$(CORNERS),$(ST)/vectors-$(c)-$(k)))
# (after views: the Verilog model of every column is written there)
define COLUMN_VECTORS
$(ST)/vectors-$(1)-%: $(ST)/pex-$(1) $(ST)/views $(CHAR_SRC)
	$(TIMED) vectors -- $(PY) -m drokeep --spec specs/$(1).yaml --out $(BUILD) vectors --corner $$*
	@touch $$@
endef
$(foreach c,$(COLUMNS),$(eval $(call COLUMN_VECTORS,$(c))))

## bench: each column's figures beside its targets (doc/performance.md)
bench: $(ST)/bench
$(ST)/bench: $(foreach c,$(COLUMNS),$(ST)/pex-$(c)) $(CHAR_SRC)
	$(TIMED) bench -- $(DKL) bench --jobs $(JOBS)
	@touch $@

## char: every column characterized at both corners in one ngspice pool (build/char), the Liberty
## regenerated under build/lib (the tests compare it with the committed lib/)
char: $(ST)/char
$(ST)/char: $(foreach c,$(COLUMNS),$(ST)/pex-$(c)) $(CHAR_SRC)
	$(TIMED) char -- $(DKL) char --jobs $(JOBS)
	@touch $@

## lib: the committed Liberty files (lib/, every column, one file per corner) from the char runs
lib: $(ST)/lib
$(ST)/lib: $(ST)/char
	$(TIMED) lib -- $(DKL) lib
	@touch $@

## views: LEF, Verilog, the datasheets and their index (lef/, verilog/, doc/), written only on change
views: $(ST)/views
$(ST)/views: $(ST)/build $(ST)/lib $(VIEWS_SRC)
	$(TIMED) views -- $(DKL) views
	@touch $@

## block: the ORFS block with every column beside kit flip-flops and latches (build/block)
block: $(ST)/block
# after the columns' own DRC and LVS: the block routes signed-off macros, and ORFS gets the cores alone
$(ST)/block: $(ST)/views $(FLOW_SRC) specs/block.yaml | drc lvs
	$(TIMED) block -- $(DKL) block --jobs $(JOBS)
	@touch $@

## xor: no cell of ours equals a kit cell (Activ/GatPoly/Metal1 XOR)
xor: $(ST)/xor
$(ST)/xor: $(ST)/build drokeep/signoff/xor.py
	$(TIMED) xor -- $(DKL) xor
	@touch $@

## figures: print a table per column from what the steps left
figures: | setup
	@$(DKL) figures

## clean: remove build/ (the venv stays)
clean:
	rm -rf $(BUILD)

help:
	@grep -E '^## ' Makefile | sed 's/^## /make /'
