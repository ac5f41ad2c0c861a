// Inverter, four NMOS and four PMOS fingers of eph_inv_x1's widths
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {
// Pins on the Metal1 tracks at 2.10, 2.52 and 2.94 um, clear of the second drains' links
constexpr int pin_track = 5;
}  // namespace

BuiltCell eph_inv_x4() {
    CellBuilder cell("eph_inv_x4", 7);
    cell.port("A", Direction::input, Use::signal);
    cell.port("Y", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    const InverterStrips strips = inverter(cell, 0, "A", "Y", "0", 740, 1120, 4, 4);
    pin_on_strip(cell, "A", strips.input, pin_track);
    pin_on_strip(cell, "Y", strips.output, pin_track);
    return cell.finish();
}

namespace {
const Registered registered{"eph_inv_x4", eph_inv_x4};
}  // namespace

}  // namespace eph::cells
