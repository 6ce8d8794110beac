# MODEL BUILD
MODEL_LIBRARY := $(BUILD)/model/measure.o
MODEL_HEADERS := model/measure.hpp
MODEL_TOOLS := $(patsubst model/tools/%.cpp,$(BUILD)/bin/%,$(wildcard model/tools/*.cpp))
MODEL_TESTS := $(patsubst model/tests/%.cpp,$(BUILD)/model-tests/%,$(wildcard model/tests/*.cpp))
MODEL_TEST_HEADERS := $(wildcard model/tests/*.hpp)

.PHONY: model model-test

model: $(MODEL_TOOLS)

$(MODEL_LIBRARY): model/measure.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_TOOLS): $(BUILD)/bin/%: model/tools/%.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel $< $(MODEL_LIBRARY) -o $@

$(MODEL_TESTS): $(BUILD)/model-tests/%: model/tests/%.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS) $(MODEL_TEST_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel $< $(MODEL_LIBRARY) -o $@

# MODEL TESTS
# Each test gets the tools, the hand-written cases and its own scratch folder.
model-test: model $(MODEL_TESTS)
	@test -n "$(MODEL_TESTS)" || { echo "model-test: no tests under model/tests" >&2; exit 1; }
	@status=0; \
	for test in $(MODEL_TESTS); do \
		name=$$(basename $$test); work=$(BUILD)/model-tests/work/$$name; \
		rm -rf $$work && mkdir -p $$work; \
		echo "== $$name"; \
		$$test $(BUILD)/bin tests/cases $$work || { echo "== $$name FAILED"; status=1; }; \
	done; \
	exit $$status
