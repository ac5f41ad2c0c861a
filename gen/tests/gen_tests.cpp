// Unit tests of the stream writer and the cell builder
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "../src/library.hpp"
#include "../src/m2c_front_end.hpp"
#include "../src/parts.hpp"
#include "../src/gds_writer.hpp"
#include "../src/lef_writer.hpp"

using namespace eph;

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (!condition) {
        ++failures;
        std::cerr << "FAIL: " << what << "\n";
    }
}

template <class Error>
bool throws(const std::function<void()>& action, const std::string& naming = "") {
    try {
        action();
    } catch (const Error& error) {
        return naming.empty() || std::string(error.what()).find(naming) != std::string::npos;
    }
    return false;
}

std::string gds_of(const Cell& cell) {
    std::ostringstream out;
    write_gds(out, cell, sg13g2::Grid.value);
    return out.str();
}

struct Record {
    unsigned length;
    unsigned type;
    std::string data;
};

std::vector<Record> records(const std::string& bytes) {
    std::vector<Record> found;
    std::size_t at = 0;
    while (at + 4 <= bytes.size()) {
        const unsigned length = (static_cast<unsigned char>(bytes[at]) << 8) | static_cast<unsigned char>(bytes[at + 1]);
        const unsigned type = (static_cast<unsigned char>(bytes[at + 2]) << 8) | static_cast<unsigned char>(bytes[at + 3]);
        if (length < 4 || at + length > bytes.size()) break;
        found.push_back({length, type, bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return found;
}

double real8(const std::string& b) {
    const auto byte = [&](int i) { return static_cast<unsigned char>(b[i]); };
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = (mantissa << 8) | byte(i);
    const double value = std::ldexp(static_cast<double>(mantissa), -56) * std::pow(16.0, (byte(0) & 0x7F) - 64);
    return byte(0) & 0x80 ? -value : value;
}

Cell one_box(Nm x) {
    Cell cell;
    cell.name = "box";
    cell.add(sg13g2::Metal1, {x, 0, x + 200, 200});
    return cell;
}

}  // namespace

int main() {
    // Grid: 5 nm passes, one step of 1 nm past it is refused
    expect(!throws<OffGrid>([] { gds_of(one_box(5)); }), "a coordinate on the 5 nm grid is written");
    expect(throws<OffGrid>([] { gds_of(one_box(6)); }, "off the 5 nm grid"), "a coordinate 1 nm off the grid is refused");
    expect(throws<OffGrid>([] { gds_of(one_box(-4)); }), "a negative coordinate off the grid is refused");
    expect(throws<OffGrid>([] {
        Cell cell = one_box(0);
        cell.labels.push_back({sg13g2::Metal1Text, {101, 100}, "A"});
        gds_of(cell);
    }), "a label off the grid is refused");

    // Stream: records from HEADER to ENDLIB, even lengths, padded strings
    Cell odd = one_box(0);
    odd.name = "eph_tap";
    odd.labels.push_back({sg13g2::Metal1Text, {100, 100}, "VSS"});
    const std::string bytes = gds_of(odd);
    const auto found = records(bytes);
    std::size_t total = 0;
    for (const auto& r : found) total += r.length;
    expect(total == bytes.size(), "the records fill the stream");
    expect(!found.empty() && found.front().type == 0x0002 && found.back().type == 0x0400, "HEADER first and ENDLIB last");
    bool even = true;
    for (const auto& r : found) even = even && r.length % 2 == 0;
    expect(even, "every record length is even");
    bool padded = false;
    for (const auto& r : found)
        if (r.type == 0x0606) padded = r.data == std::string("eph_tap\0", 8);
    expect(padded, "an odd-length name is padded with one NUL");
    for (const auto& r : found)
        if (r.type == 0x1003 && r.data.size() != 8) expect(r.data.size() == 5 * 8, "a boundary has five points, closed");
    for (const auto& r : found)
        if (r.type == 0x0305) {
            expect(r.data.size() == 16, "UNITS holds two reals");
            expect(std::fabs(real8(r.data.substr(0, 8)) / 1e-3 - 1) < 1e-14, "1e-3 user units per database unit");
            expect(std::fabs(real8(r.data.substr(8, 8)) / 1e-9 - 1) < 1e-14, "1 nm database unit");
        }

    // Device regions: on the NMOS margin passes, one grid step past it is refused
    auto nmos_at = [](Nm x) {
        CellBuilder cell("probe", 4);
        cell.mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, x, 480, x + 180});
    };
    expect(!throws<LayoutError>([&] { nmos_at(row::nmos_activ_x_margin); }), "an NMOS on the region's edge is placed");
    expect(throws<LayoutError>([&] { nmos_at(row::nmos_activ_x_margin - 5); }, "pSD.d"), "an NMOS 5 nm past the region is refused");
    auto pmos_top = [](Nm y) {
        CellBuilder cell("probe", 4);
        cell.mos({"MP0", Channel::p, "Y", "A", "VDD", 1120, 130, 1, 540, y, 720});
    };
    expect(!throws<LayoutError>([&] { pmos_top(row::pmos_gate_top - 1120); }), "a PMOS up to the region's top is placed");
    expect(throws<LayoutError>([&] { pmos_top(row::pmos_gate_top - 1115); }, "pSD.i"), "a PMOS 5 nm above the region is refused");

    // Tie bumps keep 0.25 um from devices: on the limit passes, one grid step nearer is refused
    auto bump_beside_nmos = [](Nm gap) {
        CellBuilder cell("probe", 8);
        cell.port("VDD", Direction::inout, Use::power);
        cell.port("VSS", Direction::inout, Use::ground);
        // Tall enough that its gate contact comes within reach of the ring's inner side
        const PlacedMos n = cell.mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, 540, 1000, 720});
        cell.tie_contact(n.activ.x1 + gap + row::tie_bump / 2, Channel::n);
        cell.finish();
    };
    expect(!throws<LayoutError>([&] { bump_beside_nmos(250); }), "a tie bump 0.25 um from a device is placed");
    expect(throws<LayoutError>([&] { bump_beside_nmos(245); }, "tie bump"), "a tie bump 0.245 um from a device is refused");

    // Straps must land on every column of their terminal
    auto strap_above_top = [](Nm offset) {
        CellBuilder cell("probe", 4);
        const PlacedMos n = cell.mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, 540, 480, 720});
        cell.strap(n, Terminal::drain, n.drain_metal.front().y1 - sg13g2::V1a.value / 2 + offset, "Y");
    };
    expect(!throws<LayoutError>([&] { strap_above_top(0); }), "a strap whose via ends at the column's top is placed");
    expect(throws<LayoutError>([&] { strap_above_top(5); }, "misses a column"), "a strap 5 nm above the column is refused");

    // Chains: a device starts on the last column of the one before, which is drawn once,
    // and a device whose source is not that column's net is refused
    auto nmos_chain = [](const std::string& second_source) {
        CellBuilder cell("probe", 6);
        const auto placed = cell.chain({{"MN1", Channel::n, "X", "an", "VSS", 740, 130, 2, 540, 480, 720},
                                        {"MN0", Channel::n, "an", "A", second_source, 740, 130, 1, 0, 480, 2160}});
        return std::pair{placed, cell.finish()};
    };
    expect(throws<LayoutError>([&] { nmos_chain("X"); }, "share the column of VSS"), "a chain whose shared column changes net is refused");
    {
        const auto [placed, built] = nmos_chain("VSS");
        expect(placed[1].activ.x0 == placed[0].activ.x1 - 300, "a chained device starts on the last column of the one before");
        expect(placed[1].source_metal.front().x0 == placed[0].source_metal.back().x0, "the shared column is each device's own");
        int columns = 0;
        for (const Shape& s : built.cell.shapes)
            if (s.layer == sg13g2::Metal1 && s.rect.x0 == placed[0].source_metal.back().x0 && s.rect.y1 < row::height / 2) ++columns;
        expect(columns == 1, "the shared column's Metal1 is drawn once");
        expect(built.diffusion_area_nm2.at("VSS") == (340 + 380) * 740, "the shared column's diffusion is counted once");
    }
    expect(throws<LayoutError>([] {
        CellBuilder cell("probe", 6);
        cell.chain({{"MN1", Channel::n, "X", "an", "VSS", 740, 130, 2, 540, 480, 720},
                    {"MN0", Channel::n, "an", "A", "VSS", 500, 130, 1, 0, 480, 2160}});
    }, "in channel, width or height"), "a chain of two widths is refused");

    // Inverters take one to four fingers a device, and a second drain joins the output strip
    auto inverter_of = [](int fingers) {
        CellBuilder cell("probe", 7);
        cell.port("A", Direction::input, Use::signal);
        cell.port("Y", Direction::output, Use::signal);
        const cells::InverterStrips strips = cells::inverter(cell, 0, "A", "Y", "0", 740, 1120, fingers, fingers);
        cell.pin("A", strips.input);
        cell.pin("Y", strips.output);
        return cell.finish();
    };
    expect(!throws<LayoutError>([&] { inverter_of(4); }), "an inverter of four fingers a device is drawn");
    expect(throws<LayoutError>([&] { inverter_of(5); }, "one to four fingers"), "an inverter of five fingers a device is refused");
    {
        const BuiltCell built = inverter_of(4);
        int links = 0;
        for (const Shape& s : built.cell.shapes)
            if (s.layer == sg13g2::Metal1 && s.net == "Y" && s.rect.x0 == 1070 && s.rect.x1 == 2330) ++links;
        expect(links == 2, "the second drain columns of both devices join the output strip");
    }

    // Resistors narrower than Rppd.a are refused
    expect(throws<LayoutError>([] {
        CellBuilder cell("probe", 16);
        cell.resistor({"R0", "a", "b", 1000, 3800, 2600, 495});
    }, "Rppd.a"), "an rppd 5 nm narrower than Rppd.a is refused");

    // A split tail keeps each half's drain net over that half and refuses one net for both
    expect(throws<LayoutError>([] {
        CellBuilder cell("probe", 52);
        cells::split_tail(cell, 1000, "t", "t");
    }, "both halves"), "a split tail with one drain net for both halves is refused");
    {
        CellBuilder cell("probe", 52);
        const cells::CmlTail tail = cells::split_tail(cell, 1000, "ta", "tb");
        bool apart = true;
        for (const Shape& s : cell.finish().cell.shapes) {
            if (s.net == "ta") apart = apart && s.rect.x1 < tail.upper_right.activ.x0;
            if (s.net == "tb") apart = apart && s.rect.x0 > tail.upper_left.activ.x1;
        }
        expect(apart, "each half of a split tail has its drain net over itself only");
    }

    // The m2c front end moves only by whole sites, and eph_m2c_x2 draws eph_m2c_x1's three sites to the right
    expect(throws<LayoutError>([] {
        CellBuilder cell("probe", 82);
        cells::m2c_front_end(cell, cells::m2c_first_inverter(cell, 1), row::site + 5);
    }, "whole number of sites"), "an m2c front end shifted 5 nm off the sites is refused");
    {
        const auto built = [](const std::string& name) {
            for (const auto& entry : cells::library())
                if (entry.name == name) return entry.build().cell;
            throw std::runtime_error("no cell " + name);
        };
        // Nets wholly within the front end
        const std::vector<std::string> nets{"INP", "INN", "xy", "xw", "ty", "tw", "w", "wb", "m", "vbf", "f1", "f2", "f3"};
        const auto front = [&](const Cell& cell, Nm shift) {
            std::vector<std::string> shapes;
            for (const Shape& s : cell.shapes)
                if (std::find(nets.begin(), nets.end(), s.net) != nets.end())
                    shapes.push_back(std::string(s.layer.name) + " " + s.net + " " + std::to_string(s.rect.x0 - shift) + " " + std::to_string(s.rect.y0) + " " +
                                     std::to_string(s.rect.x1 - shift) + " " + std::to_string(s.rect.y1));
            std::sort(shapes.begin(), shapes.end());
            return shapes;
        };
        const auto x1 = front(built("eph_m2c_x1"), 0);
        expect(!x1.empty() && x1 == front(built("eph_m2c_x2"), 3 * row::site), "eph_m2c_x2's front end is eph_m2c_x1's moved by three sites");
        expect(x1 != front(built("eph_m2c_x2"), 2 * row::site), "the front-end comparison tells a move of two sites from three");
    }

    // Top and bottom edges: vias, Metal2 and Metal3 keep the power grid's via band, Metal1 stays inside, the rails pass.
    // On each band a shape is kept at both edges, one grid step nearer it is refused.
    struct Band {
        Layer layer;
        Nm band;
    };
    for (const Band& kind : {Band{sg13g2::Via1, 315}, Band{sg13g2::Via2, 315}, Band{sg13g2::Metal2, 385}, Band{sg13g2::Metal3, 340}}) {
        const bool cut = kind.layer == sg13g2::Via1 || kind.layer == sg13g2::Via2;
        const Nm side = cut ? sg13g2::V1a.value : sg13g2::Mna.value;
        auto box_at = [&](Nm y0, Nm y1) {
            CellBuilder cell("probe", 4);
            if (cut)
                cell.shape(kind.layer, {720, y0, 720 + side, y1});
            else
                cell.metal(kind.layer, {720, y0, 1020, y1}, "n");
            cell.finish();
        };
        const std::string name = kind.layer.name;
        const Nm top = row::height - kind.band;
        expect(!throws<LayoutError>([&] { box_at(top - side, top); }), name + " on its band below the top edge is placed");
        expect(throws<LayoutError>([&] { box_at(top - side + 5, top + 5); }, name + " of"), name + " 5 nm into the band below the top edge is refused");
        expect(!throws<LayoutError>([&] { box_at(kind.band, kind.band + side); }), name + " on its band above the bottom edge is placed");
        expect(throws<LayoutError>([&] { box_at(kind.band - 5, kind.band + side - 5); }, "the cell's bottom edge"),
               name + " 5 nm into the band above the bottom edge is refused");
    }
    expect(row::via1_band == 315 && row::via2_band == 315 && row::metal2_band == 385 && row::metal3_band == 340,
           "the via band is the grid stack's reach plus the space rule, as block/grid_vias.tcl measured it");
    auto via_at = [](Nm y) {
        CellBuilder cell("probe", 4);
        cell.via1(720, y, "n");
        cell.finish();
    };
    const Nm pad = sg13g2::V1a.value / 2 + sg13g2::M2c1.value;
    expect(!throws<LayoutError>([&] { via_at(row::height - row::metal2_band - pad); }), "a Via1 with its pad on the Metal2 band is placed");
    expect(throws<LayoutError>([&] { via_at(row::height - row::metal2_band - pad + 5); }, "Metal2 of n at"),
           "a Via1 whose pad reaches 5 nm into the Metal2 band is refused");
    auto wire_to = [](const Layer& layer, Nm y1, const std::string& net) {
        CellBuilder cell("probe", 4);
        cell.metal(layer, {600, 3000, 900, y1}, net);
        cell.finish();
    };
    expect(!throws<LayoutError>([&] { wire_to(sg13g2::Metal1, row::height, "VDD"); }), "a Metal1 column up to the top edge is placed");
    expect(throws<LayoutError>([&] { wire_to(sg13g2::Metal1, row::height + 5, "VDD"); }, "Metal1 of VDD"),
           "a Metal1 column 5 nm past the top edge is refused, though on the rail's net");
    expect(throws<LayoutError>([&] { wire_to(sg13g2::Metal3, row::height + 5, "n"); }, "Metal3"), "Metal3 5 nm past the top edge is refused");
    expect(!throws<LayoutError>([] { CellBuilder("probe", 4).finish(); }), "the rails, centred on the edges, are kept");

    // Plain frame: rails, NWell and pSD bands, no tie ring, and no device may be placed in it
    {
        CellBuilder cell("probe", 1, "CORE SPACER", Frame::plain);
        cell.port("VDD", Direction::inout, Use::power);
        cell.port("VSS", Direction::inout, Use::ground);
        const BuiltCell built = cell.finish();
        int activ = 0, cont = 0, nwell = 0, psd = 0, rails = 0;
        for (const Shape& s : built.cell.shapes) {
            activ += s.layer == sg13g2::Activ;
            cont += s.layer == sg13g2::Cont;
            if (s.layer == sg13g2::NWell) nwell += s.rect.x0 == -240 && s.rect.x1 == 720 && s.rect.y0 == 2940 && s.rect.y1 == 6270;
            if (s.layer == sg13g2::pSD) psd += s.rect.x0 == 0 && s.rect.x1 == 480;
            if (s.layer == sg13g2::Metal1) rails += s.rect.x0 == 0 && s.rect.x1 == 480 && s.rect.height() == row::rail_width;
        }
        expect(activ == 0 && cont == 0, "a plain frame draws no Activ and no contact");
        expect(nwell == 1 && psd == 2 && rails == 2, "a plain frame draws the NWell, two pSD bands and both rails across the cell");
        std::ostringstream lef;
        write_cell_lef(lef, built);
        expect(lef.str().find("CLASS CORE SPACER ;") != std::string::npos, "a filler's LEF class is CORE SPACER");
    }
    auto in_plain = [](const std::function<void(CellBuilder&)>& place) {
        CellBuilder cell("probe", 8, "CORE", Frame::plain);
        place(cell);
    };
    expect(throws<LayoutError>([&] { in_plain([](CellBuilder& c) { c.mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, 540, 480, 720}); }); },
                               "transistor MN0 in a plain frame"),
           "a transistor in a plain frame is refused");
    expect(throws<LayoutError>([&] { in_plain([](CellBuilder& c) { c.resistor({"R0", "a", "b", 1000, 3800, 2600, 500}); }); },
                               "resistor R0 in a plain frame"),
           "a resistor in a plain frame is refused");
    expect(throws<LayoutError>([&] { in_plain([](CellBuilder& c) { c.pair({"MA", "MB", "t", "da", "db", "ga", "gb", 1500, 130, 2, 540, 480}); }); },
                               "pair MA/MB in a plain frame"),
           "a pair in a plain frame is refused");
    expect(throws<LayoutError>([&] { in_plain([](CellBuilder& c) { c.tie_contact(1920, Channel::n); }); }, "a tie contact in a plain frame"),
           "a tie contact in a plain frame is refused");
    expect(!throws<LayoutError>([] { CellBuilder("probe", 8).mos({"MN0", Channel::n, "Y", "A", "VSS", 740, 130, 1, 540, 480, 720}); }),
           "the same transistor in the ring frame is placed");

    // Pins on strips: a window that just fits is drawn, one grid step less strip is refused,
    // and the LEF lists the window as the pin with the rest of the strip under OBS
    const Nm reach = sg13g2::V1a.value / 2 + sg13g2::V1c1.value + sg13g2::M1b.value;
    auto strip_pin = [&](Nm bottom) {
        CellBuilder cell("probe", 4);
        cell.port("A", Direction::input, Use::signal);
        cells::pin_on_strip(cell, "A", {590, bottom, 850, 4 * row::track + reach + 500}, 2);
        return cell.finish();
    };
    expect(!throws<LayoutError>([&] { strip_pin(2 * row::track - reach); }), "a pin window that just fits its strip is drawn");
    expect(throws<LayoutError>([&] { strip_pin(2 * row::track - reach + 5); }, "do not fit"), "a strip 5 nm short of the window is refused");
    {
        std::ostringstream lef;
        write_cell_lef(lef, strip_pin(2 * row::track - reach));
        const std::string text = lef.str();
        const std::string port = text.substr(text.find("PIN A"), text.find("END A") - text.find("PIN A"));
        expect(port.find("RECT 0.59 0.515 0.85 2.005 ;") != std::string::npos && port.find("2.505") == std::string::npos,
               "the LEF pin is the window alone");
        expect(text.find("OBS") != std::string::npos && text.find("RECT 0.59 2.005 0.85 2.505 ;", text.find("OBS")) != std::string::npos,
               "the rest of the strip is an obstruction");
    }

    // Library: every cell builds on the site grid with its ports pinned
    for (const auto& entry : cells::library()) {
        const BuiltCell built = entry.build();
        expect(built.cell.width % row::site == 0, std::string(entry.name) + " is a whole number of sites");
        expect(built.cell.height == row::height, std::string(entry.name) + " has the row height");
        expect(!throws<OffGrid>([&] { gds_of(built.cell); }), std::string(entry.name) + " is on the grid");
        std::ostringstream lef;
        write_cell_lef(lef, built);
        const std::string text = lef.str();
        const auto site = text.find("SITE eph_core\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.88 ;\nEND eph_core\n");
        expect(site != std::string::npos && site < text.find("MACRO "), std::string(entry.name) + "'s LEF defines its site before the macro");
    }

    if (failures) {
        std::cerr << failures << " generator test(s) failed\n";
        return 1;
    }
    std::cout << "generator tests passed\n";
    return 0;
}
