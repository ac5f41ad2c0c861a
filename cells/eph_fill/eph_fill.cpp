// Filler of one site: rails, NWell and pSD bands, no device and no tie ring
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

BuiltCell eph_fill() {
    return filler("eph_fill", 1);
}

namespace {
const Registered registered{"eph_fill", eph_fill};
}  // namespace

}  // namespace eph::cells
