// CMOS to CML: A and its complement from two inverters drive an NMOS pair
// with rppd loads over the shared tail stack. VBN enters on the template's
// Metal3 track and passes four rppd units and a MOS capacitor, the cell's
// local filter, before it reaches the tail gates.
#include "cells.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;

constexpr Nm an_run = 2940;  // Metal2, under the VBN track
// The pair's drains on slim straps, 0.42 um apart
constexpr Nm outn_strap = 1260;
constexpr Nm outp_strap = 1680;
constexpr Nm half_pin = 130;

}  // namespace

BuiltCell eph_c2m_x1() {
    CellBuilder cell("eph_c2m_x1", 70);
    cell.port("A", Direction::input, Use::signal);
    cell.port("OUTP", Direction::output, Use::signal);
    cell.port("OUTN", Direction::output, Use::signal);
    cell.port("VBN", Direction::input, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Inverters: A to an, an to ap
    const InverterStrips first = inverter(cell, 0, "A", "an", "1");
    const InverterStrips second = inverter(cell, 4 * site, "an", "ap", "2");
    cell.pin("A", first.input);
    cell.metal(Metal1, first.output, "an");
    cell.metal(Metal1, second.input, "an");
    cell.metal(Metal1, second.output, "ap");

    // Interleaved pair and the tail stack
    const PlacedPair pair = cell.pair({"MA", "MB", "t", "OUTN", "OUTP", "ap", "an", 1500, 130, 4, 4220, nmos_top - 1500});
    const CmlTail tail = cml_tail(cell, 10400);

    // Output pins on the Metal2 tracks right of the pair
    const Nm outn_x = metal2_track_offset + 19 * metal2_track_pitch;  // 9.36 um
    const Nm outp_x = metal2_track_offset + 20 * metal2_track_pitch;  // 9.84 um

    // Straps: the pair's sources to the tail, the pair's drains on their own slim straps
    cell.strap(pair.source_metal, low_strap, "t", 0, 0, slim);
    cell.metal(Metal2, {pair.source_metal.front().centre_x(), low_strap - slim / 2, tail.upper_left.drain_metal.front().centre_x(),
                        low_strap + slim / 2}, "t");
    cell.strap(pair.drain_a_metal, outn_strap, "OUTN", 0, outn_x + half_wire - pair.drain_a_metal.back().x1, slim);
    cell.strap(pair.drain_b_metal, outp_strap, "OUTP", 0, outp_x + half_wire - pair.drain_b_metal.back().x1, slim);

    // Gates: ap to MA on the contact row, an to MB one track up
    for (const Rect& pad : pair.gate_a_metal) cell.via1(pad.centre_x(), gate_y, "ap");
    cell.via1(second.output.centre_x(), gate_y, "ap");
    cell.metal(Metal2, {second.output.centre_x() - half_wire, gate_y - half_wire, pair.gate_a_metal.back().centre_x() + half_wire,
                        gate_y + half_wire}, "ap");
    for (const Rect& pad : pair.gate_b_metal) {
        cell.metal(Metal1, {pad.x0, pad.y0, pad.x1, an_run + half_wire}, "an");
        cell.via1(pad.centre_x(), an_run, "an");
    }
    cell.via1(first.output.centre_x(), an_run, "an");
    cell.via1(second.input.centre_x(), an_run, "an");
    cell.metal(Metal2, {first.output.centre_x() - half_wire, an_run - half_wire, pair.gate_b_metal.back().centre_x() + half_wire,
                        an_run + half_wire}, "an");

    // Loads and the filter resistors in one row
    const Nm head = 280;  // head pad centre beyond the body
    const PlacedResistor rln = cell.resistor({"RLN", "VDD", "OUTN", outn_x - head - unit_length, resistor_row, unit_length});
    const PlacedResistor rlp = cell.resistor({"RLP", "OUTP", "VDD", outp_x + head, resistor_row, unit_length});
    vbn_filter(cell, outp_x + head + unit_pitch);
    cell.metal(Metal1, {rln.left_metal.x0, rln.left_metal.y1, rln.left_metal.x1, height}, "VDD");
    cell.metal(Metal1, {rlp.right_metal.x0, rlp.right_metal.y1, rlp.right_metal.x1, height}, "VDD");

    // Output pins from the drain straps up to the load heads
    cell.pin("OUTN", {outn_x - half_pin, outn_strap - half_wire, outn_x + half_pin, rln.right_metal.y1});
    cell.pin("OUTP", {outp_x - half_pin, outp_strap - half_wire, outp_x + half_pin, rlp.left_metal.y1});
    cell.via1(outn_x, outn_strap, "OUTN", slim);
    cell.via1(outp_x, outp_strap, "OUTP", slim);

    // Contacts on the inner ring sides, clear of the pins and risers
    for (Nm x : {3745, 15180, 20360, 26740}) cell.tie_contact(x, Channel::n);
    for (Nm x : {4500, 11500, 17000, 22500, 28500}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

}  // namespace eph::cells
