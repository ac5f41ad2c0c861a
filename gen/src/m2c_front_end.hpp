// Front end of the CML-to-CMOS cells eph_m2c_x1 and eph_m2c_x2
#pragma once

#include "parts.hpp"

namespace eph::cells {

// Metal2 row of INN and of the yb run from the first inverter to the output stage
inline constexpr Nm m2c_inn_run = 2940;
// First Metal1 track of Z's pin, above the input runs
inline constexpr int m2c_z_pin_track = 8;  // 3.36 um

// First inverter, y to yb, at the cell's left edge, with its threshold in the
// middle of y's swing. Each device has the given number of fingers of one width,
// so that the threshold stays where it is. The caller draws its strips, after
// its own output stage.
InverterStrips m2c_first_inverter(CellBuilder& cell, int fingers);

// yb on Metal2 from the first inverter's output strip to the input strip of the output stage
void m2c_yb_run(CellBuilder& cell, const InverterStrips& first, const Rect& stage_input);

// Two half-size NMOS pairs, each with a PMOS current-mirror load and an upper
// half of the shared tail stack, turn INP/INN into y, which follows INP, and
// into its complement w. The halves take their inputs in swapped order, so each
// input drives one diode side and one output side and both inputs draw the
// same charge. y runs left to the first inverter, and a matching inverter loads
// w as eph_m2c_x1's first inverter loads y. The local VBN filter is the shared
// one. Everything is drawn shift to the right of where eph_m2c_x1 has it, which
// leaves room for a wider output stage between the first inverter and the
// pairs. shift is a whole number of sites, so that the input pins stay on
// Metal2 tracks.
void m2c_front_end(CellBuilder& cell, const InverterStrips& first, Nm shift);

}  // namespace eph::cells
