// Cell geometry from placement and routing, and the writers
#pragma once

#include "router.hpp"

#include <boost/polygon/polygon.hpp>

#include <map>
#include <string>
#include <vector>

namespace kudu {

using Set90 = boost::polygon::polygon_90_set_data<int>;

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
    int schedule = 0;                // the cost schedule that routed it, from 1
    std::vector<int> added_columns;  // free columns that widening added, as the .sym numbers the widened rows
};

// A routing that the drawing cannot make legal: the net, the rule and the place in units
class DrawError : public std::runtime_error {
public:
    DrawError(const std::string& net, const std::string& text, const Rect& place)
        : std::runtime_error(text), net_(net), place_(place) {}
    const std::string& net() const { return net_; }
    const Rect& place() const { return place_; }

private:
    std::string net_;
    Rect place_;
};

std::string full_name(const Template& tmpl, const Cell& cell);
std::vector<NetSpec> net_specs(const Grid& grid, std::vector<VertexId>* blocked);
// Throws DrawError where the routing cannot be drawn legally
CellLayout draw(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, const std::string& name);
// Pairs of edges of one layer closer than the width across the inside, as boxes around each pair; and pairs of
// edges closer than the spacing across the outside, as the one-unit strips inside them. Both are measured
// corner to corner, as the kit's decks measure width, space and notch.
std::vector<Rect> necks(const Set90& shapes, Coord width);
std::vector<std::pair<Rect, Rect>> gaps(const Set90& shapes, Coord space);
// Shapes that what mending adds must keep a spacing from
struct Obstacle {
    const Set90* shapes;
    Coord space;
};
// Same-net gaps under the spacing bridged, corner to corner as the decks measure them, with bars at least the
// width across that keep clear of the obstacles and leave no neck; the added material
Set90 mend(Set90& shapes, Coord space, Coord width, const std::vector<Obstacle>& obstacles);
// The cell with one free column more in both rows before column index, and the pins beyond it moved
Cell widen(const Cell& cell, int index);
// Where widening may add a column: the middle of each run of columns free in both rows, inside the cell
std::vector<int> widening_places(const Cell& cell);
// The place with the most conflicts (x in units) within two sites of it, the leftmost of equals; -1 for none
int widening_place(const Placement& placement, const std::vector<int>& places, const std::vector<Coord>& conflicts);
double clock_gate_area(const Cell& cell);  // um2, W x L x fingers over the clock net
ClockReport clock_report(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing);
int met1_tracks_blocked(const Grid& grid, const Routing& routing);  // horizontal tracks that any met1 of the cell touches
void build(const Template& tmpl, const Cell& cell, Built& built);

std::string write_mag(const CellLayout& layout, const Template& tmpl, const Placement& placement);
std::string write_schematic(const Template& tmpl, const Cell& cell);
std::string write_report_json(const Template& tmpl, const Cell& cell, const Built& built);
std::string write_report_row(const Template& tmpl, const Cell& cell, const Built& built);

}  // namespace kudu
