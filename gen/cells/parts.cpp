#include "parts.hpp"

namespace eph::cells {

InverterStrips inverter(CellBuilder& cell, Nm x, const std::string& input, const std::string& output, const std::string& name,
                        Nm n_width, Nm p_width) {
    using namespace row;
    const Nm input_track = x + metal2_track_offset + 1 * metal2_track_pitch;
    const Nm output_track = x + metal2_track_offset + 2 * metal2_track_pitch;

    // Devices, drains on the output track and gate contacts on the input track
    // A wide PMOS moves down so that its gate stays in the PMOS region
    const PlacedMos n = cell.mos({"MN" + name, Channel::n, output, input, "VSS", n_width, 130, 1, x + 540, 480, input_track});
    const PlacedMos p = cell.mos({"MP" + name, Channel::p, output, input, "VDD", p_width, 130, 1, x + 540,
                                  std::min<Nm>(4000, pmos_gate_top - p_width), input_track});

    // Sources to the rails
    const Rect& ns = n.source_metal.front();
    const Rect& ps = p.source_metal.front();
    cell.metal(sg13g2::Metal1, {ns.x0, 0, ns.x1, ns.y1}, "VSS");
    cell.metal(sg13g2::Metal1, {ps.x0, ps.y0, ps.x1, height}, "VDD");

    // Strips 0.26 um wide on their tracks
    const Nm half = 130;
    return {{input_track - half, n.gate_metal.y0, input_track + half, p.gate_metal.y1},
            {output_track - half, n.drain_metal.front().y0, output_track + half, p.drain_metal.front().y1}};
}

}  // namespace eph::cells
