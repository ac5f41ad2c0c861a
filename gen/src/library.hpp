// The library's cells, each registered by its own description under cells/
#pragma once

#include <string>
#include <vector>

#include "layout.hpp"

namespace eph::cells {

struct Entry {
    std::string name;
    BuiltCell (*build)();
};

// Registers one description. Each cell's file holds one of these at namespace
// scope, so that a new cell folder needs no edit here.
struct Registered {
    Registered(const char* name, BuiltCell (*build)());
};

// Every registered cell, in order of name
const std::vector<Entry>& library();

}  // namespace eph::cells
