#include "cells.hpp"

namespace eph::cells {

const std::vector<Entry>& library() {
    static const std::vector<Entry> entries{
        {"eph_inv_x1", eph_inv_x1},
        {"eph_tap", eph_tap},
        {"eph_cmlbias", eph_cmlbias},
        {"eph_c2m_x1", eph_c2m_x1},
        {"eph_m2c_x1", eph_m2c_x1},
    };
    return entries;
}

}  // namespace eph::cells
