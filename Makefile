# Samdip build and test targets
BUILD := build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic

.PHONY: all measure test test-benches test-measure gmid loop loop-whole plots clean

all: measure model

include measure/measure.mk
include rtl/rtl.mk
include model/model.mk
include tools/gmid/gmid.mk

test: test-measure test-model test-logic test-benches

# Parsers inside the bench scripts
test-benches:
	bash benches/vco/test_tail_noise.sh
	bash benches/loop/test_cvar.sh

# PLOTS
# Plots are drawn by Debian's python3-matplotlib. The python3 first on PATH can be
# a shared interpreter without it, so the system one is named and nothing is installed.
PLOT_PYTHON := /usr/bin/python3
PLOT_READY := $(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null \
	|| { echo "plots need matplotlib under $(PLOT_PYTHON): apt-get install python3-matplotlib" >&2; exit 1; }

# CLOSED LOOP
# The loop bench at tt as sign-off runs it: the settling run and ten cycles on transistors
LOOP_RUN := $(BUILD)/loop_tt
LOOP_TITLE := loop bench settling run, tt, schematic (oscillator and dividers fitted)

loop: measure
	@$(PLOT_READY)
	bash benches/loop/sim.sh $(LOOP_RUN) tt
	$(PLOT_PYTHON) tools/plot_lock.py $(LOOP_RUN)/spec/loop/tt --out $(LOOP_RUN)/lock_tt.png \
		--title "Lock transient, $(LOOP_TITLE), make loop"
	@echo "lock plot: $(LOOP_RUN)/lock_tt.png"

# Whole transistor deck at tt, 3.5 us (over 30 minutes on one thread)
WHOLE_RUN := $(BUILD)/loop_tt_whole

loop-whole: measure
	@$(PLOT_READY)
	LOOP_MODE=whole bash benches/loop/sim.sh $(WHOLE_RUN) tt
	$(PLOT_PYTHON) tools/plot_lock.py $(WHOLE_RUN)/spec/loop/tt --out $(WHOLE_RUN)/lock_tt_whole.png \
		--title "Lock transient, loop bench whole transistor deck, tt, schematic, make loop-whole"
	@echo "lock plot: $(WHOLE_RUN)/lock_tt_whole.png"

# Committed figures, redrawn from fresh runs at tt
PLOTS_RUN := $(BUILD)/plots

plots: measure
	@$(PLOT_READY)
	rm -rf $(PLOTS_RUN)/vco_tt
	signoff sim signoff/samdip.toml vco --corner tt --out $(PLOTS_RUN)/vco_tt \
		|| grep -q '^band_overlap,tt,-\?[0-9]' $(PLOTS_RUN)/vco_tt/spec/values.csv \
		|| { echo "the vco bench gave no figures, see $(PLOTS_RUN)/vco_tt/spec/vco/tt/command.log" >&2; exit 1; }
	$(PLOT_PYTHON) tools/plot_tuning.py $(PLOTS_RUN)/vco_tt/spec/vco/tt/bands.csv --output doc/img/tuning_tt.png \
		--title "samdip_vco tuning, vco bench, tt, schematic, make plots"
	bash benches/loop/sim.sh $(PLOTS_RUN)/loop_tt tt
	$(PLOT_PYTHON) tools/plot_lock.py $(PLOTS_RUN)/loop_tt/spec/loop/tt --out doc/img/lock_tt.png \
		--title "Lock transient, $(LOOP_TITLE), make plots"

clean:
	rm -rf $(BUILD)
