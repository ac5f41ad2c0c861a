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

constexpr Nm nmos_top = 1980;
constexpr Nm gate_y = 2290;
constexpr Nm an_run = 2940;  // Metal2, under the VBN track
constexpr Nm low_strap = 840;
constexpr Nm high_strap = 1560;
// The pair's three nets on slim straps, 0.42 um apart
constexpr Nm outn_strap = 1260;
constexpr Nm outp_strap = 1680;
constexpr Nm slim = 200;
constexpr Nm resistor_row = 4830;
constexpr Nm unit_length = 2600;
constexpr Nm unit_pitch = 3640;
constexpr Nm half_wire = 150;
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

    auto riser = [&](Nm x, Nm y0, Nm y1, const std::string& net) {
        cell.metal(Metal2, {x - half_wire, std::min(y0, y1) - half_wire, x + half_wire, std::max(y0, y1) + half_wire}, net);
    };
    auto to_rail = [&](const Rect& column, Nm rail_y, const std::string& net) {
        cell.metal(Metal1, {column.x0, std::min(column.y0, rail_y), column.x1, std::max(column.y1, rail_y)}, net);
    };
    auto nmos = [&](const char* name, const char* drain, const char* gate, const char* source, Nm finger, int fingers, Nm length,
                    Nm x, int contact_gate) {
        const Nm pitch = 160 + 2 * 110 + length;
        const Nm contact = x + 70 + 160 + 110 + contact_gate * pitch + length / 2;
        return cell.mos({name, Channel::n, drain, gate, source, finger, length, fingers, x, nmos_top - finger, contact});
    };

    // Inverters: A to an, an to ap
    const InverterStrips first = inverter(cell, 0, "A", "an", "1");
    const InverterStrips second = inverter(cell, 4 * site, "an", "ap", "2");
    cell.pin("A", first.input);
    cell.metal(Metal1, first.output, "an");
    cell.metal(Metal1, second.input, "an");
    cell.metal(Metal1, second.output, "ap");

    // Interleaved pair, tail stack in two halves, and the filter capacitor
    const PlacedPair pair = cell.pair({"MA", "MB", "t", "OUTN", "OUTP", "ap", "an", 1500, 130, 4, 4220, nmos_top - 1500});
    const PlacedMos mt1 = nmos("MT1", "t", "vbf", "m", 1500, 8, 130, 10400, 0);
    const PlacedMos mt2 = nmos("MT2", "t", "vbf", "m", 1500, 8, 130, 15580, 0);
    const PlacedMos ms = nmos("MS", "m", "vbf", "VSS", 1350, 6, 500, 20760, 0);
    const PlacedMos mcf = nmos("MCF", "VSS", "vbf", "VSS", 1500, 4, 1000, 27140, 0);
    for (const Rect& column : ms.source_metal) to_rail(column, 0, "VSS");
    for (const auto& columns : {mcf.source_metal, mcf.drain_metal})
        for (const Rect& column : columns) to_rail(column, 0, "VSS");

    // Output pins on the Metal2 tracks right of the pair
    const Nm outn_x = metal2_track_offset + 19 * metal2_track_pitch;  // 9.36 um
    const Nm outp_x = metal2_track_offset + 20 * metal2_track_pitch;  // 9.84 um

    // Straps: the pair's sources and the stack's drain low, the pair's drains on their own slim straps
    cell.strap(pair.source_metal, low_strap, "t", 0, 0, slim);
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::drain, low_strap, "t");
    cell.metal(Metal2, {pair.source_metal.front().centre_x(), low_strap - slim / 2, mt2.drain_metal.back().centre_x(), low_strap + slim / 2}, "t");
    cell.strap(pair.drain_a_metal, outn_strap, "OUTN", 0, outn_x + half_wire - pair.drain_a_metal.back().x1, slim);
    cell.strap(pair.drain_b_metal, outp_strap, "OUTP", 0, outp_x + half_wire - pair.drain_b_metal.back().x1, slim);
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::source, high_strap, "m");
    cell.strap(ms, Terminal::drain, high_strap, "m");
    cell.metal(Metal2, {mt1.source_metal.front().centre_x(), high_strap - half_wire, ms.drain_metal.back().centre_x(), high_strap + half_wire}, "m");

    // Gates: ap to MA on the contact row, an to MB one track up, vbf to the stack and the capacitor
    for (const PlacedMos* m : {&mt1, &mt2, &ms, &mcf}) cell.via1(m->gate_metal.centre_x(), gate_y, "vbf");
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
    cell.metal(Metal2, {mt1.gate_metal.centre_x() - half_wire, gate_y - half_wire, mcf.gate_metal.centre_x() + half_wire, gate_y + half_wire}, "vbf");

    // Loads and the filter resistors in one row
    auto unit = [&](const std::string& name, const std::string& left, const std::string& right, Nm x) {
        return cell.resistor({name, left, right, x, resistor_row, unit_length});
    };
    const Nm head = 280;  // head pad centre beyond the body
    const PlacedResistor rln = unit("RLN", "VDD", "OUTN", outn_x - head - unit_length);
    const PlacedResistor rlp = unit("RLP", "OUTP", "VDD", outp_x + head);
    std::vector<PlacedResistor> filter;
    const std::vector<std::string> filter_nets{"VBN", "f1", "f2", "f3", "vbf"};
    for (int k = 0; k < 4; ++k)
        filter.push_back(unit("RF" + std::to_string(k + 1), filter_nets[k], filter_nets[k + 1], outp_x + head + (k + 1) * unit_pitch));
    for (int k = 0; k + 1 < 4; ++k)
        cell.metal(Metal1, {filter[k].right_metal.x0, filter[k].right_metal.y0, filter[k + 1].left_metal.x1, filter[k].right_metal.y1},
                   filter_nets[k + 1]);
    cell.metal(Metal1, {rln.left_metal.x0, rln.left_metal.y1, rln.left_metal.x1, height}, "VDD");
    cell.metal(Metal1, {rlp.right_metal.x0, rlp.right_metal.y1, rlp.right_metal.x1, height}, "VDD");

    // Output pins from the drain straps up to the load heads
    cell.pin("OUTN", {outn_x - half_pin, outn_strap - half_wire, outn_x + half_pin, rln.right_metal.y1});
    cell.pin("OUTP", {outp_x - half_pin, outp_strap - half_wire, outp_x + half_pin, rlp.left_metal.y1});
    cell.via1(outn_x, outn_strap, "OUTN", slim);
    cell.via1(outp_x, outp_strap, "OUTP", slim);

    // VBN from the track into the filter, and the filtered node down to the gates
    const Rect track = cell.bias_track();
    const Nm row_y = rln.left_metal.centre_y();
    const Nm vbn_x = filter.front().left_metal.centre_x();
    cell.via1(vbn_x, row_y, "VBN");
    riser(vbn_x, row_y, track.centre_y(), "VBN");
    cell.via2(vbn_x, track.centre_y(), "VBN");
    const Nm vbf_x = filter.back().right_metal.centre_x();
    cell.via1(vbf_x, row_y, "vbf");
    riser(vbf_x, row_y, gate_y, "vbf");

    // Contacts on the inner ring sides, clear of the pins and risers
    for (Nm x : {3745, 15180, 20360, 26740}) cell.tie_contact(x, Channel::n);
    for (Nm x : {4500, 11500, 17000, 22500, 28500}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

}  // namespace eph::cells
