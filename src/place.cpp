#include "place.hpp"

#include <algorithm>
#include <array>
#include <limits>
#include <set>
#include <sstream>

namespace kudu {

bool contacts_clash(const LayerRules& rules, const ContactOption& a, const ContactOption& b, bool same_net) {
    if (closer_than(a.shape.licon, b.shape.licon, rules.licon_space)) return true;
    if (same_net) return false;
    return closer_than(a.shape.poly, b.shape.poly, rules.poly_space) || closer_than(a.shape.li, b.shape.li, rules.li_space);
}

namespace {

[[noreturn]] void fail(const Cell& cell, int line, const std::string& item, const std::string& text) {
    throw InputError(cell.file + ":" + std::to_string(line) + ": " + item + ": " + text);
}

// Orient each finger so that neighbours share a diffusion net; the first solution with sources leftmost wins
std::vector<std::string> orient(const Cell& cell, const std::vector<const Device*>& fingers) {
    size_t count = fingers.size();
    // reach[i][o]: finger i with orientation o (0: source left) can follow the fingers before it
    std::vector<std::array<bool, 2>> reach(count, {false, false});
    std::vector<std::array<int, 2>> from(count, {-1, -1});
    auto left = [&](size_t i, int o) { return o == 0 ? fingers[i]->source : fingers[i]->drain; };
    auto right = [&](size_t i, int o) { return o == 0 ? fingers[i]->drain : fingers[i]->source; };
    reach[0] = {true, true};
    for (size_t i = 1; i < count; ++i)
        for (int o = 0; o < 2; ++o)
            for (int p = 0; p < 2; ++p)
                if (reach[i - 1][p] && right(i - 1, p) == left(i, o) && !reach[i][o]) {
                    reach[i][o] = true;
                    from[i][o] = p;
                }
    int last = reach[count - 1][0] ? 0 : (reach[count - 1][1] ? 1 : -1);
    if (last < 0) {
        for (size_t i = 1; i < count; ++i)
            if (!reach[i][0] && !reach[i][1])
                fail(cell, cell.rows_line, "columns",
                     "fingers " + fingers[i - 1]->name + " and " + fingers[i]->name +
                         " share no diffusion net; put a break between them");
    }
    std::vector<int> orientation(count);
    orientation[count - 1] = last;
    for (size_t i = count - 1; i > 0; --i) orientation[i - 1] = from[i][orientation[i]];
    std::vector<std::string> nets{left(0, orientation[0])};
    for (size_t i = 0; i < count; ++i) nets.push_back(right(i, orientation[i]));
    return nets;
}

int token_of(const Template& tmpl, int column) { return (column - 1) / 2 - tmpl.edge_sites; }

}  // namespace

std::string column_text(const Template& tmpl, int half_column) {
    return decimal((half_column - 2 * tmpl.edge_sites - 1) / 2.0);
}

std::string stub_blame(const Placement& placement, const std::vector<size_t>& pins) {
    const PinStub& stub = placement.pins[pins.front()];
    std::string text = "its stub on column " + column_text(*placement.tmpl, stub.column) + ", tracks " +
                       std::to_string(stub.tracks.front()) + " to " + std::to_string(stub.tracks.back());
    for (size_t i = 1; i < pins.size(); ++i) text += ", with the stub of pin " + placement.pins[pins[i]].net;
    return text;
}

namespace {

// Poly contacts
// Every option is checked here against what is drawn whatever the routing: diffusion, the poly of the
// other parts and the rails. Clashes between options are left to the grid's halos.
class ContactMaker {
public:
    ContactMaker(const Placement& placement) : p_(placement), t_(*placement.tmpl), r_(placement.tmpl->rules) {}

    std::vector<ContactOption> options(const GatePart& part, size_t index, int column) const {
        std::vector<ContactOption> found;
        Coord pitch_room = t_.gate_pitch - t_.poly_pad_width() - r_.poly_space;
        for (bool turned : {false, true}) {
            Coord pad_w = turned ? t_.poly_pad_height() : t_.poly_pad_width();
            Coord pad_h = turned ? t_.poly_pad_width() : t_.poly_pad_height();
            // pads side by side clash on a narrow pitch, so they may move off the gate as far as poly.2 allows
            std::vector<Coord> offsets{0};
            if (pitch_room < 0) {
                Coord room = t_.gate_pitch - pad_w / 2 - gate_width(part) / 2 - r_.poly_space;
                if (room >= 2) offsets = {0, -room, room};
            }
            for (Coord offset : offsets) {
                std::vector<Coord> heights;
                for (Coord y = t_.n_bottom; y <= t_.p_top; ++y)
                    if (pad_fits(part, index, column, y, pad_w, pad_h, offset)) heights.push_back(y);
                if (heights.empty()) continue;
                std::vector<Coord> kept;
                for (Coord y : heights)
                    if (y == heights.front() || y == heights.back() || y % t_.contact_step == 0) kept.push_back(y);
                for (Coord y : kept) add_options(part, column, y, turned, offset, found);
            }
        }
        return found;
    }

private:
    Coord gate_width(const GatePart& part) const {
        for (const Gate& gate : p_.gates)
            if (gate.column == part.column) return std::max({gate.n_length, gate.p_length, r_.poly_width});
        return r_.poly_width;
    }

    const Strip* own_strip(const GatePart& part) const {
        for (const Gate& gate : p_.gates)
            if (gate.column == part.column) return part.row == DeviceType::Nfet ? gate.n_strip : gate.p_strip;
        return nullptr;
    }

    // Poly from the gate's own poly to the pad; the first piece touches the part's own strip
    std::vector<Rect> joining_poly(const GatePart& part, int column, Coord y) const {
        const Strip* strip = own_strip(part);
        Coord x = p_.x(part.column), half = gate_width(part) / 2, wire = r_.poly_width / 2;
        std::vector<Rect> pieces;
        if (part.whole || !strip) return pieces;
        bool n_row = part.row == DeviceType::Nfet;
        if (column == part.column) {
            Coord edge = n_row ? strip->top : strip->bottom;
            pieces.push_back(Rect{x - half, std::min(edge, y), x + half, std::max(edge, y)});
            return pieces;
        }
        // jog: along the strip edge at poly.4, across to the free column, then to the pad
        Coord bend = n_row ? strip->top + r_.poly_diff_space + wire : strip->bottom - r_.poly_diff_space - wire;
        Coord other = p_.x(column);
        pieces.push_back(n_row ? Rect{x - half, strip->top, x + half, bend + wire}
                               : Rect{x - half, bend - wire, x + half, strip->bottom});
        pieces.push_back(Rect{std::min(x, other) - wire, bend - wire, std::max(x, other) + wire, bend + wire});
        pieces.push_back(Rect{other - wire, std::min(y, bend) - wire, other + wire, std::max(y, bend) + wire});
        return pieces;
    }

    bool pad_fits(const GatePart& part, size_t index, int column, Coord y, Coord pad_w, Coord pad_h,
                  Coord offset) const {
        Coord x = p_.x(column) + offset;
        Rect licon = centred(x, y, r_.licon, r_.licon);
        Rect pad = centred(x, y, pad_w, pad_h);
        if (pad.x1 < (r_.poly_space + 1) / 2 || pad.x2 > p_.width - (r_.poly_space + 1) / 2) return false;
        Coord li_reach = r_.licon / 2 + r_.li_licon_enclosure_one;
        if (x - li_reach < (r_.li_space + 1) / 2 || x + li_reach > p_.width - (r_.li_space + 1) / 2) return false;
        Coord rail = t_.rail_li_width / 2 + r_.li_space;
        if (y - li_reach < rail || y + li_reach > t_.height - rail) return false;

        std::vector<Rect> pieces = joining_poly(part, column, y);
        const Strip* own = own_strip(part);
        for (const Strip& strip : p_.strips) {
            bool n_row = strip.row == DeviceType::Nfet;
            Coord licon_space = n_row ? r_.poly_contact_diff_space
                                      : std::max(r_.poly_contact_diff_space, r_.poly_contact_pdiff_space);
            if (closer_than(licon, strip.area, licon_space)) return false;
            if (closer_than(pad, strip.area, r_.poly_diff_space)) return false;
            for (size_t i = 0; i < pieces.size(); ++i)
                if (!(i == 0 && &strip == own) && closer_than(pieces[i], strip.area, r_.poly_diff_space)) return false;
        }
        pieces.push_back(pad);
        for (size_t other = 0; other < p_.parts.size(); ++other)
            if (other != index && closer_than(pieces, p_.parts[other].poly, r_.poly_space)) return false;
        return true;
    }

    void add_options(const GatePart& part, int column, Coord y, bool turned, Coord offset,
                     std::vector<ContactOption>& found) const {
        Coord x = p_.x(column), pad_x = x + offset;
        Coord pad_w = turned ? t_.poly_pad_height() : t_.poly_pad_width();
        Coord pad_h = turned ? t_.poly_pad_width() : t_.poly_pad_height();
        std::vector<int> tracks;
        int below = -1, above = -1;
        for (int track = 1; track + 1 < t_.track_count; ++track) {
            if (t_.track_y(track) <= y) below = track;
            if (t_.track_y(track) >= y && above < 0) above = track;
        }
        for (int track : {below, above})
            if (track >= 0 && std::find(tracks.begin(), tracks.end(), track) == tracks.end()) tracks.push_back(track);
        Coord half = r_.li_width / 2, reach = r_.licon + 2 * r_.li_licon_enclosure_one;
        for (int track : tracks)
            for (bool across : {false, true}) {
                ContactOption option{column, pad_x, y, track, turned, across, {}};
                option.shape.licon = centred(pad_x, y, r_.licon, r_.licon);
                option.shape.poly = joining_poly(part, column, y);
                option.shape.poly.push_back(centred(pad_x, y, pad_w, pad_h));
                Coord track_y = t_.track_y(track);
                option.shape.li.push_back(Rect{x - half, std::min(y, track_y) - half, x + half, std::max(y, track_y) + half});
                option.shape.li.push_back(across ? centred(pad_x, y, reach, r_.licon) : centred(pad_x, y, r_.licon, reach));
                if (offset != 0 || across) {
                    // li1 must stay inside the cell with half a space to spare
                    Coord left = std::min(x - half, pad_x - (across ? reach : r_.licon) / 2);
                    Coord right = std::max(x + half, pad_x + (across ? reach : r_.licon) / 2);
                    if (left < (r_.li_space + 1) / 2 || right > p_.width - (r_.li_space + 1) / 2) continue;
                }
                found.push_back(option);
            }
    }

    const Placement& p_;
    const Template& t_;
    const LayerRules& r_;
};

bool any_compatible(const LayerRules& rules, const std::vector<ContactOption>& one,
                    const std::vector<ContactOption>& two) {
    for (const ContactOption& a : one)
        for (const ContactOption& b : two)
            if (!contacts_clash(rules, a, b, false)) return true;
    return false;
}

std::vector<ContactOption> extreme(const std::vector<ContactOption>& options, bool high) {
    std::vector<ContactOption> found;
    Coord best = high ? std::numeric_limits<Coord>::min() : std::numeric_limits<Coord>::max();
    for (const ContactOption& option : options) best = high ? std::max(best, option.y) : std::min(best, option.y);
    for (const ContactOption& option : options)
        if (option.y == best) found.push_back(option);
    return found;
}
std::vector<ContactOption> lowest(const std::vector<ContactOption>& options) { return extreme(options, false); }
std::vector<ContactOption> highest(const std::vector<ContactOption>& options) { return extreme(options, true); }

// the options that leave the other part at least one of the given heights
std::vector<ContactOption> leaving(const LayerRules& rules, const std::vector<ContactOption>& options,
                                   const std::vector<ContactOption>& other) {
    std::vector<ContactOption> kept;
    for (const ContactOption& option : options)
        if (any_compatible(rules, {option}, other)) kept.push_back(option);
    return kept;
}

void make_parts(Placement& placement) {
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    const Cell& cell = *placement.cell;

    // fixed poly of every part
    for (const Gate& gate : placement.gates) {
        Coord x = placement.x(gate.column);
        Coord half = std::max({gate.n_length, gate.p_length, rules.poly_width}) / 2;
        auto over = [&](const Strip* strip) {
            return Rect{x - half, strip->bottom - rules.poly_endcap, x + half, strip->top + rules.poly_endcap};
        };
        if (gate.n_strip && gate.p_strip && !gate.split()) {
            GatePart part{gate.column, DeviceType::Nfet, true, gate.n_net, {}, {}, -1, Level::Any};
            part.poly.push_back(Rect{x - half, gate.n_strip->bottom - rules.poly_endcap, x + half,
                                     gate.p_strip->top + rules.poly_endcap});
            placement.parts.push_back(part);
            continue;
        }
        if (gate.n_strip)
            placement.parts.push_back(GatePart{gate.column, DeviceType::Nfet, false, gate.n_net, {over(gate.n_strip)}, {}, -1, Level::Any});
        if (gate.p_strip)
            placement.parts.push_back(GatePart{gate.column, DeviceType::Pfet, false, gate.p_net, {over(gate.p_strip)}, {}, -1, Level::Any});
    }

    ContactMaker maker(placement);
    for (size_t i = 0; i < placement.parts.size(); ++i)
        placement.parts[i].options = maker.options(placement.parts[i], i, placement.parts[i].column);

    // split columns stack both contacts, or one of them jogs into a free gate column beside
    std::set<int> taken;
    for (const Gate& gate : placement.gates) taken.insert(gate.column);
    for (const Gate& gate : placement.gates) {
        if (!gate.split()) continue;
        size_t n = 0, p = 0;
        for (size_t i = 0; i < placement.parts.size(); ++i)
            if (placement.parts[i].column == gate.column) (placement.parts[i].row == DeviceType::Nfet ? n : p) = i;
        if (any_compatible(rules, placement.parts[n].options, placement.parts[p].options)) continue;
        bool done = false;
        for (size_t moving : {p, n}) {
            size_t staying = moving == p ? n : p;
            for (int column : {gate.column + 2, gate.column - 2}) {
                if (column < 1 || column >= placement.half_columns || taken.count(column)) continue;
                std::vector<ContactOption> jogs = maker.options(placement.parts[moving], moving, column);
                if (!any_compatible(rules, placement.parts[staying].options, jogs)) continue;
                placement.parts[moving].options = jogs;
                placement.parts[moving].jog_column = column;
                taken.insert(column);
                done = true;
                break;
            }
            if (done) break;
        }
        if (!done)
            fail(cell, cell.rows_line, "columns",
                 "gate column " + std::to_string(token_of(tmpl, gate.column)) + ": the contacts of " + gate.n_net +
                     " and " + gate.p_net + " do not stack between the rows, and no free gate column beside it takes a jog");
    }
    for (const GatePart& part : placement.parts)
        if (part.options.empty())
            fail(cell, cell.rows_line, "columns",
                 "gate column " + std::to_string(token_of(tmpl, part.column)) + ": no legal poly contact for " + part.net);

    // The N half of a split column takes the low contact and the P half the high one. Each keeps only
    // heights that leave the other its extreme height, so neither can take the other's last height.
    for (const Gate& gate : placement.gates) {
        if (!gate.split()) continue;
        GatePart* n = nullptr;
        GatePart* p = nullptr;
        for (GatePart& part : placement.parts)
            if (part.column == gate.column) (part.row == DeviceType::Nfet ? n : p) = &part;
        n->level = Level::Low;
        p->level = Level::High;
        std::vector<ContactOption> n_kept = leaving(rules, n->options, highest(p->options));
        std::vector<ContactOption> p_kept = leaving(rules, p->options, lowest(n->options));
        if (!n_kept.empty() && !p_kept.empty()) {
            n->options = n_kept;
            p->options = p_kept;
        }
    }

    // Neighbouring contacted columns take alternating low and high heights where their pads can clash
    // side by side (a turned pad is the wider one), kept in the same way, so whichever is routed first
    // leaves the other a height.
    if (tmpl.gate_pitch >= std::max(tmpl.poly_pad_width(), tmpl.poly_pad_height()) + rules.poly_space) return;
    std::map<int, std::vector<size_t>> by_column;
    for (size_t i = 0; i < placement.parts.size(); ++i) by_column[placement.parts[i].column].push_back(i);
    auto single = [&](int column) -> long {
        auto found = by_column.find(column);
        return found != by_column.end() && found->second.size() == 1 ? static_cast<long>(found->second[0]) : -1;
    };
    for (auto& [column, list] : by_column) {
        long here = single(column), left = single(column - 2);
        if (here < 0) continue;
        GatePart& part = placement.parts[here];
        bool paired = left >= 0 && placement.parts[left].net != part.net && placement.parts[left].level != Level::Any;
        if (paired) part.level = placement.parts[left].level == Level::Low ? Level::High : Level::Low;
        else {
            long right = single(column + 2);
            if (right >= 0 && placement.parts[right].net != part.net) part.level = Level::Low;
        }
    }
    std::vector<std::vector<ContactOption>> original;
    for (const GatePart& part : placement.parts) original.push_back(part.options);
    for (auto& [column, list] : by_column) {
        long here = single(column);
        if (here < 0 || placement.parts[here].level == Level::Any) continue;
        GatePart& part = placement.parts[here];
        std::vector<ContactOption> kept = original[here];
        for (long side : {single(column - 2), single(column + 2)}) {
            if (side < 0 || placement.parts[side].level == Level::Any || placement.parts[side].net == part.net)
                continue;
            bool low = part.level == Level::Low;
            kept = leaving(rules, kept, low ? highest(original[side]) : lowest(original[side]));
        }
        if (kept.empty()) part.level = Level::Any;
        else part.options = kept;
    }
}

}  // namespace

Placement place(const Template& tmpl, const Cell& cell) {
    const LayerRules& rules = tmpl.rules;
    Placement placement;
    placement.tmpl = &tmpl;
    placement.cell = &cell;

    int tokens = static_cast<int>(std::max(cell.p_row.size(), cell.n_row.size()));
    int sites = tokens + 2 * tmpl.edge_sites;
    if (cell.sites > 0) {
        if (tokens > 0) fail(cell, cell.rows_line, "sites", "a fixed width is only for cells without devices");
        sites = cell.sites;
    }
    placement.sites = sites;
    placement.half_columns = 2 * sites;
    placement.width = sites * tmpl.site_width;
    auto gate_column = [&](int token) { return 2 * (tmpl.edge_sites + token) + 1; };

    // strips
    for (auto [row, type] : {std::pair{&cell.n_row, DeviceType::Nfet}, std::pair{&cell.p_row, DeviceType::Pfet}}) {
        int token = 0, count = static_cast<int>(row->size());
        int previous_end = -1;
        while (token < count) {
            if ((*row)[token] == "-") {
                ++token;
                continue;
            }
            int first = token;
            std::vector<const Device*> fingers;
            while (token < count && (*row)[token] != "-") fingers.push_back(cell.device((*row)[token++]));
            if (previous_end >= 0 && first - previous_end < tmpl.break_sites)
                fail(cell, cell.rows_line, "columns",
                     "break of " + std::to_string(first - previous_end) + " site(s) before " + fingers[0]->name +
                         "; template " + tmpl.name + " needs " + std::to_string(tmpl.break_sites));
            previous_end = token;

            Strip strip;
            strip.row = type;
            strip.first_gate = gate_column(first);
            strip.last_gate = gate_column(token - 1);
            strip.fingers = fingers;
            Coord width = fingers[0]->width;
            for (const Device* device : fingers) {
                Coord limit = type == DeviceType::Nfet ? tmpl.n_width_max : tmpl.p_width_max;
                Coord least = type == DeviceType::Nfet ? rules.nfet_width_min : rules.pfet_width_min;
                const char* label = type == DeviceType::Nfet ? "N" : "P";
                if (device->width > limit)
                    fail(cell, device->line, "device " + device->name,
                         "finger of " + um(device->width) + " um does not fit the " + label + " row of template " +
                             tmpl.name + " (" + um(limit) + " um)");
                if (device->width < least)
                    fail(cell, device->line, "device " + device->name,
                         "width " + um(device->width) + " um is below the least " + um(least) + " um");
                if (device->length < rules.gate_length_min ||
                    tmpl.gate_pitch < device->length + 2 * rules.licon_gate_space + rules.licon)
                    fail(cell, device->line, "device " + device->name,
                         "length " + um(device->length) + " um does not fit the gate pitch");
                if (device->width != width)
                    fail(cell, device->line, "device " + device->name,
                         "width " + um(device->width) + " um differs from " + um(width) + " um of " +
                             fingers[0]->name + " in the same strip");
            }
            if (type == DeviceType::Nfet) {
                strip.bottom = tmpl.n_bottom;
                strip.top = tmpl.n_bottom + width;
            } else {
                strip.top = tmpl.p_top;
                strip.bottom = tmpl.p_top - width;
            }
            strip.nets = orient(cell, fingers);
            strip.area = Rect{placement.x(strip.first_gate - 1) - tmpl.strip_end(), strip.bottom,
                              placement.x(strip.last_gate + 1) + tmpl.strip_end(), strip.top};
            placement.strips.push_back(strip);
        }
    }

    // diffusion terminals and gates
    std::map<int, Gate> gates;
    for (const Strip& strip : placement.strips) {
        std::vector<int> tracks = tmpl.contact_tracks(strip.bottom, strip.top);
        if (tracks.empty())
            fail(cell, strip.fingers[0]->line, "device " + strip.fingers[0]->name, "strip holds no contact row");
        for (size_t i = 0; i < strip.nets.size(); ++i)
            placement.terminals.push_back(
                DiffTerminal{strip.row, strip.first_gate - 1 + 2 * static_cast<int>(i), strip.nets[i], tracks});
        for (size_t i = 0; i < strip.fingers.size(); ++i) {
            int column = strip.first_gate + 2 * static_cast<int>(i);
            Gate& gate = gates[column];
            gate.column = column;
            const Device* device = strip.fingers[i];
            if (strip.row == DeviceType::Nfet) {
                gate.n_net = device->gate;
                gate.n_length = device->length;
            } else {
                gate.p_net = device->gate;
                gate.p_length = device->length;
            }
        }
    }
    for (const Strip& strip : placement.strips)
        for (size_t i = 0; i < strip.fingers.size(); ++i) {
            Gate& gate = gates[strip.first_gate + 2 * static_cast<int>(i)];
            (strip.row == DeviceType::Nfet ? gate.n_strip : gate.p_strip) = &strip;
        }
    for (auto& [column, gate] : gates) {
        if (gate.n_length && gate.p_length && gate.n_length != gate.p_length)
            fail(cell, cell.rows_line, "columns", "gate column " + std::to_string(token_of(tmpl, column)) + " mixes gate lengths");
        placement.gates.push_back(gate);
    }
    make_parts(placement);

    // taps
    for (const Tap& tap : cell.taps) {
        // a tap cell puts its taps on site edges, so the tap diffusion can take licon.7 across
        int column = tokens == 0 ? 2 * tap.column : gate_column(tap.column);
        if (column < 1 || column >= placement.half_columns)
            fail(cell, tap.line, "tap", "column outside the cell");
        DiffTerminal terminal{tap.well, column, tap.well == DeviceType::Nfet ? "VGND" : "VPWR", {}, true};
        // the tap implant must clear the rail band and keep nsd.2 and psd.2 from the implants of logic cells
        Coord reach = rules.licon / 2 + rules.diff_licon_enclosure, implant = rules.implant_enclosure;
        for (int track = 1; track + 1 < tmpl.track_count; ++track) {
            Coord y = tmpl.track_y(track);
            bool fits = tap.well == DeviceType::Nfet
                            ? y - reach - implant >= tmpl.rail_implant && y + reach <= tmpl.n_top_max() &&
                                  y + reach + implant + rules.implant_space <= tmpl.p_implant_bottom()
                            : y - reach >= tmpl.nwell_bottom + rules.nwell_tap_enclosure &&
                                  y - reach - implant >= tmpl.n_implant_top() + rules.implant_space &&
                                  y + reach + implant <= tmpl.height - tmpl.rail_implant;
            if (fits) terminal.tracks.push_back(track);
        }
        if (terminal.tracks.empty()) fail(cell, tap.line, "tap", "no contact row fits");
        terminal.bottom = tmpl.track_y(terminal.tracks.front()) - reach;
        terminal.top = tmpl.track_y(terminal.tracks.back()) + reach;
        placement.terminals.push_back(terminal);
    }

    // pin stubs
    for (const Pin& pin : cell.pins) {
        int column = 2 * tmpl.edge_sites + 1 + pin.half_column;
        if (column < 1 || column >= placement.half_columns)
            fail(cell, pin.line, pin.key, "column outside the cell");
        int first = pin.track >= 0 ? pin.track : tmpl.pin_first_track;
        if (first + tmpl.pin_tracks > tmpl.track_count - 1)
            fail(cell, pin.line, pin.key,
                 "track " + std::to_string(first) + " leaves no room for " + std::to_string(tmpl.pin_tracks) +
                     " stub tracks below the top rail");
        PinStub stub{pin.name, pin.direction, column, {}};
        for (int i = 0; i < tmpl.pin_tracks; ++i) stub.tracks.push_back(first + i);
        placement.pins.push_back(stub);
    }

    // The stubs of other nets must leave every gate a poly contact and every diffusion terminal a contact row,
    // or the router finds no path and blames the victim
    std::vector<Rect> stubs;
    for (const PinStub& stub : placement.pins) {
        Coord x = placement.x(stub.column), half = rules.li_width / 2;
        stubs.push_back(Rect{x - half, tmpl.track_y(stub.tracks.front()) - half, x + half,
                             tmpl.track_y(stub.tracks.back()) + half});
    }

    // the pins whose stubs come too close to each way in; none left free is the first blocking pin's error
    auto check = [&](const std::string& net, const std::vector<std::vector<Rect>>& ways, const std::string& victim) {
        std::set<size_t> blocking;
        bool free = false;
        for (const std::vector<Rect>& way : ways) {
            bool clear = true;
            for (size_t i = 0; i < stubs.size(); ++i)
                if (placement.pins[i].net != net && closer_than(way, {stubs[i]}, rules.li_space)) {
                    blocking.insert(i);
                    clear = false;
                }
            free = free || clear;
        }
        if (free || blocking.empty()) return;
        size_t first = *blocking.begin();
        fail(cell, cell.pins[first].line, cell.pins[first].key,
             stub_blame(placement, {blocking.begin(), blocking.end()}) + ", leaves " + victim +
                 "; move the pin or put it on another track");
    };
    for (const GatePart& part : placement.parts) {
        std::vector<std::vector<Rect>> ways;
        for (const ContactOption& option : part.options) ways.push_back(option.shape.li);
        check(part.net, ways, "the gate of " + part.net + " at column " + column_text(tmpl, part.column) +
                                  " with no poly contact");
    }
    // A diffusion licon takes li.5 above and below, or left and right. A terminal whose stubs leave it only left
    // and right, beside another such terminal of another net, has no way in either.
    Coord enclosed = rules.licon + 2 * rules.li_licon_enclosure_one;
    std::vector<std::vector<Rect>> flats(placement.terminals.size());
    std::vector<std::set<size_t>> upright_blockers(placement.terminals.size());
    for (size_t t = 0; t < placement.terminals.size(); ++t) {
        const DiffTerminal& terminal = placement.terminals[t];
        if (terminal.tap) continue;
        std::vector<std::vector<Rect>> ways;
        bool upright = false;
        for (int track : terminal.tracks) {
            Coord x = placement.x(terminal.column), y = tmpl.track_y(track);
            Rect tall = centred(x, y, rules.li_width, enclosed), wide = centred(x, y, enclosed, rules.li_width);
            ways.push_back({tall});
            ways.push_back({wide});
            bool tall_clear = true, wide_clear = true;
            for (size_t i = 0; i < stubs.size(); ++i) {
                if (placement.pins[i].net == terminal.net) continue;
                if (closer_than(tall, stubs[i], rules.li_space)) {
                    tall_clear = false;
                    upright_blockers[t].insert(i);
                }
                wide_clear = wide_clear && !closer_than(wide, stubs[i], rules.li_space);
            }
            upright = upright || tall_clear;
            if (!tall_clear && wide_clear) flats[t].push_back(wide);
        }
        check(terminal.net, ways, "the diffusion of " + terminal.net + " at column " +
                                      column_text(tmpl, terminal.column) + " with no contact");
        if (upright) flats[t].clear();
    }
    for (size_t t = 0; t < placement.terminals.size(); ++t)
        for (size_t u = 0; u < t; ++u) {
            const DiffTerminal& one = placement.terminals[t];
            const DiffTerminal& two = placement.terminals[u];
            if (flats[t].empty() || flats[u].empty() || one.net == two.net) continue;
            bool apart = false;
            for (const Rect& a : flats[t])
                for (const Rect& b : flats[u]) apart = apart || !closer_than(a, b, rules.li_space);
            if (apart) continue;
            std::set<size_t> blocking = upright_blockers[t];
            blocking.insert(upright_blockers[u].begin(), upright_blockers[u].end());
            size_t first = *blocking.begin();
            fail(cell, cell.pins[first].line, cell.pins[first].key,
                 stub_blame(placement, {blocking.begin(), blocking.end()}) + ", leaves the licons of " + two.net + " at column " + column_text(tmpl, two.column) + " and " +
                     one.net + " at column " + column_text(tmpl, one.column) +
                     " only their li.5 enclosure left and right, where the two meet; move the pin or put it on "
                     "another track");
        }
    // two stubs under li.3, most often on neighbouring half columns
    for (size_t i = 0; i < stubs.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (closer_than(stubs[i], stubs[j], rules.li_space))
                fail(cell, cell.pins[i].line, cell.pins[i].key,
                     stub_blame(placement, {i}) + ", is closer than " + um(rules.li_space) +
                         " um (li.3) to the stub of pin " + cell.pins[j].name + " on column " +
                         column_text(tmpl, placement.pins[j].column) +
                         "; keep a column between them or put one on other tracks");
    return placement;
}

}  // namespace kudu
