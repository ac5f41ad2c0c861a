// Filler of two sites: rails, NWell and pSD bands, no device and no tie ring
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

BuiltCell eph_fill_2() {
    return filler("eph_fill_2", 2);
}

namespace {
const Registered registered{"eph_fill_2", eph_fill_2};
}  // namespace

}  // namespace eph::cells
