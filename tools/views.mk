# INTEGRATION VIEWS
# Start-up timing, the committed plots from a signoff run, power by block and the datasheet

.PHONY: startup plots-from power-blocks datasheet test-views

# commit of the work tree, marked when files other than the given ones differ from it
view_commit = commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- . $(foreach file,$(1),':!$(file)') || commit="$$commit with uncommitted changes"

test-views:
	bash tools/test_startup_table.sh
	bash tools/test_power_table.sh
	bash tools/test_datasheet.sh

# START-UP TIMING
# A cold start through the Verilated logic on each corner's parameter file and on the
# end files of make drift-params, about 0.1 s each
STARTUP_RUN := $(BUILD)/startup
STARTUP_FILES := tt ss_hot ff_cold $(addprefix drift/,tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot)
STARTUP_OUTPUTS := doc/startup.md doc/img/startup_tt.png

startup: $(MODEL_CLI)
	@$(PLOT_READY)
	@mkdir -p $(STARTUP_RUN)/drift
	@for name in $(STARTUP_FILES); do \
		$(MODEL_CLI) startup --params tests/cases/model/$$name.params --out $(STARTUP_RUN)/$$name.csv \
			> $(STARTUP_RUN)/$$name.txt || { echo "startup: samdip-model failed on $$name" >&2; exit 1; }; \
	done
	@$(call view_commit,$(STARTUP_OUTPUTS)); \
	$(PLOT_PYTHON) tools/startup_table.py --commit "$$commit" \
		$(foreach name,$(STARTUP_FILES),$(name) tests/cases/model/$(name).params $(STARTUP_RUN)/$(name).txt) \
		> $(STARTUP_RUN)/startup.md || exit 1; \
	$(PLOT_PYTHON) tools/plot_startup.py $(STARTUP_RUN)/tt.csv --out $(STARTUP_RUN)/startup_tt.png \
		--title "Cold start at tt, loop model through the Verilated logic (samdip-model startup on tests/cases/model/tt.params), commit $$commit, make startup" \
		|| exit 1
	mv $(STARTUP_RUN)/startup.md doc/startup.md
	mv $(STARTUP_RUN)/startup_tt.png doc/img/startup_tt.png
	@echo "doc/startup.md doc/img/startup_tt.png"

# PLOTS FROM A SIGNOFF RUN
# Redraws the committed figures from a run folder that holds the vco, loop and model
# benches at tt (build/signoff/samdip after signoff run, say), without running them
# again. PLOTS_COMMIT names the commit the run was made at, and PLOTS_NAME the run in
# the titles. The layout plot is drawn from the work tree's own script.
PLOTS_FROM ?=
PLOTS_COMMIT ?=
PLOTS_NAME ?= signoff run in $(PLOTS_FROM)

plots-from: $(DIVQ_GDS)
	@test -n "$(PLOTS_FROM)" || { echo "plots-from: set PLOTS_FROM to a signoff run folder" >&2; exit 1; }
	@test -n "$(PLOTS_COMMIT)" || { echo "plots-from: set PLOTS_COMMIT to the commit of the run in $(PLOTS_FROM)" >&2; exit 1; }
	@$(PLOT_READY)
	$(PLOT_PYTHON) tools/plot_tuning.py $(PLOTS_FROM)/spec/vco/tt/bands.csv --output doc/img/tuning_tt.png \
		--title "samdip_vco tuning, vco bench at tt, schematic loaded by the extracted divider, $(PLOTS_NAME) at $(PLOTS_COMMIT)"
	$(PLOT_PYTHON) tools/plot_lock.py $(PLOTS_FROM)/spec/loop/tt --out doc/img/lock_tt.png \
		--title "Lock transient, $(LOOP_TITLE), $(PLOTS_NAME) at $(PLOTS_COMMIT)"
	$(PLOT_PYTHON) tools/plot_phase_noise.py $(PLOTS_FROM)/spec/model/tt/phase_noise.csv --output-phase \
		--out doc/img/phase_noise_tt.png \
		--title "Phase noise by source at tt, locked output, model estimate from the model bench, $(PLOTS_NAME) at $(PLOTS_COMMIT)"
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- layout/samdip_divq.py || commit="$$commit with uncommitted changes"; \
	$(LAYOUT_PYTHON) layout/plot_samdip_divq.py $(DIVQ_GDS) doc/img/layout_samdip_divq.png \
		"drawn by layout/samdip_divq.py at $$commit"

# POWER BY BLOCK
# The whole deck at tt from the loop bench's start, with a 0 V source in each block's
# vdd, 50 ns on one thread. POWER_FROM is the loop bench's folder at tt, which gives the
# kit header, the cells with the extracted divider, and the band, trim and vctrl.
POWER_FROM ?= $(LOOP_RUN)/spec/loop/tt
POWER_RUN := $(BUILD)/power
POWER_HOST ?= an $(shell sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -1) with $(shell nproc --all) cores

power-blocks: all
	rm -rf $(POWER_RUN)
	bash benches/power/run.sh $(POWER_FROM) $(POWER_RUN)
	@$(call view_commit,doc/power_blocks.md); \
	$(PLOT_PYTHON) tools/power_table.py $(POWER_RUN) --commit "$$commit" --host "$(POWER_HOST)" \
		> $(POWER_RUN)/power_blocks.md || exit 1
	mv $(POWER_RUN)/power_blocks.md doc/power_blocks.md
	@cat doc/power_blocks.md

# DATASHEET
# The electrical table and the pending list of doc/datasheet.md, from the two
# configurations' signoff runs. DATASHEET_COMMIT names the commit they were made at,
# DATASHEET_HOST the host and its cores.
DATASHEET_FROM ?= $(BUILD)/signoff
DATASHEET_COMMIT ?=
DATASHEET_HOST ?=
DATASHEET_CONFIGS := samdip samdip_divq

datasheet:
	@test -n "$(DATASHEET_COMMIT)" || { echo "datasheet: set DATASHEET_COMMIT to the commit of the runs in $(DATASHEET_FROM)" >&2; exit 1; }
	@test -n "$(DATASHEET_HOST)" || { echo "datasheet: set DATASHEET_HOST to the host of the runs and its cores" >&2; exit 1; }
	@mkdir -p $(BUILD)/datasheet
	$(PLOT_PYTHON) tools/datasheet.py --commit "$(DATASHEET_COMMIT)" --host "$(DATASHEET_HOST)" \
		$(foreach config,$(DATASHEET_CONFIGS),--config signoff/$(config).toml) \
		$(foreach config,$(DATASHEET_CONFIGS),--values $(config) $(DATASHEET_FROM)/$(config)/spec/values.csv "signoff run signoff/$(config).toml") \
		--pending signoff/pending --datasheet doc/datasheet.md > $(BUILD)/datasheet/datasheet.md
	mv $(BUILD)/datasheet/datasheet.md doc/datasheet.md
	@echo "doc/datasheet.md"
