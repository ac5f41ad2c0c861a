// Well and substrate tie: the template's rings and rail contacts, no devices
#include "library.hpp"

namespace eph::cells {

BuiltCell eph_tap() {
    CellBuilder cell("eph_tap", 2, "CORE WELLTAP");
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);
    return cell.finish();
}

namespace {
const Registered registered{"eph_tap", eph_tap};
}  // namespace

}  // namespace eph::cells
