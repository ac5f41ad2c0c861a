// CML to CMOS: an interleaved NMOS pair with a PMOS current-mirror load turns
// INP/INN into y, which follows INP, and two inverters square y up into Z.
// The tail and the local VBN filter are those of eph_c2m_x1. The first
// inverter has a narrow NMOS and a wide PMOS, so that its threshold sits in the
// middle of y's swing and Z keeps its duty cycle.
#include "cells.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;

constexpr Nm nmos_top = 1980;
constexpr Nm gate_y = 2290;
constexpr Nm inn_run = 2940;  // Metal2, under the VBN track
constexpr Nm low_strap = 840;
constexpr Nm high_strap = 1560;
// The pair's three nets on slim straps, 0.42 um apart
constexpr Nm x_strap = 1260;
constexpr Nm y_strap = 1680;
constexpr Nm slim = 200;
constexpr Nm pmos_bottom = 3990;
constexpr Nm pmos_gate_y = 3680;
constexpr Nm pmos_strap = 4620;
constexpr Nm resistor_row = 4830;
constexpr Nm unit_length = 2600;
constexpr Nm unit_pitch = 3640;
constexpr Nm half_wire = 150;
constexpr Nm half_pin = 130;

}  // namespace

BuiltCell eph_m2c_x1() {
    CellBuilder cell("eph_m2c_x1", 71);
    cell.port("INP", Direction::input, Use::signal);
    cell.port("INN", Direction::input, Use::signal);
    cell.port("Z", Direction::output, Use::signal);
    cell.port("VBN", Direction::input, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    auto riser = [&](Nm x, Nm y0, Nm y1, const std::string& net) {
        cell.metal(Metal2, {x - half_wire, std::min(y0, y1) - half_wire, x + half_wire, std::max(y0, y1) + half_wire}, net);
    };
    auto to_rail = [&](const Rect& column, Nm rail_y, const std::string& net) {
        cell.metal(Metal1, {column.x0, std::min(column.y0, rail_y), column.x1, std::max(column.y1, rail_y)}, net);
    };
    auto mos = [&](const char* name, Channel channel, const char* drain, const char* gate, const char* source, Nm finger, int fingers,
                   Nm length, Nm x, Nm y, int contact_gate) {
        const Nm pitch = 160 + 2 * 110 + length;
        const Nm contact = x + 70 + 160 + 110 + contact_gate * pitch + length / 2;
        return cell.mos({name, channel, drain, gate, source, finger, length, fingers, x, y, contact});
    };

    // Inverters: y to yb, yb to Z
    const InverterStrips first = inverter(cell, 0, "y", "yb", "1", 500, 1400);
    const InverterStrips second = inverter(cell, 4 * site, "yb", "Z", "2");
    cell.metal(Metal1, first.input, "y");
    cell.metal(Metal1, first.output, "yb");
    cell.metal(Metal1, second.input, "yb");
    cell.pin("Z", second.output);
    cell.via1(first.output.centre_x(), inn_run, "yb");
    cell.via1(second.input.centre_x(), inn_run, "yb");
    cell.metal(Metal2, {first.output.centre_x() - half_wire, inn_run - half_wire, second.input.centre_x() + half_wire, inn_run + half_wire}, "yb");

    // Interleaved pair, tail stack in two halves, and the filter capacitor
    const PlacedPair pair = cell.pair({"M1", "M2", "t", "x", "y", "INP", "INN", 1500, 130, 4, 4300, nmos_top - 1500});
    const PlacedMos mt1 = mos("MT1", Channel::n, "t", "vbf", "m", 1500, 8, 130, 10750, nmos_top - 1500, 0);
    const PlacedMos mt2 = mos("MT2", Channel::n, "t", "vbf", "m", 1500, 8, 130, 15930, nmos_top - 1500, 0);
    const PlacedMos ms = mos("MS", Channel::n, "m", "vbf", "VSS", 1350, 6, 500, 21110, nmos_top - 1350, 0);
    const PlacedMos mcf = mos("MCF", Channel::n, "VSS", "vbf", "VSS", 1500, 4, 1000, 27490, nmos_top - 1500, 0);
    for (const Rect& column : ms.source_metal) to_rail(column, 0, "VSS");
    for (const auto& columns : {mcf.source_metal, mcf.drain_metal})
        for (const Rect& column : columns) to_rail(column, 0, "VSS");

    // Input pins right of the pair, x rises beyond them, y rises left of the pair
    const Nm inp_x = metal2_track_offset + 19 * metal2_track_pitch;  // 9.36 um
    const Nm inn_x = metal2_track_offset + 20 * metal2_track_pitch;  // 9.84 um
    const Nm x_riser = 10350;
    const Nm y_riser = 3785;

    // Straps
    cell.strap(pair.source_metal, low_strap, "t", 0, 0, slim);
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::drain, low_strap, "t");
    cell.metal(Metal2, {pair.source_metal.front().centre_x(), low_strap - slim / 2, mt2.drain_metal.back().centre_x(), low_strap + slim / 2}, "t");
    cell.strap(pair.drain_a_metal, x_strap, "x", 0, x_riser + half_wire - pair.drain_a_metal.back().x1, slim);
    cell.strap(pair.drain_b_metal, y_strap, "y", pair.drain_b_metal.front().x0 - first.input.x0, 0, slim);
    cell.via1(first.input.centre_x(), y_strap, "y", slim);
    // Metal1 from the gate pad up to this via's pad, both wider than the strip, leaves no notch between them
    cell.metal(Metal1, {first.input.centre_x() - half_wire, first.input.y0, first.input.centre_x() + half_wire, y_strap}, "y");
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::source, high_strap, "m");
    cell.strap(ms, Terminal::drain, high_strap, "m");
    cell.metal(Metal2, {mt1.source_metal.front().centre_x(), high_strap - half_wire, ms.drain_metal.back().centre_x(), high_strap + half_wire}, "m");

    // Gates: INP on the contact row, INN one track up, vbf to the stack and the capacitor
    for (const PlacedMos* m : {&mt1, &mt2, &ms, &mcf}) cell.via1(m->gate_metal.centre_x(), gate_y, "vbf");
    cell.metal(Metal2, {mt1.gate_metal.centre_x() - half_wire, gate_y - half_wire, mcf.gate_metal.centre_x() + half_wire, gate_y + half_wire}, "vbf");
    for (const Rect& pad : pair.gate_a_metal) cell.via1(pad.centre_x(), gate_y, "INP");
    cell.metal(Metal2, {pair.gate_a_metal.front().centre_x() - half_wire, gate_y - half_wire, inp_x + half_wire, gate_y + half_wire}, "INP");
    for (const Rect& pad : pair.gate_b_metal) {
        cell.metal(Metal1, {pad.x0, pad.y0, pad.x1, inn_run + half_wire}, "INN");
        cell.via1(pad.centre_x(), inn_run, "INN");
    }
    cell.metal(Metal2, {pair.gate_b_metal.front().centre_x() - half_wire, inn_run - half_wire, inn_x + half_wire, inn_run + half_wire}, "INN");
    cell.pin("INP", {inp_x - half_pin, 1400, inp_x + half_pin, 3800});
    cell.pin("INN", {inn_x - half_pin, 1400, inn_x + half_pin, 3800});
    cell.via1(inp_x, gate_y, "INP");
    cell.via1(inn_x, inn_run, "INN");

    // PMOS mirror over the pair: M3 is the diode on x, M4 drives y
    const PlacedMos m4 = mos("M4", Channel::p, "y", "x", "VDD", 1350, 4, 130, 4300, pmos_bottom, 3);
    const PlacedMos m3 = mos("M3", Channel::p, "x", "x", "VDD", 1350, 4, 130, 7440, pmos_bottom, 0);
    for (const PlacedMos* m : {&m4, &m3})
        for (const Rect& column : m->source_metal) to_rail(column, height, "VDD");
    cell.strap(m4, Terminal::drain, pmos_strap, "y", m4.drain_metal.front().x0 - y_riser + half_wire);
    cell.strap(m3, Terminal::drain, pmos_strap, "x");
    cell.via1(m4.gate_metal.centre_x(), pmos_gate_y, "x");
    cell.via1(m3.gate_metal.centre_x(), pmos_gate_y, "x");
    cell.metal(Metal2, {m4.gate_metal.centre_x() - half_wire, pmos_gate_y - half_wire, x_riser + half_wire, pmos_gate_y + half_wire}, "x");
    const Nm diode = m3.drain_metal.front().centre_x();
    riser(diode, pmos_gate_y, pmos_strap, "x");
    riser(x_riser, x_strap + half_wire - slim / 2, pmos_gate_y, "x");
    riser(y_riser, y_strap, pmos_strap, "y");

    // Filter resistors in one row over the stack
    std::vector<PlacedResistor> filter;
    const std::vector<std::string> filter_nets{"VBN", "f1", "f2", "f3", "vbf"};
    for (int k = 0; k < 4; ++k)
        filter.push_back(cell.resistor({"RF" + std::to_string(k + 1), filter_nets[k], filter_nets[k + 1], 11780 + k * unit_pitch, resistor_row, unit_length}));
    for (int k = 0; k + 1 < 4; ++k)
        cell.metal(Metal1, {filter[k].right_metal.x0, filter[k].right_metal.y0, filter[k + 1].left_metal.x1, filter[k].right_metal.y1},
                   filter_nets[k + 1]);

    // VBN from the track into the filter, and the filtered node down to the gates
    const Rect track = cell.bias_track();
    const Nm row_y = filter.front().left_metal.centre_y();
    const Nm vbn_x = filter.front().left_metal.centre_x();
    cell.via1(vbn_x, row_y, "VBN");
    riser(vbn_x, row_y, track.centre_y(), "VBN");
    cell.via2(vbn_x, track.centre_y(), "VBN");
    const Nm vbf_x = filter.back().right_metal.centre_x();
    cell.via1(vbf_x, row_y, "vbf");
    riser(vbf_x, row_y, gate_y, "vbf");

    // Contacts on the inner ring sides, clear of the pins and risers
    for (Nm x : {3785, 15530, 20710, 27090}) cell.tie_contact(x, Channel::n);
    for (Nm x : {3785, 10900, 16700, 22500, 28500}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

}  // namespace eph::cells
