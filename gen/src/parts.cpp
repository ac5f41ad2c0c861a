#include "parts.hpp"

#include <algorithm>

namespace eph::cells {

using sg13g2::Metal1;
using sg13g2::Metal2;

Rect pin_on_strip(CellBuilder& cell, const std::string& net, const Rect& strip, int first_track, int count) {
    const Rect window{strip.x0, first_track * row::track - pin_reach, strip.x1, (first_track + count - 1) * row::track + pin_reach};
    if (window.y0 < strip.y0 || window.y1 > strip.y1)
        throw LayoutError("pin " + net + ": tracks " + std::to_string(first_track) + " to " + std::to_string(first_track + count - 1) +
                          " do not fit on its strip");
    if (window.y0 > strip.y0) cell.metal(Metal1, {strip.x0, strip.y0, strip.x1, window.y0}, net);
    if (window.y1 < strip.y1) cell.metal(Metal1, {strip.x0, window.y1, strip.x1, strip.y1}, net);
    cell.pin(net, window);
    return window;
}

void riser(CellBuilder& cell, Nm x, Nm y0, Nm y1, const std::string& net) {
    cell.metal(Metal2, {x - half_wire, std::min(y0, y1) - half_wire, x + half_wire, std::max(y0, y1) + half_wire}, net);
}

void to_rail(CellBuilder& cell, const Rect& column, Nm rail_y, const std::string& net) {
    cell.metal(Metal1, {column.x0, std::min(column.y0, rail_y), column.x1, std::max(column.y1, rail_y)}, net);
}

// The builder's column pitch: a contact with Cnt.f to the gate on each side
Nm gate_centre(Nm x, Nm length, int gate) {
    using namespace sg13g2;
    const Nm pitch = Cnta.value + 2 * Cntf.value + length;
    return x + Cntc.value + Cnta.value + Cntf.value + gate * pitch + length / 2;
}

InverterStrips inverter(CellBuilder& cell, Nm x, const std::string& input, const std::string& output, const std::string& name,
                        Nm n_width, Nm p_width, int n_fingers, int p_fingers) {
    using namespace row;
    if (n_fingers < 1 || n_fingers > 4 || p_fingers < 1 || p_fingers > 4)
        throw LayoutError("inverter " + name + ": one to four fingers a device");
    const Nm input_track = x + metal2_track_offset + 1 * metal2_track_pitch;
    const Nm output_track = x + metal2_track_offset + 2 * metal2_track_pitch;

    // Devices, drains on the output track and gate contacts on the input track
    // A wide PMOS moves down so that its gate stays in the PMOS region
    const PlacedMos n = cell.mos({"MN" + name, Channel::n, output, input, "VSS", n_width, sg13g2::Gata.value, n_fingers, x + 540, 480, input_track});
    const PlacedMos p = cell.mos({"MP" + name, Channel::p, output, input, "VDD", p_width, sg13g2::Gata.value, p_fingers, x + 540,
                                  std::min<Nm>(4000, pmos_gate_top - p_width), input_track});

    // Sources to the rails
    for (const Rect& ns : n.source_metal) cell.metal(sg13g2::Metal1, {ns.x0, 0, ns.x1, ns.y1}, "VSS");
    for (const Rect& ps : p.source_metal) cell.metal(sg13g2::Metal1, {ps.x0, ps.y0, ps.x1, height}, "VDD");

    // Strips 0.26 um wide on their tracks
    const Nm half = 130;
    const InverterStrips strips{{input_track - half, n.gate_metal.y0, input_track + half, p.gate_metal.y1},
                                {output_track - half, n.drain_metal.front().y0, output_track + half, p.drain_metal.front().y1}};

    // Second drains: the column runs on to the gate pad's row and joins the output strip there,
    // clear of the source column between, which stops M1.b short of that row
    for (const PlacedMos* device : {&n, &p}) {
        const Rect& pad = device->gate_metal;
        for (std::size_t i = 1; i < device->drain_metal.size(); ++i) {
            const Rect& column = device->drain_metal[i];
            cell.metal(sg13g2::Metal1, span(column, {column.x0, pad.y0, column.x1, pad.y1}), output);
            cell.metal(sg13g2::Metal1, {strips.output.x0, pad.y0, column.x1, pad.y1}, output);
        }
    }
    return strips;
}

namespace {

CmlTail tail_stack(CellBuilder& cell, Nm x, const std::string& left_drain, const std::string& right_drain) {
    auto nmos = [&](const char* name, const std::string& drain, const char* source, Nm finger, int fingers, Nm length, Nm offset) {
        return cell.mos({name, Channel::n, drain, "vbf", source, finger, length, fingers, x + offset, nmos_top - finger,
                         gate_centre(x + offset, length, 0)});
    };

    // Devices, MS and MCF tied to VSS
    const CmlTail tail{nmos("MT1", left_drain, "m", 1500, 8, 130, 0), nmos("MT2", right_drain, "m", 1500, 8, 130, 5180),
                       nmos("MS", "m", "VSS", 1350, 6, 500, 10360), nmos("MCF", "VSS", "VSS", 1500, 4, 1000, 16740)};
    for (const Rect& column : tail.lower.source_metal) to_rail(cell, column, 0, "VSS");
    for (const auto& columns : {tail.capacitor.source_metal, tail.capacitor.drain_metal})
        for (const Rect& column : columns) to_rail(cell, column, 0, "VSS");

    // Straps: each half's drains low, joined where the halves share one net, m high
    cell.strap(tail.upper_left, Terminal::drain, low_strap, left_drain);
    cell.strap(tail.upper_right, Terminal::drain, low_strap, right_drain);
    if (left_drain == right_drain)
        cell.metal(Metal2, {tail.upper_left.drain_metal.front().centre_x(), low_strap - slim / 2,
                            tail.upper_right.drain_metal.back().centre_x(), low_strap + slim / 2}, left_drain);
    for (const PlacedMos* m : {&tail.upper_left, &tail.upper_right}) cell.strap(*m, Terminal::source, high_strap, "m");
    cell.strap(tail.lower, Terminal::drain, high_strap, "m");
    cell.metal(Metal2, {tail.upper_left.source_metal.front().centre_x(), high_strap - half_wire,
                        tail.lower.drain_metal.back().centre_x(), high_strap + half_wire}, "m");

    // Gates on vbf
    for (const PlacedMos* m : {&tail.upper_left, &tail.upper_right, &tail.lower, &tail.capacitor})
        cell.via1(m->gate_metal.centre_x(), gate_y, "vbf");
    cell.metal(Metal2, {tail.upper_left.gate_metal.centre_x() - half_wire, gate_y - half_wire,
                        tail.capacitor.gate_metal.centre_x() + half_wire, gate_y + half_wire}, "vbf");
    return tail;
}

}  // namespace

CmlTail cml_tail(CellBuilder& cell, Nm x) {
    return tail_stack(cell, x, "t", "t");
}

CmlTail split_tail(CellBuilder& cell, Nm x, const std::string& left_drain, const std::string& right_drain) {
    if (left_drain == right_drain) throw LayoutError("split_tail: both halves name the drain net " + left_drain);
    return tail_stack(cell, x, left_drain, right_drain);
}

std::vector<PlacedResistor> vbn_filter(CellBuilder& cell, Nm x) {
    // Units and their links
    const std::vector<std::string> nets{"VBN", "f1", "f2", "f3", "vbf"};
    std::vector<PlacedResistor> units;
    for (int k = 0; k < 4; ++k)
        units.push_back(cell.resistor({"RF" + std::to_string(k + 1), nets[k], nets[k + 1], x + k * unit_pitch, resistor_row, unit_length}));
    for (int k = 0; k + 1 < 4; ++k)
        cell.metal(Metal1, {units[k].right_metal.x0, units[k].right_metal.y0, units[k + 1].left_metal.x1, units[k].right_metal.y1},
                   nets[k + 1]);

    // VBN from the track, vbf down to the gates
    const Rect track = cell.bias_track();
    const Nm row_y = units.front().left_metal.centre_y();
    const Nm vbn_x = units.front().left_metal.centre_x();
    cell.via1(vbn_x, row_y, "VBN");
    riser(cell, vbn_x, row_y, track.centre_y(), "VBN");
    cell.via2(vbn_x, track.centre_y(), "VBN");
    const Nm vbf_x = units.back().right_metal.centre_x();
    cell.via1(vbf_x, row_y, "vbf");
    riser(cell, vbf_x, row_y, gate_y, "vbf");
    return units;
}

BuiltCell filler(const std::string& name, int sites) {
    CellBuilder cell(name, sites, "CORE SPACER", Frame::plain);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);
    return cell.finish();
}

}  // namespace eph::cells
