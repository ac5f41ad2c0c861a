// Filler of two sites: rails, NWell and pSD bands, no device and no tie ring
#include "library.hpp"

namespace eph::cells {

BuiltCell eph_fill_2() {
    CellBuilder cell("eph_fill_2", 2, "CORE SPACER", Frame::plain);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);
    return cell.finish();
}

namespace {
const Registered registered{"eph_fill_2", eph_fill_2};
}  // namespace

}  // namespace eph::cells
