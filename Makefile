# Rione-trim

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
export PATH := $(BIN):$(PATH)
export PIP_CACHE_DIR := $(abspath build/pip-cache)
export MPLCONFIGDIR := $(abspath build/matplotlib)

# the drawn cells run beside the models configuration, whose benches take most of the time
CELLS := signoff/ota1.toml signoff/res1_caps.toml signoff/trimbank.toml
CONFIGS := $(CELLS) signoff/rione.toml
DRAWN := ota1 res1_caps trimbank
GDS := $(DRAWN:%=build/gds/%.gds)
BENCH ?= mod
CORNER ?= tt
RUN ?= build/signoff/rione

.PHONY: all venv layout plots test signoff unit blocks pending demo sim crossed datasheet sweep clean

all: venv layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input -r requirements.txt
	touch $@

# Drawn cells of the first resonator, from the klayout.db script
layout: $(GDS)

$(GDS) &: venv layout/*.py
	$(BIN)/python -m layout.res1 --out build/gds

# Pictures of the drawn cells for the docs
plots: venv
	$(BIN)/python -m layout.res1 --out build/gds --plots docs/plots

# CI: every configuration whole, the project's own tests, the pending list, wall and CPU time
test: venv layout
	@start=$$(date +%s); status=0; mkdir -p build; rm -f build/status-* build/time-*.log; \
	echo "== drawn cells, block benches and unit tests, beside signoff/rione.toml"; \
	( for config in $(CELLS); do \
	    name=$$(basename $$config .toml); \
	    /usr/bin/time -f "== $$config: %e s wall, %U s user and %S s system CPU" -o build/time-$$name.log \
	      signoff run $$config > build/test-$$name.log 2>&1; \
	    echo $$? > build/status-$$name; \
	  done ) & cells=$$!; \
	( $(MAKE) --no-print-directory blocks > build/blocks.log 2>&1; echo $$? > build/status-blocks ) & blocks=$$!; \
	( $(BIN)/python -m pytest -q tests > build/unit.log 2>&1; echo $$? > build/status-unit ) & unit=$$!; \
	echo "== signoff run signoff/rione.toml"; \
	/usr/bin/time -f "== signoff/rione.toml: %e s wall, %U s user and %S s system CPU" -o build/time-rione.log \
	  signoff run signoff/rione.toml || status=1; \
	wait $$cells $$blocks $$unit; \
	for config in $(CELLS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test-$$name.log; \
	  test "$$(cat build/status-$$name)" = 0 || status=1; \
	done; \
	echo "== block benches"; cat build/blocks.log; test "$$(cat build/status-blocks)" = 0 || status=1; \
	echo "== unit tests"; cat build/unit.log; test "$$(cat build/status-unit)" = 0 || status=1; \
	for config in $(CONFIGS); do cat build/time-$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CI time: $$(( $$(date +%s) - start )) s wall on $$(nproc) cores"; \
	times > build/times.log; \
	tail -n 1 build/times.log | awk '{print "== CI CPU time (user, system of all children): " $$1 ", " $$2}'; \
	exit $$status

signoff: venv layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

unit: venv
	$(BIN)/python -m pytest -q tests

# Benches that print figures with no locked row: switch voltages (bootsw), gaps and skew (clkgen),
# register margins (quant), at the corners where each is hardest
blocks: venv layout
	@mkdir -p build
	@for run in bootsw:tt bootsw:ff_cold clkgen:ff_cold clkgen:ss_hot quant:tt quant:ff_cold; do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "-- $$bench at $$corner"; \
	  signoff sim signoff/rione.toml $$bench --corner $$corner --samples 0 --out build/blocks/$$bench-$$corner \
	    > build/blocks-$$bench-$$corner.log 2>&1 || { cat build/blocks-$$bench-$$corner.log; exit 1; }; \
	  grep -E "^$$bench $$corner:" build/blocks-$$bench-$$corner.log | tr ',' '\n' | grep -vE "^ *(edge|at|check)_" ; \
	done

pending:
	@cat signoff/pending

# One bench at one corner while designing: make sim BENCH=stab CORNER=ss_hot
sim: venv layout
	signoff sim signoff/rione.toml $(BENCH) --corner $(CORNER) --samples 0

# Each block's shortest bench once at the crossings of the specification's ranges (docs/crossed.md)
crossed: venv layout
	@for corner in ss_cold_high_supply ff_hot_low_supply sf fs ss_cold_passives_low ff_cold_passives_high; do \
	  for bench in bootsw clkgen quant stab settle; do \
	    echo "-- $$bench at $$corner"; \
	    signoff sim sweeps/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner \
	      > build/crossed-$$bench-$$corner.log 2>&1 || echo "$$bench at $$corner: the run failed, see build/crossed-$$bench-$$corner.log"; \
	    grep -E "^$$bench $$corner:" build/crossed-$$bench-$$corner.log; \
	  done; \
	done
	$(BIN)/python -m rione.crossed build docs/crossed-figures.md

# Whole modulator at typical and its spectrum
demo: venv layout
	signoff sim signoff/rione.toml mod --corner tt --samples 0 --out build/demo/run
	$(BIN)/python -m rione.plots spectrum build/demo/run/spec/mod/tt build/demo/spectrum.png "extracted first resonator, tt, make demo"

# Datasheet from a finished sign-off run: make datasheet RUN=build/signoff/rione
datasheet: venv
	$(BIN)/python -m rione.datasheet $(RUN) docs

# The model's SNDR against input level from a finished sign-off run: make sweep RUN=build/signoff/rione
sweep: venv
	$(BIN)/python -m rione.sweep $(RUN) docs

clean:
	rm -rf build
