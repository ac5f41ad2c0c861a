// Replica bias for the CML tails, VBN on the template's Metal3 track
//
// An rppd divider gives the shifted clock level (5/6 VDD) and V_REF (3/4 VDD).
// A replica of the latch's conducting half, R_L over the data, clock and tail
// stack devices, is held at V_REF by a five-transistor amplifier that drives
// VBN, so the replica drops VDD/4. The amplifier's tail is fed by resistors
// into a diode and is always on, and a MOS capacitor on VBN sets the loop's
// dominant pole.
#include "library.hpp"
#include "parts.hpp"

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;
using sg13g2::Metal3;

// The amplifier pair's drains on slim straps, and where ref lands above the rep line
constexpr Nm o1_strap = 1260;
constexpr Nm vbn_strap = 1680;
constexpr Nm ref_landing = 2940;
constexpr Nm o1_run = 2100;                  // Metal3, below the VBN track

// Resistor rows and the Metal3 tracks above the VBN track, 0.48 um apart so
// that a Via2 pad on one track clears a wire on the next
constexpr Nm lower_row = 3730;
constexpr Nm upper_row = 4830;
constexpr Nm first_unit = 1510;
constexpr Nm track_a = 3400;
constexpr Nm track_b = 3880;
constexpr Nm track_c = 4360;

// Metal3 runs of Mn.a and their Via2 pads, M3.c1 past the cut
constexpr Nm half_run = Mna.value / 2;
constexpr Nm via2_pad = V2a.value / 2 + M3c1.value;

Nm centre(const Rect& r) { return r.centre_x(); }

}  // namespace

BuiltCell eph_cmlbias() {
    CellBuilder cell("eph_cmlbias", 126);
    cell.port("VBN", Direction::output, Use::signal);
    cell.port("VDD", Direction::inout, Use::power);
    cell.port("VSS", Direction::inout, Use::ground);

    auto run3 = [&](Nm x0, Nm x1, Nm y, const std::string& net) {
        cell.via2(x0, y, net);
        cell.via2(x1, y, net);
        cell.metal(Metal3, {std::min(x0, x1) - via2_pad, y - half_run, std::max(x0, x1) + via2_pad, y + half_run}, net);
    };

    // NMOS row, left to right: amplifier, replica stack, capacitor
    auto nmos = [&](const char* name, const char* drain, const char* gate, const char* source, Nm total, int fingers, Nm length,
                    Nm x, int contact_gate) {
        const Nm finger = total / fingers;
        return cell.mos({name, Channel::n, drain, gate, source, finger, length, fingers, x, nmos_top - finger, gate_centre(x, length, contact_gate)});
    };
    const PlacedMos m6 = nmos("M6", "nb", "nb", "VSS", 1400, 1, 1000, 540, 0);
    const PlacedMos m5 = nmos("M5", "ta", "nb", "VSS", 1400, 1, 1000, 3020, 0);
    // The amplifier's input pair, interleaved: M2 takes ref and drives VBN, M1 takes rep and drives o1.
    // Its gates are 0.25 um long, so that its drain stripes lie within rule 2's distance.
    const PlacedPair pair = cell.pair({"M2", "M1", "ta", "VBN", "o1", "ref", "rep", 1400, 250, 2, 5500, nmos_top - 1400});
    const PlacedMos md = nmos("MD", "rep", "VDD", "s", 18000, 12, 130, 11220, 6);
    const PlacedMos mc = nmos("MC", "s", "clkhi", "t", 30000, 20, 130, 18440, 10);
    const PlacedMos mt = nmos("MT", "t", "VBN", "m", 24000, 16, 130, 29740, 8);
    const PlacedMos mb = nmos("MB", "m", "VBN", "VSS", 8100, 6, 500, 39000, 3);
    const PlacedMos mcap = nmos("MCAP1", "VSS", "VBN", "VSS", 4500, 3, 2000, 45380, 0);
    const PlacedMos mcap2 = nmos("MCAP2", "VSS", "VBN", "VSS", 3000, 2, 2000, 53620, 1);

    // Sources on VSS go straight down to the rail
    for (const PlacedMos* m : {&m6, &m5, &mb, &mcap, &mcap2})
        for (const Rect& column : m->source_metal) to_rail(cell, column, 0, "VSS");
    for (const PlacedMos* m : {&mcap, &mcap2})
        for (const Rect& column : m->drain_metal) to_rail(cell, column, 0, "VSS");

    // Straps: low and high Metal2 across the chained devices
    // The pair's three nets take slim straps; o1 leaves on Metal3 right of the pair, then rep rises
    const Nm vbn_riser = (m5.activ.x1 + pair.activ.x0) / 2;
    const Nm o1_exit = pair.activ.x1 + 380;
    const Nm rep_riser = o1_exit + 550;
    cell.strap(m5, Terminal::drain, low_strap, "ta", 0, 0, slim);
    cell.strap(pair.source_metal, low_strap, "ta", 0, 0, slim);
    cell.metal(Metal2, {centre(m5.drain_metal.front()), low_strap - slim / 2, centre(pair.source_metal.back()), low_strap + slim / 2}, "ta");
    auto reach = [&](const Rect& column, Nm riser_x) { return column.x0 - riser_x + half_wire; };
    cell.strap(pair.drain_a_metal, vbn_strap, "VBN", reach(pair.drain_a_metal.front(), vbn_riser), 0, slim);
    cell.strap(pair.drain_b_metal, o1_strap, "o1", 0, o1_exit + half_wire - pair.drain_b_metal.back().x1, slim);
    cell.strap(md, Terminal::drain, low_strap, "rep", reach(md.drain_metal.front(), rep_riser));
    cell.strap(md, Terminal::source, high_strap, "s");
    cell.strap(mc, Terminal::drain, high_strap, "s");
    cell.metal(Metal2, {centre(md.source_metal.front()), high_strap - half_wire, centre(mc.drain_metal.back()), high_strap + half_wire}, "s");
    cell.strap(mc, Terminal::source, low_strap, "t");
    cell.strap(mt, Terminal::drain, low_strap, "t");
    cell.metal(Metal2, {centre(mc.source_metal.front()), low_strap - half_wire, centre(mt.drain_metal.back()), low_strap + half_wire}, "t");
    cell.strap(mt, Terminal::source, high_strap, "m");
    cell.strap(mb, Terminal::drain, high_strap, "m");
    cell.metal(Metal2, {centre(mt.source_metal.front()), high_strap - half_wire, centre(mb.drain_metal.back()), high_strap + half_wire}, "m");

    // Gate contacts onto Metal2
    const std::vector<std::pair<const PlacedMos*, const char*>> gates{
        {&m6, "nb"}, {&m5, "nb"}, {&md, "VDD"}, {&mc, "clkhi"}, {&mt, "VBN"}, {&mb, "VBN"}, {&mcap, "VBN"}, {&mcap2, "VBN"}};
    for (const auto& [m, net] : gates) cell.via1(centre(m->gate_metal), gate_y, net);
    const Rect& ref_pad = pair.gate_a_metal.front();
    const Rect& rep_pad = pair.gate_b_metal.front();
    cell.via1(centre(rep_pad), gate_y, "rep");
    // ref climbs on Metal1 above the rep line, to be met from above
    cell.metal(Metal1, {ref_pad.x0, ref_pad.y0, ref_pad.x1, ref_landing + half_wire}, "ref");
    cell.via1(centre(ref_pad), ref_landing, "ref");
    // nb: M6 is a diode, and M5 mirrors it
    cell.via1(centre(m6.drain_metal.front()), high_strap, "nb");
    riser(cell, centre(m6.drain_metal.front()), high_strap, gate_y, "nb");
    // VBN: amplifier output, stack and capacitor gates, up to the track
    const Rect track = cell.bias_track();
    riser(cell, vbn_riser, vbn_strap, track.centre_y(), "VBN");
    cell.via2(vbn_riser, track.centre_y(), "VBN");
    for (const PlacedMos* m : {&mt, &mb, &mcap, &mcap2}) {
        riser(cell, centre(m->gate_metal), gate_y, track.centre_y(), "VBN");
        cell.via2(centre(m->gate_metal), track.centre_y(), "VBN");
    }
    // rep: replica drain, amplifier input and R_L
    riser(cell, rep_riser, low_strap, track_a, "rep");
    cell.metal(Metal2, {centre(rep_pad) - half_wire, gate_y - half_wire, rep_riser + half_wire, gate_y + half_wire}, "rep");
    // o1: amplifier's diode side, up on Metal3 and over to the PMOS mirror
    cell.via2(o1_exit, o1_strap, "o1");
    cell.metal(Metal3, {o1_exit - half_run, o1_strap - half_run, o1_exit + half_run, o1_run + half_run}, "o1");

    // PMOS mirror over the capacitor
    auto pmos = [&](const char* name, const char* drain, Nm x, int contact_gate) {
        return cell.mos({name, Channel::p, drain, "o1", "VDD", 1350, 500, 6, x, pmos_bottom, gate_centre(x, 500, contact_gate)});
    };
    const PlacedMos m4 = pmos("M4", "VBN", 47200, 2);
    const PlacedMos m3 = pmos("M3", "o1", 53620, 0);
    for (const PlacedMos* m : {&m4, &m3})
        for (const Rect& column : m->source_metal) to_rail(cell, column, row::height, "VDD");
    cell.strap(m4, Terminal::drain, pmos_strap, "VBN");
    cell.strap(m3, Terminal::drain, pmos_strap, "o1");
    cell.via1(centre(m4.gate_metal), pmos_gate_y, "o1");
    cell.via1(centre(m3.gate_metal), pmos_gate_y, "o1");
    const Nm diode = centre(m3.drain_metal.front());
    cell.metal(Metal2, {centre(m4.gate_metal) - half_wire, pmos_gate_y - half_wire, diode + half_wire, pmos_gate_y + half_wire}, "o1");
    riser(cell, diode, pmos_gate_y, pmos_strap, "o1");
    const Nm m4_drop = centre(m4.drain_metal.front());
    riser(cell, m4_drop, pmos_strap, track.centre_y(), "VBN");
    cell.via2(m4_drop, track.centre_y(), "VBN");
    // o1 crosses the cell on Metal3 below the VBN track
    cell.via2(centre(m4.gate_metal), o1_run, "o1");
    cell.metal(Metal3, {o1_exit - half_run, o1_run - half_run, centre(m4.gate_metal) + via2_pad, o1_run + half_run}, "o1");
    riser(cell, centre(m4.gate_metal), o1_run, pmos_gate_y, "o1");

    // Resistor rows: the divider above, the amplifier's bias chain and R_L below
    auto unit = [&](const std::string& name, const std::string& left, const std::string& right, int k, Nm y) {
        return cell.resistor({name, left, right, first_unit + k * unit_pitch, y, unit_length});
    };
    auto link = [&](const PlacedResistor& a, const PlacedResistor& b, const std::string& net) {
        cell.metal(Metal1, {a.right_metal.x0, a.right_metal.y0, b.left_metal.x1, a.right_metal.y1}, net);
        return (a.right_metal.centre_x() + b.left_metal.centre_x()) / 2;
    };
    const std::vector<std::string> divider_nets{"VDD", "d1", "clkhi", "ref", "e1", "e2", "e3", "e4", "e5", "e6", "e7", "e8", "VSS"};
    std::vector<PlacedResistor> divider;
    for (int k = 0; k < 12; ++k)
        divider.push_back(unit("RD" + std::to_string(k + 1), divider_nets[k], divider_nets[k + 1], k, upper_row));
    Nm clkhi_tap = 0, ref_tap = 0;
    for (int k = 0; k + 1 < 12; ++k) {
        const Nm at = link(divider[k], divider[k + 1], divider_nets[k + 1]);
        if (divider_nets[k + 1] == "clkhi") clkhi_tap = at;
        if (divider_nets[k + 1] == "ref") ref_tap = at;
    }
    const std::vector<std::string> chain_nets{"nb", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "VDD"};
    std::vector<PlacedResistor> chain;
    for (int k = 0; k < 8; ++k) chain.push_back(unit("RB" + std::to_string(k + 1), chain_nets[k], chain_nets[k + 1], k, lower_row));
    for (int k = 0; k + 1 < 8; ++k) link(chain[k], chain[k + 1], chain_nets[k + 1]);
    const PlacedResistor load = unit("RL", "VDD", "rep", 8, lower_row);
    const Nm supply_tap = link(chain.back(), load, "VDD");

    // Shared SalBlock and EXTBlock between the rows, where both hold a body
    for (int k = 0; k < 9; ++k) {
        const Nm x0 = first_unit + k * unit_pitch;
        cell.shape(sg13g2::SalBlock, {x0, lower_row + Rppda.value + Salc.value, x0 + unit_length, upper_row - Salc.value});
    }
    const Nm extension = Rppdc.value + Cnta.value + Cntd.value + Rppdd.value;  // head and EXTBlock enclosure past a body
    cell.shape(sg13g2::EXTBlock, {first_unit - extension, lower_row + Rppda.value + Salc.value, first_unit + 8 * unit_pitch + unit_length + extension,
                                  upper_row - Salc.value});

    // Divider ends and taps
    const Rect& top = divider.front().left_metal;
    cell.metal(Metal1, {top.x0, top.y1, top.x1, row::height}, "VDD");
    const Nm divider_low = divider.back().right_metal.centre_x();
    cell.via1(divider_low, divider.back().right_metal.centre_y(), "VSS");
    riser(cell, divider_low, divider.back().right_metal.centre_y(), 1200, "VSS");
    cell.via1(divider_low, 1200, "VSS");
    const Nm upper_y = divider.front().left_metal.centre_y();
    const Nm lower_y = chain.front().left_metal.centre_y();
    // clkhi to the clock replica's gate
    cell.via1(clkhi_tap, upper_y, "clkhi");
    riser(cell, clkhi_tap, upper_y, track_b, "clkhi");
    run3(clkhi_tap, centre(mc.gate_metal), track_b, "clkhi");
    riser(cell, centre(mc.gate_metal), track_b, gate_y, "clkhi");
    // ref to the amplifier
    cell.via1(ref_tap, upper_y, "ref");
    riser(cell, ref_tap, upper_y, track_c, "ref");
    run3(ref_tap, centre(ref_pad), track_c, "ref");
    riser(cell, centre(ref_pad), track_c, ref_landing, "ref");
    // nb from the bias chain, straight down to the mirror's gates
    const Nm nb_end = chain.front().left_metal.centre_x();
    cell.via1(nb_end, lower_y, "nb");
    riser(cell, nb_end, lower_y, gate_y, "nb");
    cell.metal(Metal2, {nb_end - half_wire, gate_y - half_wire, centre(m5.gate_metal) + half_wire, gate_y + half_wire}, "nb");
    // VDD of the bias chain and R_L, and the data replica's gate, up to the rail.
    // Each riser lands on a Via1 between the resistor rows and climbs to the rail on
    // Metal1 over a divider body, so that its Via1 and Metal2 stay out of the power
    // grid's via band. Over the bias chain's supply tap the divider has a link, so
    // that riser steps right on Metal2 to clear the link by M1.b.
    const Nm pad = V1a.value / 2 + V1c1.value;
    const Nm vdd_landing = (chain.front().left_metal.y1 + divider.front().left_metal.y0) / 2;
    auto up_to_vdd = [&](Nm x, Nm from_y, Nm column_x) {
        riser(cell, x, from_y, vdd_landing, "VDD");
        cell.metal(Metal2, {std::min(x, column_x) - half_wire, vdd_landing - half_wire, std::max(x, column_x) + half_wire, vdd_landing + half_wire},
                   "VDD");
        cell.via1(column_x, vdd_landing, "VDD");
        cell.metal(Metal1, {column_x - pad, vdd_landing - pad, column_x + pad, row::height}, "VDD");
    };
    cell.via1(supply_tap, lower_y, "VDD");
    up_to_vdd(supply_tap, lower_y, divider[8].left_metal.x1 + M1b.value + pad);
    up_to_vdd(centre(md.gate_metal), gate_y, centre(md.gate_metal));
    // R_L to the replica drain
    const Nm load_end = load.right_metal.centre_x();
    cell.via1(load_end, lower_y, "rep");
    riser(cell, load_end, lower_y, track_a, "rep");
    run3(load_end, rep_riser, track_a, "rep");
    // Contacts on the inner ring sides, in the gaps between devices and, above, between resistor bodies
    for (Nm x : {2620, 10820, 18040, 29340, 38600, 44980, 53220}) cell.tie_contact(x, Channel::n);
    for (Nm x : {4630, 11910, 19190, 26470, 33750, 38600, 44980, 53200}) cell.tie_contact(x, Channel::p);
    return cell.finish();
}

namespace {
const Registered registered{"eph_cmlbias", eph_cmlbias};
}  // namespace

}  // namespace eph::cells
