#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <tuple>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;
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

// li1 nodes in one row, each joined to the next, 0.46 um apart
struct Chain {
    Placement placement;
    Grid grid;
    std::vector<VertexId> nodes;

    explicit Chain(int count) {
        placement.half_columns = 2 * count;
        grid.placement = &placement;
        for (int i = 0; i < count; ++i) {
            nodes.push_back(boost::add_vertex(Node{Layer::Li, i, 0, 92 * i, 0, -1}, grid.graph));
            if (i > 0) boost::add_edge(nodes[i - 1], nodes[i], Link{92, false}, grid.graph);
        }
        finish(grid);
    }
};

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

// Nodes that the edges of more than one net run through
int shared_nodes(const Routing& routing) {
    std::map<VertexId, int> nets;
    for (const auto& edges : routing.edges) {
        std::set<VertexId> used;
        for (const auto& [a, b] : edges) {
            used.insert(a);
            used.insert(b);
        }
        for (VertexId v : used) ++nets[v];
    }
    int shared = 0;
    for (const auto& [v, count] : nets) shared += count > 1;
    return shared;
}

// The routing of a single pass, which must fail with its conflicts
Routing first_pass(const Grid& grid, const std::vector<NetSpec>& nets, const RouteCosts& costs = {},
                   const std::vector<VertexId>& blocked = {}) {
    try {
        route(grid, nets, 1, costs, blocked);
    } catch (const RouteError& error) {
        CHECK_THAT(std::string(error.what()), ContainsSubstring("unrouted after 1 passes"));
        return error.partial();
    }
    FAIL("one pass should leave nodes in conflict");
    return {};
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
    Routing first = first_pass(grid, nets);
    CHECK(shared_nodes(first) == 1);
    CHECK(std::find(first.conflicts.begin(), first.conflicts.end(), m) != first.conflicts.end());

    Routing routing = route(grid, nets, 20);
    CHECK(routing.passes_used > 1);
    CHECK(shared_nodes(routing) == 0);
    std::map<std::string, int> nodes = routed_nodes(nets, routing);
    CHECK(nodes["X"] == 3);
    CHECK(nodes["Y"] == 3);
    CHECK(routing.owner[m] == 1);
    CHECK(routing.owner[n] == 0);

    // the same on a cell that needs many passes, with the schedule that routed it
    Template tmpl = load_template(path("templates/t272.toml"));
    Cell cell = load_cell(path("cells/tgdff_1.sym"));
    Built built;
    build(tmpl, cell, built);
    REQUIRE(built.schedule > 0);
    std::vector<VertexId> blocked;
    net_specs(built.grid, &blocked);
    first = first_pass(built.grid, built.nets, route_schedules()[built.schedule - 1], blocked);
    CHECK(shared_nodes(first) > 0);

    CHECK(built.routing.passes_used > 1);
    CHECK(shared_nodes(built.routing) == 0);
    nodes = routed_nodes(built.nets, built.routing);
    for (const NetSpec& net : built.nets)
        if (net.terminals.size() >= 2) CHECK(nodes[net.name] > 0);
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

// Every other way a stub cuts a terminal off names the pin, where the router only found no path or no routing
TEST_CASE("stubs that cut a terminal off are refused by pin: beside another stub, or walling in a diffusion") {
    Template t272 = load_template(path("templates/t272.toml"));
    Template t333 = load_template(path("templates/t333.toml"));

    // Y from track 1 beside A: clear of it below A's tracks on t272, under li.3 on t333
    Cell beside = load_cell(path("tests/cases/pin_beside_pin.sym"));
    CHECK_NOTHROW(place(t272, beside));
    CHECK_THAT(error_of([&] { place(t333, beside); }),
               EndsWith("pin_beside_pin.sym:9: pin Y: its stub on column 0.5, tracks 1 to 3, is closer than 0.17 um "
                        "(li.3) to the stub of pin A on column 0; keep a column between them or put one on other "
                        "tracks"));

    Cell source = load_cell(path("tests/cases/pin_on_source.sym"));
    for (const Template* tmpl : {&t272, &t333})
        CHECK_THAT(error_of([&] { place(*tmpl, source); }),
                   ContainsSubstring("pin_on_source.sym:4: pin A: its stub on column -0.5, tracks 1 to "));

    // every contact of sb stays free, and the stubs still wall it in
    Cell walled = load_cell(path("tests/cases/pin_walls_in.sym"));
    CHECK_NOTHROW(place(t333, walled));
    Built built;
    CHECK_THAT(error_of([&] { build(t333, walled, built); }),
               EndsWith("pin_walls_in.sym:12: pin A1: its stub on column 2.5, tracks 1 to 3, with the stub of pin S, "
                        "with the stub of pin Y, cuts the diffusion of sb at column 0.5 off from the rest of net sb; "
                        "move the pin or put it on another track"));
}

// X on a - s - b - c, with s a fixed node of Y: the smaller part is the victim, whichever terminal comes first
TEST_CASE("a net cut off by fixed nodes names its smaller part, in either order of terminals") {
    Chain chain(4);
    const Grid& grid = chain.grid;
    VertexId a = chain.nodes[0], stub = chain.nodes[1], b = chain.nodes[2], c = chain.nodes[3];
    NetSpec y;
    y.name = "Y";
    y.terminals = {{stub}};
    y.fixed = {stub};
    NetSpec x;
    x.name = "X";

    x.terminals = {{a}, {b}, {c}};
    std::vector<CutOff> cut = cut_off_terminals(grid, {y, x}, {});
    CHECK(cut[0].missed.empty());
    CHECK(cut[1].missed == std::vector<size_t>{1, 2});
    CHECK(cut[1].victim == 0);
    CHECK(cut[1].walls == std::vector<VertexId>{stub});

    x.terminals = {{c}, {b}, {a}};
    cut = cut_off_terminals(grid, {y, x}, {});
    CHECK(cut[1].missed == std::vector<size_t>{2});
    CHECK(cut[1].victim == 2);
    CHECK(cut[1].walls == std::vector<VertexId>{stub});

    // b blocked as well: a alone on one side, c alone on the other, and the first of equals is the victim
    x.terminals = {{a}, {c}};
    cut = cut_off_terminals(grid, {y, x}, {b});
    CHECK(cut[1].missed == std::vector<size_t>{1});
    CHECK(cut[1].victim == 0);

    // joined without the stub
    y.fixed.clear();
    x.terminals = {{a}, {b}, {c}};
    cut = cut_off_terminals(grid, {y, x}, {});
    CHECK(cut[1].missed.empty());
}

// Two li1 terminals of X joined only through the stub of pin Y
TEST_CASE("a net with no path at all names what walls it in, with KUDU_DEBUG set as well") {
    Chain chain(3);
    const Grid& grid = chain.grid;
    VertexId a = chain.nodes[0], stub = chain.nodes[1], b = chain.nodes[2];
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
            // what KUDU_DEBUG draws its map from: the pass that found no path, with Y on its stub
            REQUIRE(error.partial().owner.size() == boost::num_vertices(grid.graph));
            CHECK(error.partial().owner[stub] == 0);
            CHECK(error.partial().passes_used == 1);
        }
        unsetenv("KUDU_DEBUG");
    }
}

TEST_CASE("unit_pin_half builds on both templates, with a stub on its diffusion column and one from its own track") {
    Cell cell = load_cell(path("tests/cases/unit_pin_half.sym"));
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        Built built;
        INFO(name);
        REQUIRE_NOTHROW(build(tmpl, cell, built));
        routed_nodes(built.nets, built.routing);
        CHECK(shared_nodes(built.routing) == 0);

        // A on gate column 2 from track 1, Y on diffusion column 3.5 from the template's first pin track
        const std::vector<PinStub>& pins = built.placement.pins;
        REQUIRE(pins.size() == 2);
        CHECK(pins[0].net == "A");
        CHECK(pins[0].column == 2 * tmpl.edge_sites + 1 + 4);
        CHECK(pins[0].tracks.front() == 1);
        CHECK(pins[1].net == "Y");
        CHECK(pins[1].column == 2 * tmpl.edge_sites + 1 + 7);
        CHECK(pins[1].tracks.front() == tmpl.pin_first_track);
        for (const PinStub& stub : pins)
            for (int track : stub.tracks) {
                int owner = built.routing.owner[built.grid.at(Layer::Li, stub.column, track)];
                REQUIRE(owner >= 0);
                CHECK(built.nets[owner].name == stub.net);
            }
    }
}

// Known misses: cases that the unit tests place but that do not build. Each must keep failing with exactly its
// present message, so that a change in how or where it fails shows here.
//  - unit_split_boxed and split_no_room are written to be refused by column on t272. On t333 their split columns
//    stack, and then the stub of a pin placed for t272 cuts off a gate.
//  - unit_order is an input case. Its default order puts the stub of Y on the diffusion column next to the gate
//    of A, which leaves A no poly contact on t333. The next test covers t272.
TEST_CASE("placed cases that do not build are refused with their present message on both templates") {
    const std::tuple<const char*, const char*, const char*> misses[] = {
        {"unit_split_boxed", "t272",
         "unit_split_boxed.sym:89: columns: gate column 1: the contacts of A and B do not stack between the rows, "
         "and no free gate column beside it takes a jog"},
        {"unit_split_boxed", "t333",
         "unit_split_boxed.sym:19: pin Y: its stub on column 0.5, tracks 3 to 5, leaves the gate of C at column 0 "
         "with no poly contact; move the pin or put it on another track"},
        {"split_no_room", "t272",
         "split_no_room.sym:131: columns: gate column 1: the contacts of sb and S do not stack between the rows, "
         "and no free gate column beside it takes a jog"},
        {"split_no_room", "t333",
         "split_no_room.sym:20: pin Z: its stub on column 1.5, tracks 1 to 3, leaves the gate of sb at column 1 "
         "with no poly contact; move the pin or put it on another track"},
        {"unit_order", "t333",
         "unit_order.sym:9: pin Y: its stub on column 0.5, tracks 3 to 5, leaves the gate of A at column 0 with no "
         "poly contact; move the pin or put it on another track"},
    };
    for (const auto& [file, name, text] : misses) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        Cell cell = load_cell(path(std::string("tests/cases/") + file + ".sym"));
        Built built;
        INFO(file << " on " << name);
        CHECK_THAT(error_of([&] { build(tmpl, cell, built); }), EndsWith(std::string("/") + text));
    }
}

// The t272 order of unit_order puts the stub of A on the gate column from track 2, diagonally beside the single
// N contact row of VGND and Y. Neither licon has li.5 above and below, and the two, one gate pitch apart, cannot
// both take it left and right. The router used to find that only after every pass of every schedule, and named
// VGND.
TEST_CASE("a stub that leaves two neighbouring licons only their enclosure left and right is refused by pin") {
    Template tmpl = load_template(path("templates/t272.toml"));
    Cell cell = load_cell(path("tests/cases/unit_order.sym")).for_template("t272");
    CHECK_THAT(error_of([&] { place(tmpl, cell); }),
               EndsWith("unit_order.sym:41: columns.t272.pins.A: its stub on column 1, tracks 2 to 3, leaves the "
                        "licons of VGND at column 0.5 and Y at column 1.5 only their li.5 enclosure left and right, "
                        "where the two meet; move the pin or put it on another track"));

    // one track higher, both licons keep their enclosure above and below
    cell.pins[0].track = 3;
    Placement placement = place(tmpl, cell);
    REQUIRE(placement.gates.size() == 1);
    CHECK(placement.gates[0].column == 5);
}

