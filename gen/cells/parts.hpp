// Pieces that several cell descriptions share
#pragma once

#include "../src/layout.hpp"

namespace eph::cells {

// Static inverter of four sites whose left cell edge is at x: one NMOS and one
// PMOS finger of L 0.13 um, 0.74 and 1.12 um wide unless given, sources to the
// rails. The input strip joins both gate
// contacts on the Metal2 track 0.72 um from x, and the output strip both
// drains on the track at 1.2 um. The caller draws the two strips, as pins or
// as wires.
struct InverterStrips {
    Rect input;
    Rect output;
};

InverterStrips inverter(CellBuilder& cell, Nm x, const std::string& input, const std::string& output, const std::string& name,
                        Nm n_width = 740, Nm p_width = 1120);

}  // namespace eph::cells
