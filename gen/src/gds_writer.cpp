#include "gds_writer.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <sstream>
#include <vector>

namespace eph {

namespace {

// Record types with their data type in the low byte
enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

class Stream {
public:
    explicit Stream(std::ostream& out) : out_(out) {}

    void record(Record type, const std::vector<std::uint8_t>& data = {}) {
        const std::size_t length = 4 + data.size();
        if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        out_.write(reinterpret_cast<const char*>(data.data()), static_cast<std::streamsize>(data.size()));
    }

    void int16s(Record type, const std::vector<int>& values) {
        std::vector<std::uint8_t> data;
        for (int v : values) {
            data.push_back(static_cast<std::uint8_t>((v >> 8) & 0xFF));
            data.push_back(static_cast<std::uint8_t>(v & 0xFF));
        }
        record(type, data);
    }

    void int32s(Record type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> data;
        for (std::int32_t v : values) {
            const auto u = static_cast<std::uint32_t>(v);
            for (int shift = 24; shift >= 0; shift -= 8) data.push_back(static_cast<std::uint8_t>((u >> shift) & 0xFF));
        }
        record(type, data);
    }

    // Strings are padded with one NUL to an even length.
    void text(Record type, const std::string& value) {
        std::vector<std::uint8_t> data(value.begin(), value.end());
        if (data.size() % 2) data.push_back(0);
        record(type, data);
    }

    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> data;
        for (double v : values) {
            const auto bytes = real8(v);
            data.insert(data.end(), bytes.begin(), bytes.end());
        }
        record(type, data);
    }

private:
    void put16(std::uint16_t v) {
        out_.put(static_cast<char>(v >> 8));
        out_.put(static_cast<char>(v & 0xFF));
    }

    // GDSII 8-byte real: sign bit, excess-64 base-16 exponent, 56-bit mantissa
    static std::vector<std::uint8_t> real8(double value) {
        std::vector<std::uint8_t> bytes(8, 0);
        if (value == 0.0) return bytes;
        const bool negative = value < 0;
        double mantissa = std::fabs(value);
        int exponent = 64;
        while (mantissa >= 1.0) {
            mantissa /= 16.0;
            ++exponent;
        }
        while (mantissa < 1.0 / 16.0) {
            mantissa *= 16.0;
            --exponent;
        }
        auto bits = static_cast<std::uint64_t>(std::llround(std::ldexp(mantissa, 56)));
        if (bits >> 56) {  // rounding carried into a new hex digit
            bits >>= 4;
            ++exponent;
        }
        bytes[0] = static_cast<std::uint8_t>((negative ? 0x80 : 0) | (exponent & 0x7F));
        for (int i = 1; i < 8; ++i) bytes[i] = static_cast<std::uint8_t>((bits >> (8 * (7 - i))) & 0xFF);
        return bytes;
    }

    std::ostream& out_;
};

std::int32_t on_grid(Nm value, Nm grid, const Cell& cell, const Layer& layer) {
    if (value % grid != 0) {
        std::ostringstream message;
        message << "cell " << cell.name << ", layer " << layer.name << ": coordinate " << value
                << " nm is off the " << grid << " nm grid (SG13G2 Layout Rules, section 3.1)";
        throw OffGrid(message.str());
    }
    if (value > INT32_MAX || value < INT32_MIN) throw std::runtime_error("coordinate out of GDS range in cell " + cell.name);
    return static_cast<std::int32_t>(value);
}

}  // namespace

void write_gds(std::ostream& out, const Cell& cell, Nm grid) {
    // Check before writing, so that a refused cell leaves no partial stream
    for (const auto& shape : cell.shapes)
        for (const auto& p : polygon_of(shape.rect).points) {
            on_grid(p.x, grid, cell, shape.layer);
            on_grid(p.y, grid, cell, shape.layer);
        }
    for (const auto& label : cell.labels) {
        on_grid(label.at.x, grid, cell, label.layer);
        on_grid(label.at.y, grid, cell, label.layer);
    }

    Stream gds(out);
    // No time stamps, so that a rebuild gives the same bytes
    const std::vector<int> no_time(12, 0);

    gds.int16s(HEADER, {600});
    gds.int16s(BGNLIB, no_time);
    gds.text(LIBNAME, cell.name);
    gds.reals(UNITS, {1e-3, 1e-9});
    gds.int16s(BGNSTR, no_time);
    gds.text(STRNAME, cell.name);

    for (const auto& shape : cell.shapes) {
        if (shape.rect.empty()) throw std::runtime_error("empty rectangle on " + std::string(shape.layer.name) + " in cell " + cell.name);
        gds.record(BOUNDARY);
        gds.int16s(LAYER, {shape.layer.number});
        gds.int16s(DATATYPE, {shape.layer.datatype});
        std::vector<std::int32_t> xy;
        auto points = polygon_of(shape.rect).points;
        points.push_back(points.front());
        for (const auto& p : points) {
            xy.push_back(on_grid(p.x, grid, cell, shape.layer));
            xy.push_back(on_grid(p.y, grid, cell, shape.layer));
        }
        gds.int32s(XY, xy);
        gds.record(ENDEL);
    }

    for (const auto& label : cell.labels) {
        gds.record(TEXT);
        gds.int16s(LAYER, {label.layer.number});
        gds.int16s(TEXTTYPE, {label.layer.datatype});
        gds.int32s(XY, {on_grid(label.at.x, grid, cell, label.layer), on_grid(label.at.y, grid, cell, label.layer)});
        gds.text(STRING, label.text);
        gds.record(ENDEL);
    }

    gds.record(ENDSTR);
    gds.record(ENDLIB);
}

void write_gds_file(const std::string& path, const Cell& cell, Nm grid) {
    std::ostringstream buffer;
    write_gds(buffer, cell, grid);
    std::ofstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot write " + path);
    file << buffer.str();
    if (!file.flush()) throw std::runtime_error("cannot write " + path);
}

}  // namespace eph
