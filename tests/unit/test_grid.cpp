#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using namespace kudu;

namespace {

bool vertical_met1(const Graph& graph, VertexId a, VertexId b) {
    const Node& one = graph[a];
    const Node& two = graph[b];
    return one.layer == Layer::Met1 && two.layer == Layer::Met1 && one.column == two.column && one.track != two.track;
}

// Every node but the two li1 terminals and the met1 layer with its vias, so that the terminals can only
// leave through their own mcons
std::vector<VertexId> all_but_met1(const Grid& grid, VertexId from, VertexId to) {
    std::vector<VertexId> blocked;
    for (VertexId v = 0; v < boost::num_vertices(grid.graph); ++v) {
        Layer layer = grid.graph[v].layer;
        if (v == from || v == to || v == grid.source || layer == Layer::Met1 || layer == Layer::Mcon) continue;
        blocked.push_back(v);
    }
    return blocked;
}

}  // namespace

TEST_CASE("build_grid joins met1 between neighbouring tracks of every met1 column") {
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        Cell cell = load_cell(path("cells/tgdff_1.sym")).for_template(name);
        Placement placement = place(tmpl, cell);
        Grid grid = build_grid(placement);
        const Graph& g = grid.graph;
        int last = tmpl.track_count - 1;
        INFO(name);

        int columns = 0;
        for (int column = 1; column < placement.half_columns; ++column) {
            if (!grid.has(Layer::Met1, column, 1)) continue;
            ++columns;
            for (int track = 1; track + 1 < last; ++track) {
                INFO("column " << column << " track " << track);
                REQUIRE(grid.has(Layer::Met1, column, track + 1));
                VertexId here = grid.at(Layer::Met1, column, track), above = grid.at(Layer::Met1, column, track + 1);
                auto [edge, found] = boost::edge(here, above, g);
                REQUIRE(found);
                CHECK(g[edge].length == tmpl.track_pitch);
                CHECK(!g[edge].via);
            }
        }
        CHECK(columns > 0);

        // no link skips a track or runs on a slant, and none reaches a rail track
        int vertical = 0;
        for (auto [edge, end] = boost::edges(g); edge != end; ++edge) {
            VertexId a = boost::source(*edge, g), b = boost::target(*edge, g);
            if (g[a].layer != Layer::Met1 || g[b].layer != Layer::Met1) continue;
            bool across = g[a].track == g[b].track && std::abs(g[a].column - g[b].column) == 1;
            bool up = vertical_met1(g, a, b) && std::abs(g[a].track - g[b].track) == 1;
            CHECK((across || up));
            CHECK(g[a].track > 0);
            CHECK(g[a].track < last);
            vertical += up;
        }
        CHECK(vertical == columns * (last - 2));
    }
}

// With every li1 node but the terminals blocked, the terminals can only leave through their mcons, and met1
// reaches another track only over a vertical link. A route therefore shows both that the grid has the links and
// that the router takes them. The same grid with its vertical links removed must fail.
TEST_CASE("a net that only vertical met1 can carry routes over it") {
    Template tmpl = load_template(path("templates/t272.toml"));
    Cell cell = load_cell(path("cells/inv_1.sym"));
    Placement placement = place(tmpl, cell);
    Grid grid = build_grid(placement);
    const Graph& g = grid.graph;

    struct Case {
        int from_column, from_track, to_column, to_track;
    };
    for (Case item : {Case{2, 1, 2, 5}, Case{2, 5, 2, 1}, Case{1, 2, 4, 5}, Case{4, 5, 1, 2}}) {
        INFO("from column " << item.from_column << " track " << item.from_track << " to column " << item.to_column
                            << " track " << item.to_track);
        VertexId from = grid.at(Layer::Li, item.from_column, item.from_track);
        VertexId to = grid.at(Layer::Li, item.to_column, item.to_track);
        NetSpec net{"X", {{from}, {to}}, {from, to}, {}, {}, false};
        std::vector<VertexId> blocked = all_but_met1(grid, from, to);
        Routing routing = route(grid, {net}, 4, RouteCosts{}, blocked);

        int up = 0, across = 0;
        for (const auto& [a, b] : routing.edges[0]) {
            Layer la = g[a].layer, lb = g[b].layer;
            CHECK((la == Layer::Li || la == Layer::Mcon || la == Layer::Met1));
            CHECK((lb == Layer::Li || lb == Layer::Mcon || lb == Layer::Met1));
            if (vertical_met1(g, a, b)) ++up;
            else if (la == Layer::Met1 && lb == Layer::Met1) ++across;
        }
        CHECK(up == std::abs(item.to_track - item.from_track));
        CHECK(across == std::abs(item.to_column - item.from_column));
        CHECK(met1_tracks_blocked(grid, routing) == std::abs(item.to_track - item.from_track) + 1);

        Grid flat = grid;
        boost::remove_edge_if([&](EdgeId e) { return vertical_met1(flat.graph, boost::source(e, flat.graph),
                                                                   boost::target(e, flat.graph)); },
                              flat.graph);
        try {
            route(flat, {net}, 4, RouteCosts{}, blocked);
            FAIL("routing should fail without vertical met1");
        } catch (const RouteError& error) {
            CHECK(error.net() == "X");
            CHECK_THAT(std::string(error.what()), ContainsSubstring("has no path at all"));
        }
    }
}

TEST_CASE("met1 tracks blocked counts the tracks that owned met1 and mcon nodes touch") {
    Placement placement;
    placement.half_columns = 8;
    Grid grid;
    grid.placement = &placement;
    Graph& g = grid.graph;
    auto node = [&](Layer layer, int column, int track) {
        return boost::add_vertex(Node{layer, column, track, 46 * column, 68 * track, -1}, g);
    };
    VertexId met1_1 = node(Layer::Met1, 2, 1), met1_3 = node(Layer::Met1, 2, 3), mcon_3 = node(Layer::Mcon, 3, 3);
    VertexId li_2 = node(Layer::Li, 2, 2), met1_5 = node(Layer::Met1, 4, 5), mcon_4 = node(Layer::Mcon, 5, 4);
    VertexId met1_1_far = node(Layer::Met1, 6, 1);

    Routing routing;
    routing.owner.assign(boost::num_vertices(g), -1);
    CHECK(met1_tracks_blocked(grid, routing) == 0);

    // met1 on tracks 1 and 3, an mcon on track 3, and li1 on track 2 that does not count
    routing.owner[met1_1] = 0;
    routing.owner[met1_3] = 1;
    routing.owner[mcon_3] = 1;
    routing.owner[li_2] = 0;
    CHECK(met1_tracks_blocked(grid, routing) == 2);

    // a second column on a track already counted adds nothing, an mcon alone adds its track
    routing.owner[met1_1_far] = 2;
    CHECK(met1_tracks_blocked(grid, routing) == 2);
    routing.owner[mcon_4] = 2;
    CHECK(met1_tracks_blocked(grid, routing) == 3);

    // met1 on track 5 has stood in the graph all along and counts only once a net owns it
    routing.owner[met1_5] = 3;
    CHECK(met1_tracks_blocked(grid, routing) == 4);
    routing.owner[li_2] = -1;
    routing.owner[met1_3] = -1;
    CHECK(met1_tracks_blocked(grid, routing) == 4);
    routing.owner[mcon_3] = -1;
    CHECK(met1_tracks_blocked(grid, routing) == 3);
}

TEST_CASE("closer_than measures corner to corner and a gap of exactly the spacing is legal") {
    Rect a{0, 0, 10, 10};
    for (Coord space : {1, 14, 34}) {
        INFO("space " << space);
        CHECK(!closer_than(a, Rect{10 + space, 0, 30 + space, 10}, space));
        CHECK(closer_than(a, Rect{10 + space - 1, 0, 30 + space, 10}, space));
        CHECK(!closer_than(a, Rect{0, 10 + space, 10, 20 + space}, space));
        CHECK(closer_than(a, Rect{0, 10 + space - 1, 10, 20 + space}, space));
    }

    // 3 across and 4 up from the corner is 5 apart, not 4 as the larger of the two gaps would say
    Rect corner{13, 14, 20, 20};
    CHECK(distance_squared(a, corner) == 25);
    CHECK(!closer_than(a, corner, 5));
    CHECK(closer_than(a, corner, 6));
    CHECK(distance_squared(a, Rect{5, 5, 20, 20}) == 0);

    // the nearest pair decides, wherever it stands in the lists
    Rect far{100, 0, 110, 10}, near{12, 0, 20, 10};
    CHECK(closer_than({a}, {far, near}, 3));
    CHECK(closer_than({a}, {near, far}, 3));
    CHECK(closer_than({far, a}, {near}, 3));
    CHECK(!closer_than({a}, {far, near}, 2));
    CHECK(!closer_than({a}, {near, far}, 2));
}

TEST_CASE("contact options clash one unit inside a spacing and not at it") {
    Template tmpl = load_template(path("templates/t272.toml"));
    const LayerRules& rules = tmpl.rules;
    // one shape on each layer, every option at the origin, so one layer at a time can be moved
    auto option = [&](Coord licon_x, Coord poly_x, Coord li_x) {
        ContactOption made{1, licon_x, 0, 1, false, false, {}};
        made.shape.licon = centred(licon_x, 0, rules.licon, rules.licon);
        made.shape.poly = {centred(poly_x, 1000, 10, 10)};
        made.shape.li = {centred(li_x, 2000, 10, 10)};
        return made;
    };
    ContactOption base = option(0, 0, 0);

    Coord licon_at = rules.licon + rules.licon_space;
    for (bool same_net : {false, true}) {
        INFO("same net " << same_net);
        CHECK(!contacts_clash(rules, base, option(licon_at, 10 + rules.poly_space, 10 + rules.li_space), same_net));
        CHECK(contacts_clash(rules, base, option(licon_at - 1, 10 + rules.poly_space, 10 + rules.li_space), same_net));
        CHECK(contacts_clash(rules, option(licon_at - 1, 10 + rules.poly_space, 10 + rules.li_space), base, same_net));
    }
    // poly and li1 of one net may come as close as they like
    ContactOption poly_near = option(licon_at, 10 + rules.poly_space - 1, 10 + rules.li_space);
    ContactOption li_near = option(licon_at, 10 + rules.poly_space, 10 + rules.li_space - 1);
    for (const ContactOption* near : {&poly_near, &li_near}) {
        CHECK(contacts_clash(rules, base, *near, false));
        CHECK(contacts_clash(rules, *near, base, false));
        CHECK(!contacts_clash(rules, base, *near, true));
    }
}
