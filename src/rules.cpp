#include "rules.hpp"
#include "toml_read.hpp"

#include <algorithm>
#include <filesystem>
#include <sstream>

namespace kudu {

std::vector<int> Template::contact_tracks(Coord bottom, Coord top) const {
    std::vector<int> found;
    Coord half = rules.licon / 2;
    for (int track = 1; track + 1 < track_count; ++track) {
        Coord y = track_y(track);
        Coord below = y - half - bottom, above = top - (y + half);
        if (below < rules.diff_licon_enclosure || above < rules.diff_licon_enclosure) continue;
        // strip-end contacts have only licon.5a across the strip, so licon.5c is taken here
        if (below < rules.diff_licon_enclosure_one && above < rules.diff_licon_enclosure_one) continue;
        found.push_back(track);
    }
    return found;
}

Coord Template::contact_low() const {
    return n_top_max() + std::max(rules.poly_contact_diff_space + rules.licon / 2,
                                  rules.poly_diff_space + poly_pad_width() / 2);
}

Coord Template::contact_high() const {
    return p_bottom_min() - std::max(std::max(rules.poly_contact_diff_space, rules.poly_contact_pdiff_space) + rules.licon / 2,
                                     rules.poly_diff_space + poly_pad_width() / 2);
}

const std::string& Template::layer(const std::string& role) const {
    auto found = magic.find(role);
    if (found == magic.end()) throw InputError(file + ": magic." + role + ": missing");
    return found->second;
}

namespace {

// Template limits that keep one cell's run bounded: passes, widenings and contact heights
constexpr int kMostRoutePasses = 400;
constexpr int kMostWidenSites = 4;
constexpr int kMostSites = 4;  // edge_sites and break_sites
constexpr int kMostTracks = 16;
constexpr Coord kLeastContactStep = static_cast<Coord>(0.025 * kUnitsPerMicron);

// Derived rules: every number the generator relies on is checked against the layer rules here. Each check
// names the template key that it holds against.
void validate(const Template& t, const toml::table& root) {
    const LayerRules& r = t.rules;
    auto require = [&](bool holds, const std::string& key, const std::string& text) {
        if (holds) return;
        const toml::node* node = root.at_path(key).node();
        fail_at(t.file, node ? node : &root, key, text);
    };

    // track grid
    require(t.track_y(t.track_count - 1) + t.track_pitch - t.height == t.track_offset, "tracks.count",
            "tracks at offset " + um(t.track_offset) + " and pitch " + um(t.track_pitch) +
                " are not symmetric about the row (height " + um(t.height) + ")");
    require(t.track_pitch >= r.li_width + r.li_space, "tracks.pitch", "track pitch is below the li1 pitch");
    require(t.track_pitch >= r.met1_width + r.met1_space, "tracks.pitch", "track pitch is below the met1 pitch");
    require(t.contact_step >= kLeastContactStep, "tracks.contact_step",
            um(t.contact_step) + " is below " + um(kLeastContactStep) +
                ", which would multiply the poly contact heights the router weighs");
    require(t.contact_step < t.track_pitch, "tracks.contact_step",
            um(t.contact_step) + " is not below the track pitch " + um(t.track_pitch));
    require(t.pin_first_track >= 1, "tracks.pin_first", "pin tracks start at track 1 or above, clear of the VGND rail");
    require(t.pin_first_track + t.pin_tracks <= t.track_count - 1, "tracks.pin_count",
            std::to_string(t.pin_tracks) + " pin tracks from track " + std::to_string(t.pin_first_track) +
                " reach past track " + std::to_string(t.track_count - 2) + ", under the VPWR rail");
    Coord rail_li_top = t.rail_li_width / 2;
    require(t.track_y(1) - r.li_width / 2 - rail_li_top >= r.li_space, "tracks.offset",
            "track 1 is too close to the li1 rail");
    Coord pad = r.mcon + 2 * r.met1_mcon_enclosure;
    require(t.track_y(1) - pad / 2 - t.rail_met1_width / 2 >= r.met1_space, "tracks.offset",
            "a via on track 1 is too close to the met1 rail");
    require(t.rail_mcon_pitch >= r.mcon + r.mcon_space, "rails.mcon_pitch",
            um(t.rail_mcon_pitch) + " is below the mcon pitch " + um(r.mcon + r.mcon_space) + " (ct.1, ct.2)");

    // columns
    Coord contacted = r.poly_width + 2 * r.licon_gate_space + r.licon;
    require(t.gate_pitch >= contacted, "gate_pitch",
            "gate_pitch " + um(t.gate_pitch) + " is below the contacted pitch " + um(contacted));
    require(t.site_width == t.gate_pitch, "site_width", "one gate column a site needs site_width == gate_pitch");
    Coord gap = t.break_sites * t.gate_pitch - 2 * t.strip_end();
    require(gap >= r.diff_space, "break_sites",
            "a break of " + std::to_string(t.break_sites) + " sites leaves " + um(gap) + " of diffusion gap, below " +
                um(r.diff_space));
    Coord shorter = (t.break_sites - 1) * t.gate_pitch - 2 * t.strip_end();
    require(shorter < r.diff_space, "break_sites", "break_sites is larger than the diffusion spacing needs");
    require(t.edge_sites * t.gate_pitch - t.strip_end() >= (r.diff_space + 1) / 2, "edge_sites",
            "edge_sites leaves diffusion closer to the cell side than half of the diffusion spacing");

    // rows and well
    require(t.n_width_max >= r.nfet_width_min, "rows.n_width_max", "the N row is narrower than the smallest nfet");
    require(t.p_width_max >= r.pfet_width_min, "rows.p_width_max", "the P row is narrower than the smallest pfet");
    // the turned pad is the shorter one, so it sets the least room
    const toml::node* n_width = root.at_path("rows.n_width_max").node();
    require(t.contact_low() <= t.contact_high(), "rows.p_width_max",
            "with rows.n_width_max" + std::string(n_width ? " (line " + std::to_string(n_width->source().begin.line) + ")" : "") +
                ", no poly contact fits between the widest N and P strips (licon.14, licon.9 with psdm.5a, poly.4)");
    require(!t.contact_tracks(t.n_bottom, t.n_bottom + r.nfet_width_min).empty(), "rows.n_bottom",
            "the narrowest N strip holds no contact row among tracks 1 to " + std::to_string(t.track_count - 2));
    require(!t.contact_tracks(t.p_top - r.pfet_width_min, t.p_top).empty(), "rows.p_top",
            "the narrowest P strip holds no contact row among tracks 1 to " + std::to_string(t.track_count - 2));
    require(t.nwell_bottom - t.n_top_max() >= r.nwell_ndiff_space, "well.nwell_bottom",
            "widest N strip is too close to the nwell");
    require(t.p_bottom_min() - t.nwell_bottom >= r.nwell_pdiff_enclosure, "well.nwell_bottom",
            "widest P strip is not enclosed by the nwell");
    require(2 * t.rail_implant >= r.implant_width, "well.rail_implant", "the rail implant band is narrower than nsdm.1");
    // hvtp along the VPWR edge, clear of our pfets, so it meets the hvtp of hd cells beside and across the rail
    if (t.hvtp_side > 0) {
        require(t.hvtp_side >= r.hvtp_width, "well.hvtp_side",
                um(t.hvtp_side) + " is below hvtp.1's " + um(r.hvtp_width) +
                    ", which a side piece needs along the side and across it");
        require(t.gate_from_side() - t.hvtp_side >= r.hvtp_gate_space, "well.hvtp_side",
                "the side pieces come " + um(t.gate_from_side() - t.hvtp_side) +
                    " from the nearest gate, short of hvtp.4's " + um(r.hvtp_gate_space));
        require(t.height - t.hvtp_side >= t.p_top, "well.hvtp_side", "the side pieces reach down into the P row");
        Coord gap = (2 * t.edge_sites + 1) * t.gate_pitch - 2 * t.hvtp_side;
        require(gap >= r.hvtp_space, "well.hvtp_side",
                "the side pieces of a cell with one gate column are " + um(gap) + " apart, below hvtp.2's " +
                    um(r.hvtp_space));
        Coord band = t.hvtp_top() - t.hvtp_bottom();
        require(band >= r.hvtp_width, "rows.p_top",
                "the hvtp band from hvtp.4 above the P row to the top of the rail implant is " + um(band) +
                    " tall, below hvtp.1's " + um(r.hvtp_width));
    }
    if (t.nsdm_side > 0) {
        require(t.nsdm_side <= t.n_implant_top(), "well.nsdm_side",
                um(t.nsdm_side) + " is above the nsdm top " + um(t.n_implant_top()) + " of the widest N strip");
        require(t.nsdm_side + t.rail_implant >= r.implant_width, "well.nsdm_side",
                "the nsdm at the sides is narrower than nsd.1");
        require(t.nsdm_step() > 0, "well.nsdm_side", "the strip ends leave no room for a lower nsdm at the sides");
    }
}

// The shared rule file, resolved beside the template. It holds [rules], [models] and [magic] and nothing
// else, and the template may not give them again.
const char* const kRuleTables[] = {"rules", "models", "magic"};

toml::table load_rule_file(const std::string& path, const toml::table& root, std::string& rules_path) {
    const toml::node* include = root.get("include");
    if (!include) return root;
    auto name = include->value<std::string>();
    if (!name) fail_at(path, include, "include", "not a string");
    rules_path = (std::filesystem::path(path).parent_path() / *name).lexically_normal().string();
    toml::table rules = parse_toml(rules_path);
    for (const auto& [key, value] : rules) {
        std::string text(key.str());
        if (std::find(std::begin(kRuleTables), std::end(kRuleTables), text) == std::end(kRuleTables))
            fail_at(rules_path, &value, text, "an included rule file holds only [rules], [models] and [magic]");
        if (const toml::node* again = root.get(text))
            fail_at(path, again, text, "already given in " + rules_path);
    }
    return rules;
}

void read_rules(Template& t, const TableReader& top) {
    TableReader rules = top.sub("rules");
    LayerRules& r = t.rules;
    const std::pair<const char*, Coord LayerRules::*> lengths[] = {
        {"poly_width", &LayerRules::poly_width},
        {"poly_space", &LayerRules::poly_space},
        {"poly_endcap", &LayerRules::poly_endcap},
        {"poly_diff_space", &LayerRules::poly_diff_space},
        {"diff_past_poly", &LayerRules::diff_past_poly},
        {"diff_width", &LayerRules::diff_width},
        {"diff_space", &LayerRules::diff_space},
        {"nfet_width_min", &LayerRules::nfet_width_min},
        {"pfet_width_min", &LayerRules::pfet_width_min},
        {"gate_length_min", &LayerRules::gate_length_min},
        {"licon", &LayerRules::licon},
        {"licon_space", &LayerRules::licon_space},
        {"diff_licon_enclosure", &LayerRules::diff_licon_enclosure},
        {"diff_licon_enclosure_one", &LayerRules::diff_licon_enclosure_one},
        {"licon_gate_space", &LayerRules::licon_gate_space},
        {"poly_licon_enclosure", &LayerRules::poly_licon_enclosure},
        {"poly_licon_enclosure_one", &LayerRules::poly_licon_enclosure_one},
        {"poly_contact_diff_space", &LayerRules::poly_contact_diff_space},
        {"poly_contact_pdiff_space", &LayerRules::poly_contact_pdiff_space},
        {"tap_licon_enclosure_one", &LayerRules::tap_licon_enclosure_one},
        {"npc_enclosure", &LayerRules::npc_enclosure},
        {"npc_space", &LayerRules::npc_space},
        {"li_width", &LayerRules::li_width},
        {"li_space", &LayerRules::li_space},
        {"li_licon_enclosure_one", &LayerRules::li_licon_enclosure_one},
        {"mcon", &LayerRules::mcon},
        {"mcon_space", &LayerRules::mcon_space},
        {"met1_width", &LayerRules::met1_width},
        {"met1_space", &LayerRules::met1_space},
        {"met1_mcon_enclosure", &LayerRules::met1_mcon_enclosure},
        {"met1_mcon_enclosure_one", &LayerRules::met1_mcon_enclosure_one},
        {"nwell_pdiff_enclosure", &LayerRules::nwell_pdiff_enclosure},
        {"nwell_ndiff_space", &LayerRules::nwell_ndiff_space},
        {"nwell_tap_enclosure", &LayerRules::nwell_tap_enclosure},
        {"implant_enclosure", &LayerRules::implant_enclosure},
        {"implant_space", &LayerRules::implant_space},
        {"implant_width", &LayerRules::implant_width},
        {"hvtp_width", &LayerRules::hvtp_width},
        {"hvtp_space", &LayerRules::hvtp_space},
        {"hvtp_gate_space", &LayerRules::hvtp_gate_space},
        {"special_nfet_below", &LayerRules::special_nfet_below},
    };
    for (const auto& [key, field] : lengths) r.*field = rules.length(key);
    r.li_area_min = rules.positive_number("li_area_min");
    r.met1_area_min = rules.positive_number("met1_area_min");
    rules.refuse_unread();

    TableReader models = top.sub("models");
    t.nfet_model = models.text("nfet");
    t.special_nfet_model = models.text("special_nfet");
    t.pfet_model = models.text("pfet");
    models.refuse_unread();

    TableReader magic = top.sub("magic");
    for (const auto& [key, value] : magic.table()) {
        auto name = value.value<std::string>();
        if (!name) fail_at(top.file(), &value, "magic." + std::string(key.str()), "not a string");
        t.magic[std::string(key.str())] = *name;
    }
    for (const char* role : {"ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos", "poly", "polycont", "li", "mcon",
                             "met1", "nwell", "pwell", "ptap", "ntap", "ptapc", "ntapc"})
        if (!magic.node(role)) fail_at(top.file(), &magic.table(), "magic." + std::string(role), "missing");
}

}  // namespace

Template load_template(const std::string& path) {
    toml::table root = parse_toml(path);
    TableReader top(path, root);
    Template t;
    t.file = path;
    t.name = top.name("name");
    t.site = top.name("site");
    t.site_width = top.length("site_width");
    t.height = top.length("height");
    t.gate_pitch = top.length("gate_pitch");
    t.edge_sites = top.within("edge_sites", 1, kMostSites);
    t.break_sites = top.within("break_sites", 1, kMostSites);
    t.route_passes = top.within("route_passes", 1, kMostRoutePasses);
    t.widen_sites = top.within("widen_sites", 0, kMostWidenSites);

    TableReader tracks = top.sub("tracks");
    t.track_offset = tracks.length("offset");
    t.track_pitch = tracks.length("pitch");
    t.track_count = tracks.within("count", 3, kMostTracks);
    t.contact_step = tracks.length("contact_step");
    t.pin_first_track = tracks.integer("pin_first");
    t.pin_tracks = tracks.within("pin_count", 1, kMostTracks);

    TableReader rows = top.sub("rows");
    t.n_bottom = rows.length("n_bottom");
    t.n_width_max = rows.length("n_width_max");
    t.p_top = rows.length("p_top");
    t.p_width_max = rows.length("p_width_max");

    TableReader well = top.sub("well");
    t.nwell_bottom = well.length("nwell_bottom");
    t.nwell_top = well.length("nwell_top");
    t.nwell_extend = well.length("nwell_extend");
    t.rail_implant = well.length("rail_implant");
    t.hvtp_side = well.length("hvtp_side", true);
    t.nsdm_side = well.length("nsdm_side", true);

    TableReader rails = top.sub("rails");
    t.rail_met1_width = rails.length("met1_width");
    t.rail_li_width = rails.length("li1_width");
    t.rail_mcon_pitch = rails.length("mcon_pitch");

    for (TableReader* table : {&tracks, &rows, &well, &rails}) table->refuse_unread();
    top.node("include");
    for (const char* key : kRuleTables) top.node(key);
    top.refuse_unread();

    std::string rules_path;
    toml::table rule_root = load_rule_file(path, root, rules_path);
    try {
        read_rules(t, TableReader(rules_path.empty() ? path : rules_path, rule_root));
    } catch (const InputError& error) {
        if (rules_path.empty()) throw;
        throw InputError(std::string(error.what()) + " (included by " + path + ")");
    }

    validate(t, root);
    return t;
}

}  // namespace kudu
