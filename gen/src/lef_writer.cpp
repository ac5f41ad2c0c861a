#include "lef_writer.hpp"

#include <algorithm>
#include <cstdio>

namespace eph {

using namespace sg13g2;

namespace {

const char* direction_of(Direction d) {
    switch (d) {
        case Direction::input: return "INPUT";
        case Direction::output: return "OUTPUT";
        case Direction::inout: return "INOUT";
    }
    return "INOUT";
}

const char* use_of(Use u) {
    switch (u) {
        case Use::signal: return "SIGNAL";
        case Use::power: return "POWER";
        case Use::ground: return "GROUND";
    }
    return "SIGNAL";
}

bool is_metal(const Layer& layer) {
    return layer == Metal1 || layer == Metal2 || layer == Metal3;
}

// A signal pin is its pin shapes and the metal of its net that overlaps them on
// the same layer. The rest of its net's wiring goes under OBS, so that the
// router looks for access on the pin shapes alone. A supply pin is all its metal.
bool in_port(const Cell& cell, const Shape& s, const Port& port) {
    if (!is_metal(s.layer) || s.net != port.name) return false;
    if (port.use != Use::signal) return true;
    if (s.layer == Metal2) return false;
    const Layer& pin_layer = s.layer == Metal1 ? Metal1Pin : Metal3Pin;
    return std::any_of(cell.shapes.begin(), cell.shapes.end(),
                       [&](const Shape& p) { return p.layer == pin_layer && p.net == port.name && p.rect.overlaps(s.rect); });
}

std::string area_um2(Nm nm2) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", static_cast<double>(nm2) / 1e6);
    return text;
}

template <class Wanted>
void rects(std::ostream& out, const Cell& cell, const std::string& indent, Wanted wanted) {
    for (const Layer& layer : {Metal1, Metal2, Metal3}) {
        bool named = false;
        for (const Shape& s : cell.shapes) {
            if (!(s.layer == layer) || !wanted(s)) continue;
            if (!named) out << indent << "LAYER " << layer.name << " ;\n";
            named = true;
            out << indent << "  RECT " << microns(s.rect.x0) << " " << microns(s.rect.y0) << " " << microns(s.rect.x1) << " "
                << microns(s.rect.y1) << " ;\n";
        }
    }
}

void header(std::ostream& out) {
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
}

// Every cell file carries the site, so that the files load in any order. A
// reader keeps the first SITE of a name and skips the others, which are the same.
void site(std::ostream& out) {
    out << "SITE eph_core\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << microns(row::site) << " BY " << microns(row::height)
        << " ;\nEND eph_core\n\n";
}

}  // namespace

void write_cell_lef(std::ostream& out, const BuiltCell& built) {
    const Cell& cell = built.cell;
    out << "# Written by gen/ephgen from the description of " << cell.name << ". Rebuild with make cells.\n";
    header(out);
    site(out);
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << built.lef_class << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE eph_core ;\n";

    for (const Port& port : built.ports) {
        out << "  PIN " << port.name << "\n";
        out << "    DIRECTION " << direction_of(port.direction) << " ;\n";
        out << "    USE " << use_of(port.use) << " ;\n";
        if (port.use != Use::signal) out << "    SHAPE ABUTMENT ;\n";
        if (port.direction == Direction::input && built.gate_area_nm2.count(port.name))
            out << "    ANTENNAGATEAREA " << area_um2(built.gate_area_nm2.at(port.name)) << " ;\n";
        if (port.direction == Direction::output && built.diffusion_area_nm2.count(port.name))
            out << "    ANTENNADIFFAREA " << area_um2(built.diffusion_area_nm2.at(port.name)) << " ;\n";
        out << "    PORT\n";
        rects(out, cell, "      ", [&](const Shape& s) { return in_port(cell, s, port); });
        out << "    END\n";
        out << "  END " << port.name << "\n";
    }

    // Obstructions: metal on inner nets and signal wiring outside the pin shapes
    const auto obstruction = [&](const Shape& s) {
        return is_metal(s.layer) && std::none_of(built.ports.begin(), built.ports.end(), [&](const Port& p) { return in_port(cell, s, p); });
    };
    if (std::any_of(cell.shapes.begin(), cell.shapes.end(), obstruction)) {
        out << "  OBS\n";
        rects(out, cell, "    ", obstruction);
        out << "  END\n";
    }
    out << "END " << cell.name << "\n\nEND LIBRARY\n";
}

}  // namespace eph
