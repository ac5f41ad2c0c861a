// Inverter, one NMOS and one PMOS finger
#include "cells.hpp"

namespace eph::cells {

BuiltCell eph_inv_x1() {
    using namespace row;
    CellBuilder cell("eph_inv_x1", 4);
    cell.port("A", Direction::input, Use::signal);
    cell.port("Y", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Metal2 tracks of the pins
    const Nm a_track = metal2_track_offset + 1 * metal2_track_pitch;  // 0.72 um
    const Nm y_track = metal2_track_offset + 2 * metal2_track_pitch;  // 1.20 um

    // Devices, drains on the Y track and gate contacts on the A track
    const PlacedMos n = cell.mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, 540, 480, a_track});
    const PlacedMos p = cell.mos({"MP0", Channel::p, "Y", "A", "VDD", 1120, 130, 1, 540, 4000, a_track});

    // Sources to the rails
    const Rect& ns = n.source_metal.front();
    const Rect& ps = p.source_metal.front();
    cell.metal(sg13g2::Metal1, {ns.x0, 0, ns.x1, ns.y1}, "VSS");
    cell.metal(sg13g2::Metal1, {ps.x0, ps.y0, ps.x1, height}, "VDD");

    // Pins, 0.26 um wide on their tracks
    const Nm half = 130;
    cell.pin("A", {a_track - half, n.gate_metal.y0, a_track + half, p.gate_metal.y1});
    cell.pin("Y", {y_track - half, n.drain_metal.front().y0, y_track + half, p.drain_metal.front().y1});
    return cell.finish();
}

}  // namespace eph::cells
