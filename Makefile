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

# ---- mismatch records ------------------------------------------------------
# Contributions by device group, 200 fixed-seed samples of the tc and mismatch
# benches, and the headroom at every corner. The 200-sample runs take about
# 15 minutes on three cores.
MISMATCH := benches/mismatch/contrib.toml
JOBS     ?= 3

.PHONY: mismatch-records

mismatch-records: build
	mkdir -p $(RECORDS)
	signoff sim $(MISMATCH) contrib --corner tt -j $(JOBS) > build/mismatch_contrib.log 2>&1
	{ echo "# made by 'make mismatch-records': signoff sim $(MISMATCH) contrib --corner tt -j $(JOBS)"; \
	  $(PYTHON) -m wicorr.contrib --table build/signoff/contrib.sim.contrib/spec/contrib/tt; } \
	  > $(RECORDS)/mismatch_contributions_tt.txt
	signoff sim $(CONFIG) tc --corner tt --samples 200 -j $(JOBS) > build/mismatch_tc_200.log 2>&1
	{ echo "# made by 'make mismatch-records': signoff sim $(CONFIG) tc --corner tt --samples 200 -j $(JOBS)"; \
	  echo "# box TC of the worst of the four outputs in each sample, 1.8 V"; \
	  $(PYTHON) -m wicorr.samples tc build/signoff/wicorr.sim.tc/spec/tc; } \
	  > $(RECORDS)/mismatch_tc_200_tt.txt
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j $(JOBS) > build/mismatch_current_200.log 2>&1
	{ echo "# made by 'make mismatch-records': signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j $(JOBS)"; \
	  echo "# untrimmed current, the mean of the four outputs in each sample"; \
	  $(PYTHON) -m wicorr.samples mismatch build/signoff/wicorr.sim.mismatch/spec/mismatch; } \
	  > $(RECORDS)/mismatch_current_200_tt.txt
	for corner in tt ss_cold ff_hot ss_hot; do \
		signoff sim $(MISMATCH) headroom --corner $$corner -j $(JOBS) > build/headroom_$$corner.log 2>&1 || exit 1; \
	done
	{ echo "# made by 'make mismatch-records': signoff sim $(MISMATCH) headroom --corner CORNER -j $(JOBS)"; \
	  echo "# Vsd minus Vdsat of each device in V (least..greatest), and bias levels in V"; \
	  for corner in tt ss_cold ff_hot ss_hot; do grep '^headroom' build/headroom_$$corner.log; done; } \
	  > $(RECORDS)/mismatch_headroom_corners.txt

clean:
	rm -rf build
