# ----------------------------------------------------------------------------
# Makefile  Wicorr build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/wicorr.toml
BENCHES := dc tc regulation mismatch startup loop quiescent

.PHONY: all setup build test typical signoff check clean

all: check

# ---- set-up ----------------------------------------------------------------
setup:
	bash scripts/setup.sh

# ---- build -----------------------------------------------------------------
# The core netlist is typed out by its generator, and the committed copy must match
build:
	mkdir -p build
	$(PYTHON) -m compileall -q wicorr
	$(PYTHON) circuits/gen_core.py build/wicorr_core.spice
	cmp build/wicorr_core.spice circuits/wicorr_core.spice

# ---- tests -----------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- typical corner --------------------------------------------------------
typical: build
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1 || exit 1; \
	done
	@head -2 build/signoff/wicorr.sim.dc/spec/table.md
	@for bench in $(BENCHES); do \
		grep '| tt' build/signoff/wicorr.sim.$$bench/spec/table.md | grep -v 'not measured'; \
	done; true

# ---- sign-off --------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

check: build test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
