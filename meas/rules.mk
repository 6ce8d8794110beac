# MEASUREMENT BUILD
MEAS_LIBRARY := $(BUILD)/meas/measure.o
MEAS_HEADERS := meas/measure.hpp
MEAS_TOOLS := $(patsubst meas/tools/%.cpp,$(BUILD)/bin/%,$(wildcard meas/tools/*.cpp))
MEAS_TESTS := $(patsubst meas/tests/%.cpp,$(BUILD)/meas-tests/%,$(wildcard meas/tests/*.cpp))
MEAS_TEST_HEADERS := $(wildcard meas/tests/*.hpp)

.PHONY: meas meas-test

meas: $(MEAS_TOOLS)

$(MEAS_LIBRARY): meas/measure.cpp $(MEAS_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MEAS_TOOLS): $(BUILD)/bin/%: meas/tools/%.cpp $(MEAS_LIBRARY) $(MEAS_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas $< $(MEAS_LIBRARY) -o $@

$(MEAS_TESTS): $(BUILD)/meas-tests/%: meas/tests/%.cpp $(MEAS_LIBRARY) $(MEAS_HEADERS) $(MEAS_TEST_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas $< $(MEAS_LIBRARY) -o $@

# MEASUREMENT TESTS
# Each test gets the tools, the hand-written cases and its own scratch folder.
meas-test: meas $(MEAS_TESTS)
	@test -n "$(MEAS_TESTS)" || { echo "meas-test: no tests under meas/tests" >&2; exit 1; }
	@status=0; \
	for test in $(MEAS_TESTS); do \
		name=$$(basename $$test); work=$(BUILD)/meas-tests/work/$$name; \
		rm -rf $$work && mkdir -p $$work; \
		echo "== $$name"; \
		$$test $(BUILD)/bin tests/cases $$work || { echo "== $$name FAILED"; status=1; }; \
	done; \
	exit $$status
