# ----------------------------------------------------------------------------
# Makefile  Wicorr build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/wicorr.toml
BENCHES := dc tc regulation mismatch startup loop quiescent

.PHONY: all setup build test typical signoff check records clean

all: check

# ---- set-up ----------------------------------------------------------------
setup:
	bash scripts/setup.sh

# ---- build -----------------------------------------------------------------
# The core netlist is typed out by its generator, and the committed copy must match
build: layout
	mkdir -p build
	$(PYTHON) -m compileall -q wicorr
	$(PYTHON) circuits/gen_core.py build/wicorr_core.spice
	cmp build/wicorr_core.spice circuits/wicorr_core.spice

# ---- layout ----------------------------------------------------------------
# Magic keeps running at its prompt after a script error, so stdin is closed
# and the build fails on a missing cell rather than on magic's exit code.
LAYOUT_DIR := build/layout
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PNG := doc/wicorr_bank_layout.png

.PHONY: layout layout-png

layout:
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/wicorr_bank.mag $(LAYOUT_DIR)/wicorr_bank.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/wicorr_bank.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	test -s $(LAYOUT_DIR)/wicorr_bank.mag && test -s $(LAYOUT_DIR)/wicorr_bank.gds

layout-png: layout
	klayout -zz -rd gds=$(LAYOUT_DIR)/wicorr_bank.gds -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
		-rd png=$(LAYOUT_PNG) -r layout/wicorr_bank_png.py
	test -s $(LAYOUT_PNG)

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
# Every configuration in signoff/ is run whole. A failed one fails the target
# only after the others have run, so one log shows every verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "---- signoff run $$config ----"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: build test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ---- records ---------------------------------------------------------------
# Runs too long or too special for CI, kept in doc/records with the command that made them
RECORDS := doc/records

records: build
	mkdir -p $(RECORDS)
	cd benches/blocks && ngspice -b ota_headroom.sp > ../../build/ota_headroom.log 2>&1
	{ echo "# made by 'make records': ngspice -b benches/blocks/ota_headroom.sp (ss, res and cap high, 1.62 V, -40 C)"; \
	  grep -E '^[a-z_0-9]+ = ' build/ota_headroom.log; } > $(RECORDS)/ota_headroom_ss_cold.txt
	for supply in 1.62 1.98; do \
		signoff sim $(CONFIG) startup --corner tt --samples 30 --at temp=-40 --at vdd=$$supply \
			> build/startup_seeds_$$supply.log 2>&1 || exit 1; \
	done
	for supply in 1.62 1.98; do \
		echo "# made by 'make records': signoff sim $(CONFIG) startup --corner tt --samples 30 --at temp=-40 --at vdd=$$supply"; \
		grep -E '^(startup|row)' build/startup_seeds_$$supply.log; \
	done > $(RECORDS)/startup_seeds_cold.txt
	cd benches/blocks && ngspice -b startup_skew.sp > ../../build/startup_skew.log 2>&1
	{ echo "# made by 'make records': ngspice -b benches/blocks/startup_skew.sp (ss, res and cap high, 1.62 V, -40 C, zero-state start)"; \
	  grep -E '^(skew_v|dc_ua|last_below|last_above|end_ratio)' build/startup_skew.log; } > $(RECORDS)/startup_skew_ss_cold.txt
	signoff sim $(CONFIG) dc --corner tt --at temp=-40,27,125 --at vdd=1.62 > build/dc_temps.log 2>&1
	signoff sim $(CONFIG) tc --corner tt --at vdd=1.62 > build/tc_tt.log 2>&1
	{ echo "# made by 'make records': dc bench at .temp -40, 27 and 125 C against the tc bench's .dc temp sweep, tt, 1.62 V"; \
	  grep -E '^dc tt' build/dc_temps.log; \
	  $(PYTHON) -m wicorr.sweep_points build/signoff/wicorr.sim.tc/spec/tc/tt_vdd_1.62/tc.dat -40 25 30 125; } \
	  > $(RECORDS)/dc_temp_against_op.txt

clean:
	rm -rf build
