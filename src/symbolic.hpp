// Symbolic cell: pins, devices and the diffusion columns of both rows
#pragma once

#include "geometry.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace kudu {

enum class DeviceType { Nfet, Pfet };

struct Device {
    std::string name;
    DeviceType type;
    Coord width, length;
    int fingers;
    std::string drain, gate, source;
    int line;
};

struct Pin {
    std::string name, direction;
    int half_column;  // twice the column in the .sym: odd on a diffusion column, even on a gate column
    int track;        // first li1 track of the stub, -1 for the template's
    int line;
};

struct Tap {
    DeviceType well;  // Nfet: substrate tap under VGND, Pfet: well tap under VPWR
    int column;
    int line;
};

// A template's own column order, for cells that route best in another order on its row
struct ColumnOrder {
    std::vector<std::string> p_row, n_row;
    std::map<std::string, std::pair<int, int>> pins;  // pin -> half column and first track, as in Pin
    int line = 0;
};

struct Cell {
    std::string name, file, clock;
    std::vector<Pin> pins;
    std::vector<Device> devices;
    std::vector<std::string> nets;         // internal nets
    std::vector<std::string> p_row, n_row;  // device names, one finger each, or "-"
    std::vector<Tap> taps;
    int sites = 0;                          // fixed width in sites, 0 when the rows set it
    int rows_line = 0;
    std::map<std::string, ColumnOrder> orders;  // by template name

    Cell for_template(const std::string& template_name) const;  // with that template's order, if it has one

    const Device* device(const std::string& name) const;
    bool is_pin(const std::string& net) const;
    std::vector<std::string> ports() const;  // pins, then VGND VNB VPB VPWR
};

extern const std::vector<std::string> kSupplies;  // VGND VNB VPB VPWR

Cell load_cell(const std::string& path);

}  // namespace kudu
