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
    std::string key;  // what errors name: "pin A", or "columns.t272.pins.A" for a pin that the order moves
};

struct Tap {
    DeviceType well;  // Nfet: substrate tap under VGND, Pfet: well tap under VPWR
    int column;
    int line;
};

// A template's own column order, for cells that route best in another order on its row
struct PinPlace {
    int half_column, track, line;  // as in Pin
};

struct ColumnOrder {
    std::vector<std::string> p_row, n_row;
    std::map<std::string, PinPlace> pins;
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
    // Refuses an order for a name that is no template beside template_file
    void check_orders(const std::string& template_file) const;

    const Device* device(const std::string& name) const;
    bool is_pin(const std::string& net) const;
    std::vector<std::string> ports() const;  // pins, then VGND VNB VPB VPWR
};

extern const std::vector<std::string> kSupplies;  // VGND VNB VPB VPWR

Cell load_cell(const std::string& path);

}  // namespace kudu
