// Filler of one site: rails, NWell and pSD bands, no device and no tie ring
#include "library.hpp"

namespace eph::cells {

BuiltCell eph_fill() {
    CellBuilder cell("eph_fill", 1, "CORE SPACER", Frame::plain);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);
    return cell.finish();
}

namespace {
const Registered registered{"eph_fill", eph_fill};
}  // namespace

}  // namespace eph::cells
