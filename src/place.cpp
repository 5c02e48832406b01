#include "place.hpp"

#include <algorithm>
#include <array>
#include <sstream>

namespace kudu {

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
        if (!gate.n_net.empty() && !gate.p_net.empty() && gate.n_net != gate.p_net)
            fail(cell, cell.rows_line, "columns",
                 "gate column " + std::to_string((column - 1) / 2 - tmpl.edge_sites) + " has N gate " + gate.n_net +
                     " and P gate " + gate.p_net + "; template " + tmpl.name + " has one poly contact row");
        if (gate.n_length && gate.p_length && gate.n_length != gate.p_length)
            fail(cell, cell.rows_line, "columns",
                 "gate column " + std::to_string((column - 1) / 2 - tmpl.edge_sites) + " mixes gate lengths");
        placement.gates.push_back(gate);
    }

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
        int column = gate_column(pin.column);
        if (column < 1 || column >= placement.half_columns)
            fail(cell, pin.line, "pin " + pin.name, "column outside the cell");
        PinStub stub{pin.name, pin.direction, column, {}};
        for (int i = 0; i < tmpl.pin_tracks; ++i) stub.tracks.push_back(tmpl.pin_first_track + i);
        placement.pins.push_back(stub);
    }
    return placement;
}

}  // namespace kudu
