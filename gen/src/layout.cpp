#include "layout.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>

namespace eph {

using namespace sg13g2;

namespace {

std::string at(const Rect& r) {
    std::ostringstream text;
    text << "(" << microns(r.x0) << ", " << microns(r.y0) << ") to (" << microns(r.x1) << ", " << microns(r.y1) << ")";
    return text.str();
}

Nm down_to_grid(Nm value) {
    return value - ((value % Grid.value) + Grid.value) % Grid.value;
}

// Contacts in a column of Activ, centred, as many as Cnt.b allows
std::vector<Rect> contact_column(Nm x, Nm y0, Nm y1) {
    const Nm room = y1 - y0 - 2 * Cntc.value;
    const Nm count = (room + Cntb.value) / (Cnta.value + Cntb.value);
    std::vector<Rect> contacts;
    if (count < 1) return contacts;
    const Nm used = count * Cnta.value + (count - 1) * Cntb.value;
    Nm y = y0 + Cntc.value + down_to_grid((room - used) / 2);
    for (Nm i = 0; i < count; ++i, y += Cnta.value + Cntb.value) contacts.push_back({x, y, x + Cnta.value, y + Cnta.value});
    return contacts;
}

// Column strips are wider than their contacts so that a Via1 lands on them with V1.c
constexpr Nm column_metal_margin = 30;
static_assert(Cnta.value + 2 * column_metal_margin >= V1a.value + 2 * V1c.value, "V1.c on a column strip");

// Metal2 straps hold a Via1 with more than M2.c1 on every side
constexpr Nm strap_width = 300;
static_assert(strap_width >= V1a.value + 2 * M2c1.value, "M2.c1 on a strap");

// Least side on the grid of a square that meets an area rule
constexpr Nm square_side(Nm area) {
    Nm side = 0;
    while (side * side < area) side += Grid.value;
    return side;
}

// Gate pads are square with the least Metal1 area of M1.d, 0.3 um a side, so
// that a Via1 pad on top needs no more metal. The pad keeps M1.b from the
// source and drain metal below it, whose end caps stop M1.c1 past the last contact.
constexpr Nm gate_pad_margin = (square_side(M1d.value) - Cnta.value) / 2;
static_assert((Cnta.value + 2 * gate_pad_margin) * (Cnta.value + 2 * gate_pad_margin) >= M1d.value, "M1.d");
constexpr Nm gate_contact_gap = M1b.value + M1c1.value + gate_pad_margin - Cntc.value;
static_assert(gate_contact_gap >= Cnte.value, "Cnt.e");

// Tie bumps keep 0.25 um from every device, more than the bump's pSD needs to
// N+ Activ (pSD.c1 and pSD.d) and more than Act.b, M1.b and Gat.d ask
constexpr Nm bump_clearance = 250;
static_assert(bump_clearance >= pSDc1.value + pSDd.value && bump_clearance >= Actb.value && bump_clearance >= M1b.value &&
              bump_clearance >= Gatd.value, "tie bump clearance");

// How far a shape keeps from the top and bottom edges: vias and Metal2 and Metal3
// keep the power grid's via band, Metal1 only stays inside.
// A negative value marks a layer that may pass the edges, such as NWell.
Nm edge_keep(const Layer& layer) {
    if (layer == Metal1 || layer == Metal1Pin) return 0;
    if (layer == Via1) return row::via1_band;
    if (layer == Via2) return row::via2_band;
    if (layer == Metal2) return row::metal2_band;
    if (layer == Metal3 || layer == Metal3Pin) return row::metal3_band;
    return -1;
}

}  // namespace

std::string microns(Nm value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", static_cast<double>(value) / 1000.0);
    std::string s(text);
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s == "-0" ? "0" : s;
}

CellBuilder::CellBuilder(std::string name, int sites, std::string lef_class, Frame kind) : frame_(kind) {
    if (sites < 1) throw LayoutError(name + ": a cell needs at least one site");
    built_.cell.name = std::move(name);
    built_.cell.width = sites * row::site;
    built_.cell.height = row::height;
    built_.lef_class = std::move(lef_class);
    outline();
    if (frame_ == Frame::plain)
        plain_frame();
    else
        ring_frame();
}

void CellBuilder::outline() {
    using namespace row;
    Cell& c = built_.cell;
    const Nm w = c.width;
    const Nm h = c.height;

    c.add(PrBoundary, {0, 0, w, h});

    // Rails
    rails_ = {{0, -rail_width / 2, w, rail_width / 2}, {0, h - rail_width / 2, w, h + rail_width / 2}};
    pin("VSS", rails_[0]);
    pin("VDD", rails_[1]);
}

void CellBuilder::plain_frame() {
    using namespace row;
    Cell& c = built_.cell;
    const Nm w = c.width;

    // The neighbours' pSD bands and NWell run on across the cell, so that a
    // filled gap leaves no notch in either. The bands stop at the cell sides,
    // since there is no ptap1 Activ here for pSD.c1 to enclose.
    const Nm tie = rail_tie_width / 2;
    const Nm out = pSDc1.value;
    c.add(pSD, {0, -tie - out, w, tie + out});
    c.add(pSD, {0, ptap_inner_bottom - psd_inward, w, ptap_inner_top + out});
    c.add(NWell, {-nwell_side_overhang, nwell_bottom, w + nwell_side_overhang, nwell_top}, "VDD");
}

void CellBuilder::refuse_without_rings(const std::string& what) const {
    if (frame_ == Frame::plain)
        throw LayoutError(built_.cell.name + ": " + what + " in a plain frame, which has no tie ring to hold it (rule 1)");
}

void CellBuilder::ring_frame() {
    using namespace row;
    Cell& c = built_.cell;
    const Nm w = c.width;
    const Nm h = c.height;

    // ptap1 ring around the NMOS region
    const Nm tie = rail_tie_width / 2;
    c.add(Activ, {0, -tie, w, tie}, "VSS");
    c.add(Activ, {0, -tie, ring_side, ptap_inner_top}, "VSS");
    c.add(Activ, {w - ring_side, -tie, w, ptap_inner_top}, "VSS");
    c.add(Activ, {0, ptap_inner_bottom, w, ptap_inner_top}, "VSS");
    const Nm out = pSDc1.value;
    const Nm in = ring_side + psd_inward;
    c.add(pSD, {-out, -tie - out, w + out, tie + out});
    c.add(pSD, {-out, -tie - out, in, ptap_inner_top + out});
    c.add(pSD, {w - in, -tie - out, w + out, ptap_inner_top + out});
    c.add(pSD, {-out, ptap_inner_bottom - psd_inward, w + out, ptap_inner_top + out});

    // ntap1 ring around the PMOS region
    c.add(Activ, {0, h - tie, w, h + tie}, "VDD");
    c.add(Activ, {0, ntap_inner_bottom, ring_side, h + tie}, "VDD");
    c.add(Activ, {w - ring_side, ntap_inner_bottom, w, h + tie}, "VDD");
    c.add(Activ, {0, ntap_inner_bottom, w, ntap_inner_top}, "VDD");
    c.add(NWell, {-nwell_side_overhang, nwell_bottom, w + nwell_side_overhang, nwell_top}, "VDD");

    // Tie contacts under both rails, one per site
    for (Nm x = tie_contact_x; x < w; x += site) {
        c.add(Cont, {x, -Cnta.value / 2, x + Cnta.value, Cnta.value / 2}, "VSS");
        c.add(Cont, {x, h - Cnta.value / 2, x + Cnta.value, h + Cnta.value / 2}, "VDD");
    }
}

void CellBuilder::port(const std::string& name, Direction direction, Use use) {
    built_.ports.push_back({name, direction, use});
    built_.cell.ports.push_back(name);
}

void CellBuilder::metal(const Layer& layer, const Rect& rect, const std::string& net) {
    const Rule& least = layer == Metal1 ? M1a : Mna;
    if (rect.width() < least.value || rect.height() < least.value)
        throw LayoutError(built_.cell.name + ": " + layer.name + " at " + at(rect) + " is narrower than " + least.name);
    built_.cell.add(layer, rect, net);
}

void CellBuilder::shape(const Layer& layer, const Rect& rect) {
    if (rect.empty()) throw LayoutError(built_.cell.name + ": empty " + layer.name + " shape at " + at(rect));
    built_.cell.add(layer, rect);
}

void CellBuilder::pin(const std::string& net, const Rect& rect, const Layer& layer) {
    metal(layer, rect, net);
    const bool third = layer == Metal3;
    built_.cell.add(third ? Metal3Pin : Metal1Pin, rect, net);
    built_.cell.labels.push_back({third ? Metal3Text : Metal1Text,
                                  {rect.centre_x() - rect.centre_x() % Grid.value, rect.centre_y() - rect.centre_y() % Grid.value}, net});
}

void CellBuilder::via1(Nm x, Nm y, const std::string& net, Nm pad_height) {
    const Rect cut{x - V1a.value / 2, y - V1a.value / 2, x + V1a.value / 2, y + V1a.value / 2};
    if (cut.x0 % Grid.value || cut.y0 % Grid.value) throw LayoutError(built_.cell.name + ": Via1 at " + at(cut) + " is off the grid");
    if (pad_height < V1a.value + 2 * M2c.value) throw LayoutError(built_.cell.name + ": Via1 pad at " + at(cut) + " breaks M2.c");
    built_.cell.add(Via1, cut, net);
    built_.cell.add(Metal1, cut.grown(V1c1.value), net);
    built_.cell.add(Metal2, cut.grown(M2c1.value, (pad_height - V1a.value) / 2), net);
}

void CellBuilder::via2(Nm x, Nm y, const std::string& net, Nm pad_height) {
    const Rect cut{x - V2a.value / 2, y - V2a.value / 2, x + V2a.value / 2, y + V2a.value / 2};
    if (cut.x0 % Grid.value || cut.y0 % Grid.value) throw LayoutError(built_.cell.name + ": Via2 at " + at(cut) + " is off the grid");
    built_.cell.add(Via2, cut, net);
    built_.cell.add(Metal2, cut.grown(M2c1.value, (pad_height - V2a.value) / 2), net);
    built_.cell.add(Metal3, cut.grown(M3c1.value), net);
}

Rect CellBuilder::strap(const std::vector<Rect>& columns, Nm y, const std::string& net, Nm extend_left, Nm extend_right, Nm width) {
    if (columns.empty()) throw LayoutError(built_.cell.name + ": strap of " + net + " over no column");
    for (const Rect& column : columns) {
        if (y - V1a.value / 2 < column.y0 || y + V1a.value / 2 > column.y1)
            throw LayoutError(built_.cell.name + ": strap of " + net + " at y = " + microns(y) + " misses a column at " + at(column));
        via1(column.centre_x(), y, net, std::min(width, strap_width));
    }
    const Rect strap{columns.front().x0 - extend_left, y - width / 2, columns.back().x1 + extend_right, y + width / 2};
    metal(Metal2, strap, net);
    return strap;
}

Rect CellBuilder::strap(const PlacedMos& device, Terminal terminal, Nm y, const std::string& net, Nm extend_left, Nm extend_right, Nm width) {
    return strap(terminal == Terminal::source ? device.source_metal : device.drain_metal, y, net, extend_left, extend_right, width);
}

Rect CellBuilder::bias_track() {
    using namespace row;
    const Rect track{vbn_end_gap, vbn_centre - vbn_width / 2, built_.cell.width - vbn_end_gap, vbn_centre + vbn_width / 2};
    pin("VBN", track, Metal3);
    return track;
}

void CellBuilder::tie_contact(Nm x, Channel side) {
    using namespace row;
    refuse_without_rings("a tie contact");
    Cell& c = built_.cell;
    const Nm half = tie_bump / 2;
    if (x - half - M1b.value / 2 < 0 || x + half + M1b.value / 2 > c.width) throw LayoutError(c.name + ": tie bump too near a cell side");
    const bool ptap = side == Channel::n;
    const Rect bump = ptap ? Rect{x - half, ptap_inner_top - tie_bump, x + half, ptap_inner_top}
                           : Rect{x - half, ntap_inner_bottom, x + half, ntap_inner_bottom + tie_bump};
    c.add(Activ, bump, ptap ? "VSS" : "VDD");
    if (ptap) c.add(pSD, bump.grown(pSDc1.value));
    c.add(Cont, {x - Cnta.value / 2, bump.centre_y() - Cnta.value / 2, x + Cnta.value / 2, bump.centre_y() + Cnta.value / 2});
    // The pad reaches the rails only through the tie, so the LEF declares it an obstruction
    metal(Metal1, bump, "");
    bumps_.push_back(bump);
}

PlacedResistor CellBuilder::resistor(const Resistor& r) {
    refuse_without_rings("resistor " + r.name);
    if (r.width < Rppda.value) throw LayoutError(built_.cell.name + ": " + r.name + " is narrower than Rppd.a");
    // Head: SalBlock to bar (Rppd.c), the bar, and the bar's GatPoly enclosure (Cnt.d)
    const Nm head = Rppdc.value + Cnta.value + Cntd.value;
    const Nm bar_length = r.width - 2 * Cntd.value;
    if (bar_length < CntBa1.value) throw LayoutError(built_.cell.name + ": " + r.name + " is too narrow for a contact bar (CntB.a1)");
    const Rect body{r.x, r.y, r.x + r.length, r.y + r.width};
    PlacedResistor placed;
    placed.poly = {body.x0 - head, body.y0, body.x1 + head, body.y1};
    const Rect left_bar{body.x0 - Rppdc.value - Cnta.value, body.y0 + Cntd.value, body.x0 - Rppdc.value, body.y1 - Cntd.value};
    const Rect right_bar{body.x1 + Rppdc.value, body.y0 + Cntd.value, body.x1 + Rppdc.value + Cnta.value, body.y1 - Cntd.value};
    placed.left_metal = left_bar.grown(CntBh1.value);
    placed.right_metal = right_bar.grown(CntBh1.value);

    Cell& c = built_.cell;
    c.add(GatPoly, placed.poly);
    device_areas_.push_back(placed.poly);
    c.add(PolyRes, body);
    c.add(HeatRes, body);
    c.add(SalBlock, {body.x0, body.y0 - Salc.value, body.x1, body.y1 + Salc.value});
    c.add(pSD, placed.poly.grown(Rppdb.value));
    c.add(EXTBlock, placed.poly.grown(Rppdd.value, Salc.value));
    c.add(Cont, left_bar, r.left);
    c.add(Cont, right_bar, r.right);
    metal(Metal1, placed.left_metal, r.left);
    metal(Metal1, placed.right_metal, r.right);
    return placed;
}

void CellBuilder::check_region(const Mos& d, const Rect& activ, const std::vector<Rect>& gates, const Rect& poly_bar) const {
    using namespace row;
    const Nm w = built_.cell.width;
    const std::string where = built_.cell.name + ": " + d.name + " ";
    const Rect gate_span = span(gates.front(), gates.back());
    auto refuse = [&](const std::string& what, const Rule& rule) {
        throw LayoutError(where + what + " breaks " + rule.name + " against the tie ring's pSD");
    };
    if (d.channel == Channel::n) {
        if (activ.x0 < nmos_activ_x_margin || activ.x1 > w - nmos_activ_x_margin) refuse("Activ at " + at(activ), pSDd);
        if (gate_span.x0 < nmos_gate_x_margin || gate_span.x1 > w - nmos_gate_x_margin) refuse("gate at " + at(gate_span), pSDj);
        if (activ.y0 < nmos_gate_bottom || activ.y1 > nmos_gate_top) refuse("gate at " + at(gate_span), pSDj);
        if (poly_bar.y1 > nmos_poly_top) throw LayoutError(where + "gate contact at " + at(poly_bar) + " breaks Gat.d to the ring");
    } else {
        if (activ.x0 < pmos_activ_x_margin || activ.x1 > w - pmos_activ_x_margin) refuse("Activ at " + at(activ), pSDc);
        if (gate_span.x0 < pmos_gate_x_margin || gate_span.x1 > w - pmos_gate_x_margin) refuse("gate at " + at(gate_span), pSDi);
        if (activ.y0 < pmos_gate_bottom || activ.y1 > pmos_gate_top) refuse("gate at " + at(gate_span), pSDi);
        if (poly_bar.y0 < pmos_poly_bottom) throw LayoutError(where + "gate contact at " + at(poly_bar) + " breaks Gat.d to the ring");
    }
}

PlacedMos CellBuilder::mos(const Mos& d) {
    return place(d, false);
}

std::vector<PlacedMos> CellBuilder::chain(const std::vector<Mos>& devices) {
    if (devices.empty()) throw LayoutError(built_.cell.name + ": a chain of no device");
    const Nm column_span = 2 * Cntc.value + Cnta.value;
    std::vector<PlacedMos> placed;
    for (std::size_t k = 0; k < devices.size(); ++k) {
        Mos d = devices[k];
        if (k > 0) {
            const Mos& before = devices[k - 1];
            const std::string& shared = before.fingers % 2 ? before.drain : before.source;
            if (d.channel != before.channel || d.width != before.width || d.y != before.y)
                throw LayoutError(built_.cell.name + ": " + d.name + " differs from " + before.name + " in channel, width or height");
            if (d.source != shared)
                throw LayoutError(built_.cell.name + ": " + d.name + " would share the column of " + shared + " as its source " + d.source);
            d.x = placed.back().activ.x1 - column_span;
        }
        placed.push_back(place(d, k > 0));
    }
    return placed;
}

PlacedMos CellBuilder::place(const Mos& d, bool shares_first_column) {
    refuse_without_rings("transistor " + d.name);
    if (d.fingers < 1) throw LayoutError(built_.cell.name + ": " + d.name + " has no finger");
    if (d.length < Gata.value) throw LayoutError(built_.cell.name + ": " + d.name + " is shorter than " + Gata.name);
    if (d.width < 2 * Cntc.value + Cnta.value) throw LayoutError(built_.cell.name + ": " + d.name + " is too narrow for a contact (Cnt.c)");

    // Columns and gates along x
    const Nm pitch = Cnta.value + 2 * Cntf.value + d.length;
    const Nm activ_width = 2 * Cntc.value + Cnta.value + d.fingers * pitch;
    PlacedMos placed;
    placed.activ = {d.x, d.y, d.x + activ_width, d.y + d.width};
    std::vector<Nm> columns;
    for (int i = 0; i <= d.fingers; ++i) columns.push_back(d.x + Cntc.value + i * pitch);
    for (int i = 0; i < d.fingers; ++i) {
        const Nm gx = columns[i] + Cnta.value + Cntf.value;
        placed.gates.push_back({gx, d.y, gx + d.length, d.y + d.width});
    }

    // Gate contact and the poly bar on the inner side
    const bool above = d.channel == Channel::n;
    const Nm contact_y0 = above ? d.y + d.width + gate_contact_gap : d.y - gate_contact_gap - Cnta.value;
    const Rect gate_contact{d.gate_contact_x - Cnta.value / 2, contact_y0, d.gate_contact_x + Cnta.value / 2, contact_y0 + Cnta.value};
    const Rect pad = gate_contact.grown(Cntd.value);
    const Rect bar{std::min(pad.x0, placed.gates.front().x0), pad.y0, std::max(pad.x1, placed.gates.back().x1), pad.y1};
    check_region(d, placed.activ, placed.gates, bar);

    Cell& c = built_.cell;
    device_areas_.push_back(span(placed.activ, bar));
    c.add(Activ, placed.activ);
    for (const Rect& g : placed.gates) {
        const Rect poly = above ? Rect{g.x0, g.y0 - Gatc.value, g.x1, bar.y0} : Rect{g.x0, bar.y1, g.x1, g.y1 + Gatc.value};
        c.add(GatPoly, poly, d.gate);
    }
    c.add(GatPoly, bar, d.gate);
    c.add(Cont, gate_contact, d.gate);
    placed.gate_metal = gate_contact.grown(gate_pad_margin);
    metal(Metal1, placed.gate_metal, d.gate);

    // Source and drain columns, each under a Metal1 strip with end caps
    built_.gate_area_nm2[d.gate] += d.fingers * d.width * d.length;
    // A shared first column is drawn by the device before, which counts its
    // diffusion up to its own Activ edge, so only the rest is counted here
    for (std::size_t i = 0; i < columns.size(); ++i) {
        const std::string& net = i % 2 ? d.drain : d.source;
        const bool shared = i == 0 && shares_first_column;
        const Nm left = i == 0 ? placed.activ.x0 + (shared ? 2 * Cntc.value + Cnta.value : 0) : placed.gates[i - 1].x1;
        const Nm right = i == columns.size() - 1 ? placed.activ.x1 : placed.gates[i].x0;
        built_.diffusion_area_nm2[net] += (right - left) * d.width;
        const auto contacts = contact_column(columns[i], d.y, d.y + d.width);
        const Rect strip{columns[i] - column_metal_margin, contacts.front().y0 - M1c1.value, columns[i] + Cnta.value + column_metal_margin,
                         contacts.back().y1 + M1c1.value};
        if (!shared) {
            for (const Rect& contact : contacts) c.add(Cont, contact, net);
            metal(Metal1, strip, net);
        }
        (i % 2 ? placed.drain_metal : placed.source_metal).push_back(strip);
    }

    if (d.channel == Channel::p) has_pmos_ = true;
    return placed;
}

PlacedPair CellBuilder::pair(const Pair& p) {
    refuse_without_rings("pair " + p.name_a + "/" + p.name_b);
    if (p.fingers < 2 || p.fingers % 2) throw LayoutError(built_.cell.name + ": pair " + p.name_a + "/" + p.name_b + " needs an even finger count");
    const int drains = p.fingers;  // drain columns of both devices together
    const Nm pitch = Cnta.value + 2 * Cntf.value + p.length;
    const Nm activ_width = 2 * Cntc.value + Cnta.value + 2 * drains * pitch;
    PlacedPair placed;
    placed.activ = {p.x, p.y, p.x + activ_width, p.y + p.width};
    std::vector<Rect> gates;
    for (int i = 0; i < 2 * drains; ++i) {
        const Nm gx = p.x + Cntc.value + Cnta.value + Cntf.value + i * pitch;
        gates.push_back({gx, p.y, gx + p.length, p.y + p.width});
    }

    // Region checks as for one device of the pair's channel
    const Nm contact_y0 = p.y + p.width + gate_contact_gap;
    Cell& c = built_.cell;
    c.add(Activ, placed.activ);
    for (int k = 0; k < drains; ++k) {
        const bool a = k % 2 == 0;
        const Rect& left = gates[2 * k];
        const Rect& right = gates[2 * k + 1];
        const Nm centre = (left.x1 + right.x0) / 2;
        const Rect contact{centre - Cnta.value / 2, contact_y0, centre + Cnta.value / 2, contact_y0 + Cnta.value};
        const Rect bar{left.x0, contact.y0 - Cntd.value, right.x1, contact.y1 + Cntd.value};
        const std::string& gate = a ? p.gate_a : p.gate_b;
        check_region({a ? p.name_a : p.name_b, Channel::n, "", gate, "", p.width, p.length, 2, p.x, p.y, centre}, placed.activ, {left, right}, bar);
        for (const Rect& g : {left, right}) c.add(GatPoly, {g.x0, g.y0 - Gatc.value, g.x1, bar.y0}, gate);
        c.add(GatPoly, bar, gate);
        c.add(Cont, contact, gate);
        const Rect pad = contact.grown(gate_pad_margin);
        metal(Metal1, pad, gate);
        (a ? placed.gate_a_metal : placed.gate_b_metal).push_back(pad);
        device_areas_.push_back(span(placed.activ, bar));
    }

    // Columns: sources between every two drains, drains alternating a and b
    for (int i = 0; i <= 2 * drains; ++i) {
        const std::string& net = i % 2 == 0 ? p.source : ((i / 2) % 2 == 0 ? p.drain_a : p.drain_b);
        const Nm x = p.x + Cntc.value + i * pitch;
        const Nm left = i == 0 ? placed.activ.x0 : gates[i - 1].x1;
        const Nm right = i == 2 * drains ? placed.activ.x1 : gates[i].x0;
        built_.diffusion_area_nm2[net] += (right - left) * p.width;
        const auto contacts = contact_column(x, p.y, p.y + p.width);
        for (const Rect& contact : contacts) c.add(Cont, contact, net);
        const Rect strip{x - column_metal_margin, contacts.front().y0 - M1c1.value, x + Cnta.value + column_metal_margin, contacts.back().y1 + M1c1.value};
        metal(Metal1, strip, net);
        (i % 2 == 0 ? placed.source_metal : (i / 2) % 2 == 0 ? placed.drain_a_metal : placed.drain_b_metal).push_back(strip);
    }
    built_.gate_area_nm2[p.gate_a] += p.fingers * p.width * p.length;
    built_.gate_area_nm2[p.gate_b] += p.fingers * p.width * p.length;
    return placed;
}

BuiltCell CellBuilder::finish() {
    using namespace row;
    Cell& c = built_.cell;
    const Nm w = c.width;

    // pSD of the PMOS group fills the ntap1 ring's hole
    if (has_pmos_) c.add(pSD, {pmos_psd_x_margin, pmos_psd_bottom, w - pmos_psd_x_margin, pmos_psd_top});

    // Bumps keep clear of every device
    for (const Rect& bump : bumps_)
        for (const Rect& area : device_areas_)
            if (bump.grown(bump_clearance).overlaps(area))
                throw LayoutError(c.name + ": tie bump at " + at(bump) + " is within " + microns(bump_clearance) + " um of a device at " + at(area));

    // Metal1 stays inside the top and bottom edges except the rails, and vias and
    // upper metal out of the power grid's via band along them.
    for (const Shape& s : c.shapes) {
        const bool rail = (s.layer == Metal1 || s.layer == Metal1Pin) && std::any_of(rails_.begin(), rails_.end(), [&](const Rect& r) {
                              return r.x0 == s.rect.x0 && r.y0 == s.rect.y0 && r.x1 == s.rect.x1 && r.y1 == s.rect.y1;
                          });
        const Nm keep = edge_keep(s.layer);
        if (keep < 0 || rail) continue;
        const bool top = s.rect.y1 > c.height - keep;
        if (top || s.rect.y0 < keep) {
            const std::string how = keep ? "comes nearer than " + microns(keep) + " um to" : "reaches past";
            throw LayoutError(c.name + ": " + s.layer.name + " of " + (s.net.empty() ? "no net" : s.net) + " at " + at(s.rect) + " " + how +
                              " the cell's " + (top ? "top" : "bottom") + " edge");
        }
    }

    // Inner metal keeps half of the space rule from each cell side, so neighbours abut
    for (const Shape& s : c.shapes) {
        const bool first = s.layer == Metal1;
        if (!(first || s.layer == Metal2 || s.layer == Metal3) || s.net == "VDD" || s.net == "VSS") continue;
        const Nm keep = (first ? M1b.value : Mnb.value) / 2;
        if (s.rect.x0 < keep || s.rect.x1 > w - keep)
            throw LayoutError(c.name + ": " + s.layer.name + " of " + s.net + " at " + at(s.rect) + " is nearer a cell side than half its space rule");
    }
    for (const Port& p : built_.ports) {
        const bool drawn = std::any_of(c.shapes.begin(), c.shapes.end(), [&](const Shape& s) { return (s.layer == Metal1Pin || s.layer == Metal3Pin) && s.net == p.name; });
        if (!drawn) throw LayoutError(c.name + ": port " + p.name + " has no pin shape");
    }
    return built_;
}

}  // namespace eph
