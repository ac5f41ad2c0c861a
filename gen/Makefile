# ephgen, the cell generator, and its unit tests
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD ?= ../build/gen
OBJ := $(BUILD)/obj

# Every cell's description lives in its own folder under cells/ and registers itself
core := src/gds_writer.cpp src/layout.cpp src/lef_writer.cpp src/library.cpp src/parts.cpp src/m2c_front_end.cpp
cells := $(wildcard ../cells/*/*.cpp)

# One object per source, so that a change recompiles only its own source and
# the sources that include a changed header (from the compiler's .d files)
object = $(OBJ)/$(patsubst ../%,%,$(1:.cpp=.o))
core_objects := $(foreach source,$(core),$(call object,$(source)))
cell_objects := $(foreach source,$(cells),$(call object,$(source)))
objects := $(core_objects) $(cell_objects) $(call object,src/main.cpp) $(call object,tests/gen_tests.cpp)

all: $(BUILD)/ephgen $(BUILD)/gen_tests

$(BUILD)/ephgen: $(call object,src/main.cpp) $(core_objects) $(cell_objects)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/gen_tests: $(call object,tests/gen_tests.cpp) $(core_objects) $(cell_objects)
	$(CXX) $(CXXFLAGS) -o $@ $^

# Objects of the generator's own sources and of the cell descriptions
$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c -o $@ $<

$(OBJ)/cells/%.o: ../cells/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c -o $@ $<

-include $(objects:.o=.d)

test: $(BUILD)/gen_tests
	$(BUILD)/gen_tests

.PHONY: all test
