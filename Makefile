# Cadmux build: layouts, abstracts, extraction and the test run
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/cadmux.toml

# Cells to build or extract; empty means the whole library
CELLS ?=

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

# pytest exits with 5 when it collects no tests, which must fail as well
PYTEST = $(PY) -m pytest -q || (status=$$?; \
  [ $$status -ne 5 ] || echo "pytest collected no tests" >&2; exit $$status)

# Runs step $(2) under the name $(1), prints its time and keeps its exit status
timed = set -o pipefail; start=$$(date +%s); status=0; $(2) || status=$$?; \
  echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv gds lef extract kit-extract rules sweep sweep-config detff-study detff-sizing switch block block-runs \
  test pytest signoff clean

all: gds extract block

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/.done

# The library's LEF needs every cell, so a build of some cells leaves it alone
gds: venv
	$(PY) -m cadmux.build --out build/gds $(CELLS)
ifeq ($(strip $(CELLS)),)
	$(PY) -m cadmux.lef --out build/lef/cadmux7t.lef
endif

lef:
	$(MAKE) --no-print-directory gds CELLS=
	cp build/lef/cadmux7t.lef views/lef/cadmux7t.lef

extract: gds
	signoff extract $(CONFIG) $(CELLS)

# sg13g2_dfrbp_1 extracted from the kit's layout, as signoff's benches take it
kit-extract:
	signoff extract $(CONFIG) sg13g2_dfrbp_1 --to build/kit

rules: venv
	$(PY) -m cadmux.rules --out tech/sg13g2_rules.toml

# Variants at the ends and middle of every PCell range, judged by signoff/sweep.toml
sweep: venv
	$(PY) -m cadmux.sweep --out build/sweep

sweep-config: venv
	$(PY) -m cadmux.sweep --config signoff/sweep.toml

# DETFF_X1 topology study: column plan, pulse widths, ideal handover and crossed enables
detff-study: venv
	$(PY) -m cadmux.cells.detff
	$(PY) -m cadmux.detff_study pulse
	$(PY) -m cadmux.detff_study handover
	$(PY) -m cadmux.detff_study crossed

# DETFF_X1 sizing study: every candidate through the comparison, energy and topology benches,
# beside the extracted sg13g2_dfrbp_1 and INV_X1 (JOBS= runs in parallel)
detff-sizing: kit-extract
	$(MAKE) --no-print-directory extract CELLS=INV_X1
	$(PY) -m cadmux.detff_sizing --rst $(if $(JOBS),--jobs $(JOBS))

# Switch-level check of every cell schematic with transistors
switch: venv
	$(PY) -m cadmux.checks.switch cells/INV_X1.cdl
	$(PY) -m cadmux.checks.switch cells/EINV_X1.cdl --three-state Y
	$(PY) -m cadmux.checks.switch cells/DETFF_X1.cdl --accept cadmux/checks/gaps.toml
	$(PY) -m cadmux.checks.switch cells/MUX2_X1.cdl --accept cadmux/checks/gaps.toml

# Routed block and two empty cores, each in its own run folder under build/block
KIT := $(PDK_ROOT)/$(PDK)
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map
BLOCK_THREADS ?= 1
BLOCK_SEED ?= 1
BLOCK_RUNS := row_block empty_36 empty_80

row_block_SETTINGS := NETLIST=block/row_block.v CORE_WIDTH=40 UTILISATION=65
empty_36_SETTINGS := CORE_WIDTH=36 ROWS=8
empty_80_SETTINGS := CORE_WIDTH=80 ROWS=8
row_block_CELLS := INV_X1 EINV_X1 MUX2_X1 TAP FILL1 FILL2
empty_36_CELLS := TAP FILL1 FILL2
empty_80_CELLS := TAP FILL1 FILL2
empty_36_TIES := --empty
empty_80_TIES := --empty
row_block_LANDINGS := build/block/row_block/landings.txt

# OpenROAD's CPU time goes into the log, so the flow's cost is read in core-minutes
block-run-%:
	@rm -rf build/block/$*; mkdir -p build/block/$*
	@set -o pipefail; export BLOCK=$* RUN_DIR=build/block/$* THREADS=$(BLOCK_THREADS) \
	  SEED=$(BLOCK_SEED) TECH_LEF=$(TECH_LEF) CELL_LEF=views/lef/cadmux7t.lef $($*_SETTINGS); \
	  TIMEFORMAT="flow cpu: %U s user, %S s system, %R s wall"; \
	  { time openroad -no_init -exit block/flow.tcl; } > build/block/$*/flow.log 2>&1 \
	  || { tail -20 build/block/$*/flow.log; echo "block $*: the flow failed, see build/block/$*/flow.log" >&2; exit 1; }
	@grep -E "^(flow|#stdCell|\[INFO DRT-0199\])" build/block/$*/flow.log
	$(PY) block/merge_gds.py build/block/$*/final.def --top $* --map $(LAYER_MAP) \
	  --lef $(TECH_LEF) --lef views/lef/cadmux7t.lef $(foreach cell,$($*_CELLS),--gds build/gds/$(cell).gds) \
	  --out build/block/$*/final.gds
	set -o pipefail; $(PY) -m cadmux.ties build/block/$*/final.def --lef views/lef/cadmux7t.lef --gds-dir build/gds \
	  $($*_TIES) | tee build/block/$*/ties.txt
	$(if $($*_LANDINGS),set -o pipefail; $(PY) -m cadmux.landings build/block/$*/final.gds --top $* | tee $($*_LANDINGS))

block-runs: $(addprefix block-run-,$(BLOCK_RUNS))

block: gds
	@$(MAKE) --no-print-directory block-runs

pytest: venv
	@$(PYTEST)

signoff:
	$(MAKE) --no-print-directory gds CELLS=
	signoff run $(CONFIG)

test:
	@$(call timed,venv,$(MAKE) --no-print-directory venv)
	@$(call timed,gds,$(MAKE) --no-print-directory gds CELLS=)
	@$(call timed,block,$(MAKE) --no-print-directory block-runs)
	@$(call timed,pytest,$(PYTEST))
	@mkdir -p build; $(call timed,signoff run row block,signoff run signoff/row_block.toml | tee build/signoff-row-block.out)
	@$(call timed,signoff run,signoff run $(CONFIG) | tee build/signoff.out)
	@$(call timed,sweep,$(MAKE) --no-print-directory sweep)
	@$(call timed,signoff run sweep,signoff run signoff/sweep.toml | tee build/signoff-sweep.out)

clean:
	rm -rf build
