#include "layout.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <toml++/toml.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <tuple>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;
using namespace kudu;

namespace {

Template t272() { return load_template(path("templates/t272.toml")); }

}  // namespace

TEST_CASE("both templates load and pass their derived rule checks") {
    CHECK(load_template(path("templates/t272.toml")).name == "t272");
    CHECK(load_template(path("templates/t333.toml")).name == "t333");
}

TEST_CASE("a missing file is named as missing, with no line and no syntax error") {
    std::string text = error_of([] { load_cell(path("tests/cases/nonexistent.sym")); });
    CHECK(text == path("tests/cases/nonexistent.sym") + ": no such file");
    text = error_of([] { load_template(path("tests/cases/nonexistent.toml")); });
    CHECK(text == path("tests/cases/nonexistent.toml") + ": no such file");
    text = error_of([] { load_cell(path("tests/cases")); });
    CHECK(text == path("tests/cases") + ": not a regular file");
}

TEST_CASE("garbled TOML names the file and line") {
    std::string text = error_of([] { load_cell(path("tests/cases/garbled.sym")); });
    CHECK_THAT(text, ContainsSubstring("garbled.sym:3: syntax"));
    text = error_of([] { load_template(path("tests/cases/garbled_template.toml")); });
    CHECK_THAT(text, ContainsSubstring("garbled_template.toml:3: syntax"));
}

TEST_CASE("an unknown net names the device and its line") {
    std::string text = error_of([] { load_cell(path("tests/cases/bad_net.sym")); });
    CHECK_THAT(text, ContainsSubstring("bad_net.sym:14: device MN: unknown net 'Z'"));
}

TEST_CASE("an unknown device type names the device") {
    std::string text = error_of([] { load_cell(path("tests/cases/bad_type.sym")); });
    CHECK_THAT(text, ContainsSubstring("bad_type.sym:14: device MN: unknown device type 'nfet_lvt'"));
}

TEST_CASE("a duplicate name points at the second use and the first") {
    std::string text = error_of([] { load_cell(path("tests/cases/duplicate.sym")); });
    CHECK_THAT(text, ContainsSubstring("duplicate.sym:24: device MN: duplicate name 'MN' (first at line 14)"));
}

TEST_CASE("a finger at the row limit fits and one step past it does not") {
    Template tmpl = t272();
    Cell at = load_cell(path("tests/cases/n_at_limit.sym"));
    CHECK_NOTHROW(place(tmpl, at));
    Cell past = load_cell(path("tests/cases/n_past_limit.sym"));
    std::string text = error_of([&] { place(tmpl, past); });
    CHECK_THAT(text, ContainsSubstring("n_past_limit.sym:14: device MN: finger of 0.535 um does not fit the N row of "
                                       "template t272 (0.53 um)"));
}

TEST_CASE("a cell that fails writes nothing, in placement or in the write itself") {
    std::filesystem::path out = scratch("kudu-input-test");
    std::filesystem::remove_all(out);
    ToolRun placed = run_tool("--template " + path("templates/t272.toml") + " --cell " +
                              path("tests/cases/n_past_limit.sym") + " --out " + out.string());
    CHECK(placed.status == 1);
    CHECK_THAT(placed.err, ContainsSubstring("n_past_limit.sym:14: device MN: finger of 0.535 um does not fit"));
    CHECK(!std::filesystem::exists(out));

    // inv_1 builds, and its output folder cannot be made under a plain file
    std::filesystem::create_directories(out);
    std::ofstream(out / "plain") << "not a folder\n";
    ToolRun written = run_tool("--template " + path("templates/t272.toml") + " --cell " + path("cells/inv_1.sym") +
                               " --out " + (out / "plain" / "t272").string());
    CHECK(written.status == 1);
    CHECK_THAT(written.err, ContainsSubstring("kudu_t272__inv_1: cannot write " + (out / "plain" / "t272").string()));
    CHECK_THAT(written.err, ContainsSubstring("no output of kudu_t272__inv_1 was changed"));
    CHECK(written.out.empty());
    std::vector<std::string> left;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(out)) left.push_back(entry.path().filename());
    CHECK(left == std::vector<std::string>{"plain"});
    CHECK(read_text(out / "plain") == "not a folder\n");
    std::filesystem::remove_all(out);
}

TEST_CASE("an nfet under 0.42 um is written as the special nfet") {
    Template tmpl = t272();
    Cell cell = load_cell(path("tests/cases/inv_036.sym"));
    std::string spice = write_schematic(tmpl, cell);
    CHECK_THAT(spice, ContainsSubstring("XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15"));
    CHECK_THAT(spice, ContainsSubstring("XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"));
    CHECK_THAT(spice, ContainsSubstring(".subckt kudu_t272__inv_036 A Y VGND VNB VPB VPWR"));
}

TEST_CASE("pfets are pfet_01v8 on both templates, with or without hvtp") {
    Template t333 = load_template(path("templates/t333.toml"));
    Cell cell = load_cell(path("tests/cases/inv_036.sym"));
    CHECK_THAT(write_schematic(t333, cell), ContainsSubstring("XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"));
    CHECK(t272().layer("pmos") == "scpmos");
    CHECK(t333.layer("pmos") == "scpmos");
    CHECK(load_template(edited_template("t272.toml", "hvtp_side", "0").string()).pfet_model == "sky130_fd_pr__pfet_01v8");
}

TEST_CASE("a template is refused when its break is one site too short or too long") {
    std::string text = error_of([] { load_template(path("tests/cases/t272_break_1.toml")); });
    CHECK_THAT(text, ContainsSubstring("a break of 1 sites leaves 0.17 of diffusion gap, below 0.27"));
    text = error_of([] { load_template(path("tests/cases/t272_break_3.toml")); });
    CHECK_THAT(text, ContainsSubstring("break_sites is larger than the diffusion spacing needs"));
}

TEST_CASE("names that SPICE, Magic, LEF or Verilog cannot take are refused with file, line and item") {
    const std::pair<const char*, const char*> cases[] = {
        {"name_space", "name_space.sym:2: name: name 'inv 1' may hold only letters, digits and underscores"},
        {"name_empty", "name_empty.sym:2: name: empty name"},
        {"name_path", "name_path.sym:2: name: name '../../escape' must start with a letter or underscore"},
        {"pin_space", "pin_space.sym:4: pin A B: name 'A B' may hold only letters, digits and underscores"},
        {"pin_digit", "pin_digit.sym:4: pin 1A: name '1A' must start with a letter or underscore"},
        {"device_space", "device_space.sym:14: device M N: name 'M N' may hold only letters, digits and underscores"},
        {"pin_keyword", "pin_keyword.sym:9: pin output: 'output' is a Verilog reserved word"},
        {"pin_gnd", "pin_gnd.sym:4: pin GND: 'GND' is reserved for ngspice's ground node"},
        {"name_case", "name_case.sym:9: pin y: duplicate name 'y' (first at line 4 as 'Y', and SPICE does not tell "
                      "case apart)"},
    };
    for (const auto& [name, message] : cases) {
        std::string text = error_of([&] { load_cell(path(std::string("tests/cases/") + name + ".sym")); });
        INFO(name);
        CHECK_THAT(text, ContainsSubstring(message));
    }
}

TEST_CASE("a cell name with slashes writes nothing, inside or outside the output folder") {
    std::filesystem::path out = scratch("kudu-name-test") / "a" / "b";
    std::filesystem::remove_all(out.parent_path().parent_path());
    ToolRun run = run_tool("--template " + path("templates/t272.toml") + " --cell " + path("tests/cases/name_path.sym") +
                           " --out " + out.string());
    CHECK(run.status == 1);
    CHECK_THAT(run.err, ContainsSubstring("name_path.sym:2: name: name '../../escape' must start with a letter or underscore"));
    CHECK(!std::filesystem::exists(out.parent_path().parent_path()));
}

TEST_CASE("a misspelt key in a cell is refused") {
    std::string text = error_of([] { load_cell(path("tests/cases/unknown_key.sym")); });
    CHECK_THAT(text, ContainsSubstring("unknown_key.sym:3: clok: unknown key"));
}

TEST_CASE("a cell width of no sites is refused") {
    std::string text = error_of([] { load_cell(path("tests/cases/tap_sites.sym")); });
    CHECK_THAT(text, ContainsSubstring("tap_sites.sym:3: sites: 0 is below 1"));
}

TEST_CASE("pins stand from the middle of the left edge site to the middle of the right one") {
    CHECK_THAT(error_of([] { load_cell(path("tests/cases/pin_edge.sym")); }),
               EndsWith("pin_edge.sym:12: pin Y: column -1.5 is outside the cell, whose pins stand on columns -1 to 1 "
                        "in the rows of [columns]"));
    CHECK_THAT(error_of([] { load_cell(path("tests/cases/pin_far.sym")); }),
               EndsWith("pin_far.sym:12: pin Y: column 12000 is outside the cell"));

    // column -1 is the middle of the left edge site, and inv_1's Y at column 1 the middle of the right one
    Cell left = load_cell(path("tests/cases/pin_edge_site.sym"));
    Cell right = load_cell(path("cells/inv_1.sym"));
    for (const char* name : {"t272", "t333"}) {
        Template tmpl = load_template(path(std::string("templates/") + name + ".toml"));
        INFO(name);
        Placement at_left = place(tmpl, left);
        REQUIRE(at_left.pins.size() == 2);
        CHECK(at_left.x(at_left.pins[1].column) == tmpl.site_width / 2);
        Placement at_right = place(tmpl, right);
        CHECK(at_right.x(at_right.pins[1].column) == at_right.width - tmpl.site_width / 2);
    }
}

TEST_CASE("two pins on one column are an input error") {
    std::string text = error_of([] { load_cell(path("tests/cases/pin_column.sym")); });
    CHECK_THAT(text, ContainsSubstring("pin_column.sym:9: pin Y: column 0 already holds pin A (line 4)"));
}

TEST_CASE("P and N rows of unequal length are refused") {
    std::string text = error_of([] { load_cell(path("tests/cases/rows_unequal.sym")); });
    CHECK_THAT(text, ContainsSubstring("rows_unequal.sym:34: columns: p has 2 entries and n has 1"));
}

TEST_CASE("a P finger at the row limit fits and one step past it does not") {
    Template tmpl = t272();
    CHECK(to_um(tmpl.p_width_max) == 0.825);
    Cell at = load_cell(path("tests/cases/p_at_limit.sym"));
    CHECK_NOTHROW(place(tmpl, at));
    Cell past = load_cell(path("tests/cases/p_past_limit.sym"));
    std::string text = error_of([&] { place(tmpl, past); });
    CHECK_THAT(text, ContainsSubstring("p_past_limit.sym:24: device MP: finger of 0.83 um does not fit the P row of "
                                       "template t272 (0.825 um)"));
}

TEST_CASE("rule and template values out of range are refused with file, line and key") {
    toml::table cases = toml::parse_file(path("tests/cases/rule_values.toml"));
    const toml::array* list = cases["case"].as_array();
    REQUIRE(list);
    REQUIRE(list->size() >= 9);
    for (const toml::node& node : *list) {
        const toml::table& entry = *node.as_table();
        std::string file = entry["file"].value_or(""), key = entry["key"].value_or("");
        std::string value = entry["value"].value_or(""), message = entry["message"].value_or("");
        std::filesystem::path tmpl = edited_template(file, key, value);
        std::string text = error_of([&] { load_template(tmpl.string()); });
        INFO(file << " " << key << " = " << value);
        CHECK_THAT(text, ContainsSubstring(message));
    }
}

// widen_sites (4) and hvtp_side (0.38) stand at their bounds in t272 itself
TEST_CASE("template values at each bound load") {
    const std::tuple<const char*, const char*, const char*> cases[] = {
        {"t272.toml", "route_passes", "400"},   {"t272.toml", "edge_sites", "4"},
        {"t272.toml", "contact_step", "0.025"}, {"t272.toml", "contact_step", "0.335"},
        {"t272.toml", "pin_count", "4"},        {"t272.toml", "pin_first", "1"},   {"t272.toml", "mcon_pitch", "0.36"},
        {"t272.toml", "hvtp_side", "0.385"},    {"sky130_rules.toml", "hvtp_gate_space", "0.195"},
        {"sky130_rules.toml", "hvtp_space", "0.62"}, {"t272.toml", "nsdm_side", "1.04"},
        {"t272.toml", "nsdm_side", "0.19"},     {"sky130_rules.toml", "implant_enclosure", "0.31"},
        {"t333.toml", "pin_count", "5"},
    };
    for (const auto& [file, key, value] : cases) {
        INFO(file << " " << key << " = " << value);
        std::string loaded = std::string(file) == "sky130_rules.toml" ? "t272.toml" : file;
        CHECK_NOTHROW(load_template(edited_template(file, key, value, loaded).string()));
    }
}

// KUDU_TRACE and KUDU_DEBUG read 1 as on and 0 or nothing as off, and refuse anything else
TEST_CASE("trace and debug switches follow their values, and the maps of a failed cell name their schedules") {
    std::string inv = "--template " + path("templates/t272.toml") + " --cell " + path("cells/inv_1.sym") + " --out " +
                      scratch("kudu-switch-test").string();
    for (const char* value : {"0", ""}) {
        ToolRun off = run_tool(inv, std::string("KUDU_TRACE=") + value + " KUDU_DEBUG=" + value);
        INFO("value '" << value << "'");
        CHECK(off.status == 0);
        CHECK(off.err.empty());
    }
    ToolRun on = run_tool(inv, "KUDU_TRACE=1");
    CHECK(on.status == 0);
    CHECK(on.err == "== cost schedule 1 of 6, 3 sites\n");
    for (const char* variable : {"KUDU_TRACE", "KUDU_DEBUG"}) {
        ToolRun bad = run_tool(inv, std::string(variable) + "=yes");
        CHECK(bad.status == 1);
        CHECK(bad.err == std::string(variable) + ": 'yes' is neither 0 nor 1\n");
    }
    std::filesystem::remove_all(scratch("kudu-switch-test"));

    // narrow_and2 fails every schedule on t272 and has no break to widen
    std::string failing = "--template " + path("templates/t272.toml") + " --cell " + path("tests/cases/narrow_and2.sym") +
                          " --out " + scratch("kudu-switch-test").string();
    ToolRun maps = run_tool(failing, "KUDU_DEBUG=1");
    CHECK(maps.status == 1);
    for (int schedule = 1; schedule <= 6; ++schedule)
        CHECK_THAT(maps.err, ContainsSubstring("== cost schedule " + std::to_string(schedule) + " of 6, 8 sites: net "));
    CHECK_THAT(maps.err, ContainsSubstring("li1\n"));
    CHECK_THAT(maps.err, ContainsSubstring("poly contacts\n"));
    ToolRun quiet = run_tool(failing, "KUDU_DEBUG=0");
    CHECK(quiet.status == 1);
    CHECK(quiet.err.find("==") == std::string::npos);
    CHECK(!std::filesystem::exists(scratch("kudu-switch-test")));
}

TEST_CASE("every rule of the shared table is refused at zero, and hvtp_side and nsdm_side are allowed zero") {
    std::string rules = read_text(path("templates/sky130_rules.toml"));
    std::regex key_line("^([a-z0-9_]+) *= *[0-9.]+", std::regex::multiline);
    int count = 0;
    for (auto match = std::sregex_iterator(rules.begin(), rules.end(), key_line); match != std::sregex_iterator();
         ++match) {
        std::string key = (*match)[1];
        std::filesystem::path tmpl = edited_template("sky130_rules.toml", key, "0");
        std::string text = error_of([&] { load_template(tmpl.string()); });
        INFO(key);
        CHECK_THAT(text, ContainsSubstring("rules." + key + ": 0 is not positive"));
        ++count;
    }
    CHECK(count == 43);
    CHECK_NOTHROW(load_template(edited_template("t272.toml", "hvtp_side", "0").string()));
    CHECK_NOTHROW(load_template(edited_template("t272.toml", "nsdm_side", "0").string()));
}

TEST_CASE("the shared rule table is given once") {
    std::filesystem::path tmpl = edited_template("t272.toml", "include", "\"sky130_rules.toml\"\n[models]\nnfet = \"x\"");
    std::string text = error_of([&] { load_template(tmpl.string()); });
    CHECK_THAT(text, ContainsSubstring("models: already given in"));
    tmpl = edited_template("t272.toml", "route_passes", "120\nroute_pases = 3");
    text = error_of([&] { load_template(tmpl.string()); });
    CHECK_THAT(text, ContainsSubstring("t272.toml:10: route_pases: unknown key"));
    tmpl = edited_template("t272.toml", "include", "\"nokit_rules.toml\"");
    text = error_of([&] { load_template(tmpl.string()); });
    CHECK_THAT(text, ContainsSubstring("nokit_rules.toml: no such file"));
}

TEST_CASE("a pin column ending in .5 is a diffusion column, and a pin may start on its own track") {
    Template tmpl = t272();
    Cell cell = load_cell(path("tests/cases/unit_pin_half.sym"));
    REQUIRE(cell.pins.size() == 2);
    const Pin& a = cell.pins[0];
    const Pin& y = cell.pins[1];
    CHECK(a.half_column == 4);
    CHECK(a.track == 1);
    CHECK(y.half_column == 7);
    CHECK(y.track == -1);

    Placement placement = place(tmpl, cell);
    REQUIRE(placement.pins.size() == 2);
    CHECK(placement.pins[0].column == 7);
    CHECK(placement.pins[0].tracks == std::vector<int>{1, 2});
    CHECK(placement.pins[1].column == 10);
    CHECK(placement.pins[1].column % 2 == 0);
    CHECK(placement.pins[1].tracks == std::vector<int>{tmpl.pin_first_track, tmpl.pin_first_track + 1});

    // the stub must end below the top rail track, and the pin must stay inside the cell
    Cell moved = cell;
    moved.pins[0].track = tmpl.track_count - 1 - tmpl.pin_tracks;
    CHECK_NOTHROW(place(tmpl, moved));
    moved.pins[0].track += 1;
    CHECK_THAT(error_of([&] { place(tmpl, moved); }),
               ContainsSubstring("unit_pin_half.sym:4: pin A: track 6 leaves no room for 2 stub tracks below the top rail"));
    moved = cell;
    moved.pins[1].half_column = 2 * placement.sites - 2 * tmpl.edge_sites - 2;
    CHECK_NOTHROW(place(tmpl, moved));
    moved.pins[1].half_column += 1;
    CHECK_THAT(error_of([&] { place(tmpl, moved); }),
               ContainsSubstring("unit_pin_half.sym:10: pin Y: column outside the cell"));
}

TEST_CASE("pin columns off the half-column grid and pin tracks below 1 are refused with file and line") {
    const std::pair<const char*, const char*> cases[] = {
        {"unit_pin_quarter",
         "unit_pin_quarter.sym:12: pin Y: column must be a whole number (gate) or end in .5 (diffusion)"},
        {"unit_pin_track_0", "unit_pin_track_0.sym:8: pin.track: 0 is below 1"},
        {"unit_pin_track_text", "unit_pin_track_text.sym:8: pin.track: not an integer"},
    };
    for (const auto& [name, message] : cases) {
        std::string text = error_of([&] { load_cell(path(std::string("tests/cases/") + name + ".sym")); });
        INFO(name);
        CHECK_THAT(text, ContainsSubstring(message));
    }
}

TEST_CASE("a template's own column order gives that template its rows and pin places, and no other") {
    Cell cell = load_cell(path("tests/cases/unit_order.sym"));
    REQUIRE(cell.orders.count("t272") == 1);
    CHECK(cell.rows_line == 34);

    Cell own = cell.for_template("t272");
    CHECK(own.p_row == std::vector<std::string>{"-", "MP", "-", "-"});
    CHECK(own.n_row == std::vector<std::string>{"-", "MN", "-", "-"});
    CHECK(own.rows_line == 38);
    REQUIRE(own.pins.size() == 2);
    CHECK(own.pins[0].half_column == 2);
    CHECK(own.pins[0].track == 2);
    CHECK(own.pins[1].half_column == 5);
    CHECK(own.pins[1].track == -1);
    // from track 2 the stub of A leaves VGND and Y no licon enclosure, so it is placed one track higher here
    own.pins[0].track = 3;
    Placement placement = place(t272(), own);
    REQUIRE(placement.gates.size() == 1);
    CHECK(placement.gates[0].column == 5);

    Cell other = cell.for_template("t333");
    CHECK(other.p_row == std::vector<std::string>{"MP", "-", "-", "-"});
    CHECK(other.n_row == std::vector<std::string>{"MN", "-", "-", "-"});
    CHECK(other.rows_line == 34);
    CHECK(other.pins[0].half_column == 0);
    CHECK(other.pins[0].track == -1);
    CHECK(other.pins[1].half_column == 1);
    CHECK(other.pins[1].track == -1);
}

TEST_CASE("a template's own column order is refused with file and line when it is wrong") {
    const std::pair<const char*, const char*> cases[] = {
        {"unit_order_pin", "unit_order_pin.sym:41: columns.t272.pins.Z: no such pin"},
        {"unit_order_device", "unit_order_device.sym:38: device MP: missing from columns.t272"},
        {"unit_order_shared", "unit_order_shared.sym:41: columns.t272.pins.Y: column 1 already holds pin A"},
        {"unit_order_far", "unit_order_far.sym:41: columns.t272.pins.A: column 2.5 is outside the cell, whose pins "
                           "stand on columns -1 to 2 in the rows of [columns.t272]"},
        {"unit_order_rows", "unit_order_rows.sym:38: columns.t272.n: missing"},
        {"unit_order_pin_text",
         "unit_order_pin_text.sym:41: columns.t272.pins.A: not a column or a table of column and track"},
        {"unit_order_value", "unit_order_value.sym:37: columns.t272: unknown key"},
        {"unit_order_key", "unit_order_key.sym:41: columns.t272.pin: unknown key"},
        {"unit_order_pin_key", "unit_order_pin_key.sym:41: columns.t272.pins.A.trak: unknown key"},
    };
    for (const auto& [name, message] : cases) {
        std::string text = error_of([&] { load_cell(path(std::string("tests/cases/") + name + ".sym")); });
        INFO(name);
        CHECK_THAT(text, ContainsSubstring(message));
    }

    // an order for a name that is no template beside the one in use; one for the other template is fine
    Cell misspelt = load_cell(path("tests/cases/unit_order_template.sym"));
    for (const char* name : {"t272", "t333"}) {
        std::string file = path(std::string("templates/") + name + ".toml");
        CHECK_THAT(error_of([&] { misspelt.check_orders(file); }),
                   EndsWith("unit_order_template.sym:38: columns.t727: no template t727 beside " + file));
    }
    CHECK_NOTHROW(load_cell(path("tests/cases/unit_order.sym")).check_orders(path("templates/t333.toml")));
    // the rule file sits beside the templates but is none
    Cell rules = misspelt;
    rules.orders = {{"sky130_rules", misspelt.orders.at("t727")}};
    CHECK_THAT(error_of([&] { rules.check_orders(path("templates/t272.toml")); }),
               ContainsSubstring("columns.sky130_rules: no template sky130_rules beside"));
    // a garbled file of that name is no template either, and says why
    std::filesystem::path beside = edited_template("t272.toml", "route_passes", "199");
    std::ofstream(beside.parent_path() / "t727.toml") << "name = \"t727\"\n[tracks\n";
    CHECK_THAT(error_of([&] { misspelt.check_orders(beside.string()); }), ContainsSubstring("t727.toml:2: syntax"));
    Built built;
    CHECK_THAT(error_of([&] { build(t272(), misspelt, built); }), ContainsSubstring("columns.t727: no template t727"));

    // a pin moved onto a column that another pin keeps is found when the order is taken
    Cell moved = load_cell(path("tests/cases/unit_order_moved.sym"));
    CHECK_NOTHROW(moved.for_template("t333"));
    std::string text = error_of([&] { moved.for_template("t272"); });
    CHECK_THAT(text, ContainsSubstring("unit_order_moved.sym:38: columns.t272: pins A and Y share a column"));
}

TEST_CASE("a missing row of a template's own order names its table") {
    std::string text = error_of([] { load_cell(path("tests/cases/unit_order_rows.sym")); });
    CHECK_THAT(text, ContainsSubstring("unit_order_rows.sym:38: columns.t272.n: missing"));
}
