MODEL_LIBRARY_SOURCES := $(addprefix model/,parameters.cpp linear.cpp engine.cpp sequencer.cpp scenarios.cpp reference.cpp jitter.cpp)
MODEL_LIBRARY_OBJECTS := $(MODEL_LIBRARY_SOURCES:model/%.cpp=$(BUILD)/obj/model/%.o)
MODEL_LIBRARY := $(BUILD)/lib/libsamdip_model.a
MODEL_CLI := $(BUILD)/bin/samdip-model
MODEL_TEST := $(BUILD)/bin/test-model

.PHONY: model test-model model-bench

model: $(MODEL_LIBRARY) $(MODEL_CLI)

$(BUILD)/obj/model/%.o: model/%.cpp model/model.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_LIBRARY_OBJECTS)
	@mkdir -p $(dir $@)
	$(AR) rcs $@ $^

$(MODEL_CLI): $(BUILD)/obj/model/main.o $(MODEL_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MODEL_TEST): $(BUILD)/obj/model/test_model.o $(MODEL_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# The test also runs the command line on the cases in tests/cases/model
test-model: $(MODEL_TEST) $(MODEL_CLI)
	$(MODEL_TEST) $(MODEL_CLI) tests/cases/model

# CPU time of the step scenario, printed and not judged
model-bench: $(MODEL_CLI)
	$(MODEL_CLI) bench --params tests/cases/model/typical.params --runs 20
