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
loop: measure
	signoff sim signoff/samdip.toml loop --corner tt

clean:
	rm -rf $(BUILD)
