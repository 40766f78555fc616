# samdip_ctrl: lint, synthesis check, Verilated library, benches
$(if $(BUILD),,$(error BUILD must be set before rtl/rtl.mk is included))

VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

CTRL_SOURCES := $(wildcard rtl/*.sv)
CTRL_VDIR := $(BUILD)/obj/ctrl
CTRL_LIB := $(BUILD)/lib/libsamdip_ctrl.a
CTRL_INCLUDE := -I$(CTRL_VDIR) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
CTRL_DEFINES := -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0
# Verilated and Verilator sources are compiled without warnings, since neither is ours
CTRL_CXXFLAGS := -std=c++17 -O2 -faligned-new -w $(CTRL_DEFINES)

LOGIC_BENCH_SOURCES := $(addprefix benches/logic/,ctrl_bench.cpp harness.cpp plant.cpp)
LOGIC_BENCH := $(BUILD)/bin/logic-bench
# The bench closes its loops around the model, whose library model/model.mk builds
LOGIC_MODEL_LIBRARY := $(BUILD)/lib/libsamdip_model.a
LOGIC_PARAMS ?= $(addprefix tests/cases/model/,tt.params ss_hot.params ff_cold.params slow.params fast.params)
# Temperature and supply ramps between the measured ends of each process, from either end,
# and on made-up pairs: one the slow path holds, and one beyond its reach. The logic bench
# reads the same list.
LOGIC_DRIFT_PAIRS := benches/logic/drift_pairs.txt
LOGIC_DRIFT ?= $(shell cat $(LOGIC_DRIFT_PAIRS))
RESET_TB := $(BUILD)/obj/logic/reset_tb.vvp
WATCH_TB := $(BUILD)/obj/logic/ref_watch_tb.vvp

# Icarus names every always_comb with a constant part select; the notes are harmless
ICARUS_NOISE := sorry: constant selects in always_\* processes

.PHONY: ctrl-lib logic-lint logic-synth logic-reset logic-watch logic-test logic-sweep test-logic logic-drift-planted

ctrl-lib: $(CTRL_LIB)

$(CTRL_LIB): $(CTRL_SOURCES)
	rm -rf $(CTRL_VDIR)
	@mkdir -p $(CTRL_VDIR)/objects $(dir $@)
	$(VERILATOR) --cc -Wall --top-module samdip_ctrl -Mdir $(CTRL_VDIR) $(CTRL_SOURCES)
	for source in $(CTRL_VDIR)/*.cpp $(VERILATOR_ROOT_DIR)/include/verilated.cpp \
			$(VERILATOR_ROOT_DIR)/include/verilated_threads.cpp; do \
		$(CXX) $(CTRL_CXXFLAGS) $(CTRL_INCLUDE) -c $$source \
			-o $(CTRL_VDIR)/objects/$$(basename $$source .cpp).o || exit 1; \
	done
	rm -f $@
	$(AR) rcs $@ $(CTRL_VDIR)/objects/*.o

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module samdip_ctrl $(CTRL_SOURCES)

# Fails on any latch
logic-synth:
	@mkdir -p $(BUILD)/obj/logic
	$(YOSYS) -q -l $(BUILD)/obj/logic/synth.log -p "read_slang $(CTRL_SOURCES) --top samdip_ctrl; synth -top samdip_ctrl; stat"
	! grep -q -i -E '\$$_?dlatch' $(BUILD)/obj/logic/synth.log
	grep -E '^ +[0-9]+ +cells$$' $(BUILD)/obj/logic/synth.log | tail -1

$(RESET_TB): benches/logic/reset_tb.sv $(CTRL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s reset_tb benches/logic/reset_tb.sv $(CTRL_SOURCES) \
		2> $(RESET_TB).log || { cat $(RESET_TB).log; exit 1; }
	@grep -v "$(ICARUS_NOISE)" $(RESET_TB).log || true

logic-reset: $(RESET_TB)
	$(VVP) -n $(RESET_TB) | tee $(BUILD)/obj/logic/reset.log
	grep -q "^reset_unknowns = 0$$" $(BUILD)/obj/logic/reset.log

# The reference watchdog alone, with the sequencer's hold modelled in the bench
$(WATCH_TB): benches/logic/ref_watch_tb.sv rtl/samdip_ref_watch.sv rtl/samdip_sync.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s ref_watch_tb $^ 2> $(WATCH_TB).log \
		|| { cat $(WATCH_TB).log; exit 1; }
	@cat $(WATCH_TB).log

logic-watch: $(WATCH_TB)
	$(VVP) -n $(WATCH_TB) > $(BUILD)/obj/logic/ref_watch.log 2>&1; status=$$?; \
		cat $(BUILD)/obj/logic/ref_watch.log; \
		[ $$status -eq 0 ] && grep -q "^failures = 0$$" $(BUILD)/obj/logic/ref_watch.log

$(BUILD)/obj/logic/%.o: benches/logic/%.cpp benches/logic/harness.hpp benches/logic/plant.hpp model/model.hpp model/logic.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -c $< -o $@

$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES:benches/logic/%.cpp=$(BUILD)/obj/logic/%.o) $(LOGIC_MODEL_LIBRARY) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

logic-test: $(LOGIC_BENCH) $(LOGIC_DRIFT_PAIRS)
	$(LOGIC_BENCH) $(LOGIC_PARAMS) $(LOGIC_DRIFT)

# Calibration over 25 values of Kvco and 7 of VDD on each parameter file
logic-sweep: $(LOGIC_BENCH)
	$(LOGIC_BENCH) --dense $(LOGIC_PARAMS)

# A made-up pair whose window's low threshold lies above the lock point: the ramp must fail
# on the window pin that rises while the slow path still has range
DRIFT_PLANTED := --drift $(addprefix tests/cases/model/,drift_cold_narrow.params drift_hot_narrow.params)

logic-drift-planted: $(LOGIC_BENCH)
	@$(LOGIC_BENCH) --drift-only $(DRIFT_PLANTED) > $(BUILD)/logic-drift-planted.log 2>&1; status=$$?; \
	grep -q '^  FAIL window pin only once vslow has reached an end of its range' $(BUILD)/logic-drift-planted.log \
		&& grep -qx 'failures = 1' $(BUILD)/logic-drift-planted.log && [ $$status -eq 1 ] \
		|| { cat $(BUILD)/logic-drift-planted.log; echo "logic-drift-planted: the planted window pin was not caught" >&2; exit 1; }
	@echo "logic-drift-planted: the window pin with the slow path's range left fails the ramp"

test-logic: logic-lint logic-synth logic-reset logic-watch logic-test logic-drift-planted
