// Buffer: a first stage of eph_inv_x1's size drives a second stage of two fingers.
// Each channel is one Activ strip, the second stage on the left and the first
// on the right, sharing the source column between them, so that the cell
// needs six sites. The first stage's drains reach the second stage's gates on
// Metal2, below and above the pins.
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;

constexpr Nm nmos_width = 740;
constexpr Nm pmos_width = 1120;
constexpr Nm activ_x = 540;
constexpr Nm nmos_y = 480;
constexpr Nm pmos_y = 4000;
constexpr Nm half_pin = 130;
// Pins on the Metal1 tracks at 2.10, 2.52 and 2.94 um, between the Metal2 links
constexpr int pin_track = 5;

// Metal2 from the first stage's drain column across to the second stage's gate pad
void link(CellBuilder& cell, const Rect& drain, const Rect& pad) {
    const Nm drain_x = drain.centre_x();
    const Nm drain_y = drain.centre_y();
    cell.via1(drain_x, drain_y, "an");
    cell.via1(pad.centre_x(), pad.centre_y(), "an");
    cell.metal(Metal2, {pad.centre_x() - half_wire, drain_y - half_wire, drain_x + half_wire, drain_y + half_wire}, "an");
    riser(cell, pad.centre_x(), drain_y, pad.centre_y(), "an");
}

}  // namespace

BuiltCell eph_buf_x2() {
    CellBuilder cell("eph_buf_x2", 6);
    cell.port("A", Direction::input, Use::signal);
    cell.port("X", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Tracks: an's gate strip, X on the second stage's drain, A on the first stage's gates
    const Nm an_x = metal2_track_offset + 1 * metal2_track_pitch;  // 0.72 um
    const Nm x_x = metal2_track_offset + 2 * metal2_track_pitch;   // 1.20 um
    const Nm a_x = metal2_track_offset + 4 * metal2_track_pitch;   // 2.16 um

    // Devices: MN1 and MP1 the second stage, MN0 and MP0 the first
    const auto n = cell.chain({{"MN1", Channel::n, "X", "an", "VSS", nmos_width, sg13g2::Gata.value, 2, activ_x, nmos_y, an_x},
                               {"MN0", Channel::n, "an", "A", "VSS", nmos_width, sg13g2::Gata.value, 1, 0, nmos_y, a_x}});
    const auto p = cell.chain({{"MP1", Channel::p, "X", "an", "VDD", pmos_width, sg13g2::Gata.value, 2, activ_x, pmos_y, an_x},
                               {"MP0", Channel::p, "an", "A", "VDD", pmos_width, sg13g2::Gata.value, 1, 0, pmos_y, a_x}});

    // Sources to the rails; the first stage's source is the shared column
    for (const Rect& column : n[0].source_metal) to_rail(cell, column, 0, "VSS");
    for (const Rect& column : p[0].source_metal) to_rail(cell, column, height, "VDD");

    // Strips: an joins the second stage's gate pads, X its drains, A the first stage's gate pads
    cell.metal(Metal1, {an_x - half_pin, n[0].gate_metal.y0, an_x + half_pin, p[0].gate_metal.y1}, "an");
    pin_on_strip(cell, "X", {x_x - half_pin, n[0].drain_metal.front().y0, x_x + half_pin, p[0].drain_metal.front().y1}, pin_track);
    pin_on_strip(cell, "A", {a_x - half_pin, n[1].gate_metal.y0, a_x + half_pin, p[1].gate_metal.y1}, pin_track);

    // The first stage's drains to the second stage's gates
    link(cell, n[1].drain_metal.front(), n[0].gate_metal);
    link(cell, p[1].drain_metal.front(), p[0].gate_metal);
    return cell.finish();
}

namespace {
const Registered registered{"eph_buf_x2", eph_buf_x2};
}  // namespace

}  // namespace eph::cells
