#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <boost/polygon/polygon.hpp>

#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using namespace kudu;
namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace {

Template load(const std::string& name) { return load_template(path("templates/" + name + ".toml")); }

Set90 shapes_of(const std::vector<Rect>& rects) {
    Set90 set;
    for (const Rect& r : rects) set.insert(gtl::rectangle_data<int>(int(r.x1), int(r.y1), int(r.x2), int(r.y2)));
    return set;
}

std::vector<Rect> pieces_of(const Set90& set) {
    std::vector<gtl::rectangle_data<int>> boxes;
    set.get_rectangles(boxes);
    std::vector<Rect> out;
    for (const auto& b : boxes) out.push_back(Rect{gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
    return out;
}

bool rects_equal(const Set90& set, const std::vector<Rect>& rects) {
    Set90 other = shapes_of(rects);
    return Set90(set - other).empty() && Set90(other - set).empty();
}

// li1 as the decks see it: local interconnect and every contact type that carries it
Set90 li1_of(const Template& tmpl, const CellLayout& layout) {
    Set90 li;
    for (const char* role : {"li", "ndiffc", "pdiffc", "polycont", "ptapc", "ntapc", "mcon"}) {
        auto found = layout.rects.find(tmpl.layer(role));
        if (found != layout.rects.end()) li |= shapes_of(found->second);
    }
    return li;
}

// The test's own count of same-layer faults as the kit's decks measure them, corner to corner: edge pairs
// closer than the spacing across the outside, or than the width across the inside
int faults(const Set90& set, Coord space, Coord width) {
    auto strips = [&](Coord dx, Coord dy) {
        Set90 shifted;
        for (const Rect& r : pieces_of(set))
            shifted.insert(gtl::rectangle_data<int>(int(r.x1 + dx), int(r.y1 + dy), int(r.x2 + dx), int(r.y2 + dy)));
        return pieces_of(Set90(set - shifted));
    };
    std::vector<Rect> top = strips(0, -1), bottom = strips(0, 1), right = strips(-1, 0), left = strips(1, 0);
    int found = 0;
    auto count = [&](const std::vector<Rect>& first, const std::vector<Rect>& second, bool vertical) {
        for (const Rect& p : first)
            for (const Rect& q : second) {
                // p lies inside a top (right) edge and q inside a bottom (left) edge
                Coord p_at = vertical ? p.x2 : p.y2, q_at = vertical ? q.x1 : q.y1;
                Coord side = vertical ? std::max<Coord>({0, q.y1 - p.y2, p.y1 - q.y2})
                                      : std::max<Coord>({0, q.x1 - p.x2, p.x1 - q.x2});
                Coord apart = q_at - p_at;
                if (apart > 0 || (apart == 0 && side > 0)) {
                    if (side * side + apart * apart < space * space) ++found;  // outside: q beyond p
                } else if (apart < 0 && side * side + apart * apart < width * width) {
                    ++found;  // inside: q's edge below p's
                }
            }
    };
    count(top, bottom, false);
    count(right, left, true);
    return found;
}

// Placement, grid and nets of a cell, ready to route
void prepare(const Template& tmpl, const std::string& file, Built& built, std::vector<VertexId>* blocked) {
    built.cell = load_cell(path(file)).for_template(tmpl.name);
    built.placement = place(tmpl, built.cell);
    built.grid = build_grid(built.placement);
    built.nets = net_specs(built.grid, blocked);
}

// li1 faults of a case as built on a template
int case_faults(const std::string& name, const std::string& template_name) {
    Template tmpl = load(template_name);
    Built built;
    INFO(name << " on " << template_name);
    REQUIRE_NOTHROW(build(tmpl, load_cell(path("tests/cases/" + name + ".sym")), built));
    return faults(li1_of(tmpl, built.layout), tmpl.rules.li_space, tmpl.rules.li_width);
}

bool covers(const Set90& set, Coord x, Coord y) { return !Set90(set & shapes_of({Rect{x, y, x + 1, y + 1}})).empty(); }

}  // namespace

// Units of 5 nm: li1 width and spacing are 34
TEST_CASE("gaps are measured corner to corner, and a gap of exactly the spacing is legal") {
    Rect a{0, 0, 34, 66};
    // diagonal: 0.06 across and 0.09 up (12^2 + 18^2 = 468), and on the spacing (16^2 + 30^2 = 1156 = 34^2)
    CHECK_FALSE(gaps(shapes_of({a, Rect{46, 84, 120, 118}}), 34).empty());
    CHECK(gaps(shapes_of({a, Rect{50, 96, 120, 130}}), 34).empty());
    CHECK_FALSE(gaps(shapes_of({a, Rect{50, 95, 120, 130}}), 34).empty());
    // straight across, in both orders of the pieces
    CHECK(gaps(shapes_of({a, Rect{67, 0, 100, 66}}), 34).size() == 1);
    CHECK(gaps(shapes_of({Rect{-66, 0, -33, 66}, a}), 34).size() == 1);
    CHECK(gaps(shapes_of({a, Rect{68, 0, 100, 66}}), 34).empty());
    // pieces that meet at one height, one unit apart
    CHECK_FALSE(gaps(shapes_of({a, Rect{35, 66, 69, 100}}), 34).empty());
    // the inside corner of an L and the mouth of a C narrower than the spacing
    CHECK(gaps(shapes_of({Rect{0, 0, 100, 34}, Rect{0, 34, 34, 100}}), 34).empty());
    CHECK(gaps(shapes_of({Rect{0, 0, 100, 34}, Rect{0, 34, 34, 67}, Rect{0, 67, 100, 100}}), 34).size() == 1);
    CHECK(gaps(shapes_of({Rect{0, 0, 100, 34}, Rect{0, 34, 34, 68}, Rect{0, 68, 100, 102}}), 34).empty());
}

TEST_CASE("necks are measured corner to corner across the inside, and a piece of exactly the width is legal") {
    CHECK(necks(shapes_of({Rect{0, 0, 100, 34}}), 34).empty());
    CHECK(necks(shapes_of({Rect{0, 0, 100, 33}}), 34).size() == 1);
    CHECK(necks(shapes_of({Rect{0, 0, 33, 100}}), 34).size() == 1);
    CHECK(necks(shapes_of({Rect{0, 0, 100, 34}, Rect{0, 34, 34, 100}}), 34).empty());
    // two bars that overlap at a corner by 10 by 5: the inside corners are 11 apart
    CHECK_FALSE(necks(shapes_of({Rect{0, 0, 34, 34}, Rect{24, 29, 58, 63}}), 34).empty());
    // a step that leaves 34 across everywhere
    CHECK(necks(shapes_of({Rect{0, 0, 100, 34}, Rect{50, 34, 100, 40}}), 34).empty());
}

// An li.5 enclosure that ends 0.07 across and 0.12 below a same-net li1 wire, as in notch_flop on t333
TEST_CASE("mend bridges a same-net gap corner to corner with bars of the width and leaves no neck") {
    Rect enclosure{0, 0, 34, 66};
    Rect wire{48, 90, 130, 124};
    for (bool mirror : {false, true}) {
        auto place = [&](const Rect& r) { return mirror ? Rect{-r.x2, r.y1, -r.x1, r.y2} : r; };
        Set90 li = shapes_of({place(enclosure), place(wire)});
        REQUIRE_FALSE(gaps(li, 34).empty());
        Set90 added = mend(li, 34, 34, {});
        INFO("mirrored " << mirror);
        CHECK_FALSE(added.empty());
        CHECK(gaps(li, 34).empty());
        CHECK(necks(li, 34).empty());
        // the smallest bridge turns the corner beside both pieces, over the enclosure's column
        Coord x = mirror ? -17 : 17;
        CHECK(covers(li, x, 100));
    }

    // nothing is added where the gap is exactly the spacing
    Set90 apart = shapes_of({enclosure, Rect{50, 96, 120, 130}});
    CHECK(mend(apart, 34, 34, {}).empty());
}

TEST_CASE("mend fills a straight gap as plain closing does where that leaves no neck, and else with a bar") {
    // a notch 0.07 wide and 0.08 deep between an enclosure and a wire above a wire that joins them
    Set90 notch = shapes_of({Rect{0, 0, 34, 50}, Rect{0, 0, 82, 34}, Rect{48, 0, 82, 100}});
    Set90 added = mend(notch, 34, 34, {});
    CHECK(rects_equal(added, {Rect{34, 34, 48, 50}}));

    // an enclosure beside a wire that it overlaps by 0.125 in y, 0.07 apart in x (t333): the plain fill would
    // be 0.125 tall, so a bar of the width goes across and the enclosure's column grows to meet it
    Set90 step = shapes_of({Rect{0, 0, 34, 66}, Rect{48, 41, 200, 75}});
    mend(step, 34, 34, {});
    CHECK(gaps(step, 34).empty());
    CHECK(necks(step, 34).empty());
}

TEST_CASE("mend keeps its bridges clear of obstacles, and leaves a gap open where none can be") {
    Rect enclosure{0, 0, 34, 66};
    Rect wire{48, 90, 130, 124};
    // another net 0.1 left of the enclosure and 0.09 right of the corner below the wire
    Set90 other = shapes_of({Rect{-54, 60, -20, 200}, Rect{100, -50, 134, 40}});
    Set90 li = shapes_of({enclosure, wire});
    Set90 added = mend(li, 34, 34, {{&other, 34}});
    CHECK_FALSE(added.empty());
    CHECK(gaps(li, 34).empty());
    for (const Rect& piece : pieces_of(added))
        for (const Rect& theirs : pieces_of(other)) CHECK_FALSE(closer_than(piece, theirs, 34));

    // a speck of another net in the gap itself: every bridge passes within the spacing of it
    Set90 speck = shapes_of({Rect{39, 76, 43, 80}});
    Set90 blocked = shapes_of({enclosure, wire});
    CHECK(mend(blocked, 34, 34, {{&speck, 34}}).empty());
    CHECK_FALSE(gaps(blocked, 34).empty());
}

TEST_CASE("notch_flop on t333 comes out with no li1 gap or neck, so the decks see no li.3 there") {
    CHECK(case_faults("notch_flop", "t333") == 0);
}

TEST_CASE("notch_nor2 comes out with no li1 gap or neck on both templates") {
    CHECK(case_faults("notch_nor2", "t272") == 0);
    CHECK(case_faults("notch_nor2", "t333") == 0);
}

// The old drawing closed this gap with a piece 0.125 tall and stopped the cell
TEST_CASE("narrow_invchain on t333 draws its straight same-net gap with no piece under the width") {
    CHECK(case_faults("narrow_invchain", "t333") == 0);
}

// The router must not return a routing that the drawing refuses: a refusal counts as conflicts at its place
TEST_CASE("a drawing refusal sends negotiation on, and the last one is the cell's error") {
    Template tmpl = load("t272");
    Built built;
    std::vector<VertexId> blocked;
    prepare(tmpl, "cells/inv_1.sym", built, &blocked);
    Routing first = route(built.grid, built.nets, 20, {}, blocked);

    // refuse any routing that keeps the first one's poly contact of A
    VertexId contact = 0;
    for (VertexId v = 0; v < first.owner.size(); ++v)
        if (first.owner[v] >= 0 && built.grid.graph[v].layer == Layer::PolyContact) contact = v;
    REQUIRE(contact != 0);
    int refusals = 0;
    Acceptance refuse_contact = [&](const Routing& routing) {
        if (routing.owner[contact] < 0) return Refusal{};
        ++refusals;
        return Refusal{"A", "contact refused", {contact}};
    };
    Routing second = route(built.grid, built.nets, 20, {}, blocked, refuse_contact);
    CHECK(refusals >= 1);
    CHECK(second.owner[contact] < 0);
    CHECK(second.passes_used > first.passes_used);

    Acceptance refuse_all = [&](const Routing&) { return Refusal{"Y", "cell: refused at x 1 to 2, y 1 to 2 um", {contact}}; };
    try {
        route(built.grid, built.nets, 5, {}, blocked, refuse_all);
        FAIL("routing should fail");
    } catch (const RouteError& error) {
        CHECK(error.net() == "Y");
        CHECK(std::string(error.what()) == "cell: refused at x 1 to 2, y 1 to 2 um");
        CHECK_FALSE(error.partial().conflicts.empty());
    }
}

TEST_CASE("a routing that the drawing refuses names the net and the place in um") {
    Template tmpl = load("t272");
    Built built;
    prepare(tmpl, "cells/inv_1.sym", built, nullptr);
    Routing routing = route(built.grid, built.nets, 20);
    REQUIRE_NOTHROW(draw(built.grid, built.nets, routing, "inv_1"));

    // a lone li1 node of A at the left edge between the rows, away from the rest of A: below li.6's area
    int a = -1;
    for (size_t n = 0; n < built.nets.size(); ++n)
        if (built.nets[n].name == "A") a = static_cast<int>(n);
    VertexId lone = built.grid.at(Layer::Li, 1, 3);
    REQUIRE(routing.owner[lone] < 0);
    routing.owner[lone] = a;
    try {
        draw(built.grid, built.nets, routing, "inv_1");
        FAIL("drawing should refuse");
    } catch (const DrawError& error) {
        CHECK(error.net() == "A");
        std::string text = error.what();
        CHECK_THAT(text, ContainsSubstring("a li1 piece of net A is below the minimum area at x "));
        CHECK_THAT(text, ContainsSubstring(" um"));
        const Node& node = built.grid.graph[lone];
        CHECK(error.place().x1 <= node.x);
        CHECK(error.place().x2 >= node.x);
        CHECK(error.place().y1 <= node.y);
        CHECK(error.place().y2 >= node.y);
    }
}

TEST_CASE("widening adds a free column in both rows and moves the pins beyond it") {
    Cell cell = load_cell(path("cells/tgdff_1.sym"));
    std::vector<int> places = widening_places(cell);
    // the default order breaks at columns 2-3, 8-9, 12-13 and 16-17
    CHECK(places == std::vector<int>{3, 9, 13, 17});
    Cell wider = widen(cell, 9);
    REQUIRE(wider.p_row.size() == cell.p_row.size() + 1);
    CHECK(wider.p_row[9] == "-");
    CHECK(wider.n_row[9] == "-");
    CHECK(wider.p_row[10] == "-");
    CHECK(wider.p_row[11] == cell.p_row[10]);
    for (size_t i = 0; i < cell.pins.size(); ++i) {
        INFO(cell.pins[i].name);
        int shift = cell.pins[i].half_column >= 18 ? 2 : 0;
        CHECK(wider.pins[i].half_column == cell.pins[i].half_column + shift);
    }
}

TEST_CASE("widening takes the break nearest most conflicts, in either order, and the leftmost of equals") {
    Template tmpl = load("t333");
    Cell cell = load_cell(path("cells/tgdff_1.sym"));
    Placement placement = place(tmpl, cell);
    std::vector<int> places = widening_places(cell);
    auto x_of = [&](int index) { return placement.x(2 * (tmpl.edge_sites + index)); };

    std::vector<Coord> left{x_of(3), x_of(3) + 10, x_of(9)};
    std::vector<Coord> right{x_of(17), x_of(17) - 10, x_of(3)};
    CHECK(widening_place(placement, places, left) == 3);
    CHECK(widening_place(placement, places, right) == 17);
    std::vector<Coord> even{x_of(9), x_of(13)};
    CHECK(widening_place(placement, places, even) == 9);
    std::vector<Coord> reversed{x_of(13), x_of(9)};
    CHECK(widening_place(placement, places, reversed) == 9);
    // a conflict just inside two sites of a break counts, one unit further does not
    Coord reach = 2 * tmpl.gate_pitch;
    CHECK(widening_place(placement, {9}, {x_of(9) + reach}) == 9);
    CHECK(widening_place(placement, {9}, {x_of(9) + reach + 1}) == -1);
    CHECK(widening_place(placement, places, {}) == -1);
}

// fresh_icg is left unrouted on t272 at its written width by every cost schedule, and one free column at its
// first break routes it
TEST_CASE("a cell that no schedule routes is widened one site at a time, up to widen_sites") {
    Cell cell = load_cell(path("tests/cases/fresh_icg.sym"));
    int written = static_cast<int>(cell.p_row.size());

    Template one = load_template(edited_template("t272.toml", "widen_sites", "1").string());
    Built built;
    REQUIRE_NOTHROW(build(one, cell, built));
    CHECK(built.added_columns == std::vector<int>{2});
    CHECK(static_cast<int>(built.cell.p_row.size()) == written + 1);
    CHECK(built.cell.p_row[2] == "-");
    CHECK(built.cell.n_row[2] == "-");
    std::string report = write_report_json(one, cell, built);
    CHECK_THAT(report, ContainsSubstring("\"sites_added\": 1,"));
    CHECK_THAT(report, ContainsSubstring("\"added_columns\": [2],"));

    Template none = load_template(edited_template("t272.toml", "widen_sites", "0").string());
    Built unrouted;
    try {
        build(none, cell, unrouted);
        FAIL("routing should fail");
    } catch (const RouteError& error) {
        std::string text = error.what();
        CHECK_THAT(text, ContainsSubstring("is left unrouted after 200 passes"));
        CHECK_THAT(text, ContainsSubstring("in the last of 6 cost schedules"));
        CHECK_THAT(text, !ContainsSubstring("site(s) added"));
    }
}

TEST_CASE("the library's cells route at their written width on both templates") {
    for (const char* name : {"t272", "t333"})
        for (const char* file : {"cells/tgdff_1.sym", "cells/inv_1.sym"}) {
            Template tmpl = load(name);
            Built built;
            INFO(name << " " << file);
            REQUIRE_NOTHROW(build(tmpl, load_cell(path(file)), built));
            CHECK(built.added_columns.empty());
            CHECK_THAT(write_report_json(tmpl, built.cell, built), ContainsSubstring("\"sites_added\": 0,"));
        }
}

// On t272, hvtp runs from 2.515 (hvtp.4 above the P row at 2.335) to 2.91, and from 2.34 at the sides, and
// nsdm steps from 1.04 down to 1.015 within 0.19 of each side. t333 has neither. Magic units are 5 nm.
TEST_CASE("t272's hvtp keeps clear of the pfets and its nsdm steps down at the sides") {
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load(name);
        Built inv, tap;
        REQUIRE_NOTHROW(build(tmpl, load_cell(path("cells/inv_1.sym")), inv));
        REQUIRE_NOTHROW(build(tmpl, load_cell(path("cells/tap_1.sym")), tap));
        std::string mag = write_mag(inv.layout, tmpl, inv.placement);
        std::string tap_mag = write_mag(tap.layout, tmpl, tap.placement);
        INFO(name);
        CHECK_THAT(mag, ContainsSubstring("\n<< scpmos >>\n"));
        CHECK_THAT(mag, !ContainsSubstring("scpmoshvt"));
        if (std::string(name) == "t272") {
            CHECK_THAT(mag, ContainsSubstring("\nstring MASKHINTS_HVTP 0 503 276 582 0 468 76 503 200 468 276 503\n"));
            CHECK_THAT(mag, ContainsSubstring("\nstring MASKHINTS_NSDM 0 -38 276 203 38 203 238 208\n"));
            CHECK_THAT(tap_mag, ContainsSubstring("\nstring MASKHINTS_HVTP 0 468 184 582\n"));
        } else {
            CHECK_THAT(mag, !ContainsSubstring("HVTP"));
            CHECK_THAT(mag, ContainsSubstring("\nstring MASKHINTS_NSDM 0 -38 288 229\n"));
            CHECK_THAT(tap_mag, !ContainsSubstring("HVTP"));
        }
    }
}
