// Template rule table
#pragma once

#include "geometry.hpp"

#include <map>
#include <string>
#include <vector>

namespace kudu {

struct LayerRules {
    Coord poly_width, poly_space, poly_endcap, poly_diff_space, diff_past_poly;
    Coord diff_width, diff_space;
    Coord nfet_width_min, pfet_width_min, gate_length_min;
    Coord licon, licon_space, diff_licon_enclosure, diff_licon_enclosure_one;
    Coord licon_gate_space, poly_licon_enclosure, poly_licon_enclosure_one;
    Coord poly_contact_diff_space;   // licon.14
    Coord poly_contact_pdiff_space;  // licon.9 with psdm.5a, as Magic's full rules check it
    Coord tap_licon_enclosure_one;
    Coord npc_enclosure, npc_space;
    Coord li_width, li_space, li_licon_enclosure_one;
    Coord mcon, mcon_space;
    Coord met1_width, met1_space, met1_mcon_enclosure, met1_mcon_enclosure_one;
    Coord nwell_pdiff_enclosure, nwell_ndiff_space, nwell_tap_enclosure;
    Coord implant_enclosure, implant_space, implant_width;
    Coord hvtp_width, hvtp_space, hvtp_gate_space;  // hvtp.1, hvtp.2, hvtp.4
    double li_area_min, met1_area_min;  // um2
    Coord special_nfet_below;           // nfets narrower than this use the special model
};

struct Template {
    std::string name, file, site;
    Coord site_width, height, gate_pitch;
    int edge_sites, break_sites, route_passes;
    int widen_sites;  // free columns that the tool may add, one at a time, to a cell that does not route

    Coord track_offset, track_pitch;
    int track_count;
    int pin_first_track, pin_tracks;
    Coord contact_step;  // vertical grid of poly contact heights, finer than the tracks

    Coord n_bottom, n_width_max, p_top, p_width_max;
    Coord nwell_bottom, nwell_top, nwell_extend;
    Coord rail_implant;  // implant of the rail band, past the cell edge
    // hvtp from hvtp.4 above the P row to the top of the rail implant, and at each side a piece this wide
    // from this far below the VPWR edge; 0 for none
    Coord hvtp_side;
    Coord nsdm_side;  // nsdm top next to the cell sides, where no diffusion is; 0 for none
    Coord rail_met1_width, rail_li_width, rail_mcon_pitch;

    LayerRules rules;
    std::map<std::string, std::string> magic;  // our role -> Magic layer name
    std::string nfet_model, special_nfet_model, pfet_model;

    Coord track_y(int track) const { return track_offset + track * track_pitch; }
    Coord n_implant_top() const { return n_top_max() + rules.implant_enclosure; }
    Coord p_implant_bottom() const { return p_bottom_min() - rules.implant_enclosure; }
    Coord half_pitch() const { return gate_pitch / 2; }
    Coord n_top_max() const { return n_bottom + n_width_max; }
    Coord p_bottom_min() const { return p_top - p_width_max; }
    Coord hvtp_bottom() const { return p_top + rules.hvtp_gate_space; }
    Coord hvtp_top() const { return height + rail_implant; }
    // the nearest gate edge to a cell side, and the nsdm step that keeps nsd.5a at the strip ends
    Coord gate_from_side() const { return edge_sites * gate_pitch + gate_pitch / 2 - rules.poly_width / 2; }
    Coord nsdm_step() const { return edge_sites * gate_pitch - strip_end() - rules.implant_enclosure; }
    Coord poly_pad_width() const { return rules.licon + 2 * rules.poly_licon_enclosure; }
    Coord poly_pad_height() const { return rules.licon + 2 * rules.poly_licon_enclosure_one; }
    // lowest and highest licon centre of a poly contact between the widest strips
    Coord contact_low() const;
    Coord contact_high() const;
    // strip-end contacts take licon.5c along the strip, because the row side may only give licon.5a
    Coord strip_end() const { return rules.licon / 2 + rules.diff_licon_enclosure_one; }
    // Contact rows that fit a strip from bottom to top
    std::vector<int> contact_tracks(Coord bottom, Coord top) const;
    const std::string& layer(const std::string& role) const;
};

Template load_template(const std::string& path);

}  // namespace kudu
