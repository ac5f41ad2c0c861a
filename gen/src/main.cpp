// ephgen: writes the GDS and LEF of the library's cells
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "library.hpp"
#include "gds_writer.hpp"
#include "lef_writer.hpp"

namespace fs = std::filesystem;

namespace {

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    if (!(file << text) || !file.flush()) throw std::runtime_error("cannot write " + path.string());
}

int usage() {
    std::cerr << "usage: ephgen [--out DIR] [--list] [CELL ...]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    fs::path out = "build";
    std::vector<std::string> wanted;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg == "--out" && i + 1 < argc) {
            out = argv[++i];
        } else if (arg == "--list") {
            for (const auto& entry : eph::cells::library()) std::cout << entry.name << "\n";
            return 0;
        } else if (!arg.empty() && arg[0] == '-') {
            return usage();
        } else {
            wanted.push_back(arg);
        }
    }

    try {
        fs::create_directories(out / "gds");
        fs::create_directories(out / "lef");

        int built = 0;
        for (const auto& entry : eph::cells::library()) {
            if (!wanted.empty() && std::find(wanted.begin(), wanted.end(), entry.name) == wanted.end()) continue;
            const eph::BuiltCell cell = entry.build();
            eph::write_gds_file((out / "gds" / (cell.cell.name + ".gds")).string(), cell.cell, eph::sg13g2::Grid.value);
            std::ostringstream lef;
            eph::write_cell_lef(lef, cell);
            write_text(out / "lef" / (cell.cell.name + ".lef"), lef.str());
            std::cout << "ephgen: " << cell.cell.name << " " << eph::microns(cell.cell.width) << " x "
                      << eph::microns(cell.cell.height) << " um\n";
            ++built;
        }
        if (built != static_cast<int>(wanted.empty() ? eph::cells::library().size() : wanted.size())) {
            std::cerr << "ephgen: an unknown cell was asked for; --list names the cells\n";
            return 1;
        }
    } catch (const std::exception& error) {
        std::cerr << "ephgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
