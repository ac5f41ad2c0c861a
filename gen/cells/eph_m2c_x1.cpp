// CML to CMOS: an interleaved NMOS pair with a PMOS current-mirror load turns
// INP/INN into y, which follows INP, and two inverters square y up into Z.
// The tail and the local VBN filter are the shared ones of the CML cells. The first
// inverter has a narrow NMOS and a wide PMOS, so that its threshold sits in the
// middle of y's swing and Z keeps its duty cycle.
#include "cells.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;

constexpr Nm inn_run = 2940;  // Metal2, under the VBN track
// The pair's drains on slim straps, 0.42 um apart
constexpr Nm x_strap = 1260;
constexpr Nm y_strap = 1680;
constexpr Nm pmos_bottom = 3990;
constexpr Nm pmos_gate_y = 3680;
constexpr Nm pmos_strap = 4620;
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

    // Interleaved pair and the tail stack
    const PlacedPair pair = cell.pair({"M1", "M2", "t", "x", "y", "INP", "INN", 1500, 130, 4, 4300, nmos_top - 1500});
    const CmlTail tail = cml_tail(cell, 10750);

    // Input pins right of the pair, x rises beyond them, y rises left of the pair
    const Nm inp_x = metal2_track_offset + 19 * metal2_track_pitch;  // 9.36 um
    const Nm inn_x = metal2_track_offset + 20 * metal2_track_pitch;  // 9.84 um
    const Nm x_riser = 10350;
    const Nm y_riser = 3785;

    // Straps: the pair's sources to the tail, its drains to the mirror and the first inverter
    cell.strap(pair.source_metal, low_strap, "t", 0, 0, slim);
    cell.metal(Metal2, {pair.source_metal.front().centre_x(), low_strap - slim / 2, tail.upper_left.drain_metal.front().centre_x(),
                        low_strap + slim / 2}, "t");
    cell.strap(pair.drain_a_metal, x_strap, "x", 0, x_riser + half_wire - pair.drain_a_metal.back().x1, slim);
    cell.strap(pair.drain_b_metal, y_strap, "y", pair.drain_b_metal.front().x0 - first.input.x0, 0, slim);
    cell.via1(first.input.centre_x(), y_strap, "y", slim);
    // Metal1 from the gate pad up to this via's pad, both wider than the strip, leaves no notch between them
    cell.metal(Metal1, {first.input.centre_x() - half_wire, first.input.y0, first.input.centre_x() + half_wire, y_strap}, "y");

    // Gates: INP on the contact row, INN one track up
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
    const PlacedMos m4 = cell.mos({"M4", Channel::p, "y", "x", "VDD", 1350, 130, 4, 4300, pmos_bottom, gate_centre(4300, 130, 3)});
    const PlacedMos m3 = cell.mos({"M3", Channel::p, "x", "x", "VDD", 1350, 130, 4, 7440, pmos_bottom, gate_centre(7440, 130, 0)});
    for (const PlacedMos* m : {&m4, &m3})
        for (const Rect& column : m->source_metal) to_rail(cell, column, height, "VDD");
    cell.strap(m4, Terminal::drain, pmos_strap, "y", m4.drain_metal.front().x0 - y_riser + half_wire);
    cell.strap(m3, Terminal::drain, pmos_strap, "x");
    cell.via1(m4.gate_metal.centre_x(), pmos_gate_y, "x");
    cell.via1(m3.gate_metal.centre_x(), pmos_gate_y, "x");
    cell.metal(Metal2, {m4.gate_metal.centre_x() - half_wire, pmos_gate_y - half_wire, x_riser + half_wire, pmos_gate_y + half_wire}, "x");
    const Nm diode = m3.drain_metal.front().centre_x();
    riser(cell, diode, pmos_gate_y, pmos_strap, "x");
    riser(cell, x_riser, x_strap + half_wire - slim / 2, pmos_gate_y, "x");
    riser(cell, y_riser, y_strap, pmos_strap, "y");

    // Filter resistors in one row over the stack
    vbn_filter(cell, 11780);

    // Contacts on the inner ring sides, clear of the pins and risers
    for (Nm x : {3785, 15530, 20710, 27090}) cell.tie_contact(x, Channel::n);
    for (Nm x : {3785, 10900, 16700, 22500, 28500}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

}  // namespace eph::cells
