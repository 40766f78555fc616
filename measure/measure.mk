MEASURE_LIBRARY_SOURCES := $(addprefix measure/,wrdata.cpp edges.cpp timing.cpp lock.cpp spur.cpp bands.cpp compare.cpp isf.cpp)
MEASURE_LIBRARY_OBJECTS := $(MEASURE_LIBRARY_SOURCES:measure/%.cpp=$(BUILD)/obj/measure/%.o)
MEASURE_LIBRARY := $(BUILD)/lib/libsamdip_measure.a
MEASURE_CLI := $(BUILD)/bin/samdip-measure
MEASURE_TEST := $(BUILD)/bin/test-measure

measure: $(MEASURE_CLI)

$(BUILD)/obj/measure/%.o: measure/%.cpp measure/measure.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MEASURE_LIBRARY): $(MEASURE_LIBRARY_OBJECTS)
	@mkdir -p $(dir $@)
	$(AR) rcs $@ $^

$(MEASURE_CLI): $(BUILD)/obj/measure/main.o $(MEASURE_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MEASURE_TEST): $(BUILD)/obj/measure/test_measure.o $(MEASURE_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# The test also runs the command line on the cases in tests/cases/measure
test-measure: $(MEASURE_TEST) $(MEASURE_CLI)
	$(MEASURE_TEST) $(MEASURE_CLI) tests/cases/measure
