// CML to CMOS: the shared m2c front end turns INP/INN into y, which follows
// INP, and two inverters square y up into Z.
#include "library.hpp"
#include "m2c_front_end.hpp"

namespace eph::cells {

using row::site;
using sg13g2::Metal1;

BuiltCell eph_m2c_x1() {
    CellBuilder cell("eph_m2c_x1", 79);
    cell.port("INP", Direction::input, Use::signal);
    cell.port("INN", Direction::input, Use::signal);
    cell.port("Z", Direction::output, Use::signal);
    cell.port("VBN", Direction::input, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Inverters: y to yb, yb to Z
    const InverterStrips first = m2c_first_inverter(cell, 1);
    const InverterStrips second = inverter(cell, 4 * site, "yb", "Z", "2");
    cell.metal(Metal1, first.input, "y");
    cell.metal(Metal1, first.output, "yb");
    cell.metal(Metal1, second.input, "yb");
    pin_on_strip(cell, "Z", second.output, m2c_z_pin_track);
    m2c_yb_run(cell, first, second.input);

    m2c_front_end(cell, first, 0);
    return cell.finish();
}

namespace {
const Registered registered{"eph_m2c_x1", eph_m2c_x1};
}  // namespace

}  // namespace eph::cells
