// CML to CMOS with four times the output drive of eph_m2c_x1: the same front
// end, shifted right by three sites, and an output inverter of four fingers a
// device, each finger as wide as eph_m2c_x1's one. The first inverter has two
// fingers a device of eph_m2c_x1's width. With one it raises yb into the
// fourfold stage too slowly, and Z's duty cycle leaves its band at tt.
#include "library.hpp"
#include "m2c_front_end.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;

// Output inverter, yb to Z, whose left cell edge is at x. Each device's two
// drain columns join on a Metal2 strap, since the source column between them
// runs to its rail.
constexpr int output_fingers = 4;
constexpr Nm nmos_drain_strap = 840;
constexpr Nm pmos_drain_strap = 4830;  // above the via pads of Z's pin tracks by more than M2.b

InverterStrips output_stage(CellBuilder& cell, Nm x) {
    const Nm input_track = x + metal2_track_offset + 1 * metal2_track_pitch;
    const Nm output_track = x + metal2_track_offset + 2 * metal2_track_pitch;
    const PlacedMos n = cell.mos({"MN2", Channel::n, "Z", "yb", "VSS", 740, sg13g2::Gata.value, output_fingers, x + 540, 480, input_track});
    const PlacedMos p = cell.mos({"MP2", Channel::p, "Z", "yb", "VDD", 1120, sg13g2::Gata.value, output_fingers, x + 540, 4000, input_track});
    for (const Rect& column : n.source_metal) to_rail(cell, column, 0, "VSS");
    for (const Rect& column : p.source_metal) to_rail(cell, column, height, "VDD");
    cell.strap(n, Terminal::drain, nmos_drain_strap, "Z");
    cell.strap(p, Terminal::drain, pmos_drain_strap, "Z");

    // Strips as the inverter part draws them, on its input and output tracks
    const Nm half = 130;
    return {{input_track - half, n.gate_metal.y0, input_track + half, p.gate_metal.y1},
            {output_track - half, n.drain_metal.front().y0, output_track + half, p.drain_metal.front().y1}};
}

}  // namespace

BuiltCell eph_m2c_x2() {
    CellBuilder cell("eph_m2c_x2", 82);
    cell.port("INP", Direction::input, Use::signal);
    cell.port("INN", Direction::input, Use::signal);
    cell.port("Z", Direction::output, Use::signal);
    cell.port("VBN", Direction::input, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Inverters: y to yb twice and yb to Z four times as wide as in eph_m2c_x1
    const InverterStrips first = m2c_first_inverter(cell, 2);
    const InverterStrips output = output_stage(cell, 4 * site);
    cell.metal(Metal1, first.input, "y");
    cell.metal(Metal1, first.output, "yb");
    cell.metal(Metal1, output.input, "yb");
    pin_on_strip(cell, "Z", output.output, m2c_z_pin_track);
    m2c_yb_run(cell, first, output.input);

    m2c_front_end(cell, first, 3 * site);
    return cell.finish();
}

namespace {
const Registered registered{"eph_m2c_x2", eph_m2c_x2};
}  // namespace

}  // namespace eph::cells
