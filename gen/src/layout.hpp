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

struct BuiltCell {
    Cell cell;
    std::string lef_class;
    std::vector<Port> ports;
    std::vector<Mos> devices;
    std::map<std::string, Nm> gate_area_nm2;       // by net, for LEF antenna data
    std::map<std::string, Nm> diffusion_area_nm2;  // by net
};

class CellBuilder {
public:
    CellBuilder(std::string name, int sites, std::string lef_class = "CORE");

    void port(const std::string& name, Direction direction, Use use);
    PlacedMos mos(const Mos& device);
    void metal(const Layer& layer, const Rect& rect, const std::string& net);
    // Metal1 shape that is also the port's pin, with its label at the centre
    void pin(const std::string& net, const Rect& rect);

    Nm width() const { return built_.cell.width; }
    BuiltCell finish();

private:
    void frame();
    void check_region(const Mos& device, const Rect& activ, const std::vector<Rect>& gates, const Rect& poly_bar) const;

    BuiltCell built_;
    bool has_pmos_ = false;
};

// Micrometres as LEF and the docs write them
std::string microns(Nm value);

}  // namespace eph
