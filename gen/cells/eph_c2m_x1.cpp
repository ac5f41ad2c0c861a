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
constexpr Nm resistor_row = 4830;
constexpr Nm unit_length = 2600;
constexpr Nm unit_pitch = 3640;
constexpr Nm half_wire = 150;
constexpr Nm half_pin = 130;

}  // namespace

BuiltCell eph_c2m_x1() {
    CellBuilder cell("eph_c2m_x1", 73);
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

    // Pair, tail stack in two halves, and the filter capacitor
    const PlacedMos ma = nmos("MA", "OUTN", "ap", "t", 1500, 4, 130, 4220, 0);
    const PlacedMos mb = nmos("MB", "OUTP", "an", "t", 1500, 4, 130, 8540, 3);
    const PlacedMos mt1 = nmos("MT1", "t", "vbf", "m", 1500, 8, 130, 11680, 0);
    const PlacedMos mt2 = nmos("MT2", "t", "vbf", "m", 1500, 8, 130, 16860, 0);
    const PlacedMos ms = nmos("MS", "m", "vbf", "VSS", 1350, 6, 500, 22040, 0);
    const PlacedMos mcf = nmos("MCF", "VSS", "vbf", "VSS", 1500, 4, 1000, 28420, 0);
    for (const Rect& column : ms.source_metal) to_rail(column, 0, "VSS");
    for (const auto& columns : {mcf.source_metal, mcf.drain_metal})
        for (const Rect& column : columns) to_rail(column, 0, "VSS");

    // Output pins on the Metal2 tracks beside the pair
    const Nm outn_x = metal2_track_offset + 14 * metal2_track_pitch;  // 6.96 um
    const Nm outp_x = metal2_track_offset + 23 * metal2_track_pitch;  // 11.28 um

    // Straps: the pair's sources and the stack's drain low, drains and the stack's middle high
    for (const PlacedMos* m : {&ma, &mb}) cell.strap(*m, Terminal::source, low_strap, "t");
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::drain, low_strap, "t");
    cell.metal(Metal2, {ma.source_metal.front().centre_x(), low_strap - half_wire, mt2.drain_metal.back().centre_x(), low_strap + half_wire}, "t");
    cell.strap(ma, Terminal::drain, high_strap, "OUTN", 0, outn_x + half_wire - ma.drain_metal.back().x1);
    cell.strap(mb, Terminal::drain, high_strap, "OUTP", 0, outp_x + half_wire - mb.drain_metal.back().x1);
    for (const PlacedMos* m : {&mt1, &mt2}) cell.strap(*m, Terminal::source, high_strap, "m");
    cell.strap(ms, Terminal::drain, high_strap, "m");
    cell.metal(Metal2, {mt1.source_metal.front().centre_x(), high_strap - half_wire, ms.drain_metal.back().centre_x(), high_strap + half_wire}, "m");

    // Gates: ap to MA, an to MB, vbf to the stack and the capacitor
    const std::vector<std::pair<const PlacedMos*, const char*>> gates{
        {&ma, "ap"}, {&mb, "an"}, {&mt1, "vbf"}, {&mt2, "vbf"}, {&ms, "vbf"}, {&mcf, "vbf"}};
    for (const auto& [m, net] : gates) cell.via1(m->gate_metal.centre_x(), gate_y, net);
    cell.via1(second.output.centre_x(), gate_y, "ap");
    cell.metal(Metal2, {second.output.centre_x() - half_wire, gate_y - half_wire, ma.gate_metal.centre_x() + half_wire, gate_y + half_wire}, "ap");
    cell.via1(first.output.centre_x(), an_run, "an");
    cell.via1(second.input.centre_x(), an_run, "an");
    cell.metal(Metal2, {first.output.centre_x() - half_wire, an_run - half_wire, mb.gate_metal.centre_x() + half_wire, an_run + half_wire}, "an");
    riser(mb.gate_metal.centre_x(), gate_y, an_run, "an");
    cell.metal(Metal2, {mt1.gate_metal.centre_x() - half_wire, gate_y - half_wire, mcf.gate_metal.centre_x() + half_wire, gate_y + half_wire}, "vbf");

    // Loads and the filter resistors in one row
    auto unit = [&](const std::string& name, const std::string& left, const std::string& right, Nm x) {
        return cell.resistor({name, left, right, x, resistor_row, unit_length});
    };
    const Nm head = 280;  // head pad centre beyond the body
    const PlacedResistor rln = unit("RLN", "OUTN", "VDD", outn_x + head);
    const PlacedResistor rlp = unit("RLP", "OUTP", "VDD", outp_x + head);
    std::vector<PlacedResistor> filter;
    const std::vector<std::string> filter_nets{"VBN", "f1", "f2", "f3", "vbf"};
    for (int k = 0; k < 4; ++k)
        filter.push_back(unit("RF" + std::to_string(k + 1), filter_nets[k], filter_nets[k + 1], outp_x + head + (k + 1) * unit_pitch));
    for (int k = 0; k + 1 < 4; ++k)
        cell.metal(Metal1, {filter[k].right_metal.x0, filter[k].right_metal.y0, filter[k + 1].left_metal.x1, filter[k].right_metal.y1},
                   filter_nets[k + 1]);
    for (const PlacedResistor* r : {&rln, &rlp}) cell.metal(Metal1, {r->right_metal.x0, r->right_metal.y1, r->right_metal.x1, height}, "VDD");

    // Output pins from the drain straps up to the load heads
    cell.pin("OUTN", {outn_x - half_pin, high_strap - half_wire, outn_x + half_pin, rln.left_metal.y1});
    cell.pin("OUTP", {outp_x - half_pin, high_strap - half_wire, outp_x + half_pin, rlp.left_metal.y1});
    cell.via1(outn_x, high_strap, "OUTN");
    cell.via1(outp_x, high_strap, "OUTP");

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
    for (Nm x : {3745, 7760, 16460, 21640, 28020}) cell.tie_contact(x, Channel::n);
    for (Nm x : {4500, 9000, 13000, 18000, 24000, 30500}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

}  // namespace eph::cells
