# LOGIC SOURCES
RTL_SOURCES := rtl/aclk_pkg.sv rtl/clock_gate.sv rtl/sync2.sv rtl/refmon.sv rtl/feed.sv rtl/pi.sv rtl/lockdet.sv rtl/regs.sv rtl/seq.sv rtl/aclk_logic.sv
RTL_BUILD := $(BUILD)/rtl
RTL_TESTS := warm_start freeze loop_run sequence
RTL_TEST_BINARIES := $(patsubst %,$(RTL_BUILD)/%.vvp,$(RTL_TESTS))
# The timescale file goes first so that every later file takes 1 ns units in Icarus.
RTL_TEST_SOURCES := tests/logic/timescale.sv $(RTL_SOURCES) tests/logic/ring_model.sv
COSIM_SOURCES := $(RTL_SOURCES) bench/cosim/aclk_cosim.sv

.PHONY: rtl rtl-test cosim loop-behavioural

rtl: $(RTL_BUILD)/lint.ok $(RTL_TEST_BINARIES) $(RTL_BUILD)/loop_gains

# LINT
$(RTL_BUILD)/lint.ok: $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	verilator --lint-only -Wall --top-module aclk_logic $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module aclk_cosim $(COSIM_SOURCES)
	@touch $@

# TESTBENCHES
$(RTL_TEST_BINARIES): $(RTL_BUILD)/%.vvp: tests/logic/%_tb.sv tests/logic/harness.svh $(RTL_TEST_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tests/logic -o $@ $(RTL_TEST_SOURCES) $<

# GAIN ESTIMATE
$(RTL_BUILD)/loop_gains: tests/logic/loop_gains.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< -o $@

# TESTS
# Every test runs even when an earlier one fails, and any failure fails the target.
rtl-test: rtl cosim
	@status=0; \
	echo "== loop gains"; \
	$(RTL_BUILD)/loop_gains rtl/pi.sv || { echo "== loop gains FAILED"; status=1; }; \
	for test in $(RTL_TESTS); do \
		echo "== $$test"; \
		vvp -n $(RTL_BUILD)/$$test.vvp > $(RTL_BUILD)/$$test.log 2>&1; result=$$?; \
		cat $(RTL_BUILD)/$$test.log; \
		if [ $$result -ne 0 ] || grep -q '^FATAL' $(RTL_BUILD)/$$test.log || ! grep -q 'finish called' $(RTL_BUILD)/$$test.log; then \
			echo "== $$test FAILED"; status=1; \
		fi; \
	done; \
	echo "== reset"; \
	figure=$$(bench/reset_test.sh) || { echo "== reset FAILED"; status=1; }; \
	echo "$$figure"; \
	case "$$figure" in "unknown_outputs = 0") ;; *) echo "== reset FAILED"; status=1 ;; esac; \
	exit $$status

# COSIMULATION LIBRARY
cosim: $(BUILD)/cosim/aclk_cosim.so

$(BUILD)/cosim/aclk_cosim.so: $(COSIM_SOURCES) bench/build_cosim.sh
	bench/build_cosim.sh $(BUILD)/cosim

# BEHAVIOURAL LOOP
loop-behavioural:
	bench/loop_behavioural.sh $(BUILD)/loop_behavioural
