CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build

.PHONY: all test clean
all: model rtl
test: model-test rtl-test

include model/rules.mk
include rtl/rules.mk

clean:
	rm -rf $(BUILD)
