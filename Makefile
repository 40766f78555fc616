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

# Closed loop at tt as sign-off runs it: the settling run and ten cycles on transistors
LOOP_RUN := $(BUILD)/loop_tt

loop: measure
	rm -rf $(LOOP_RUN)
	signoff sim signoff/samdip.toml loop --corner tt --out $(LOOP_RUN)
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/plot_lock.py $(LOOP_RUN)/spec/loop/tt --out doc/img/lock_tt.png \
		--title "Closed loop, settling run of the loop bench, schematic, tt"

# Whole transistor deck at tt, 3.5 us (over 30 minutes on one thread)
WHOLE_RUN := $(BUILD)/loop_tt_whole

loop-whole: measure
	rm -rf $(WHOLE_RUN)
	LOOP_MODE=whole signoff sim signoff/samdip.toml loop --corner tt --out $(WHOLE_RUN)
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/plot_lock.py $(WHOLE_RUN)/spec/loop/tt --out $(WHOLE_RUN)/lock_tt_whole.png \
		--title "Closed loop, whole transistor deck, schematic, tt"

clean:
	rm -rf $(BUILD)
