// Inverter, one NMOS and one PMOS finger
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

BuiltCell eph_inv_x1() {
    CellBuilder cell("eph_inv_x1", 4);
    cell.port("A", Direction::input, Use::signal);
    cell.port("Y", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    const InverterStrips strips = inverter(cell, 0, "A", "Y", "0");
    cell.pin("A", strips.input);
    cell.pin("Y", strips.output);
    return cell.finish();
}

namespace {
const Registered registered{"eph_inv_x1", eph_inv_x1};
}  // namespace

}  // namespace eph::cells
