CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build

.PHONY: all test clean
all: meas rtl
test: meas-test rtl-test

include meas/rules.mk
include rtl/rules.mk

clean:
	rm -rf $(BUILD)
