CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build

JOBS ?= $(shell nproc)

.PHONY: all test clean ci tools coldstart
all: meas rtl model layout
test: meas-test rtl-test model-test

include meas/rules.mk
include rtl/rules.mk
include model/rules.mk

clean:
	rm -rf $(BUILD)

# LAYOUT
# The GDS of the dco and of its bare ring, drawn by layout/dco.py with klayout.db.
PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout
layout: $(BUILD)/gds/dco.gds

$(BUILD)/gds/dco.gds: layout/dco.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/dco.py $(dir $@)

# TOOLS
tools:
	@for tool in ngspice verilator iverilog signoff; do \
		command -v $$tool >/dev/null || { echo "tools: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db" \
		|| { echo "tools: the klayout Python module, which draws the dco, is missing from $(PYTHON)" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "tools: no sky130A under $${PDK_ROOT:-/opt/pdk} (PDK_ROOT)" >&2; exit 1; }

# CI
# The build, the tests and the sign-off of every configuration, as .ci/run does in a fresh clone.
ci: tools
	$(MAKE) -j$(JOBS) all
	$(MAKE) test
	JOBS=$(JOBS) signoff/run_all.sh

# COLD START
# The model bench at tt, which fits the model to block runs on the transistors, and then a cold
# start of the model at N = 16 on those tables, written as a trace and a plot. The plot needs
# matplotlib, which the klayout Python may not have, so it has its own interpreter.
# signoff sim exits 1 when a row of the bench is missed, and some are on the pending list, so its
# status is ignored here. A failed block run leaves no tables, and the cold start then fails as it
# loads them.
PLOT_PYTHON ?= python3
COLDSTART := $(BUILD)/coldstart

coldstart: tools all
	@$(PLOT_PYTHON) -c "import matplotlib, numpy" \
		|| { echo "coldstart: $(PLOT_PYTHON) has no matplotlib or numpy for the plot" >&2; exit 1; }
	rm -rf $(COLDSTART) && mkdir -p $(COLDSTART)
	-signoff sim signoff/aclk.toml model --corner tt --out $(COLDSTART)/model_tt
	$(BUILD)/bin/aclk_model coldstart $(COLDSTART)/model_tt/spec/model/tt/tables 16 $(COLDSTART)/coldstart_tt.txt \
		> $(COLDSTART)/coldstart_tt.log
	@cat $(COLDSTART)/coldstart_tt.log
	$(PLOT_PYTHON) doc/plots/lock_transient.py model $(COLDSTART)/coldstart_tt.txt $(COLDSTART)/coldstart_tt.png \
		--title "Cold start at N = 16, model fitted at tt by the model bench in $(COLDSTART)/model_tt"
	@echo "coldstart: plot in $(COLDSTART)/coldstart_tt.png"
