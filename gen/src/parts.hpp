// Pieces that several cell descriptions share
#pragma once

#include <string>
#include <vector>

#include "layout.hpp"

namespace eph::cells {

// Heights of the NMOS row that the CML cells share
// NMOS tops are aligned so that every gate contact sits at one height
inline constexpr Nm nmos_top = 1980;
inline constexpr Nm gate_y = 2290;  // centre of the NMOS gate contacts
inline constexpr Nm low_strap = 840;
inline constexpr Nm high_strap = 1560;
inline constexpr Nm slim = 200;       // Metal2 straps of a pair's three nets
inline constexpr Nm half_wire = 150;  // Metal2 risers and straps are 0.3 um wide

// PMOS row of the CML mirror loads: device bottoms, the gate row that joins
// each mirror and the drain straps above it
inline constexpr Nm pmos_bottom = 3990;
inline constexpr Nm pmos_gate_y = 3680;
inline constexpr Nm pmos_strap = 4620;

// rppd units
inline constexpr Nm resistor_row = 4830;
inline constexpr Nm unit_length = 2600;
inline constexpr Nm unit_pitch = 3640;

// How far a pin window reaches past its outer tracks: a Via1 pad and M1.b
inline constexpr Nm pin_reach = sg13g2::V1a.value / 2 + sg13g2::V1c1.value + sg13g2::M1b.value;

// Pin on part of a vertical Metal1 strip, over count Metal1 tracks from first_track.
// The window reaches a Via1 pad and M1.b past its outer tracks, so that a router
// finds every track clear, and the rest of the strip is plain wire.
Rect pin_on_strip(CellBuilder& cell, const std::string& net, const Rect& strip, int first_track, int count = 3);

// Metal2 wire 0.3 um wide from y0 to y1 at x
void riser(CellBuilder& cell, Nm x, Nm y0, Nm y1, const std::string& net);

// Metal1 column stretched to the rail at rail_y
void to_rail(CellBuilder& cell, const Rect& column, Nm rail_y, const std::string& net);

// Centre of gate number gate, counted from 0, of a device placed at x
Nm gate_centre(Nm x, Nm length, int gate);

// Static inverter whose left cell edge is at x: one NMOS and one PMOS finger of
// L 0.13 um, 0.74 and 1.12 um wide unless given, sources to the rails, in four
// sites. The input strip joins both gate contacts on the Metal2 track 0.72 um
// from x, and the output strip both drains on the track at 1.2 um. The caller
// draws the two strips, as pins or as wires. A device of two fingers, each of
// the given width, keeps its one drain on the output track and takes a second
// source column 1.71 um from x. Three or four fingers add a drain column
// 2.22 um from x, joined to the output strip in Metal1 on the row of the
// device's gate pad, and four a third source column 2.73 um from x. Four
// fingers need seven sites.
struct InverterStrips {
    Rect input;
    Rect output;
};

InverterStrips inverter(CellBuilder& cell, Nm x, const std::string& input, const std::string& output, const std::string& name,
                        Nm n_width = 740, Nm p_width = 1120, int n_fingers = 1, int p_fingers = 1);

// Tail stack of the CML gates, placed from x rightwards: MT1 and MT2, the two
// halves of the upper device, over MS, with the filter capacitor MCF, all
// gated by vbf. The stack's top is strapped as t at low_strap and its middle
// as m at high_strap. The caller joins its pair's sources to t.
struct CmlTail {
    PlacedMos upper_left;
    PlacedMos upper_right;
    PlacedMos lower;
    PlacedMos capacitor;
};

CmlTail cml_tail(CellBuilder& cell, Nm x);

// The same stack with the drains of its two upper halves on nets of their own,
// so that each half feeds a pair of its own. Each half is strapped at low_strap
// over its own drains only, and the caller draws the rest of each net.
CmlTail split_tail(CellBuilder& cell, Nm x, const std::string& left_drain, const std::string& right_drain);

// Filler of the given sites: the plain frame's rails, wells and implants and
// no device
BuiltCell filler(const std::string& name, int sites);

// Local VBN filter: four rppd units in series from VBN to vbf in the resistor
// row, the first body starting at x. VBN drops onto the first head from the
// template's Metal3 track, and vbf runs down from the last head to the tail's
// gate row.
std::vector<PlacedResistor> vbn_filter(CellBuilder& cell, Nm x);

}  // namespace eph::cells
