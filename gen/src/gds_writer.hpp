// GDSII stream writer
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace eph {

class OffGrid : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The database unit is 1 nm. Every coordinate must lie on the manufacturing
// grid; one that does not is refused, never rounded.
void write_gds(std::ostream& out, const Cell& cell, Nm grid);
void write_gds_file(const std::string& path, const Cell& cell, Nm grid);

}  // namespace eph
