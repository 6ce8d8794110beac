# LOOP MODEL BUILD
MODEL_BUILD := $(BUILD)/model
MODEL_LOGIC := $(MODEL_BUILD)/logic
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
# Verilator's headers are included as system headers, because they do not build under -Werror.
MODEL_CXXFLAGS := $(CXXFLAGS) -Imodel -isystem $(MODEL_LOGIC) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LIBS := $(MODEL_LOGIC)/Vaclk_logic__ALL.a $(MODEL_LOGIC)/libverilated.a -pthread
MODEL_OBJECT := $(MODEL_BUILD)/aclk_model.o $(MODEL_BUILD)/loop_cases.o
MODEL_HEADERS := model/aclk_model.hpp model/loop_cases.hpp
MODEL_TOOLS := $(patsubst model/tools/%.cpp,$(BUILD)/bin/%,$(wildcard model/tools/*.cpp))
MODEL_TESTS := $(patsubst model/tests/%.cpp,$(BUILD)/model-tests/%,$(wildcard model/tests/*.cpp))
MODEL_TEST_HEADERS := $(wildcard model/tests/*.hpp)

.PHONY: model model-test

model: $(MODEL_TOOLS) $(BUILD)/bin/aclk_agree

# Verilator's own build makes the logic's archive and its runtime library. The flags leave out
# -march=native on purpose.
$(MODEL_LOGIC)/Vaclk_logic__ALL.a: $(RTL_SOURCES)
	@test -n "$(VERILATOR_ROOT_DIR)" || { echo "model: verilator is not on PATH" >&2; exit 1; }
	rm -rf $(MODEL_LOGIC) && mkdir -p $(MODEL_LOGIC)
	verilator --cc --build -j 2 -O3 --Mdir $(MODEL_LOGIC) --top-module aclk_logic \
		-CFLAGS "-O2 -std=c++17" $(RTL_SOURCES) > $(MODEL_LOGIC)/verilator.log 2>&1 \
		|| { cat $(MODEL_LOGIC)/verilator.log >&2; exit 1; }

$(MODEL_LOGIC)/libverilated.a: $(MODEL_LOGIC)/Vaclk_logic__ALL.a

$(MODEL_OBJECT): $(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_LOGIC)/Vaclk_logic__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_TOOLS): $(BUILD)/bin/%: model/tools/%.cpp $(MODEL_OBJECT) $(MEAS_LIBRARY) $(MODEL_HEADERS) $(MEAS_HEADERS) $(wildcard model/tools/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -Imeas $< $(MODEL_OBJECT) $(MEAS_LIBRARY) $(MODEL_LIBS) -o $@

# The tool tests share the measurement tests' helpers.
$(MODEL_TESTS): $(BUILD)/model-tests/%: model/tests/%.cpp $(MODEL_OBJECT) $(MEAS_LIBRARY) $(MODEL_HEADERS) $(MODEL_TEST_HEADERS) $(MEAS_TEST_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -Imeas -Imeas/tests $< $(MODEL_OBJECT) $(MEAS_LIBRARY) $(MODEL_LIBS) -o $@

# AGREEMENT TOOL
# Built here with the host's default parameters; the loop bench builds its own with the deck's.
$(BUILD)/bin/aclk_agree: model/agree/aclk_agree.cpp model/agree/cosim_logic.cpp model/agree/build_agree.sh $(MODEL_OBJECT) $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	MODEL_BUILD_DIR=$(abspath $(MODEL_BUILD)) model/agree/build_agree.sh $(MODEL_BUILD)/agree
	cp $(MODEL_BUILD)/agree/aclk_agree $@

# LOOP MODEL TESTS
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
	echo "== logic bench on the typed-in rings"; \
	bench/logic_bench.sh $(BUILD)/logic_bench || { echo "== logic bench FAILED"; status=1; }; \
	exit $$status
