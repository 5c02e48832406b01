#include "layout.hpp"

#include <catch2/catch_approx.hpp>
#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>

#include <string>

using Catch::Approx;
using namespace kudu;

namespace {

}  // namespace

TEST_CASE("clock gate area of tgdff_1 is the hand sum of its CLK gates") {
    Cell cell = load_cell(path("cells/tgdff_1.sym"));
    // MN_C1 0.36 x 0.15 and MP_C1 0.42 x 0.15, one finger each
    CHECK(clock_gate_area(cell) == Approx(0.36 * 0.15 + 0.42 * 0.15).epsilon(1e-9));
}

TEST_CASE("clock gate area of the GDI flop case is the hand sum of its four MUX cells") {
    Cell cell = load_cell(path("tests/cases/gdi_dff.sym"));
    // MUX_M1, MUX_M2, MUX_S1 and MUX_S2, each nfet 0.53 and pfet 0.42 at 0.15, one finger
    CHECK(clock_gate_area(cell) == Approx(4 * (0.53 + 0.42) * 0.15).epsilon(1e-9));
}

TEST_CASE("clock wire length adds li1 and met1 centre lines only") {
    Cell cell;
    cell.clock = "CLK";
    Template tmpl = load_template(path("templates/t272.toml"));
    Placement placement;
    placement.tmpl = &tmpl;
    placement.cell = &cell;
    Grid grid;
    grid.placement = &placement;
    Graph& g = grid.graph;
    auto node = [&](Layer layer, Coord x, Coord y) { return boost::add_vertex(Node{layer, 0, 0, x, y, -1}, g); };
    // li1 0.23 across and 0.34 up, a via, met1 0.46 across, and 0.46 of poly that does not count
    VertexId l1 = node(Layer::Li, 0, 0), l2 = node(Layer::Li, 46, 0), l3 = node(Layer::Li, 46, 68);
    VertexId via = node(Layer::Mcon, 46, 68), m1 = node(Layer::Met1, 46, 68), m2 = node(Layer::Met1, 138, 68);
    VertexId p1 = node(Layer::Poly, 0, 100), p2 = node(Layer::Poly, 92, 100);
    Routing routing;
    routing.owner.assign(boost::num_vertices(g), 0);
    routing.edges.push_back({{l1, l2}, {l2, l3}, {l3, via}, {via, m1}, {m1, m2}, {p1, p2}});
    NetSpec clock{"CLK", {}, {}, {}, {}, true};
    ClockReport report = clock_report(grid, {clock}, routing);
    CHECK(report.li_um == Approx(0.23 + 0.34));
    CHECK(report.met1_um == Approx(0.46));
    CHECK(report.wire_um == Approx(1.03));
}
