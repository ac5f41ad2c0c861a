# ephgen, the cell generator, and its unit tests
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD ?= ../build/gen

core := src/gds_writer.cpp src/layout.cpp src/lef_writer.cpp
cells := $(wildcard cells/*.cpp)
headers := $(wildcard src/*.hpp cells/*.hpp)

all: $(BUILD)/ephgen $(BUILD)/gen_tests

$(BUILD)/ephgen: src/main.cpp $(core) $(cells) $(headers)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ src/main.cpp $(core) $(cells)

$(BUILD)/gen_tests: tests/gen_tests.cpp $(core) $(cells) $(headers)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ tests/gen_tests.cpp $(core) $(cells)

test: $(BUILD)/gen_tests
	$(BUILD)/gen_tests

.PHONY: all test
