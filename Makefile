CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build

.PHONY: all test clean
all: meas rtl model
test: meas-test rtl-test model-test

include meas/rules.mk
include rtl/rules.mk
include model/rules.mk

clean:
	rm -rf $(BUILD)
