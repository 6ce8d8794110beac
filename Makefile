CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build

.PHONY: all test clean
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
