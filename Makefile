PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/cavlo.toml
REVIEW := build/review

.PHONY: setup test main signoff review clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .

test: setup
	$(PYTHON) -m pytest -q tests

main: setup layout
	signoff sim $(CONFIG) whole --corner tt

signoff: setup layout
	signoff run $(CONFIG)

# DESIGN REVIEW RUNS
# One bench at one corner each. A bench keeps one run folder, so runs of one bench go one after
# another and the benches run side by side under make -j.
# A run that misses a row there (function_typical belongs to tt alone) is recorded with its exit code.
review_run = signoff sim $(CONFIG) $(1) --corner $(2) $(3) > $(REVIEW)/$(4).txt 2>&1 || echo "exit $$?" >> $(REVIEW)/$(4).txt

.PHONY: review_started review_startup review_nokick review_vgb review_single
review_started: setup layout
	mkdir -p $(REVIEW)
	{ date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git --no-optional-locks status --short ip benches signoff layout; } > $(REVIEW)/started.txt

review_startup: review_started
	$(call review_run,startup,ss_cold,--samples 0,dr3_startup_ss_cold)
	$(call review_run,startup,ss_hot,--samples 0,dr3_startup_ss_hot)
	$(call review_run,startup,tt,--samples 0,dr4_startup_tt)
	$(call review_run,startup,ff_hot,--samples 0,dr10_startup_ff_hot)

review_nokick: review_started
	$(call review_run,startup_nokick,tt,,dr4_startup_nokick_tt)
	$(call review_run,startup_nokick,ss_cold,,dr4_startup_nokick_ss_cold)
	$(call review_run,startup_nokick,ss_hot,,dr4_startup_nokick_ss_hot)

review_vgb: review_started
	$(foreach corner,tt ss_cold ss_hot ff_hot,$(call review_run,vgb_step,$(corner),--samples 0,vgb_step_$(corner));)

review_single: review_started
	$(call review_run,coverage,ss_cold,,dr1_coverage_ss_cold)
	$(call review_run,load_doubled,tt,,dr6_load_doubled_tt)
	$(call review_run,pair_op,ss_hot,,dr7_pair_op_ss_hot)
	$(call review_run,phase_noise,ss_hot,,dr8_phase_noise_ss_hot)
	$(call review_run,tank_ac,tt,,dr9_tank_ac_tt)
	$(call review_run,whole,ss_cold,--samples 0,dr11_whole_ss_cold)

review: review_startup review_nokick review_vgb review_single
	date -u '+%Y-%m-%d %H:%M UTC' > $(REVIEW)/finished.txt
	head -n 1 $(REVIEW)/*.txt

# ONE BENCH, CORNER BY CORNER
# A bench keeps one run folder, so each corner's figures are copied from it before the next
# corner. The arguments are the bench, the folder, the corners and the log with the figures.
# A fifth argument names another configuration than the whole circuit's.
corner_runs = mkdir -p $(2); \
	{ date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git --no-optional-locks status --short ip layout benches; } > $(2)/started.txt; \
	for corner in $(3); do \
		signoff sim $(or $(5),$(CONFIG)) $(1) --corner $$corner --samples 0 > $(2)/$$corner.txt 2>&1 || echo "exit $$?" >> $(2)/$$corner.txt; \
		cat build/signoff/$(basename $(notdir $(or $(5),$(CONFIG)))).sim.$(1)/spec/$(1)/$$corner/$(4) >> $(2)/$$corner.txt 2>&1 || echo "no figures" >> $(2)/$$corner.txt; \
	done

# The driven tank with ideal and 1 kohm control sources at the two corners of the review
.PHONY: rf_ground pushing band_switch
rf_ground: setup layout
	$(call corner_runs,rf_ground,build/rf_ground,ff_hot ss_cold,command.log)
	grep -H -e "^exit" -e "^ideal_minus_1k_ff" build/rf_ground/*.txt

# Supply pushing, Kvco and band overlap
pushing: setup layout
	$(call corner_runs,pushing,build/pushing,tt ss_cold ss_hot ff_hot,post.log)
	grep -H -e "^exit" -e "^pushing_mhz_v" -e "^kvco_peak_mhz_v" -e "^overlap_worst_pct" build/pushing/*.txt

# The band code switched while the oscillator runs, at the two corners of its row
band_switch: setup layout
	$(call corner_runs,band_switch,build/band_switch,ss_cold ff_hot,post.log)
	grep -H -e "^exit" -e "^f_011_drift_mhz" -e "^err_" -e "^error_mhz" build/band_switch/*.txt

# The whole circuit with the amplitude loop in place, from the leaves' schematics
.PHONY: loop
loop: setup layout
	$(call corner_runs,loop,build/loop,tt ss_cold ss_hot ff_hot,post.log,loop/cavlo_loop.toml)
	grep -H -e "^exit" -e "amplitude_v" -e "settle_2pct_ns" -e "^settled_" build/loop/*.txt

# DRAWN CELLS
# The core and the level cell are each drawn, then extracted with capacitance only, and their
# parallel fingers are merged into the netlists that the sign-off simulates. Magic exits 0 after
# a script error, so each step fails on a missing output instead, and prints the tail of its log.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout
draw_cell = rm -f $(LAYOUT)/$(1).gds $(LAYOUT)/$(1)_flat.spice $(LAYOUT)/$(1)_merged.spice; \
	$(MAGIC) layout/$(1).tcl < /dev/null > $(LAYOUT)/draw_$(1).log 2>&1 || true; \
	test -s $(LAYOUT)/$(1).gds || { tail -n 40 $(LAYOUT)/draw_$(1).log; exit 1; }; \
	(cd $(LAYOUT) && CELL=$(1) $(MAGIC) ../../layout/extract.tcl < /dev/null > extract_$(1).log 2>&1) || true; \
	test -s $(LAYOUT)/$(1)_flat.spice || { tail -n 40 $(LAYOUT)/extract_$(1).log; exit 1; }; \
	$(PYTHON) layout/merge_fingers.py $(LAYOUT)/$(1)_flat.spice ip/$(1).spice $(LAYOUT)/$(1)_merged.spice
.PHONY: layout
layout:
	mkdir -p $(LAYOUT)
	$(call draw_cell,cavlo_core)
	$(call draw_cell,cavlo_level)

# The committed plots of the drawn cells, made outside CI
.PHONY: layout_plot
layout_plot: layout
	$(PYTHON_EXE) layout/render.py build/layout/cavlo_core.gds doc/cavlo_core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/cavlo_level.gds doc/cavlo_level_layout.png 1000 600

clean:
	rm -rf build spec

# CROSSING CORNERS
# Corners beyond the specification's four, kept out of signoff/ so that CI never runs them.
# A bench keeps one run folder, so its corners run one after another.
CROSSINGS := build/crossings
CROSSING_CONFIG := crossings/cavlo_crossings.toml
CROSSING_BENCHES := startup coverage whole vgb_step phase_noise
CROSSING_CORNERS := ss_lowv_cold ff_lowv_hot ss_rc_high ff_rc_low tt_rc_high tt_rc_low

# Each bench is its own target, so make -j runs the benches side by side.
.PHONY: crossings crossings_started $(addprefix crossing_,$(CROSSING_BENCHES))
crossings_started: setup layout
	mkdir -p $(CROSSINGS)
	{ date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git --no-optional-locks status --short ip benches signoff layout; } > $(CROSSINGS)/started.txt

$(addprefix crossing_,$(CROSSING_BENCHES)): crossing_%: crossings_started
	for corner in $(CROSSING_CORNERS); do \
		out=$(CROSSINGS)/$*_$$corner.txt; \
		signoff sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 > $$out 2>&1 || echo "exit $$?" >> $$out; \
	done

crossings: $(addprefix crossing_,$(CROSSING_BENCHES))
	date -u '+%Y-%m-%d %H:%M UTC' > $(CROSSINGS)/finished.txt
	$(PYTHON) crossings/tabulate.py $(CROSSINGS) > $(CROSSINGS)/tables.rst
	head -n 1 $(CROSSINGS)/*_*.txt

# DATASHEET
# The datasheet's own tuning and peak-voltage runs and the model's tuning curves from the committed
# cards, then its plots, which also read the spec folder of a sign-off run (make signoff leaves one).
# A bench keeps one run folder, so each corner's figures are copied from it before the next corner.
DATASHEET := build/datasheet
DATASHEET_CONFIG := datasheet/datasheet.toml
DATASHEET_RUN ?= build/signoff/cavlo/spec
.PHONY: datasheet datasheet_runs datasheet_model
datasheet_runs: setup layout
	mkdir -p $(DATASHEET)
	{ date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git --no-optional-locks status --short ip benches signoff layout datasheet; } > $(DATASHEET)/started.txt
	for bench in tuning peaks; do \
		for corner in tt ss_cold ss_hot ff_hot; do \
			out=$(DATASHEET)/$${bench}_$$corner.txt; \
			signoff sim $(DATASHEET_CONFIG) $$bench --corner $$corner --samples 0 > $$out 2>&1 || echo "exit $$?" >> $$out; \
			cat build/signoff/datasheet.sim.$$bench/spec/$$bench/$$corner/post.log >> $$out 2>&1 || echo "no figures" >> $$out; \
		done; \
	done
	for corner in tt ss_cold ss_hot ff_hot; do \
		out=$(DATASHEET)/inputs_$$corner.txt; \
		signoff sim $(DATASHEET_CONFIG) inputs --corner $$corner --samples 0 > $$out 2>&1 || echo "exit $$?" >> $$out; \
	done

datasheet_model: setup
	mkdir -p $(DATASHEET)
	$(PYTHON) datasheet/model_tuning.py --out $(DATASHEET) > $(DATASHEET)/model_tuning_table.txt

datasheet: datasheet_runs datasheet_model
	$(PYTHON) datasheet/plots.py --run $(DATASHEET_RUN) --tuning $(DATASHEET) --model $(DATASHEET)/model_tuning.txt \
		--out doc > $(DATASHEET)/plots.txt
	grep -H -e "^exit" -e "no figures" $(DATASHEET)/*_*.txt || true

# BAND-SELECT LOGIC
# Both benches run in CI; this target runs them alone while the logic changes.
.PHONY: bandsel
bandsel: setup
	signoff sim $(CONFIG) bandsel_sim
	signoff sim $(CONFIG) bandsel_flow

# MODEL CARDS
# The model bench fits the Verilog-A model from block runs at each corner. Its card is
# copied into model/fit/ whatever the agreement row says, and the run's exit code is kept.
MODEL_RUNS := build/model_cards
.PHONY: model_cards model_sweep
model_cards: setup layout
	mkdir -p $(MODEL_RUNS) model/fit
	for corner in tt ss_cold ss_hot ff_hot; do \
		out=$(MODEL_RUNS)/$$corner.txt; \
		signoff sim $(CONFIG) model --corner $$corner > $$out 2>&1 || echo "exit $$?" >> $$out; \
		cat build/signoff/cavlo.sim.model/spec/model/$$corner/command.log >> $$out 2>&1 || echo "no figures" >> $$out; \
		card=build/signoff/cavlo.sim.model/spec/model/$$corner/cavlo_vco_$$corner.mod; \
		test -s $$card || { echo "no card at $$corner" >> $$out; exit 1; }; \
		{ echo "* Generated by make model_cards from benches/model.py at the $$corner corner; do not edit"; cat $$card; } > model/fit/$$corner.mod; \
	done
	grep -H -e "^exit" -e "freq_error_pct" -e "band_overlap_pct" $(MODEL_RUNS)/*.txt

# f and Kvco against VTUNE at every code and corner from the committed cards, beside
# the transistor points of the last make model_cards run at each corner
model_sweep: setup
	mkdir -p build/model_sweep
	$(PYTHON) benches/model_sweep.py tt ss_cold ss_hot ff_hot > build/model_sweep/sweep.txt
