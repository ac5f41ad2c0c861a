#include "library.hpp"

#include <algorithm>
#include <stdexcept>

namespace eph::cells {

namespace {

// Filled before main by the static objects of the descriptions, whose order
// across files is unspecified, so library() sorts it
std::vector<Entry>& registry() {
    static std::vector<Entry> entries;
    return entries;
}

}  // namespace

Registered::Registered(const char* name, BuiltCell (*build)()) {
    for (const Entry& entry : registry())
        if (entry.name == name) throw std::logic_error(std::string("cell ") + name + " is registered twice");
    registry().push_back({name, build});
}

const std::vector<Entry>& library() {
    static const std::vector<Entry> sorted = [] {
        std::vector<Entry> entries = registry();
        std::sort(entries.begin(), entries.end(), [](const Entry& a, const Entry& b) { return a.name < b.name; });
        return entries;
    }();
    return sorted;
}

}  // namespace eph::cells
