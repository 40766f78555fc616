# Samdip build and test targets
BUILD := build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic

.PHONY: all measure test test-benches test-measure gmid loop loop-whole plots model-params crossings mismatch-corners clean window-corners window-mismatch

all: measure model gds

include measure/measure.mk
include rtl/rtl.mk
include model/model.mk
include model/install.mk
include tools/gmid/gmid.mk
include layout/layout.mk
include benches/divq/compare.mk
include tools/views.mk
include tools/supply_noise.mk
include flow/flow.mk

test: test-measure test-model test-logic test-benches test-library test-views

# Parsers inside the bench scripts
test-benches:
	bash benches/vco/test_tail_noise.sh
	bash benches/vco/test_slow_figures.sh
	bash benches/vco/test_supply.sh
	bash benches/loop/test_cvar.sh
	bash benches/loop/test_lift.sh
	bash benches/loop/test_record_end.sh
	bash benches/jitter/test_checks.sh
	bash tests/test_divq_compare.sh
	bash benches/test_run_cpu.sh
	bash benches/test_job_status.sh
	bash benches/test_mismatch_sample.sh
	bash benches/test_bracket.sh
	bash benches/model/test_window.sh
	bash benches/model/test_drift_worst.sh
	bash tools/test_band_table.sh
	bash tools/test_slow_keys.sh
	bash tools/test_drift_end.sh
	bash tools/test_duty_table.sh
	bash tools/test_mismatch_corners.sh
	bash tools/test_supply_noise.sh
	bash benches/flow/test_figures.sh
	bash tools/crossings/test_table.sh

# Window comparators of the filter at the three sign-off corners, on the schematic
window-corners:
	bash tools/window/corners.sh $(BUILD)/window

# The same trip points at tt with mismatch, 20 samples
window-mismatch:
	bash tools/window/mismatch.sh $(BUILD)/window_mismatch 20

# PLOTS
# Plots are drawn by Debian's python3-matplotlib. The python3 first on PATH can be
# a shared interpreter without it, so the system one is named and nothing is installed.
PLOT_PYTHON := /usr/bin/python3
PLOT_READY := $(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null \
	|| { echo "plots need matplotlib under $(PLOT_PYTHON): apt-get install python3-matplotlib" >&2; exit 1; }

# CLOSED LOOP
# The loop bench at tt as sign-off runs it: the settling run and ten cycles on transistors
LOOP_RUN := $(BUILD)/loop_tt
LOOP_TITLE := loop bench settling run, tt, schematic with the extracted divider (oscillator and dividers fitted)

loop: all
	@$(PLOT_READY)
	bash benches/loop/sim.sh $(LOOP_RUN) tt
	$(PLOT_PYTHON) tools/plot_lock.py $(LOOP_RUN)/spec/loop/tt --out $(LOOP_RUN)/lock_tt.png \
		--title "Lock transient, $(LOOP_TITLE), make loop"
	@echo "lock plot: $(LOOP_RUN)/lock_tt.png"

# Whole transistor deck at tt, 3.5 us (over 30 minutes on one thread)
WHOLE_RUN := $(BUILD)/loop_tt_whole

loop-whole: all
	@$(PLOT_READY)
	LOOP_MODE=whole bash benches/loop/sim.sh $(WHOLE_RUN) tt
	$(PLOT_PYTHON) tools/plot_lock.py $(WHOLE_RUN)/spec/loop/tt --out $(WHOLE_RUN)/lock_tt_whole.png \
		--title "Lock transient, loop bench whole transistor deck, tt, schematic with the extracted divider, make loop-whole"
	@echo "lock plot: $(WHOLE_RUN)/lock_tt_whole.png"

# Committed figures, redrawn from fresh runs at tt
PLOTS_RUN := $(BUILD)/plots

plots: all
	@$(PLOT_READY)
	rm -rf $(PLOTS_RUN)/vco_tt
	signoff sim signoff/samdip.toml vco --corner tt --out $(PLOTS_RUN)/vco_tt \
		|| grep -q '^band_overlap,tt,-\?[0-9]' $(PLOTS_RUN)/vco_tt/spec/values.csv \
		|| { echo "the vco bench gave no figures, see $(PLOTS_RUN)/vco_tt/spec/vco/tt/command.log" >&2; exit 1; }
	$(PLOT_PYTHON) tools/plot_tuning.py $(PLOTS_RUN)/vco_tt/spec/vco/tt/bands.csv --output doc/img/tuning_tt.png \
		--title "samdip_vco tuning, vco bench, tt, schematic loaded by the extracted divider, make plots"
	bash benches/loop/sim.sh $(PLOTS_RUN)/loop_tt tt
	$(PLOT_PYTHON) tools/plot_lock.py $(PLOTS_RUN)/loop_tt/spec/loop/tt --out doc/img/lock_tt.png \
		--title "Lock transient, $(LOOP_TITLE), make plots"
	$(MAKE) phase-noise
	cp $(PHASE_NOISE_RUN)/phase_noise_tt.png doc/img/phase_noise_tt.png
	$(LAYOUT_PYTHON) layout/plot_samdip_divq.py $(DIVQ_GDS) doc/img/layout_samdip_divq.png

# Model parameters of each corner for the logic bench, from the model bench's characterisation.
# The model bench writes no band table, which the cold start's band search needs, so the
# oscillator bench runs here too and its table is added. The corners are independent, so
# make -j3 model-params runs them side by side.
# The files under tests/cases/model are generated here and committed.
PARAMS_RUN := $(BUILD)/params
PARAMS_CORNERS := tt ss_hot ff_cold

model-params: $(PARAMS_CORNERS:%=model-params-%)

model-params-%: all
	rm -rf $(PARAMS_RUN)/$* $(PARAMS_RUN)/$*-vco
	@mkdir -p $(PARAMS_RUN)
	signoff sim signoff/samdip.toml model --corner $* --out $(PARAMS_RUN)/$* > $(PARAMS_RUN)-$*.log 2>&1 || true
	signoff sim signoff/samdip.toml vco --corner $* --out $(PARAMS_RUN)/$*-vco > $(PARAMS_RUN)-$*-vco.log 2>&1 || true
	test -s $(PARAMS_RUN)/$*/spec/model/$*/params.txt \
		|| { echo "no parameters at $*, see $(PARAMS_RUN)-$*.log" >&2; exit 1; }
	bash tools/band_table.sh $(PARAMS_RUN)/$*-vco/spec/vco/$*/bands.csv > $(PARAMS_RUN)/$*-bands.txt \
		|| { echo "no band table at $*, see $(PARAMS_RUN)-$*-vco.log" >&2; exit 1; }
	bash tools/slow_keys.sh $(PARAMS_RUN)/$*-vco/spec/vco/$*/command.log > $(PARAMS_RUN)/$*-slow.txt \
		|| { echo "no slow-path figures at $*, see $(PARAMS_RUN)-$*-vco.log" >&2; exit 1; }
	{ echo "# Generated by make model-params from the model and vco benches at $* (schematic characterisation, extracted divider)"; \
	  grep -v '^#' $(PARAMS_RUN)/$*/spec/model/$*/params.txt; cat $(PARAMS_RUN)/$*-bands.txt $(PARAMS_RUN)/$*-slow.txt; } > tests/cases/model/$*.params
	@echo "tests/cases/model/$*.params"

# PARAMETERS AT THE TEMPERATURE AND SUPPLY ENDS
# The pair that drift_hold uses, cold (-40 C, 1.71 V) and hot (105 C, 1.89 V), at the
# process of each sign-off corner, written as model-params writes a corner's file. The
# files are named by process and end under tests/cases/model/drift, since ss_hot and
# ff_cold already name the corners' own files. The jitter sources are left out (the
# files don't use them), so those runs' jitter rows are unmeasured. make -j3 drift-params
# runs three of the twelve benches side by side; the summary lists each end's lock and
# bandwidth figures from its model bench.
DRIFT_RUN := $(BUILD)/drift
DRIFT_ENDS := tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
drift_process = $(firstword $(subst _, ,$(1)))
drift_corner = $(patsubst ss,ss_hot,$(patsubst ff,ff_cold,$(call drift_process,$(1))))
drift_at = $(if $(filter %_cold,$(1)),--at temp=-40 --at vdd=1.71,--at temp=105 --at vdd=1.89)

.PHONY: drift-params $(DRIFT_ENDS:%=drift-params-%) $(DRIFT_ENDS:%=drift-run-model-%) $(DRIFT_ENDS:%=drift-run-vco-%)

drift-params: $(DRIFT_ENDS:%=drift-params-%)
	bash tools/drift_summary.sh $(DRIFT_RUN) $(DRIFT_ENDS) > $(DRIFT_RUN)/summary.md
	@cat $(DRIFT_RUN)/summary.md

# drift_sim BENCH END
drift_sim = rm -rf $(DRIFT_RUN)/$(2)-$(1) && mkdir -p $(DRIFT_RUN) && \
	$(if $(filter model,$(1)),MODEL_JITTER=skip )signoff sim signoff/samdip.toml $(1) --corner $(call drift_corner,$(2)) $(call drift_at,$(2)) \
		--out $(DRIFT_RUN)/$(2)-$(1) > $(DRIFT_RUN)/$(2)-$(1).log 2>&1 || true

$(DRIFT_ENDS:%=drift-run-model-%): drift-run-model-%: all
	$(call drift_sim,model,$*)

$(DRIFT_ENDS:%=drift-run-vco-%): drift-run-vco-%: all
	$(call drift_sim,vco,$*)

$(DRIFT_ENDS:%=drift-params-%): drift-params-%: drift-run-model-% drift-run-vco-%
	bash tools/drift_end.sh $(DRIFT_RUN) $* $(call drift_corner,$*) "$(call drift_at,$*)" tests/cases/model/drift/$*.params

# LOCK TIME OVER REFERENCE DUTY
# The datasheet's duty table. By default the model's duty sweep runs on the committed
# parameter file of each corner, one corner after another. With DUTY_FROM set to the
# output folder of a signoff run (build/signoff/samdip, say), the table is taken from
# the model bench's own sweeps there, which run on the operating band's finer tuning
# table and give the lock_time_duty row, and DUTY_COMMIT names the commit that run was made at.
DUTY_RUN := $(BUILD)/duty
DUTY_CORNERS := tt ss_hot ff_cold
DUTY_FROM ?=
DUTY_COMMIT ?=

.PHONY: duty-table
ifeq ($(DUTY_FROM),)
duty-table: $(MODEL_CLI)
	@mkdir -p $(DUTY_RUN)
	@for corner in $(DUTY_CORNERS); do \
		echo "duty sweep at $$corner"; \
		$(MODEL_CLI) lock-duty --params tests/cases/model/$$corner.params --out $(DUTY_RUN)/$$corner.csv \
			> $(DUTY_RUN)/$$corner.txt || exit 1; \
		cat $(DUTY_RUN)/$$corner.txt; \
	done
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- . ':!doc/duty_table.md' || commit="$$commit with uncommitted changes"; \
	$(PLOT_PYTHON) tools/duty_table.py --commit "$$commit" \
		$(foreach corner,$(DUTY_CORNERS),$(corner) tests/cases/model/$(corner).params $(DUTY_RUN)/$(corner).csv) \
		> $(DUTY_RUN)/duty_table.md
	mv $(DUTY_RUN)/duty_table.md doc/duty_table.md
	@echo "doc/duty_table.md"
else
duty-table:
	@test -n "$(DUTY_COMMIT)" || { echo "duty-table: set DUTY_COMMIT to the commit of the run in $(DUTY_FROM)" >&2; exit 1; }
	@mkdir -p $(DUTY_RUN)
	$(PLOT_PYTHON) tools/duty_table.py --commit "$(DUTY_COMMIT), model bench of the signoff run in $(DUTY_FROM)" \
		$(foreach corner,$(DUTY_CORNERS),$(corner) $(DUTY_FROM)/spec/model/$(corner)/params.txt $(DUTY_FROM)/spec/model/$(corner)/lock_duty.csv) \
		> $(DUTY_RUN)/duty_table.md
	mv $(DUTY_RUN)/duty_table.md doc/duty_table.md
	@echo "doc/duty_table.md"
endif

# MISMATCH AT EVERY CORNER
# The pump and divq benches' 20-sample mismatch runs at the corners that the rows leave
# out, one run after another on MISMATCH_CORES cores. Each run's samples replace that
# commit's earlier run in doc/mismatch_runs.csv, and doc/mismatch_corners.md tables every
# recorded run. signoff sim exits 1 when a sample misses a row, so its status is left to
# the record step, which fails on a run or sample without its figure.
MISMATCH_RUN := $(BUILD)/mismatch
MISMATCH_BENCHES := pump divq
MISMATCH_CORNERS := ss_hot ff_cold
MISMATCH_SAMPLES := 20
MISMATCH_CORES := 2

mismatch-corners: all
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- . ':!doc/mismatch_runs.csv' ':!doc/mismatch_corners.md' || commit="$$commit+changes"; \
	host="$$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -1), $(MISMATCH_CORES) of $$(nproc) cores"; \
	mkdir -p $(MISMATCH_RUN); \
	status=0; \
	for bench in $(MISMATCH_BENCHES); do \
		for corner in $(MISMATCH_CORNERS); do \
			out=$(MISMATCH_RUN)/$$bench-$$corner; \
			echo "$$bench at $$corner, $(MISMATCH_SAMPLES) samples, $$out"; \
			signoff sim signoff/samdip.toml $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) \
				-j $(MISMATCH_CORES) --out $$out > $$out.log 2>&1 || true; \
			$(PLOT_PYTHON) tools/mismatch_corners.py record --record doc/mismatch_runs.csv --commit "$$commit" \
				--host "$$host" --bench $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) $$out || status=1; \
		done; \
	done; \
	$(PLOT_PYTHON) tools/mismatch_corners.py table --record doc/mismatch_runs.csv > $(MISMATCH_RUN)/mismatch_corners.md \
		&& mv $(MISMATCH_RUN)/mismatch_corners.md doc/mismatch_corners.md && echo "doc/mismatch_corners.md" || status=1; \
	exit $$status

# CROSSINGS
# The short benches, bias start-up and spread at the sixteen crossings of ss/ff with their
# passives aligned and crossed, 1.71/1.89 V and -40/105 C, outside sign-off. CROSSINGS picks
# some (aligned, crossed or names), CROSSINGS_JOBS crossings run side by side on
# CROSSINGS_CORES cores each, and the tables of doc/crossings.md are written from the summary.
CROSSINGS ?=
CROSSINGS_JOBS ?= 3
CROSSINGS_CORES ?= 1

crossings: all
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) CROSSINGS_CORES=$(CROSSINGS_CORES) bash tools/crossings.sh $(BUILD)/crossings $(CROSSINGS)
	$(PLOT_PYTHON) tools/crossings/table.py $(BUILD)/crossings/summary.txt --doc doc/crossings.md
	@echo "doc/crossings.md"

# The virtual environment stays, so the layout needs no second install
clean:
	find $(BUILD) -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

# Phase noise of the locked output by source at tt, from the model bench's jitter estimate
PHASE_NOISE_RUN := $(BUILD)/phase_noise

.PHONY: phase-noise
phase-noise: all
	@$(PLOT_READY)
	rm -rf $(PHASE_NOISE_RUN)
	signoff sim signoff/samdip.toml model --corner tt --out $(PHASE_NOISE_RUN) \
		|| test -s $(PHASE_NOISE_RUN)/spec/model/tt/phase_noise.csv \
		|| { echo "the model bench wrote no phase noise, see $(PHASE_NOISE_RUN)/spec/model/tt/command.log" >&2; exit 1; }
	$(PLOT_PYTHON) tools/plot_phase_noise.py $(PHASE_NOISE_RUN)/spec/model/tt/phase_noise.csv --output-phase \
		--out $(PHASE_NOISE_RUN)/phase_noise_tt.png \
		--title "Phase noise by source at tt, locked output (model estimate, make phase-noise)"
	@echo "phase noise plot: $(PHASE_NOISE_RUN)/phase_noise_tt.png"
