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

.PHONY: all venv gds lef extract rules sweep sweep-config detff-study switch test pytest signoff clean

all: gds extract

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

# Switch-level check of every cell schematic with transistors
switch: venv
	$(PY) -m cadmux.checks.switch cells/INV_X1.cdl
	$(PY) -m cadmux.checks.switch cells/EINV_X1.cdl --three-state Y
	$(PY) -m cadmux.checks.switch cells/DETFF_X1.cdl --accept cadmux/checks/gaps.toml
	$(PY) -m cadmux.checks.switch cells/MUX2_X1.cdl --accept cadmux/checks/gaps.toml

pytest: venv
	@$(PYTEST)

signoff:
	$(MAKE) --no-print-directory gds CELLS=
	signoff run $(CONFIG)

test:
	@$(call timed,venv,$(MAKE) --no-print-directory venv)
	@$(call timed,gds,$(MAKE) --no-print-directory gds CELLS=)
	@$(call timed,pytest,$(PYTEST))
	@mkdir -p build; $(call timed,signoff run,signoff run $(CONFIG) | tee build/signoff.out)
	@$(call timed,sweep,$(MAKE) --no-print-directory sweep)
	@$(call timed,signoff run sweep,signoff run signoff/sweep.toml | tee build/signoff-sweep.out)

clean:
	rm -rf build
