# Rione-trim

PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
export PATH := $(BIN):$(PATH)
export PIP_CACHE_DIR := $(abspath build/pip-cache)
export MPLCONFIGDIR := $(abspath build/matplotlib)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= mod
CORNER ?= tt

.PHONY: all venv test signoff unit blocks pending demo sim clean

all: venv

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input -r requirements.txt
	touch $@

# CI: every configuration whole, the project's own tests, the pending list
test: venv
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== block benches without locked rows"; \
	$(MAKE) --no-print-directory blocks || status=1; \
	echo "== unit tests"; \
	$(BIN)/python -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CI time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	exit $$status

signoff: venv
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

unit: venv
	$(BIN)/python -m pytest -q tests

# Benches that print figures with no locked row: switch voltages (bootsw), gaps and skew (clkgen),
# register margins (quant), at the corners where each is hardest
blocks: venv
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
sim: venv
	signoff sim signoff/rione.toml $(BENCH) --corner $(CORNER) --samples 0

# Whole modulator at typical and its spectrum
demo: venv
	signoff sim signoff/rione.toml mod --corner tt
	$(BIN)/python -m rione.plots spectrum build/signoff/rione.sim.mod/spec/mod/tt build/demo/spectrum.png "schematic, tt, make demo"

clean:
	rm -rf build
