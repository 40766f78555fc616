# Samdip build and test targets
BUILD := build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic

.PHONY: all measure test test-measure gmid loop plots clean

all: measure

include measure/measure.mk
include tools/gmid/gmid.mk

test: test-measure

# Closed loop on transistors at tt
LOOP_RUN := $(BUILD)/loop_tt

loop: measure
	rm -rf $(LOOP_RUN)
	signoff sim signoff/samdip.toml loop --corner tt --out $(LOOP_RUN)
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/plot_lock.py $(LOOP_RUN)/spec/loop/tt --out doc/img/lock_tt.png

clean:
	rm -rf $(BUILD)
