// Cell descriptions of the library
#pragma once

#include <string>
#include <vector>

#include "../src/layout.hpp"

namespace eph::cells {

struct Entry {
    const char* name;
    BuiltCell (*build)();
};

BuiltCell eph_inv_x1();
BuiltCell eph_tap();
BuiltCell eph_cmlbias();
BuiltCell eph_c2m_x1();
BuiltCell eph_m2c_x1();

const std::vector<Entry>& library();

}  // namespace eph::cells
