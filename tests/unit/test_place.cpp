#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using namespace kudu;

namespace {

Template load(const std::string& name) { return load_template(path("templates/" + name + ".toml")); }

Cell unit_cell(const std::string& name) { return load_cell(path("tests/cases/" + name + ".sym")); }

bool compatible(const Template& tmpl, const ContactOption& a, const std::vector<ContactOption>& others) {
    return std::any_of(others.begin(), others.end(),
                       [&](const ContactOption& b) { return !contacts_clash(tmpl.rules, a, b, false); });
}

// Every option of one list leaves the other list at least one height
bool each_has_partner(const Template& tmpl, const std::vector<ContactOption>& one, const std::vector<ContactOption>& two) {
    for (const ContactOption& a : one)
        if (!compatible(tmpl, a, two)) return false;
    for (const ContactOption& b : two)
        if (!compatible(tmpl, b, one)) return false;
    return true;
}

bool same_option(const ContactOption& a, const ContactOption& b) {
    return a.column == b.column && a.x == b.x && a.y == b.y && a.track == b.track && a.turned == b.turned &&
           a.across == b.across;
}

bool holds(const std::vector<ContactOption>& list, const ContactOption& option) {
    return std::any_of(list.begin(), list.end(), [&](const ContactOption& other) { return same_option(other, option); });
}

// An option of one list that clashes with every option of the other, or none
const ContactOption* blocker(const Template& tmpl, const std::vector<ContactOption>& one,
                             const std::vector<ContactOption>& two) {
    for (const ContactOption& a : one)
        if (!compatible(tmpl, a, two)) return &a;
    return nullptr;
}

// Parts alone in their columns, one gate column apart and on different nets
std::vector<std::pair<const GatePart*, const GatePart*>> neighbours(const Placement& placement) {
    std::map<int, int> in_column;
    for (const GatePart& part : placement.parts) ++in_column[part.column];
    std::vector<std::pair<const GatePart*, const GatePart*>> found;
    for (const GatePart& left : placement.parts)
        for (const GatePart& right : placement.parts)
            if (right.column == left.column + 2 && left.net != right.net && in_column[left.column] == 1 &&
                in_column[right.column] == 1)
                found.push_back({&left, &right});
    return found;
}

// The N and P parts of the split column, which must be the only one
struct SplitParts {
    const Gate* gate = nullptr;
    const GatePart* n = nullptr;
    const GatePart* p = nullptr;
};

SplitParts split_parts(const Placement& placement) {
    SplitParts found;
    for (const Gate& gate : placement.gates)
        if (gate.split()) {
            REQUIRE(found.gate == nullptr);
            found.gate = &gate;
        }
    REQUIRE(found.gate);
    for (const GatePart& part : placement.parts)
        if (part.column == found.gate->column) (part.row == DeviceType::Nfet ? found.n : found.p) = &part;
    REQUIRE(found.n);
    REQUIRE(found.p);
    return found;
}

// Gap between rectangles as the kit's decks measure it, kept apart from the generator's own helper
bool apart(const Rect& a, const Rect& b, Coord space) {
    Coord dx = std::max<Coord>({0, a.x1 - b.x2, b.x1 - a.x2});
    Coord dy = std::max<Coord>({0, a.y1 - b.y2, b.y1 - a.y2});
    return dx * dx + dy * dy >= space * space;
}

bool overlaps(const Rect& a, const Rect& b) {
    return std::min(a.x2, b.x2) > std::max(a.x1, b.x1) && std::min(a.y2, b.y2) > std::max(a.y1, b.y1);
}

// Whether the rectangles together cover the target
bool covered(const Rect& target, const std::vector<Rect>& shapes) {
    namespace gtl = boost::polygon;
    using namespace boost::polygon::operators;
    using Box = gtl::rectangle_data<Coord>;
    gtl::polygon_90_set_data<Coord> rest, cover;
    rest.insert(Box(target.x1, target.y1, target.x2, target.y2));
    for (const Rect& r : shapes) cover.insert(Box(r.x1, r.y1, r.x2, r.y2));
    rest -= cover;
    return rest.empty();
}

const Strip* own_strip(const Placement& placement, const GatePart& part) {
    if (part.whole) return nullptr;
    for (const Gate& gate : placement.gates)
        if (gate.column == part.column) return part.row == DeviceType::Nfet ? gate.n_strip : gate.p_strip;
    return nullptr;
}

// What a poly contact option of one part breaks of licon.14, licon.9 with psdm.5a, poly.4, poly.2 to the gates
// of the other parts, licon.8, licon.8a and li.5, and of the room at the cell side, one line each
std::vector<std::string> contact_problems(const Placement& placement, size_t index, const ContactOption& option) {
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    const Strip* own = own_strip(placement, placement.parts[index]);
    std::vector<std::string> problems;
    const Rect& licon = option.shape.licon;
    if (licon.width() != rules.licon || licon.height() != rules.licon) problems.push_back("licon size");

    Coord pad_width = option.turned ? tmpl.poly_pad_height() : tmpl.poly_pad_width();
    Coord pad_height = option.turned ? tmpl.poly_pad_width() : tmpl.poly_pad_height();
    Rect pad = centred(option.x, option.y, pad_width, pad_height);
    const std::vector<Rect>& poly = option.shape.poly;
    if (std::find(poly.begin(), poly.end(), pad) == poly.end()) problems.push_back("no pad of the option's size");

    for (const Strip& strip : placement.strips) {
        bool n_row = strip.row == DeviceType::Nfet;
        Coord space = n_row ? rules.poly_contact_diff_space
                            : std::max(rules.poly_contact_diff_space, rules.poly_contact_pdiff_space);
        if (!apart(licon, strip.area, space))
            problems.push_back(n_row ? "licon near N diffusion" : "licon near P diffusion");
        if (!apart(pad, strip.area, rules.poly_diff_space)) problems.push_back("pad near diffusion");
        for (const Rect& piece : poly) {
            if (piece == pad) continue;
            bool grows_out = &strip == own && !apart(piece, strip.area, 1);
            if (!grows_out && !apart(piece, strip.area, rules.poly_diff_space))
                problems.push_back("joining poly near diffusion");
        }
    }

    // poly.2 to the gates of the other parts, the other half of a split column included
    for (size_t other = 0; other < placement.parts.size(); ++other) {
        if (other == index) continue;
        bool near = false;
        for (const Rect& piece : poly)
            for (const Rect& gate : placement.parts[other].poly) near = near || !apart(piece, gate, rules.poly_space);
        if (near) problems.push_back("poly near the gate of " + placement.parts[other].net);
    }

    // A neighbouring cell, mirrored or not, keeps the same margin at its side, so each side takes half a
    // spacing. li1 also keeps li.3 from both rails.
    auto margin = [&](const Rect& r) { return 2 * std::min(r.x1, placement.width - r.x2); };
    for (const Rect& piece : poly)
        if (margin(piece) < rules.poly_space) problems.push_back("poly within half of poly.2 of the cell side");
    Coord rail = tmpl.rail_li_width / 2;
    Rect vgnd{0, -rail, placement.width, rail};
    Rect vpwr{0, tmpl.height - rail, placement.width, tmpl.height + rail};
    for (const Rect& piece : option.shape.li) {
        if (margin(piece) < rules.li_space) problems.push_back("li1 within half of li.3 of the cell side");
        if (!apart(piece, vgnd, rules.li_space) || !apart(piece, vpwr, rules.li_space))
            problems.push_back("li1 near a rail");
    }

    // licon.8 all round and licon.8a on two opposite sides
    Coord left = licon.x1 - pad.x1, right = pad.x2 - licon.x2, below = licon.y1 - pad.y1, above = pad.y2 - licon.y2;
    Coord least = rules.poly_licon_enclosure, one = rules.poly_licon_enclosure_one;
    if (std::min({left, right, below, above}) < least) problems.push_back("pad encloses licon by less than licon.8");
    if (!(left >= one && right >= one) && !(below >= one && above >= one))
        problems.push_back("pad encloses licon by less than licon.8a on two opposite sides");

    Coord li = rules.li_licon_enclosure_one;
    Rect left_right{licon.x1 - li, licon.y1, licon.x2 + li, licon.y2};
    Rect above_below{licon.x1, licon.y1 - li, licon.x2, licon.y2 + li};
    if (!covered(left_right, option.shape.li) && !covered(above_below, option.shape.li))
        problems.push_back("li1 leaves the licon without li.5 on two opposite sides");
    return problems;
}

// Least gaps from the poly contact options of a placement, squared as distance_squared gives them: licon to N and
// to P diffusion, poly to the gates of other parts, and joining poly to diffusion that it does not grow out of
struct Gaps {
    Coord n_licon = -1, p_licon = -1, poly = -1, joining = -1;
};

Gaps least_gaps(const Placement& placement) {
    Gaps least;
    auto keep = [](Coord& gap, Coord value) { gap = gap < 0 ? value : std::min(gap, value); };
    for (size_t index = 0; index < placement.parts.size(); ++index) {
        const Strip* own = own_strip(placement, placement.parts[index]);
        for (const ContactOption& option : placement.parts[index].options) {
            const std::vector<Rect>& poly = option.shape.poly;
            for (const Strip& strip : placement.strips) {
                keep(strip.row == DeviceType::Nfet ? least.n_licon : least.p_licon,
                     distance_squared(option.shape.licon, strip.area));
                // the pad comes last, and the first piece grows out of the part's own strip
                for (size_t i = 0; i + 1 < poly.size(); ++i)
                    if (i > 0 || &strip != own) keep(least.joining, distance_squared(poly[i], strip.area));
            }
            for (size_t other = 0; other < placement.parts.size(); ++other)
                if (other != index)
                    for (const Rect& piece : poly)
                        for (const Rect& gate : placement.parts[other].poly)
                            keep(least.poly, distance_squared(piece, gate));
        }
    }
    return least;
}

// The poly contact that the routing gives each part, one per part
std::vector<const ContactOption*> chosen_contacts(const Built& built) {
    std::vector<const ContactOption*> chosen(built.placement.parts.size(), nullptr);
    std::vector<int> count(built.placement.parts.size(), 0);
    for (VertexId v = 0; v < built.routing.owner.size(); ++v) {
        const Node& node = built.grid.node(v);
        if (built.routing.owner[v] < 0 || node.layer != Layer::PolyContact) continue;
        chosen[node.part] = &built.grid.option(v);
        ++count[node.part];
    }
    for (size_t i = 0; i < count.size(); ++i) {
        INFO("part " << i << " on " << built.placement.parts[i].net);
        CHECK(count[i] == 1);
    }
    return chosen;
}

}  // namespace

// Design review row 18: at t272's pitch two neighbouring contacts of different nets clash side by side unless
// they stand far apart in height, so some heights of one gate leave the other none.
TEST_CASE("neighbouring gates of different nets on t272 take low and high heights that always leave each other one") {
    Template tmpl = load("t272");
    REQUIRE(tmpl.gate_pitch < tmpl.poly_pad_width() + tmpl.rules.poly_space);
    Cell cell = unit_cell("unit_gate_pair");
    Cell plain = cell;
    plain.orders.clear();
    Placement twin = place(tmpl, unit_cell("unit_gate_pair_one_net"));
    REQUIRE(twin.parts.size() == 2);
    CHECK(twin.parts[0].level == Level::Any);
    CHECK(twin.parts[1].level == Level::Any);

    // A, B in the default order and B, A in t272's own
    for (const Cell& chosen : {plain, cell.for_template("t272")}) {
        Placement placement = place(tmpl, chosen);
        REQUIRE(placement.parts.size() == 2);
        const GatePart& left = placement.parts[0];
        const GatePart& right = placement.parts[1];
        INFO("left " << left.net << ", right " << right.net);
        REQUIRE(left.column + 2 == right.column);
        CHECK(left.whole);
        CHECK(right.whole);
        CHECK(left.net != right.net);
        CHECK(left.level == Level::Low);
        CHECK(right.level == Level::High);
        CHECK(each_has_partner(tmpl, left.options, right.options));

        // the one-net twin has the same geometry and no filter, so its options are the unfiltered ranges
        const std::vector<ContactOption>& all_left = twin.parts[0].options;
        const std::vector<ContactOption>& all_right = twin.parts[1].options;
        for (const ContactOption& option : left.options) CHECK(holds(all_left, option));
        for (const ContactOption& option : right.options) CHECK(holds(all_right, option));
        CHECK(left.options.size() < all_left.size());
        CHECK(right.options.size() < all_right.size());

        // unfiltered, either gate has a height that leaves the other none, and the filter drops it
        const ContactOption* blocks_right = blocker(tmpl, all_left, all_right);
        const ContactOption* blocks_left = blocker(tmpl, all_right, all_left);
        REQUIRE(blocks_right);
        REQUIRE(blocks_left);
        UNSCOPED_INFO("unfiltered left contact at " << um(blocks_right->y) << " leaves the right gate no height");
        UNSCOPED_INFO("unfiltered right contact at " << um(blocks_left->y) << " leaves the left gate no height");
        CHECK(!holds(left.options, *blocks_right));
        CHECK(!holds(right.options, *blocks_left));
        CHECK(!each_has_partner(tmpl, all_left, all_right));

        Built built;
        REQUIRE_NOTHROW(build(tmpl, chosen, built));
        std::vector<const ContactOption*> contacts = chosen_contacts(built);
        REQUIRE(contacts[0]);
        REQUIRE(contacts[1]);
        CHECK(!contacts_clash(tmpl.rules, *contacts[0], *contacts[1], false));
    }
}

TEST_CASE("neighbouring gates of different nets in real cells on t272 leave each other a height") {
    Template tmpl = load("t272");
    for (const char* file : {"cells/tgdff_1.sym", "tests/cases/three_gates.sym", "tests/cases/inv_pair.sym"}) {
        Placement placement = place(tmpl, load_cell(path(file)).for_template("t272"));
        auto pairs = neighbours(placement);
        INFO(file);
        CHECK(!pairs.empty());
        for (const auto& [left, right] : pairs) {
            INFO(left->net << " in column " << left->column << ", " << right->net << " in column " << right->column);
            CHECK(left->level != Level::Any);
            CHECK(right->level != Level::Any);
            CHECK(left->level != right->level);
            CHECK(each_has_partner(tmpl, left->options, right->options));
        }
    }
}

// A turned pad is 0.33 wide, so on t333 too a pad at mid height between wide strips can leave its neighbour no
// height (s1 and s2 of tgdff_1, columns 3 and 5), and t333 takes low and high heights as t272 does.
TEST_CASE("neighbouring gates of different nets on t333 leave each other a height") {
    Template tmpl = load("t333");
    for (const char* file : {"cells/tgdff_1.sym", "tests/cases/unit_gate_pair_wide.sym", "tests/cases/unit_gate_pair.sym"}) {
        Placement placement = place(tmpl, load_cell(path(file)).for_template("t333"));
        auto pairs = neighbours(placement);
        INFO(file);
        CHECK(!pairs.empty());
        for (const auto& [left, right] : pairs) {
            INFO(left->net << " in column " << left->column << ", " << right->net << " in column " << right->column);
            CHECK(each_has_partner(tmpl, left->options, right->options));
        }
    }
}

TEST_CASE("a split column of two 0.42 gates stacks its contacts on t272 with a turned pad") {
    Template tmpl = load("t272");
    Placement placement = place(tmpl, unit_cell("unit_split_stack"));
    SplitParts split = split_parts(placement);
    CHECK(split.n->net == "A");
    CHECK(split.p->net == "B");
    CHECK(split.n->jog_column == -1);
    CHECK(split.p->jog_column == -1);
    CHECK(split.n->level == Level::Low);
    CHECK(split.p->level == Level::High);
    for (const GatePart* part : {split.n, split.p})
        for (const ContactOption& option : part->options) CHECK(option.column == split.gate->column);
    CHECK(each_has_partner(tmpl, split.n->options, split.p->options));

    // two upright pads need 0.54 between the lowest N and highest P licon, and these strips leave 0.515
    int pairs = 0, turned = 0;
    for (const ContactOption& n : split.n->options)
        for (const ContactOption& p : split.p->options)
            if (!contacts_clash(tmpl.rules, n, p, false)) {
                ++pairs;
                turned += n.turned || p.turned;
            }
    CHECK(pairs > 0);
    CHECK(turned == pairs);

    // free gate columns on both sides, so the placement chose not to jog
    std::set<int> taken;
    for (const Gate& gate : placement.gates) taken.insert(gate.column);
    CHECK(!taken.count(split.gate->column - 2));
    CHECK(!taken.count(split.gate->column + 2));
}

TEST_CASE("a split column too tight to stack on t272 jogs into the free gate column beside it") {
    Template tmpl = load("t272");
    Placement placement = place(tmpl, unit_cell("unit_split_jog"));
    SplitParts split = split_parts(placement);
    int free_column = split.gate->column + 2;
    for (const Gate& gate : placement.gates) CHECK(gate.column != free_column);

    const GatePart* moved = split.p->jog_column >= 0 ? split.p : split.n;
    const GatePart* staying = moved == split.p ? split.n : split.p;
    CHECK(moved->jog_column == free_column);
    CHECK(staying->jog_column == -1);
    REQUIRE(!moved->options.empty());
    for (const ContactOption& option : moved->options) CHECK(option.column == free_column);
    for (const ContactOption& option : staying->options) CHECK(option.column == split.gate->column);
    CHECK(each_has_partner(tmpl, split.n->options, split.p->options));

    Built built;
    REQUIRE_NOTHROW(build(tmpl, unit_cell("unit_split_jog"), built));
}

TEST_CASE("a split column that neither stacks nor finds a free gate column is refused by column") {
    Template tmpl = load("t272");
    Cell boxed = unit_cell("unit_split_boxed");
    std::string text = error_of([&] { place(tmpl, boxed); });
    CHECK_THAT(text, ContainsSubstring("unit_split_boxed.sym:89: columns: gate column 1: the contacts of A and B "
                                       "do not stack"));
    CHECK_THAT(text, ContainsSubstring("no free gate column"));

    // a tri-state inverter whose split enable column has gates on both sides
    Cell tristate = load_cell(path("tests/cases/split_no_room.sym"));
    text = error_of([&] { place(tmpl, tristate); });
    CHECK_THAT(text, ContainsSubstring("split_no_room.sym:131: columns: gate column 1: the contacts of sb and S do "
                                       "not stack between the rows, and no free gate column beside it takes a jog"));
}

TEST_CASE("split columns stack on t333, where the rows stand further apart") {
    Template tmpl = load("t333");
    for (const char* name : {"unit_split_stack", "unit_split_jog"}) {
        INFO(name);
        Cell cell = unit_cell(name).for_template(tmpl.name);
        Placement placement = place(tmpl, cell);
        SplitParts split = split_parts(placement);
        CHECK(split.n->jog_column == -1);
        CHECK(split.p->jog_column == -1);
        CHECK(split.n->level == Level::Low);
        CHECK(split.p->level == Level::High);
        CHECK(each_has_partner(tmpl, split.n->options, split.p->options));
    }
    Built built;
    REQUIRE_NOTHROW(build(tmpl, unit_cell("unit_split_stack"), built));

    // unit_split_boxed has a contacted gate in every column, and on t333 the stub of Y beside column 0 leaves C
    // no contact
    Cell boxed = unit_cell("unit_split_boxed");
    CHECK_THAT(error_of([&] { place(tmpl, boxed); }),
               ContainsSubstring("unit_split_boxed.sym:19: pin Y: its stub on column 0.5, tracks 3 to 5, leaves the "
                                 "gate of C at column 0 with no poly contact"));
}

// Placement tries every contact height one unit apart and moves pads off the gate as far as poly.2 allows, so on
// t272 some option of tgdff_1 stands exactly at licon.14 from an N strip, at licon.9 with psdm.5a from a P strip
// and at poly.2 from the next gate, and a jog of unit_split_jog runs exactly at poly.4. With the rule one unit
// wider, an option left where it was would be one unit past the limit, so placement must move every such option
// by that unit. The rule is changed in the loaded template, because load_template refuses licon.14 one unit
// wider on t272, where no contact would then fit between the widest strips.
TEST_CASE("placement puts poly contact options exactly at each limit, and one unit more on the rule moves them") {
    struct Limit {
        const char* cell;
        const char* key;
        Coord LayerRules::*rule;
        Coord Gaps::*gap;
    };
    const Limit limits[] = {
        {"cells/tgdff_1.sym", "poly_contact_diff_space", &LayerRules::poly_contact_diff_space, &Gaps::n_licon},
        {"cells/tgdff_1.sym", "poly_contact_pdiff_space", &LayerRules::poly_contact_pdiff_space, &Gaps::p_licon},
        {"cells/tgdff_1.sym", "poly_space", &LayerRules::poly_space, &Gaps::poly},
        {"tests/cases/unit_split_jog.sym", "poly_diff_space", &LayerRules::poly_diff_space, &Gaps::joining},
    };
    Template tmpl = load("t272");
    // the P limit is Magic's 0.235, so the P gap below also shows that licon.14 alone does not decide it
    CHECK(tmpl.rules.poly_contact_pdiff_space > tmpl.rules.poly_contact_diff_space);

    for (const Limit& limit : limits) {
        INFO(limit.key << " on " << limit.cell);
        Cell cell = load_cell(path(limit.cell)).for_template("t272");
        Coord space = tmpl.rules.*limit.rule;
        CHECK(least_gaps(place(tmpl, cell)).*limit.gap == space * space);

        Template wider = tmpl;
        wider.rules.*limit.rule = space + 1;
        CHECK(least_gaps(place(wider, cell)).*limit.gap == (space + 1) * (space + 1));
    }
}

TEST_CASE("every poly contact option of tgdff_1 keeps its rules, and split halves keep poly.2") {
    auto check_options = [](const Placement& placement, const std::string& name) {
        int options = 0;
        for (size_t index = 0; index < placement.parts.size(); ++index) {
            const GatePart& part = placement.parts[index];
            for (const ContactOption& option : part.options) {
                std::vector<std::string> problems = contact_problems(placement, index, option);
                INFO(name << " " << part.net << " column " << part.column << " option at " << um(option.x) << " "
                          << um(option.y) << (option.turned ? " turned" : "") << (option.across ? " across" : ""));
                CHECK(problems == std::vector<std::string>{});
                ++options;
            }
        }
        INFO(name);
        CHECK(options > 0);
    };
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load(name);
        Cell cell = load_cell(path("cells/tgdff_1.sym")).for_template(name);
        check_options(place(tmpl, cell), name);
    }

    // The edge sites keep every option well inside the cell. Without them, which load_template never allows, the
    // first gate of tgdff_1 on t272 stands half a site from the cell side, and some pad comes closer to it than
    // poly.2, so the half spacing at the side decides which options placement keeps.
    Template near_side = load("t272");
    near_side.edge_sites = 0;
    Cell cell = load_cell(path("cells/tgdff_1.sym")).for_template("t272");
    Placement placement = place(near_side, cell);
    check_options(placement, "t272 without edge sites");
    Coord nearest = placement.width;
    for (const GatePart& part : placement.parts)
        for (const ContactOption& option : part.options)
            for (const Rect& piece : option.shape.poly)
                nearest = std::min({nearest, piece.x1, placement.width - piece.x2});
    CHECK(nearest < near_side.rules.poly_space);

    // the halves that the routing picks, on every routed cell with a split column
    int split_columns = 0;
    const std::pair<const char*, const char*> routed[] = {
        {"t333", "cells/tgdff_1.sym"},
        {"t272", "tests/cases/unit_split_stack.sym"},
        {"t333", "tests/cases/unit_split_stack.sym"},
        {"t272", "tests/cases/unit_split_jog.sym"},
    };
    for (const auto& [name, file] : routed) {
        Template tmpl = load(name);
        Built built;
        build(tmpl, load_cell(path(file)), built);
        const Placement& placement = built.placement;
        std::vector<const ContactOption*> contacts = chosen_contacts(built);
        for (const Gate& gate : placement.gates) {
            if (!gate.split()) continue;
            ++split_columns;
            std::vector<Rect> halves[2];
            for (size_t i = 0; i < placement.parts.size(); ++i) {
                const GatePart& part = placement.parts[i];
                if (part.column != gate.column || !contacts[i]) continue;
                std::vector<Rect>& poly = halves[part.row == DeviceType::Nfet ? 0 : 1];
                poly = part.poly;
                poly.insert(poly.end(), contacts[i]->shape.poly.begin(), contacts[i]->shape.poly.end());
            }
            INFO(name << " " << file << " gate column " << gate.column);
            REQUIRE(!halves[0].empty());
            REQUIRE(!halves[1].empty());
            for (const Rect& n : halves[0])
                for (const Rect& p : halves[1]) {
                    CHECK(!overlaps(n, p));
                    CHECK(apart(n, p, tmpl.rules.poly_space));
                }
        }
    }
    CHECK(split_columns >= 5);
}
