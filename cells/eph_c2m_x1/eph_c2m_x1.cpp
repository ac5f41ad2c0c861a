// CMOS to CML: a phase splitter turns A into ap and an, the gates of an NMOS
// pair with rppd loads over the shared tail stack. Every stage of the splitter
// is sized for the edge that turns a pair device on, so the rising gate is high
// before the falling one leaves and one pair device stays on through each
// switch. VBN enters on the template's Metal3 track and passes four rppd units
// and a MOS capacitor, the cell's local filter, before it reaches the tail gates.
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;

// Splitter slices, left edges
constexpr Nm buffer_x = 0;
constexpr Nm inverter_x = 4 * site;
constexpr Nm pass_x = 8 * site;  // five sites
constexpr Nm true_final_x = 13 * site;
constexpr Nm complement_final_x = 17 * site;

// Metal2 runs of the splitter. ap shares the pair's contact row with buffered
// and an the row under the VBN track with passed, each further right.
constexpr Nm buffered_run = gate_y;
constexpr Nm passed_run = 2940;
constexpr Nm inverted_run = 3450;
constexpr Nm an_run = 2940;

// The pair's drains on slim straps, 0.42 um apart
constexpr Nm outn_strap = 1260;
constexpr Nm outp_strap = 1680;
constexpr Nm half_pin = 130;
constexpr int output_pin_track = 7;  // first Metal1 track of each output pin, 2.94 um

// Always-on transmission gate of five sites whose left edge is at x, NMOS
// gate on VDD and PMOS gate on VSS. The input strip joins both sources on the
// column 0.69 um from x, the output strip both drains on the track at 1.2 um.
// Each gate contact sits right of the output strip with its own Metal1 to the
// rail, the NMOS one at 1.68 um and the PMOS one at 2.2 um.
InverterStrips pass_gate(CellBuilder& cell, Nm x, const std::string& input, const std::string& output) {
    const PlacedMos n = cell.mos({"MNT", Channel::n, output, "VDD", input, 1500, 130, 1, x + 540, 480, x + 1680});
    const PlacedMos p = cell.mos({"MPT", Channel::p, output, "VSS", input, 1120, 130, 1, x + 540, 4000, x + 2200});

    // Gates to the far rails
    cell.metal(Metal1, {n.gate_metal.x0, n.gate_metal.y0, n.gate_metal.x1, height}, "VDD");
    cell.metal(Metal1, {p.gate_metal.x0, 0, p.gate_metal.x1, p.gate_metal.y1}, "VSS");

    const Rect& n_source = n.source_metal.front();
    const Rect& n_drain = n.drain_metal.front();
    return {{n_source.x0, n_source.y0, n_source.x1, p.source_metal.front().y1},
            {n_drain.x0, n_drain.y0, n_drain.x1, p.drain_metal.front().y1}};
}

}  // namespace

BuiltCell eph_c2m_x1() {
    CellBuilder cell("eph_c2m_x1", 79);
    cell.port("A", Direction::input, Use::signal);
    cell.port("OUTP", Direction::output, Use::signal);
    cell.port("OUTN", Direction::output, Use::signal);
    cell.port("VBN", Direction::input, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    // Splitter: a buffer, an inverter against a transmission gate, two finals
    // The inverter has a strong NMOS and a weak PMOS, the finals the opposite,
    // and the gate passes a fall faster than a rise, so every path is quicker
    // on the edge that turns its pair device on.
    const InverterStrips buffer = inverter(cell, buffer_x, "A", "buffered", "0", 1500, 1100, 1, 2);
    const InverterStrips invert = inverter(cell, inverter_x, "buffered", "inverted", "1", 1500, 1450, 2, 1);
    const InverterStrips pass = pass_gate(cell, pass_x, "buffered", "passed");
    const InverterStrips true_final = inverter(cell, true_final_x, "passed", "ap", "2", 1400, 1450, 1, 2);
    const InverterStrips complement_final = inverter(cell, complement_final_x, "inverted", "an", "3", 1400, 1450, 1, 2);
    cell.pin("A", buffer.input);
    const std::vector<std::pair<const Rect*, const char*>> strips{
        {&buffer.output, "buffered"}, {&invert.input, "buffered"}, {&invert.output, "inverted"}, {&pass.input, "buffered"},
        {&pass.output, "passed"},     {&true_final.input, "passed"}, {&true_final.output, "ap"},   {&complement_final.input, "inverted"},
        {&complement_final.output, "an"}};
    for (const auto& [strip, net] : strips) cell.metal(Metal1, *strip, net);

    // Splitter runs
    auto run = [&](const Rect& from, const Rect& to, Nm y, const std::string& net) {
        cell.via1(from.centre_x(), y, net);
        cell.via1(to.centre_x(), y, net);
        cell.metal(Metal2, {from.centre_x() - half_wire, y - half_wire, to.centre_x() + half_wire, y + half_wire}, net);
    };
    run(buffer.output, pass.input, buffered_run, "buffered");
    cell.via1(invert.input.centre_x(), buffered_run, "buffered");
    run(invert.output, complement_final.input, inverted_run, "inverted");
    run(pass.output, true_final.input, passed_run, "passed");

    // Interleaved pair and the tail stack
    const PlacedPair pair = cell.pair({"MA", "MB", "t", "OUTN", "OUTP", "ap", "an", 1500, 130, 2, 10580, nmos_top - 1500});
    const CmlTail tail = cml_tail(cell, 14720);

    // Output pins on the Metal2 tracks right of the pair
    const Nm outn_x = metal2_track_offset + 28 * metal2_track_pitch;  // 13.68 um
    const Nm outp_x = metal2_track_offset + 29 * metal2_track_pitch;  // 14.16 um

    // Straps: the pair's sources to the tail, the pair's drains on their own slim straps
    cell.strap(pair.source_metal, low_strap, "t", 0, 0, slim);
    cell.metal(Metal2, {pair.source_metal.front().centre_x(), low_strap - slim / 2, tail.upper_left.drain_metal.front().centre_x(),
                        low_strap + slim / 2}, "t");
    cell.strap(pair.drain_a_metal, outn_strap, "OUTN", 0, outn_x + half_wire - pair.drain_a_metal.back().x1, slim);
    cell.strap(pair.drain_b_metal, outp_strap, "OUTP", 0, outp_x + half_wire - pair.drain_b_metal.back().x1, slim);

    // Gates: ap to MA on the contact row, an to MB one track up
    for (const Rect& pad : pair.gate_a_metal) cell.via1(pad.centre_x(), gate_y, "ap");
    cell.via1(true_final.output.centre_x(), gate_y, "ap");
    cell.metal(Metal2, {true_final.output.centre_x() - half_wire, gate_y - half_wire, pair.gate_a_metal.back().centre_x() + half_wire,
                        gate_y + half_wire}, "ap");
    for (const Rect& pad : pair.gate_b_metal) {
        cell.metal(Metal1, {pad.x0, pad.y0, pad.x1, an_run + half_wire}, "an");
        cell.via1(pad.centre_x(), an_run, "an");
    }
    cell.via1(complement_final.output.centre_x(), an_run, "an");
    cell.metal(Metal2, {complement_final.output.centre_x() - half_wire, an_run - half_wire, pair.gate_b_metal.back().centre_x() + half_wire,
                        an_run + half_wire}, "an");

    // Loads and the filter resistors in one row
    const Nm head = 280;  // head pad centre beyond the body
    const PlacedResistor rln = cell.resistor({"RLN", "VDD", "OUTN", outn_x - head - unit_length, resistor_row, unit_length});
    const PlacedResistor rlp = cell.resistor({"RLP", "OUTP", "VDD", outp_x + head, resistor_row, unit_length});
    vbn_filter(cell, outp_x + head + unit_pitch);
    cell.metal(Metal1, {rln.left_metal.x0, rln.left_metal.y1, rln.left_metal.x1, height}, "VDD");
    cell.metal(Metal1, {rlp.right_metal.x0, rlp.right_metal.y1, rlp.right_metal.x1, height}, "VDD");

    // Output strips from the drain straps up to the load heads, pinned above OUTP's strap
    pin_on_strip(cell, "OUTN", {outn_x - half_pin, outn_strap - half_wire, outn_x + half_pin, rln.right_metal.y1}, output_pin_track);
    pin_on_strip(cell, "OUTP", {outp_x - half_pin, outp_strap - half_wire, outp_x + half_pin, rlp.left_metal.y1}, output_pin_track);
    cell.via1(outn_x, outn_strap, "OUTN", slim);
    cell.via1(outp_x, outp_strap, "OUTP", slim);

    // Contacts on the inner ring sides, clear of the pins and risers
    // The ntap1 side has room only beside the one-finger PMOS of the inverter
    for (Nm x : {1920, 8160, 10105, 19500, 24680, 31060}) cell.tie_contact(x, Channel::n);
    for (Nm x : {3830, 10860, 15820, 21320, 26820, 32820}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

namespace {
const Registered registered{"eph_c2m_x1", eph_c2m_x1};
}  // namespace

}  // namespace eph::cells
