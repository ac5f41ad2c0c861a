// Constant cell: HI at VDD and LO at VSS, each driven through a device
//
// A diode-connected NMOS holds a low with nothing that can pull it up, and a
// chain of three stages turns it into b (high), LO and HI. No gate sits on a
// rail, and the cell has one state, whatever its nodes start at. Each node is
// a drain of the device type that holds it, so a strike on it pushes it on
// towards its own level.
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;

// Two devices side by side in each ring, 0.21 um apart (Act.b)
constexpr Nm left_x = 480;
constexpr Nm right_x = 1500;
constexpr Nm nmos_y = 480;
constexpr Nm pmos_y = 4000;

// Metal2 tracks, at the site centres, that carry the vertical strips
constexpr Nm a_track = metal2_track_offset + 1 * metal2_track_pitch;   // 0.72 um
constexpr Nm b_track = metal2_track_offset + 2 * metal2_track_pitch;   // 1.2 um
constexpr Nm lo_track = metal2_track_offset + 4 * metal2_track_pitch;  // 2.16 um
constexpr Nm hi_track = metal2_track_offset + 5 * metal2_track_pitch;  // 2.64 um
constexpr Nm half_pin = 130;

constexpr int lo_pin_track = 5;  // first Metal1 track of each pin, 2.1 um
constexpr int hi_pin_track = 8;  // 3.36 um

}  // namespace

BuiltCell eph_tie() {
    CellBuilder cell("eph_tie", 6);
    cell.port("HI", Direction::output, Use::signal);
    cell.port("LO", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Devices. MN1 is 0.8 um wide so that its gate pad, over MN0, keeps M1.b
    // from the Metal1 that joins MN0's drain to its gate.
    const PlacedMos mn0 = cell.mos({"MN0", Channel::n, "a", "a", "VSS", 300, 130, 1, left_x, nmos_y, a_track});
    const PlacedMos mp0 = cell.mos({"MP0", Channel::p, "b", "a", "VDD", 660, 130, 1, left_x, pmos_y, a_track});
    const PlacedMos mn1 = cell.mos({"MN1", Channel::n, "LO", "b", "VSS", 800, 130, 1, right_x, nmos_y, b_track});
    const PlacedMos mp1 = cell.mos({"MP1", Channel::p, "HI", "LO", "VDD", 1120, 130, 1, right_x, pmos_y, lo_track});

    // Sources to the rails
    for (const PlacedMos* n : {&mn0, &mn1})
        for (const Rect& source : n->source_metal) to_rail(cell, source, 0, "VSS");
    for (const PlacedMos* p : {&mp0, &mp1})
        for (const Rect& source : p->source_metal) to_rail(cell, source, height, "VDD");

    // a: MN0's drain up to its own gate pad, and both gate pads
    const Rect& diode = mn0.drain_metal.front();
    cell.metal(Metal1, {diode.x0, diode.y0, diode.x1, mn0.gate_metal.y1}, "a");
    cell.metal(Metal1, {mn0.gate_metal.x1, mn0.gate_metal.y0, diode.x1, mn0.gate_metal.y1}, "a");
    cell.metal(Metal1, {a_track - half_pin, mn0.gate_metal.y0, a_track + half_pin, mp0.gate_metal.y1}, "a");

    // b: MP0's drain down to MN1's gate pad
    cell.metal(Metal1, {b_track - half_pin, mn1.gate_metal.y0, b_track + half_pin, mp0.drain_metal.front().y1}, "b");

    // LO: MN1's drain up to MP1's gate pad, pinned between them
    pin_on_strip(cell, "LO", {lo_track - half_pin, mn1.drain_metal.front().y0, lo_track + half_pin, mp1.gate_metal.y1}, lo_pin_track);

    // HI: MP1's drain lies on the LO track above MP1's gate pad, so its pin takes the next track
    const Rect& hi_drain = mp1.drain_metal.front();
    const Rect hi_strip{hi_track - half_pin, hi_pin_track * track - pin_reach, hi_track + half_pin, hi_drain.y1};
    pin_on_strip(cell, "HI", hi_strip, hi_pin_track);
    cell.metal(Metal1, {hi_drain.x1, hi_drain.y1 - 300, hi_strip.x0, hi_drain.y1}, "HI");
    return cell.finish();
}

namespace {
const Registered registered{"eph_tie", eph_tie};
}  // namespace

}  // namespace eph::cells
