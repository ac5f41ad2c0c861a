// LEF abstracts from the same geometry as the GDS
#pragma once

#include <ostream>
#include <string>

#include "layout.hpp"

namespace eph {

void write_cell_lef(std::ostream& out, const BuiltCell& built);

}  // namespace eph
