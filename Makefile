# ----------------------------------------------------------------------------
# Makefile  Wicorr build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= 2
CONFIG  := signoff/wicorr.toml
BLOCKS  := benches/blocks/blocks.toml
BENCHES := dc tc regulation mismatch startup loop quiescent
CORNERS := tt ss_cold ff_hot ss_hot ss_cold_198 ff_hot_162 ff_cold_162 ss_rlow_cold ss_rlow_hot \
           ff_rhigh_cold ff_rhigh_hot sf_cold sf_hot fs_cold fs_hot

empty :=
space := $(empty) $(empty)
comma := ,
CORNER_LIST := $(subst $(space),$(comma),$(strip $(CORNERS)))

.PHONY: all setup build test typical signoff check records peak seeds saturation clean

all: check

# ---- set-up ----------------------------------------------------------------
setup:
	bash scripts/setup.sh

# ---- build -----------------------------------------------------------------
# The core netlist is typed out by its generator, and the committed copy must match
build: layout extract
	mkdir -p build
	$(PYTHON) -m compileall -q wicorr
	$(PYTHON) circuits/gen_core.py build/wicorr_core.spice
	cmp build/wicorr_core.spice circuits/wicorr_core.spice

# ---- layout ----------------------------------------------------------------
# Magic keeps running at its prompt after a script error, so stdin is closed
# and the build fails on a missing cell rather than on magic's exit code.
LAYOUT_DIR   := build/layout
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := wicorr_bank wicorr_core

.PHONY: layout layout-png

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	for cell in $(LAYOUT_CELLS); do \
		rm -f $(LAYOUT_DIR)/$$cell.mag $(LAYOUT_DIR)/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl < /dev/null > $(LAYOUT_DIR)/$$cell.log 2>&1; \
		test -s $(LAYOUT_DIR)/$$cell.mag && test -s $(LAYOUT_DIR)/$$cell.gds || exit 1; \
	done

# The benches simulate the core's extraction with the couplings between inner
# string nets moved to vss, which keeps every net's load and shortens a start-up
# run by about a third. signoff/core.toml signs off Magic's own netlist.
EXTRACTED := build/extracted

.PHONY: extract

extract: layout
	signoff extract signoff/core.toml wicorr_core > $(LAYOUT_DIR)/extract.log 2>&1
	$(PYTHON) -m wicorr.lump $(EXTRACTED)/wicorr_core.spice $(EXTRACTED)/wicorr_core_lumped.spice >> $(LAYOUT_DIR)/extract.log

layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
		klayout -zz -rd gds=$(LAYOUT_DIR)/$$cell.gds -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
			-rd png=doc/$${cell}_layout.png -r layout/layout_png.py || exit 1; \
		test -s doc/$${cell}_layout.png || exit 1; \
	done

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
# Every configuration in signoff/ is run whole, all at once, so the others fill
# the cores that one leaves idle. signoff/wicorr.toml gets three times the
# cores, because its faults share them out evenly, and the two start-up faults
# would otherwise rerun their sixteen start-up runs one at a time while the
# short faults have long finished. A failed configuration fails the target only
# after the others have run, and the logs are printed in order, so one log
# shows every verdict.
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS := build/signoff-logs
CORES        ?= $(shell nproc)

signoff:
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		jobs=$(CORES); [ $$name = wicorr ] && jobs=$$((3 * $(CORES))); \
		( signoff run $$config -j $$jobs > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
		  echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "---- signoff run $$config ----"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		[ "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: build test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ---- records ---------------------------------------------------------------
# Runs too long or too special for CI, kept in doc/records with the command that made them.
# The OTA headroom, release and core TC decks read devices by their instance names,
# which the extracted core does not keep, so they run on the schematic.
RECORDS := doc/records
RUNS    := build/records

records: build peak seeds
	mkdir -p $(RECORDS) $(RUNS)
	signoff sim $(BLOCKS) ota_headroom --corner ss_cold --schematic -j $(JOBS) --out $(RUNS)/ota_headroom > $(RUNS)/ota_headroom.log 2>&1
	{ echo "# made by 'make records': signoff sim $(BLOCKS) ota_headroom --corner ss_cold --schematic"; \
	  grep -E '^[a-z_0-9]+ = ' $(RUNS)/ota_headroom/spec/ota_headroom/ss_cold/run.log; } > $(RECORDS)/ota_headroom_ss_cold.txt
	signoff sim $(BLOCKS) startup_release --corner $(CORNER_LIST) --at temp=-40,125 --schematic -j $(JOBS) \
		--out $(RUNS)/startup_release > $(RUNS)/startup_release.log 2>&1
	{ echo "# made by 'make records': signoff sim $(BLOCKS) startup_release --corner (every corner) --at temp=-40,125 --schematic"; \
	  for run in $(RUNS)/startup_release/spec/startup_release/*/; do \
		echo "$$(basename $$run):"; \
		grep -E '^(isense_op_ua|isense_op_v|ota_source_ua|(pull_ua|hold_fraction|release_fraction|engage_ua|pull_over_source)_low|bias_na) = ' $$run/run.log; \
	  done; } > $(RECORDS)/startup_release.txt
	signoff sim $(BLOCKS) startup_skew --corner ss_cold,ss_cold_198 -j $(JOBS) --out $(RUNS)/startup_skew > $(RUNS)/startup_skew.log 2>&1
	{ echo "# made by 'make records': signoff sim $(BLOCKS) startup_skew --corner ss_cold,ss_cold_198 (zero-state start, OTA offset skewed both ways)"; \
	  for corner in ss_cold ss_cold_198; do \
		echo "$$corner:"; \
		grep -E '^(skew_v|dc_ua|last_below|last_above|end_ratio)' $(RUNS)/startup_skew/spec/startup_skew/$$corner/run.log; \
	  done; } > $(RECORDS)/startup_skew_ss_cold.txt
	signoff sim $(BLOCKS) core_tc --corner tt --schematic -j $(JOBS) --out $(RUNS)/core_tc > $(RUNS)/core_tc.log 2>&1
	{ echo "# made by 'make records': signoff sim $(BLOCKS) core_tc --corner tt --schematic (R2/R0 stepped by R0's body)"; \
	  grep -E '^[a-z_0-9-]+ = ' $(RUNS)/core_tc/spec/core_tc/tt/run.log; } > $(RECORDS)/core_tc_tt.txt
	signoff sim $(CONFIG) dc --corner tt --at temp=-40,27,125 --at vdd=1.62 -j $(JOBS) > $(RUNS)/dc_temps.log 2>&1
	signoff sim $(CONFIG) tc --corner tt --at vdd=1.62 -j $(JOBS) > $(RUNS)/tc_tt.log 2>&1
	{ echo "# made by 'make records': dc bench at .temp -40, 27 and 125 C against the tc bench's .dc temp sweep, tt, 1.62 V"; \
	  grep -E '^dc tt' $(RUNS)/dc_temps.log; \
	  $(PYTHON) -m wicorr.sweep_points build/signoff/wicorr.sim.tc/spec/tc/tt_vdd_1.62/tc.dat -40 25 30 125; } \
	  > $(RECORDS)/dc_temp_against_op.txt

# The startup bench on 30 fixed seeds at tt and ff_hot, at both ends
# of the temperature and supply ranges: settling, collapse and peak of each
# condition as the minimum..maximum over the samples
SEED_CORNERS := tt ff_hot

seeds: build
	mkdir -p $(RECORDS) $(RUNS)
	for corner in $(SEED_CORNERS); do \
		signoff sim $(CONFIG) startup --corner $$corner --samples 30 --at temp=-40,125 --at vdd=1.62,1.98 -j $(JOBS) \
			--out $(RUNS)/startup_seeds_$$corner > $(RUNS)/startup_seeds_$$corner.log 2>&1 || exit 1; \
		{ echo "# made by 'make seeds': signoff sim $(CONFIG) startup --corner $$corner --samples 30 --at temp=-40,125 --at vdd=1.62,1.98"; \
		  grep -E '^startup .* mismatch:' $(RUNS)/startup_seeds_$$corner.log; } > $(RECORDS)/startup_seeds_$$corner.txt; \
	done

# Settling, collapse recovery, peak and dip of every start-up case at the four sign-off corners
peak: build
	mkdir -p $(RECORDS) $(RUNS)
	signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot,ss_hot --samples 0 -j $(JOBS) --out $(RUNS)/startup_peak > $(RUNS)/startup_peak.log 2>&1
	{ echo "# made by 'make peak': signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot,ss_hot --samples 0"; \
	  echo "# settle_us: ramp out1 to out4, then zero-state out1 to out4; collapse_us: out1 to out4;"; \
	  echo "# peak_ratio: ramp, zero-state, then collapse, out1 to out4 each; dip_ratio: ramp, then zero-state, out1 to out4"; \
	  for run in $(RUNS)/startup_peak/spec/startup/*/; do \
		echo "$$(basename $$run) settle_us: $$(grep '^settle_us' $$run/post.log | awk '{print $$3}' | tr '\n' ' ')"; \
		echo "$$(basename $$run) collapse_us: $$(grep '^collapse_us' $$run/post.log | awk '{print $$3}' | tr '\n' ' ')"; \
		echo "$$(basename $$run) peak_ratio: $$(grep '^peak_ratio' $$run/post.log | awk '{print $$3}' | tr '\n' ' ')"; \
		echo "$$(basename $$run) dip_ratio: $$(grep '^dip_ratio' $$run/post.log | awk '{print $$3}' | tr '\n' ' ')"; \
	  done; } > $(RECORDS)/startup_peak.txt

# ---- datasheet plots -------------------------------------------------------
# Benches at the four sign-off corners and at tt, and 30 fixed-seed samples
# at tt. The runs stay in build/plots, and only the PNGs are committed.
PLOTS            := doc/plots
PLOT_RUNS        := build/plots
PLOT_BENCH       := benches/datasheet/plots.toml
PLOT_CORNERS     := tt ss_cold ff_hot ss_hot
PLOT_CORNER_LIST := $(subst $(space),$(comma),$(PLOT_CORNERS))

.PHONY: plots

plots: build
	mkdir -p $(PLOTS) $(PLOT_RUNS)
	signoff sim $(PLOT_BENCH) tc_corner --corner $(PLOT_CORNER_LIST) -j $(JOBS) --out $(PLOT_RUNS)/tc \
		> $(PLOT_RUNS)/tc.log 2>&1
	$(PYTHON) -m wicorr.plots tc $(PLOTS)/output_tc.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_RUNS)/tc/spec/tc_corner/$(corner))
	signoff sim $(PLOT_BENCH) compliance --corner $(PLOT_CORNER_LIST) -j $(JOBS) \
		--out $(PLOT_RUNS)/compliance > $(PLOT_RUNS)/compliance.log 2>&1
	$(PYTHON) -m wicorr.plots compliance $(PLOTS)/compliance.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_RUNS)/compliance/spec/compliance/$(corner))
	signoff sim $(PLOT_BENCH) startup_zero --corner tt -j $(JOBS) --out $(PLOT_RUNS)/startup \
		> $(PLOT_RUNS)/startup.log 2>&1
	$(PYTHON) -m wicorr.plots startup $(PLOTS)/startup_zero_tt.png $(PLOT_RUNS)/startup/spec/startup_zero/tt
	signoff sim $(PLOT_BENCH) loop_bode --corner tt -j $(JOBS) --out $(PLOT_RUNS)/loop > $(PLOT_RUNS)/loop.log 2>&1
	$(PYTHON) -m wicorr.plots loop $(PLOTS)/loop_gain_tt.png $(PLOT_RUNS)/loop/spec/loop_bode/tt
	signoff sim $(CONFIG) tcyield mismatch --corner tt --samples 30 -j $(JOBS) --out $(PLOT_RUNS)/samples \
		> $(PLOT_RUNS)/samples.log 2>&1
	$(PYTHON) -m wicorr.plots mismatch $(PLOTS)/mismatch_tt.png \
		$(PLOT_RUNS)/samples/spec/tcyield $(PLOT_RUNS)/samples/spec/mismatch

# ---- saturation ------------------------------------------------------------
# Runs on the schematic, because the deck reads devices by their instance names
saturation: build
	mkdir -p $(RECORDS) $(RUNS)
	signoff sim $(BLOCKS) saturation --corner $(CORNER_LIST) --schematic -j $(JOBS) --out $(RUNS)/saturation \
		> $(RUNS)/saturation.log 2>&1
	$(PYTHON) -m wicorr.saturation record $(RUNS)/saturation/spec/saturation $(RECORDS)/saturation.txt $(CORNERS) \
		--header "# made by 'make saturation': signoff sim $(BLOCKS) saturation --corner (every corner) --schematic"

# ---- mismatch records ------------------------------------------------------
# Contributions by device group, 200 fixed-seed samples of the tc and mismatch
# benches, and the headroom at every corner. The 200-sample runs take about
# 15 minutes on three cores. The contribution and headroom benches read devices
# by name, so they run on the schematic, whose DC solution the extraction
# leaves alone.
MISMATCH := benches/mismatch/contrib.toml

.PHONY: mismatch-records

mismatch-records: build
	mkdir -p $(RECORDS)
	signoff sim $(MISMATCH) contrib --corner tt --schematic -j $(JOBS) > build/mismatch_contrib.log 2>&1
	{ echo "# made by 'make mismatch-records': signoff sim $(MISMATCH) contrib --corner tt --schematic -j $(JOBS)"; \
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
		signoff sim $(MISMATCH) headroom --corner $$corner --schematic -j $(JOBS) > build/headroom_$$corner.log 2>&1 || exit 1; \
	done
	{ echo "# made by 'make mismatch-records': signoff sim $(MISMATCH) headroom --corner CORNER --schematic -j $(JOBS)"; \
	  echo "# Vsd minus Vdsat of each device in V (least..greatest), and bias levels in V"; \
	  for corner in tt ss_cold ff_hot ss_hot; do grep '^headroom' build/headroom_$$corner.log; done; } \
	  > $(RECORDS)/mismatch_headroom_corners.txt

# ---- datasheet records -----------------------------------------------------
# Noise, supply rejection, output impedance, loop margins and area, on the
# extracted core and bank. The noise and the loop are run at the four sign-off
# corners, and the noise on the schematic, because it groups devices by name.
DATASHEET := benches/datasheet/datasheet.toml
SHEET_RUNS := build/datasheet
SIGNOFF_CORNERS := tt,ss_cold,ff_hot,ss_hot

.PHONY: datasheet-records

datasheet-records: build
	mkdir -p $(RECORDS) $(SHEET_RUNS)
	signoff sim $(DATASHEET) resistor_noise --corner tt -j $(JOBS) --out $(SHEET_RUNS)/resistor_noise \
		> $(SHEET_RUNS)/resistor_noise.log 2>&1
	{ echo "# made by 'make datasheet-records': signoff sim $(DATASHEET) resistor_noise --corner tt"; \
	  echo "# one res_high_po unit (w=1.41 l=1.98) alone, noise density at 1 kHz against 4kT/R of its own resistance"; \
	  grep -E '^[a-z_0-9]+ = ' $(SHEET_RUNS)/resistor_noise/spec/resistor_noise/tt/run.log; } \
	  > $(RECORDS)/datasheet_resistor_noise_tt.txt
	signoff sim $(DATASHEET) noise --corner $(SIGNOFF_CORNERS) --schematic -j $(JOBS) --out $(SHEET_RUNS)/noise \
		> $(SHEET_RUNS)/noise.log 2>&1
	{ echo "# made by 'make datasheet-records': signoff sim $(DATASHEET) noise --corner $(SIGNOFF_CORNERS) --schematic"; \
	  echo "# output 1 current noise, an estimate from .noise: density in pA/sqrt(Hz), integrated over 1 Hz to 1 MHz in nA rms,"; \
	  echo "# and each device group's share of the integrated noise power in %"; \
	  for corner in tt ss_cold ff_hot ss_hot; do \
		echo "$$corner:"; \
		grep -E '^[a-z_0-9]+ = ' $(SHEET_RUNS)/noise/spec/noise/$$corner/run.log; \
		cat $(SHEET_RUNS)/noise/spec/noise/$$corner/post.log; \
	  done; } > $(RECORDS)/datasheet_noise_corners.txt
	signoff sim $(DATASHEET) psrr_points --corner tt -j $(JOBS) --out $(SHEET_RUNS)/psrr > $(SHEET_RUNS)/psrr.log 2>&1
	{ echo "# made by 'make datasheet-records': signoff sim $(DATASHEET) psrr_points --corner tt"; \
	  echo "# output 1 against ripple at the vdd pin: transfer in nA/V, relative in dB of (di/i)/(dvdd/vdd)"; \
	  grep -E '^(transfer|relative)_[a-z_0-9]+ *= ' $(SHEET_RUNS)/psrr/spec/psrr_points/tt/run.log; } \
	  > $(RECORDS)/datasheet_psrr_tt.txt
	signoff sim $(DATASHEET) zout --corner tt -j $(JOBS) --out $(SHEET_RUNS)/zout > $(SHEET_RUNS)/zout.log 2>&1
	{ echo "# made by 'make datasheet-records': signoff sim $(DATASHEET) zout --corner tt"; \
	  echo "# output 1 resistance from the DC slope over 0.45 V to 1.5 V, and |Z| at 0.9 V, in Mohm"; \
	  grep -E '^(rout|zout)_[a-z_0-9]+ = ' $(SHEET_RUNS)/zout/spec/zout/tt/run.log; } \
	  > $(RECORDS)/datasheet_zout_tt.txt
	signoff sim $(DATASHEET) loop_margin --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(SHEET_RUNS)/loop_margin \
		> $(SHEET_RUNS)/loop_margin.log 2>&1
	{ echo "# made by 'make datasheet-records': signoff sim $(DATASHEET) loop_margin --corner $(SIGNOFF_CORNERS)"; \
	  for corner in tt ss_cold ff_hot ss_hot; do \
		echo "$$corner:"; \
		grep -E '^(ugf_hz|dc_gain_db|pm_deg|phase_cross_hz|gm_db) = ' $(SHEET_RUNS)/loop_margin/spec/loop_margin/$$corner/run.log; \
	  done; } > $(RECORDS)/datasheet_loop_margin_corners.txt
	{ echo "# made by 'make datasheet-records': $(PYTHON) -m wicorr.area --layout wicorr_core=$(LAYOUT_DIR)/wicorr_core.gds --layout wicorr_bank=$(LAYOUT_DIR)/wicorr_bank.gds"; \
	  $(PYTHON) -m wicorr.area --layout wicorr_core=$(LAYOUT_DIR)/wicorr_core.gds --layout wicorr_bank=$(LAYOUT_DIR)/wicorr_bank.gds; } > $(RECORDS)/datasheet_area.txt

clean:
	rm -rf build

# ---- model records ---------------------------------------------------------
# The model bench at the four sign-off corners, then the block runs under
# mismatch and the model's spread against the 200-sample transistor records
MODEL        := benches/model/model.toml
MODEL_RUNS   := build/model_runs
SIGNOFF_FOUR := tt,ss_cold,ff_hot,ss_hot

.PHONY: model-records

model-records: build
	mkdir -p $(RECORDS) $(MODEL_RUNS)
	signoff sim $(CONFIG) model --corner $(SIGNOFF_FOUR) -j $(JOBS) --out $(MODEL_RUNS)/model > $(MODEL_RUNS)/model.log 2>&1
	{ echo "# made by 'make model-records': signoff sim $(CONFIG) model --corner $(SIGNOFF_FOUR)"; \
	  echo "# model against transistors, output current at five temperatures, each corner's own supply"; \
	  for corner in tt ss_cold ff_hot ss_hot; do \
		echo "corner = $$corner"; grep -E '^[a-z_0-9]+ = ' $(MODEL_RUNS)/model/spec/model/$$corner/command.log; \
		cat $(MODEL_RUNS)/model/spec/model/$$corner/model.txt; \
	  done; } > $(RECORDS)/model_agreement_corners.txt
	signoff sim $(MODEL) blocks_mismatch --corner tt --samples 100 -j $(JOBS) --out $(MODEL_RUNS)/blocks \
		> $(MODEL_RUNS)/blocks.log 2>&1
	{ echo "# made by 'make model-records': signoff sim $(MODEL) blocks_mismatch --corner tt --samples 100,"; \
	  echo "# then python3 -m wicorr.model_mismatch on the tt model run and the 200-sample records"; \
	  $(PYTHON) -m wicorr.model_mismatch $(MODEL_RUNS)/model/spec/model/tt $(MODEL_RUNS)/blocks/spec/blocks_mismatch \
		$(RECORDS)/mismatch_current_200_tt.txt $(RECORDS)/mismatch_tc_200_tt.txt; } > $(RECORDS)/model_mismatch_tt.txt

# ---- worst case ------------------------------------------------------------
# worst_case sweeps the model over supply and temperature and the transistors
# at the model's candidates, and worst_edges sweeps the transistors alone at
# the range edges. Both record every corner, a failed one too, and then fail.
WORST := benches/worst/worst.toml

.PHONY: worst-case worst-edges

define worst_record
	mkdir -p $(RECORDS) $(RUNS)
	status=0; \
	signoff sim $(WORST) $(1) --corner $(CORNER_LIST) -j $(JOBS) --out $(RUNS)/$(1) \
		> $(RUNS)/$(1).log 2>&1 || status=$$?; \
	{ echo "# made by 'make $(2)': signoff sim $(WORST) $(1) --corner $(CORNER_LIST) -j $(JOBS)"; \
	  echo "# signoff sim exit status $$status, outputs at 0.9 V, transistor figures worst of the four outputs"; \
	  grep -E '^$(1) ' $(RUNS)/$(1).log; \
	  for corner in $(CORNERS); do \
		table=$(RUNS)/$(1)/spec/$(1)/$$corner/worst_case.txt; \
		if [ -f $$table ]; then \
			echo; echo "$$corner:"; \
			sed -n '/^# model worst and runner-up/,/^$$/p; /^# transistor worst/,$$p' $$table | grep -v '^$$'; \
		fi; \
	  done; } > $(RECORDS)/$(1).txt; \
	exit $$status
endef

worst-case: build
	$(call worst_record,worst_case,worst-case)

worst-edges: build
	$(call worst_record,worst_edges,worst-edges)

# ---- line records ----------------------------------------------------------
# The line bench over 30 fixed-seed samples at ss_cold, vbp tracking at every
# corner, and the line bench at tt and ss_cold with the present OTA (after)
# and the first one (before), drawn in doc/plots/line_steps.png. The before
# runs are made in a copy of the tracked files and the built layout, so the
# working tree's own circuits are never changed. signoff sim exits 1 when a
# row is missed, as the first OTA does, so each line run's exit status is
# recorded, and only a higher status stops the target.
LINE_RUNS     ?= $(RUNS)/line
BEFORE        := build/before
FIRST_OTA     := benches/steps/wicorr_ota_first.spice
LINE_CORNERS  := tt ss_cold
LINE_VERSIONS := before after
LINE_LIST     := $(subst $(space),$(comma),$(LINE_CORNERS))
LINE_ARGS     := $(foreach version,$(LINE_VERSIONS),\
                   $(foreach corner,$(LINE_CORNERS),$(version):$(corner)=$(LINE_RUNS)/$(version)/spec/line/$(corner)))

.PHONY: line-records

line-records: build
	mkdir -p $(RECORDS) $(PLOTS) $(LINE_RUNS)
	status=0; \
	signoff sim $(CONFIG) line --corner ss_cold --samples 30 -j $(JOBS) --out $(LINE_RUNS)/seeds \
		> $(LINE_RUNS)/seeds.log 2>&1 || status=$$?; \
	test $$status -le 1 || exit $$status; \
	{ echo "# made by 'make line-records': signoff sim $(CONFIG) line --corner ss_cold --samples 30"; \
	  echo "# signoff sim exit status $$status. Its summary and rows come first, then the worst output and edge"; \
	  echo "# of each sample, and last the worst over the samples"; \
	  grep -E '^(line|row) ' $(LINE_RUNS)/seeds.log; \
	  $(PYTHON) -m wicorr.samples line $(LINE_RUNS)/seeds/spec/line --samples 30; } \
	  > $(RECORDS)/line_seeds_ss_cold.txt
	signoff sim $(BLOCKS) vbp_tracking --corner $(CORNER_LIST) -j $(JOBS) --out $(LINE_RUNS)/vbp_tracking \
		> $(LINE_RUNS)/vbp_tracking.log 2>&1
	{ echo "# made by 'make line-records': signoff sim $(BLOCKS) vbp_tracking --corner (every corner)"; \
	  echo "# |(vdd - vbp) / vdd| for ripple at the vdd pin, 0 where vbp follows vdd exactly"; \
	  for corner in $(CORNERS); do \
		echo "$$corner:"; \
		grep -E '^tracking_[a-z0-9]+ += ' $(LINE_RUNS)/vbp_tracking/spec/vbp_tracking/$$corner/run.log || exit 1; \
	  done; } > $(RECORDS)/vbp_tracking_corners.txt
	rm -rf $(BEFORE)
	mkdir -p $(BEFORE)/build
	git ls-files -z | xargs -0 cp --parents -t $(BEFORE)
	cp -r $(LAYOUT_DIR) $(BEFORE)/build/
	cp $(FIRST_OTA) $(BEFORE)/circuits/wicorr_ota.spice
	after=0; before=0; \
	signoff sim $(CONFIG) line --corner $(LINE_LIST) -j $(JOBS) --out $(LINE_RUNS)/after \
		> $(LINE_RUNS)/after.log 2>&1 || after=$$?; \
	(cd $(BEFORE) && signoff sim $(CONFIG) line --corner $(LINE_LIST) -j $(JOBS) --out $(abspath $(LINE_RUNS))/before \
		> $(abspath $(LINE_RUNS))/before.log 2>&1) || before=$$?; \
	test $$after -le 1 && test $$before -le 1 || exit 1; \
	{ echo "# made by 'make line-records': signoff sim $(CONFIG) line --corner $(LINE_LIST) (after), and the same in $(BEFORE) (before)"; \
	  echo "# $(BEFORE) is a copy of the tracked files and the built layout with $(FIRST_OTA) as circuits/wicorr_ota.spice"; \
	  echo "# signoff sim exit status: after $$after, before $$before"; \
	  echo "# step_pct, small_pct and recovery_us are the worst of the four outputs, recovery over both edges."; \
	  echo "# The out1 columns give output 1's signed extreme through the rising and the falling edge of each"; \
	  echo "# case, in % of its DC value at the new supply"; \
	  $(PYTHON) -m wicorr.steps $(LINE_ARGS); } > $(RECORDS)/line_before_after.txt
	$(PYTHON) -m wicorr.plots line $(PLOTS)/line_steps.png $(LINE_ARGS) \
		--title "Output 1 through the supply steps, first OTA (before) and OTA output on vdd (after)"
