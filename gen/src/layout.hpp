// Row cell builder
//
// A cell description calls the builder to lay its frame (rails, tie rings,
// wells and implants), its transistors and its wiring. The builder keeps every
// device inside the region that the row template leaves for it and refuses one
// that would break a rule, naming the rule.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "row_template.hpp"

namespace eph {

class LayoutError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Channel { n, p };
enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Port {
    std::string name;
    Direction direction;
    Use use;
};

// A transistor with its source column first. Fingers alternate source and
// drain columns, and one poly bar on the inner side joins the gates.
struct Mos {
    std::string name;  // instance name in the CDL
    Channel channel;
    std::string drain;
    std::string gate;
    std::string source;
    Nm width;               // per finger
    Nm length = sg13g2::Gata.value;
    int fingers = 1;
    Nm x = 0;               // left edge of Activ
    Nm y = 0;               // lower edge of Activ
    Nm gate_contact_x = 0;  // centre of the gate contact
};

struct PlacedMos {
    Rect activ;
    std::vector<Rect> gates;
    std::vector<Rect> source_metal;  // Metal1 over each source column
    std::vector<Rect> drain_metal;   // Metal1 over each drain column
    Rect gate_metal;                 // Metal1 over the gate contact
};

enum class Terminal { source, drain };

// Two NMOS devices of a differential pair interleaved in one Activ strip, so that
// every drain stripe of one lies beside a drain stripe of the other. The
// columns run source, drain a, source, drain b, source and so on, each drain
// between two fingers of its own device, and each such pair of fingers has
// its own short poly bar with one gate contact over the drain.
struct Pair {
    std::string name_a, name_b;  // instance names in the CDL
    std::string source, drain_a, drain_b, gate_a, gate_b;
    Nm width;                    // per finger
    Nm length = sg13g2::Gata.value;
    int fingers;                 // per device, even
    Nm x = 0;
    Nm y = 0;
};

struct PlacedPair {
    Rect activ;
    std::vector<Rect> source_metal, drain_a_metal, drain_b_metal;  // Metal1 over each column
    std::vector<Rect> gate_a_metal, gate_b_metal;                  // Metal1 over each gate contact
};

// Horizontal rppd of width w, body from x to x + length, bottom edge at y
struct Resistor {
    std::string name;  // instance name in the CDL
    std::string left;  // net of the left head
    std::string right; // net of the right head
    Nm x = 0;
    Nm y = 0;
    Nm length = 2600;
    Nm width = sg13g2::Rppda.value;
};

struct PlacedResistor {
    Rect poly;        // whole GatPoly, heads included
    Rect left_metal;  // Metal1 over each head's contact bar
    Rect right_metal;
};

// What the builder draws before any device. A cell that holds no device, such
// as a filler, takes the plain frame: rails, NWell and pSD bands that join
// those of its neighbours, and no tie ring, since a ring one site wide would
// leave an Activ hole under Act.b.
enum class Frame { rings, plain };

struct BuiltCell {
    Cell cell;
    std::string lef_class;
    std::vector<Port> ports;
    std::map<std::string, Nm> gate_area_nm2;       // by net, for LEF antenna data
    std::map<std::string, Nm> diffusion_area_nm2;  // by net
};

class CellBuilder {
public:
    CellBuilder(std::string name, int sites, std::string lef_class = "CORE", Frame kind = Frame::rings);

    void port(const std::string& name, Direction direction, Use use);
    PlacedMos mos(const Mos& device);
    // Devices of one channel and width in one Activ strip, left to right. Each
    // device after the first starts on the last column of the one before, which
    // must be its source net, and keeps its own poly bar and gate contact. Only
    // the first device's x is used.
    std::vector<PlacedMos> chain(const std::vector<Mos>& devices);
    PlacedPair pair(const Pair& pair);
    PlacedResistor resistor(const Resistor& resistor);
    void metal(const Layer& layer, const Rect& rect, const std::string& net);
    // A shape on a layer that carries no net, such as an implant or a marker
    void shape(const Layer& layer, const Rect& rect);
    // Metal shape that is also the port's pin, with its label at the centre
    void pin(const std::string& net, const Rect& rect, const Layer& layer = sg13g2::Metal1);
    // Via cuts with pads that meet the end cap rules on both layers
    void via1(Nm x, Nm y, const std::string& net, Nm pad_height = sg13g2::V1a.value + 2 * sg13g2::M2c1.value);
    // A Via2 on a slim strap takes a Metal2 pad of the strap's height
    void via2(Nm x, Nm y, const std::string& net, Nm pad_height = sg13g2::V2a.value + 2 * sg13g2::M2c1.value);
    // Metal2 strap at centre y over every column of one terminal, with a Via1 on each.
    // A slim strap of 0.2 um keeps M2.c on its sides, so straps fit on a 0.42 um pitch.
    Rect strap(const std::vector<Rect>& columns, Nm y, const std::string& net, Nm extend_left = 0, Nm extend_right = 0, Nm width = 300);
    Rect strap(const PlacedMos& device, Terminal terminal, Nm y, const std::string& net, Nm extend_left = 0, Nm extend_right = 0, Nm width = 300);
    // The template's Metal3 VBN track across the cell, as the VBN pin
    Rect bias_track();
    // A contact on the inner side of the ptap1 ring (n) or the ntap1 ring (p) at x, on a bump of tie Activ
    void tie_contact(Nm x, Channel side);

    Nm width() const { return built_.cell.width; }
    BuiltCell finish();

private:
    void outline();
    void ring_frame();
    void plain_frame();
    void refuse_without_rings(const std::string& what) const;
    PlacedMos place(const Mos& device, bool shares_first_column);
    void check_region(const Mos& device, const Rect& activ, const std::vector<Rect>& gates, const Rect& poly_bar) const;

    BuiltCell built_;
    Frame frame_;
    bool has_pmos_ = false;
    std::vector<Rect> rails_;
    std::vector<Rect> bumps_;
    std::vector<Rect> device_areas_;
};

// Micrometres as LEF and the docs write them
std::string microns(Nm value);

}  // namespace eph
