// Cell geometry from placement and routing, and the writers
#pragma once

#include "router.hpp"

#include <map>
#include <string>
#include <vector>

namespace kudu {

struct Label {
    std::string layer, text, use, direction;
    Rect box;
    int port;
    bool flag;  // flabel (drawn box) or rlabel (over a rail)
};

struct CellLayout {
    std::string name;
    Coord width = 0, height = 0;
    std::map<std::string, std::vector<Rect>> rects;  // Magic type -> disjoint rectangles
    std::vector<Label> labels;
    std::vector<std::pair<std::string, std::string>> properties;
};

struct ClockReport {
    std::string net;
    double wire_um = 0, li_um = 0, met1_um = 0, gate_area_um2 = 0;
    int poly_contacts = 0;
};

// Everything that one run makes for one cell and template; the grid points into the placement
struct Built {
    Built() = default;
    Built(const Built&) = delete;
    Built& operator=(const Built&) = delete;
    Cell cell;  // the cell with its order for the template
    Placement placement;
    Grid grid;
    std::vector<NetSpec> nets;
    Routing routing;
    CellLayout layout;
    ClockReport clock;
    int met1_tracks_blocked = 0;
    int schedule = 0;  // the cost schedule that routed it, from 1
};

std::string full_name(const Template& tmpl, const Cell& cell);
std::vector<NetSpec> net_specs(const Grid& grid, std::vector<VertexId>* blocked);
CellLayout draw(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, const std::string& name);
double clock_gate_area(const Cell& cell);  // um2, W x L x fingers over the clock net
ClockReport clock_report(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing);
int met1_tracks_blocked(const Grid& grid, const Routing& routing);  // horizontal tracks that any met1 of the cell touches
void build(const Template& tmpl, const Cell& cell, Built& built);

std::string write_mag(const CellLayout& layout, const Template& tmpl, const Placement& placement);
std::string write_schematic(const Template& tmpl, const Cell& cell);
std::string write_report_json(const Template& tmpl, const Cell& cell, const Built& built);
std::string write_report_row(const Template& tmpl, const Cell& cell, const Built& built);

}  // namespace kudu
