# ephgen, the cell generator, and its unit tests
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD ?= ../build/gen

# Every cell's description lives in its own folder under cells/ and registers itself
core := src/gds_writer.cpp src/layout.cpp src/lef_writer.cpp src/library.cpp src/parts.cpp src/m2c_front_end.cpp
cells := $(wildcard ../cells/*/*.cpp)
headers := $(wildcard src/*.hpp)

all: $(BUILD)/ephgen $(BUILD)/gen_tests

$(BUILD)/ephgen: src/main.cpp $(core) $(cells) $(headers)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ src/main.cpp $(core) $(cells)

$(BUILD)/gen_tests: tests/gen_tests.cpp $(core) $(cells) $(headers)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/gen_tests.cpp $(core) $(cells)

test: $(BUILD)/gen_tests
	$(BUILD)/gen_tests

.PHONY: all test
