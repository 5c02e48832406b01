#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>

using Catch::Matchers::ContainsSubstring;
using namespace kudu;

namespace {

// The search source joined to every node, and empty halos
void finish(Grid& grid) {
    Graph& g = grid.graph;
    grid.source = boost::add_vertex(Node{Layer::Source, 0, 0, 0, 0, -1}, g);
    size_t count = boost::num_vertices(g);
    for (VertexId v = 0; v < count; ++v)
        if (v != grid.source) boost::add_edge(grid.source, v, Link{0, false}, g);
    grid.halo.assign(count, {});
    grid.exclusive.assign(count, {});
}

// A hand-made graph: two li1 terminals joined by a poly path with two poly contacts and by a met1 path
// with two vias, both 0.92 um long
struct TwoPaths {
    Placement placement;
    Grid grid;
    VertexId a = 0, b = 0;

    explicit TwoPaths(bool poly_first) {
        placement.half_columns = 8;
        grid.placement = &placement;
        Graph& g = grid.graph;
        auto node = [&](Layer layer, Coord x, Coord y) { return boost::add_vertex(Node{layer, 0, 0, x, y, -1}, g); };
        a = node(Layer::Li, 0, 0);
        b = node(Layer::Li, 184, 0);
        // a -> via -> wire -> wire -> via -> b
        auto path = [&](Layer via, Layer wire) {
            VertexId v1 = node(via, 0, 0), w1 = node(wire, 0, 0), w2 = node(wire, 184, 0), v2 = node(via, 184, 0);
            boost::add_edge(a, v1, Link{0, true}, g);
            boost::add_edge(v1, w1, Link{0, true}, g);
            boost::add_edge(w1, w2, Link{184, false}, g);
            boost::add_edge(w2, v2, Link{0, true}, g);
            boost::add_edge(v2, b, Link{0, true}, g);
        };
        if (poly_first) {
            path(Layer::PolyContact, Layer::Poly);
            path(Layer::Mcon, Layer::Met1);
        } else {
            path(Layer::Mcon, Layer::Met1);
            path(Layer::PolyContact, Layer::Poly);
        }
        finish(grid);
    }

    int poly_contacts(const Routing& routing) const {
        int used = 0;
        for (VertexId v = 0; v < routing.owner.size(); ++v)
            if (routing.owner[v] >= 0 && grid.graph[v].layer == Layer::PolyContact) ++used;
        return used;
    }
};

// Nodes that each net owns, after checking that its own edges join every terminal and touch only its nodes.
// A net whose edges run through a node that another net owns shares that node.
std::map<std::string, int> routed_nodes(const std::vector<NetSpec>& nets, const Routing& routing) {
    std::map<std::string, int> counts;
    for (size_t n = 0; n < nets.size(); ++n) {
        const NetSpec& net = nets[n];
        int owned = 0;
        for (int owner : routing.owner) owned += owner == static_cast<int>(n);
        counts[net.name] = owned;
        std::map<VertexId, std::vector<VertexId>> links;
        for (const auto& [a, b] : routing.edges[n]) {
            CHECK(routing.owner[a] == static_cast<int>(n));
            CHECK(routing.owner[b] == static_cast<int>(n));
            links[a].push_back(b);
            links[b].push_back(a);
        }
        if (net.terminals.size() < 2) continue;
        std::set<VertexId> reached;
        std::vector<VertexId> stack;
        for (VertexId v : net.terminals.front())
            if (routing.owner[v] == static_cast<int>(n)) stack.push_back(v);
        while (!stack.empty()) {
            VertexId v = stack.back();
            stack.pop_back();
            if (!reached.insert(v).second) continue;
            for (VertexId w : links[v]) stack.push_back(w);
        }
        for (const auto& terminal : net.terminals) {
            bool joined = false;
            for (VertexId v : terminal) joined = joined || reached.count(v);
            INFO("net " << net.name);
            CHECK(joined);
        }
    }
    return counts;
}

// Poly costs less than metal here, so an ordinary net takes the poly path and only the clock's own poly
// contact cost can send the clock over metal
RouteCosts cheap_poly() {
    RouteCosts costs;
    costs.poly_wire = 1;
    costs.poly_contact = costs.via;
    return costs;
}

}  // namespace

TEST_CASE("the clock net takes the path with fewer poly contacts, in either order") {
    for (bool poly_first : {true, false}) {
        INFO((poly_first ? "poly path first" : "metal path first"));
        TwoPaths graph(poly_first);
        NetSpec clock{"CLK", {{graph.a}, {graph.b}}, {graph.a, graph.b}, {}, {}, true};
        Routing routing = route(graph.grid, {clock}, 4, cheap_poly());
        CHECK(graph.poly_contacts(routing) == 0);

        // the poly path stays open, because it runs along a poly wire and not through one gate from contact
        // to contact
        NetSpec plain = clock;
        plain.name = "X";
        plain.clock = false;
        routing = route(graph.grid, {plain}, 4, cheap_poly());
        CHECK(graph.poly_contacts(routing) == 2);
    }
}

TEST_CASE("two nets that must share a node fail by name after the last pass") {
    TwoPaths graph(true);
    Graph& g = graph.grid.graph;
    VertexId c = boost::add_vertex(Node{Layer::Li, 0, 0, 0, 300, -1}, g);
    VertexId d = boost::add_vertex(Node{Layer::Li, 0, 0, 184, 300, -1}, g);
    boost::add_edge(graph.grid.source, c, Link{0, false}, g);
    boost::add_edge(graph.grid.source, d, Link{0, false}, g);
    // the only way from c to d runs through a, which X holds as a terminal
    boost::add_edge(c, graph.a, Link{10, false}, g);
    boost::add_edge(graph.a, d, Link{10, false}, g);
    graph.grid.halo.resize(boost::num_vertices(g));
    graph.grid.exclusive.resize(boost::num_vertices(g));
    NetSpec x{"X", {{graph.a}, {graph.b}}, {}, {}, {}, false};
    NetSpec y{"Y", {{c}, {d}}, {c, d}, {}, {}, false};
    try {
        route(graph.grid, {x, y}, 3);
        FAIL("routing should fail");
    } catch (const RouteError& error) {
        CHECK((error.net() == "X" || error.net() == "Y"));
        CHECK_THAT(std::string(error.what()), ContainsSubstring("unrouted after 3 passes"));
    }
}

TEST_CASE("routed cells share no node and keep every halo") {
    const std::map<std::string, std::vector<std::string>> expected = {
        {"tests/cases/inv_pair.sym", {"A", "B", "Y", "Z", "VGND", "VPWR"}},
        {"cells/inv_1.sym", {"A", "Y", "VGND", "VPWR"}},
        {"cells/tgdff_1.sym",
         {"CLK", "D", "Q", "QN", "ckb", "ck", "m1", "m2", "m3", "s1", "s2", "s3", "VGND", "VPWR"}},
        {"cells/tap_1.sym", {"VGND", "VPWR"}},
    };
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        for (const auto& [cell_file, signals] : expected) {
            Cell cell = load_cell(path(cell_file));
            Built built;
            build(tmpl, cell, built);
            const Routing& routing = built.routing;
            const Grid& grid = built.grid;
            INFO(name << " " << cell_file);

            std::map<std::string, int> nodes = routed_nodes(built.nets, routing);
            for (const std::string& signal : signals) {
                auto net = std::find_if(built.nets.begin(), built.nets.end(),
                                        [&](const NetSpec& spec) { return spec.name == signal; });
                INFO("net " << signal << ", " << nodes[signal] << " nodes");
                REQUIRE(net != built.nets.end());
                CHECK(net->terminals.size() >= 2);
                CHECK(nodes[signal] >= static_cast<int>(std::max<size_t>(3, net->terminals.size())));
            }

            for (VertexId v = 0; v < routing.owner.size(); ++v) {
                int net = routing.owner[v];
                if (net < 0) continue;
                for (VertexId h : grid.halo[v]) CHECK((routing.owner[h] < 0 || routing.owner[h] == net));
                for (VertexId h : grid.exclusive[v]) CHECK(routing.owner[h] < 0);
            }
        }
    }
}

// X goes first and takes the short way through m, the only way Y has, so the first pass
// must leave m shared and a later pass must move X to its long way through n
TEST_CASE("nets left sharing nodes after the first pass get routed") {
    Placement placement;
    placement.half_columns = 8;
    Grid grid;
    grid.placement = &placement;
    Graph& g = grid.graph;
    auto node = [&](Coord x, Coord y) { return boost::add_vertex(Node{Layer::Li, 0, 0, x, y, -1}, g); };
    VertexId a = node(0, 0), b = node(200, 0), m = node(100, 0), n = node(100, 100);
    VertexId c = node(100, -100), d = node(100, 200);
    boost::add_edge(a, m, Link{100, false}, g);
    boost::add_edge(m, b, Link{100, false}, g);
    boost::add_edge(a, n, Link{150, false}, g);
    boost::add_edge(n, b, Link{150, false}, g);
    boost::add_edge(c, m, Link{100, false}, g);
    boost::add_edge(m, d, Link{200, false}, g);
    finish(grid);

    std::vector<NetSpec> nets = {NetSpec{"X", {{a}, {b}}, {a, b}, {}, {}, false},
                                 NetSpec{"Y", {{c}, {d}}, {c, d}, {}, {}, false}};
    Routing routing = route(grid, nets, 20);
    std::map<std::string, int> nodes = routed_nodes(nets, routing);
    CHECK(nodes["X"] == 3);
    CHECK(nodes["Y"] == 3);
    CHECK(routing.owner[m] == 1);
    CHECK(routing.owner[n] == 0);
    std::cout << "rip-up case: " << routing.passes_used << " passes\n";

    // the same outcome on a cell that needs many passes
    Template tmpl = load_template(path("templates/t272.toml"));
    Cell cell = load_cell(path("cells/tgdff_1.sym"));
    Built built;
    build(tmpl, cell, built);
    nodes = routed_nodes(built.nets, built.routing);
    for (const NetSpec& net : built.nets)
        if (net.terminals.size() >= 2) CHECK(nodes[net.name] > 0);
    std::cout << "tgdff_1 on t272: " << built.routing.passes_used << " passes\n";
}

// A net may run over its own diffusion column on a second contact row without stepping down to it there. The
// drawing puts a licon only where the route steps from the diffusion to li1, so no licon's li.5 enclosure takes
// the room that the router kept for another net's licon (Y beside VPWR here, on both templates).
TEST_CASE("every diffusion licon that the drawing adds is one that the router planned") {
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        Cell cell = load_cell(path("tests/cases/unit_gate_pair_wide.sym"));
        Built built;
        INFO(name);
        REQUIRE_NOTHROW(build(tmpl, cell, built));
        size_t planned = 0;
        for (size_t net = 0; net < built.nets.size(); ++net)
            for (const auto& [a, b] : built.routing.edges[net])
                planned += (built.grid.graph[a].layer == Layer::Diff) != (built.grid.graph[b].layer == Layer::Diff);
        size_t drawn = 0;
        for (const char* role : {"ndiffc", "pdiffc"}) {
            auto found = built.layout.rects.find(tmpl.layer(role));
            if (found != built.layout.rects.end()) drawn += found->second.size();
        }
        CHECK(drawn == planned);
        CHECK(planned > 0);
    }
}

// A stub that covers every place where another net's gate or diffusion can be reached is the pin's fault, so
// placement names the pin before any routing
TEST_CASE("a pin stub that leaves a gate or a diffusion with no way in is refused at placement by pin") {
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        INFO(name);
        // no_path's split column is cut off by both stubs; on t333 the stub of A is the first that blocks B
        std::string no_path = std::string(name) == "t272"
                                  ? "no_path.sym:11: pin Y: its stub on column 0.5, tracks 1 to 2, leaves the gate of A"
                                  : "no_path.sym:3: pin A: its stub on column 0, tracks 3 to 5, with the stub of pin Y, "
                                    "leaves the gate of B";
        for (auto [file, text] : {std::pair{"pin_on_gate", std::string("pin_on_gate.sym:15: pin Y: its stub on column 1, tracks 3 to ")},
                                  std::pair{"pin_on_diffusion", std::string("pin_on_diffusion.sym:4: pin A: its stub on column 0.5, tracks 1 to ")},
                                  std::pair{"no_path", no_path}}) {
            Cell cell = load_cell(path(std::string("tests/cases/") + file + ".sym"));
            Built built;
            std::string message = error_of([&] { build(tmpl, cell, built); });
            INFO(file);
            CHECK_THAT(message, ContainsSubstring(text));
        }
        Cell gate = load_cell(path("tests/cases/pin_on_gate.sym"));
        CHECK_THAT(error_of([&] { place(tmpl, gate); }),
                   ContainsSubstring("leaves the gate of B at column 1 with no poly contact"));
        Cell diffusion = load_cell(path("tests/cases/pin_on_diffusion.sym"));
        CHECK_THAT(error_of([&] { place(tmpl, diffusion); }),
                   ContainsSubstring("leaves the diffusion of Y at column 0.5 with no contact"));
    }
}

// Two li1 terminals of X joined only through the stub of pin Y
TEST_CASE("a net with no path at all names what walls it in, with KUDU_DEBUG set as well") {
    Placement placement;
    placement.half_columns = 4;
    Grid grid;
    grid.placement = &placement;
    Graph& g = grid.graph;
    VertexId a = boost::add_vertex(Node{Layer::Li, 0, 0, 0, 0, -1}, g);
    VertexId stub = boost::add_vertex(Node{Layer::Li, 1, 0, 92, 0, -1}, g);
    VertexId b = boost::add_vertex(Node{Layer::Li, 2, 0, 184, 0, -1}, g);
    boost::add_edge(a, stub, Link{92, false}, g);
    boost::add_edge(stub, b, Link{92, false}, g);
    finish(grid);
    NetSpec x;
    x.name = "X";
    x.terminals = {{a}, {b}};
    NetSpec y;
    y.name = "Y";
    y.terminals = {{stub}};
    y.fixed = {stub};
    for (bool debug : {false, true}) {
        if (debug) setenv("KUDU_DEBUG", "1", 1);
        try {
            route(grid, {y, x}, 5);
            FAIL("routing should fail");
        } catch (const RouteError& error) {
            CHECK(error.net() == "X");
            CHECK(std::string(error.what()) ==
                  "net X has no path at all: its li1 at column 2, track 0 is walled in by the stub of pin Y");
        }
        unsetenv("KUDU_DEBUG");
    }
}
