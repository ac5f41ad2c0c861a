// Filler of four sites: rails, NWell and pSD bands, no device and no tie ring
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

BuiltCell eph_fill_4() {
    return filler("eph_fill_4", 4);
}

namespace {
const Registered registered{"eph_fill_4", eph_fill_4};
}  // namespace

}  // namespace eph::cells
