MODEL_LIBRARY_SOURCES := $(addprefix model/,parameters.cpp linear.cpp engine.cpp sequencer.cpp scenarios.cpp reference.cpp jitter.cpp logic.cpp logic_scenarios.cpp synthesizer.cpp)
MODEL_LIBRARY_OBJECTS := $(MODEL_LIBRARY_SOURCES:model/%.cpp=$(BUILD)/obj/model/%.o)
MODEL_LIBRARY := $(BUILD)/lib/libsamdip_model.a
MODEL_HEADERS := model/model.hpp model/logic.hpp model/synthesizer.hpp
MODEL_CLI := $(BUILD)/bin/samdip-model
MODEL_TEST := $(BUILD)/bin/test-model
SYNTHESIZER_TEST := $(BUILD)/bin/test-synthesizer

# Users of the model link the Verilated logic after it
MODEL_LINK := $(MODEL_LIBRARY) $(CTRL_LIB) -pthread

.PHONY: model test-model model-bench

model: $(MODEL_LIBRARY) $(MODEL_CLI)

$(BUILD)/obj/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

# The controller alone sees the Verilated headers, which come with the library
$(BUILD)/obj/model/logic.o: model/logic.cpp $(MODEL_HEADERS) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(CTRL_DEFINES) $(CTRL_INCLUDE) -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_LIBRARY_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	$(AR) rcs $@ $^

$(MODEL_CLI): $(BUILD)/obj/model/main.o $(MODEL_LIBRARY) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< $(MODEL_LINK) -o $@

$(MODEL_TEST): $(BUILD)/obj/model/test_model.o $(MODEL_LIBRARY) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< $(MODEL_LINK) -o $@

$(SYNTHESIZER_TEST): $(BUILD)/obj/model/test_synthesizer.o $(MODEL_LIBRARY) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< $(MODEL_LINK) -o $@

# The test also runs the command line on the cases in tests/cases/model
test-model: $(MODEL_TEST) $(MODEL_CLI) $(SYNTHESIZER_TEST)
	$(MODEL_TEST) $(MODEL_CLI) tests/cases/model
	$(SYNTHESIZER_TEST) tests/cases/model

# CPU time of the step scenario, printed and not judged
# The model's CPU a simulated microsecond beside the settling run's of make loop, on
# the parameters that run characterised, as one ratio
model-bench: $(MODEL_CLI)
	@log=$(LOOP_RUN)/spec/loop/tt/command.log; params=$(LOOP_RUN)/spec/loop/tt/characterisation/params.txt; \
	test -s $$log && test -s $$params || { echo "no settling run in $(LOOP_RUN), run make loop first" >&2; exit 1; }; \
	$(MODEL_CLI) bench --params $$params --runs 20 > $(BUILD)/model-bench.txt || exit 1; \
	cat $(BUILD)/model-bench.txt; \
	awk '$$1 == "cpu_ms_per_us" { model = $$3 } $$1 == "settling_cpu_s" { settling = $$3 } \
		END { if (!(model > 0) || !(settling > 0)) { print "model-bench: a CPU figure is missing" > "/dev/stderr"; exit 1 } \
		      printf "settling_cpu_ms_per_us = %.1f\nsettling_over_model = %.3g\n", 1e3 * settling / 3.5, 1e3 * settling / 3.5 / model }' \
		$(BUILD)/model-bench.txt $$log
