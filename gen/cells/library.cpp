#include "cells.hpp"

namespace eph::cells {

const std::vector<Entry>& library() {
    static const std::vector<Entry> entries{
        {"eph_inv_x1", "gen/cells/eph_inv_x1.cpp", eph_inv_x1},
        {"eph_tap", "gen/cells/eph_tap.cpp", eph_tap},
        {"eph_cmlbias", "gen/cells/eph_cmlbias.cpp", eph_cmlbias},
        {"eph_c2m_x1", "gen/cells/eph_c2m_x1.cpp", eph_c2m_x1},
        {"eph_m2c_x1", "gen/cells/eph_m2c_x1.cpp", eph_m2c_x1},
    };
    return entries;
}

}  // namespace eph::cells
