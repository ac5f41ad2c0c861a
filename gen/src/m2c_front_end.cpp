#include "m2c_front_end.hpp"

#include <algorithm>
#include <utility>

namespace eph::cells {

namespace {

using namespace row;
using sg13g2::Metal1;
using sg13g2::Metal2;
using sg13g2::Metal3;

// The pairs' drains on slim straps, 0.42 um apart
constexpr Nm x_strap = 1260;
constexpr Nm out_strap = 1680;
constexpr Nm half_pin = 130;
// First Metal1 track of each input pin, below the input runs
constexpr int input_pin_track = 2;  // 0.84 um

// Slim Metal2 wire along x or along y
void slim_wire(CellBuilder& cell, Nm x0, Nm y0, Nm x1, Nm y1, const std::string& net) {
    cell.metal(Metal2, {std::min(x0, x1) - slim / 2, std::min(y0, y1) - slim / 2, std::max(x0, x1) + slim / 2, std::max(y0, y1) + slim / 2},
               net);
}

// Metal1 riser from a slim strap up to a Metal2 row, so that it crosses the Metal2 runs between them
void metal1_riser(CellBuilder& cell, Nm x, Nm y0, Nm y1, const std::string& net) {
    cell.via1(x, y0, net, slim);
    cell.via1(x, y1, net);
    cell.metal(Metal1, {x - half_wire, y0 - half_wire, x + half_wire, y1 + half_wire}, net);
}

// Mirror load over one pair: the output device at output_x, the diode at diode_x.
// The gates join on pmos_gate_y, the diode's drain rises to it, and each drain
// has its own strap on pmos_strap.
struct Mirror {
    PlacedMos output;
    PlacedMos diode;
};

Mirror mirror(CellBuilder& cell, const std::string& diode_name, const std::string& output_name, const std::string& diode_net,
              const std::string& output_net, Nm diode_x, Nm output_x, int output_gate) {
    const Mirror placed{cell.mos({output_name, Channel::p, output_net, diode_net, "VDD", 1350, 130, 2, output_x, pmos_bottom,
                                  gate_centre(output_x, 130, output_gate)}),
                        cell.mos({diode_name, Channel::p, diode_net, diode_net, "VDD", 1350, 130, 2, diode_x, pmos_bottom,
                                  gate_centre(diode_x, 130, 0)})};
    for (const PlacedMos* m : {&placed.output, &placed.diode})
        for (const Rect& column : m->source_metal) to_rail(cell, column, height, "VDD");
    cell.via1(placed.output.gate_metal.centre_x(), pmos_gate_y, diode_net);
    cell.via1(placed.diode.gate_metal.centre_x(), pmos_gate_y, diode_net);
    cell.strap(placed.diode, Terminal::drain, pmos_strap, diode_net);
    riser(cell, placed.diode.drain_metal.front().centre_x(), pmos_gate_y, pmos_strap, diode_net);
    return placed;
}

}  // namespace

InverterStrips m2c_first_inverter(CellBuilder& cell, int fingers) {
    return inverter(cell, 0, "y", "yb", "1", 500, 1200, fingers, fingers);
}

void m2c_yb_run(CellBuilder& cell, const InverterStrips& first, const Rect& stage_input) {
    cell.via1(first.output.centre_x(), m2c_inn_run, "yb");
    cell.via1(stage_input.centre_x(), m2c_inn_run, "yb");
    cell.metal(Metal2, {first.output.centre_x() - half_wire, m2c_inn_run - half_wire, stage_input.centre_x() + half_wire, m2c_inn_run + half_wire},
               "yb");
}

void m2c_front_end(CellBuilder& cell, const InverterStrips& first, Nm shift) {
    if (shift < 0 || shift % site) throw LayoutError("m2c front end: shift " + microns(shift) + " um is not a whole number of sites");

    // Pairs: M1 and M2 make y from INP and INN, and M5 and M6 make w with their gates swapped
    const PlacedPair y_pair = cell.pair({"M1", "M2", "ty", "xy", "y", "INP", "INN", 1500, 130, 2, shift + 4300, nmos_top - 1500});
    const PlacedPair w_pair = cell.pair({"M5", "M6", "tw", "xw", "w", "INN", "INP", 1500, 130, 2, shift + 8900, nmos_top - 1500});

    // Matching inverter on w, and the tail stack with one upper half for each pair
    const InverterStrips matching = inverter(cell, shift + 26 * site, "w", "wb", "3", 500, 1200);
    cell.metal(Metal1, matching.input, "w");
    cell.metal(Metal1, matching.output, "wb");
    const CmlTail tail = split_tail(cell, shift + 14590, "tw", "ty");

    // Tracks of the pins, the y pair's tail exit and the risers
    const Nm inp_x = shift + metal2_track_offset + 16 * metal2_track_pitch;  // 7.92 um in eph_m2c_x1
    const Nm inn_x = shift + metal2_track_offset + 17 * metal2_track_pitch;  // 8.40 um in eph_m2c_x1
    const Nm ty_exit = shift + 6940;
    const Nm xy_riser = shift + 7440;
    const Nm xw_riser = shift + 11550;
    const Nm y_riser = shift + 3785;
    const Nm w_riser = shift + 12100;

    // y pair: sources along the low strap, then over the w pair's tail strap on
    // Metal3 to the right upper half of the tail. Metal2 under the strap would lie
    // in the power grid's via band along the bottom edge. The Via2 pads stay within
    // the slim straps, so that they keep Mn.b from the diode straps above.
    cell.strap(y_pair.source_metal, low_strap, "ty", 0, ty_exit + slim / 2 - y_pair.source_metal.back().x1, slim);
    const Nm gap = (tail.upper_left.activ.x1 + tail.upper_right.activ.x0) / 2;
    cell.via2(ty_exit, low_strap, "ty", slim);
    cell.via2(gap, low_strap, "ty", slim);
    cell.metal(Metal3, {ty_exit - sg13g2::Mna.value / 2, low_strap - sg13g2::Mna.value / 2, gap + sg13g2::Mna.value / 2,
                        low_strap + sg13g2::Mna.value / 2}, "ty");
    slim_wire(cell, gap, low_strap, tail.upper_right.drain_metal.front().centre_x(), low_strap, "ty");

    // w pair: sources along the low strap to the left upper half
    cell.strap(w_pair.source_metal, low_strap, "tw", 0, 0, slim);
    slim_wire(cell, w_pair.source_metal.front().centre_x(), low_strap, tail.upper_left.drain_metal.front().centre_x(), low_strap, "tw");

    // Drains: diode sides to their risers, y left to the first inverter, w right to the matching one
    cell.strap(y_pair.drain_a_metal, x_strap, "xy", 0, xy_riser - y_pair.drain_a_metal.back().x1, slim);
    cell.strap(y_pair.drain_b_metal, out_strap, "y", y_pair.drain_b_metal.front().x0 - first.input.x0, 0, slim);
    cell.strap(w_pair.drain_a_metal, x_strap, "xw", 0, xw_riser - w_pair.drain_a_metal.back().x1, slim);
    cell.strap(w_pair.drain_b_metal, out_strap, "w", 0, matching.input.x1 - w_pair.drain_b_metal.back().x1, slim);
    // Metal1 from the gate pad up to this via's pad, both wider than the strip, leaves no notch between them
    for (const auto& [strip, net] : {std::pair{first.input, "y"}, std::pair{matching.input, "w"}}) {
        cell.via1(strip.centre_x(), out_strap, net, slim);
        cell.metal(Metal1, {strip.centre_x() - half_wire, strip.y0, strip.centre_x() + half_wire, out_strap}, net);
    }

    // Gates: INP on the contact row, INN one track up
    const std::vector<Rect> inp_pads{y_pair.gate_a_metal.front(), w_pair.gate_b_metal.front()};
    const std::vector<Rect> inn_pads{y_pair.gate_b_metal.front(), w_pair.gate_a_metal.front()};
    for (const Rect& pad : inp_pads) cell.via1(pad.centre_x(), gate_y, "INP");
    cell.metal(Metal2, {inp_pads.front().centre_x() - half_wire, gate_y - half_wire, inp_pads.back().centre_x() + half_wire, gate_y + half_wire},
               "INP");
    for (const Rect& pad : inn_pads) {
        cell.metal(Metal1, {pad.x0, pad.y0, pad.x1, m2c_inn_run + half_wire}, "INN");
        cell.via1(pad.centre_x(), m2c_inn_run, "INN");
    }
    cell.metal(Metal2, {inn_pads.front().centre_x() - half_wire, m2c_inn_run - half_wire, inn_pads.back().centre_x() + half_wire,
                        m2c_inn_run + half_wire}, "INN");
    // Both input strips run from below the input runs up past both of them, so that
    // the inputs load alike, and are pinned on the tracks below the runs, clear of them
    const Nm pad = sg13g2::V1a.value / 2 + sg13g2::V1c1.value;
    for (const auto& [net, x] : {std::pair<const char*, Nm>{"INP", inp_x}, std::pair<const char*, Nm>{"INN", inn_x}})
        pin_on_strip(cell, net, {x - half_pin, input_pin_track * track - pad - sg13g2::M1b.value, x + half_pin, m2c_inn_run + pad}, input_pin_track);
    cell.via1(inp_x, gate_y, "INP");
    cell.via1(inn_x, m2c_inn_run, "INN");

    // Mirrors over the pairs: M3 and M7 are the diodes, M4 drives y and M8 drives w
    const Mirror y_load = mirror(cell, "M3", "M4", "xy", "y", shift + 5900, shift + 4300, 1);
    const Mirror w_load = mirror(cell, "M7", "M8", "xw", "w", shift + 8900, shift + 10500, 0);
    cell.strap(y_load.output, Terminal::drain, pmos_strap, "y", y_load.output.drain_metal.front().x0 - y_riser + half_wire);
    cell.strap(w_load.output, Terminal::drain, pmos_strap, "w", 0, w_riser + half_wire - w_load.output.drain_metal.back().x1);
    cell.metal(Metal2, {y_load.output.gate_metal.centre_x() - half_wire, pmos_gate_y - half_wire, xy_riser + half_wire, pmos_gate_y + half_wire},
               "xy");
    cell.metal(Metal2, {w_load.diode.gate_metal.centre_x() - half_wire, pmos_gate_y - half_wire, xw_riser + half_wire, pmos_gate_y + half_wire},
               "xw");

    // Diode sides rise in Metal1 across the input runs, the outputs in Metal2 outside them
    metal1_riser(cell, xy_riser, x_strap, pmos_gate_y, "xy");
    metal1_riser(cell, xw_riser, x_strap, pmos_gate_y, "xw");
    riser(cell, y_riser, out_strap, pmos_strap, "y");
    riser(cell, w_riser, out_strap, pmos_strap, "w");

    // Filter resistors in one row over the stack
    vbn_filter(cell, tail.upper_left.activ.x0 + 1030);

    // Contacts on the inner ring sides, clear of the pins and risers
    const Nm stack = tail.upper_left.activ.x0;
    for (Nm x : {shift + 3785, shift + 12300, stack + 4780, stack + 9960, stack + 16340}) cell.tie_contact(x, Channel::n);
    for (Nm x : {shift + 3785, shift + 12300, stack + 150, stack + 5950, stack + 11750, stack + 17750}) cell.tie_contact(x, Channel::p);
}

}  // namespace eph::cells
