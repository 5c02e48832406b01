#include "layout.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <cmath>
#include <set>
#include <sstream>

namespace kudu {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;
using Set = gtl::polygon_90_set_data<int>;
using Box = gtl::rectangle_data<int>;

std::string debug_map(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing);

namespace {

Box box(const Rect& r) { return Box(int(r.x1), int(r.y1), int(r.x2), int(r.y2)); }
Rect rect(const Box& b) { return Rect{gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)}; }

Set set_of(const Rect& r) {
    Set s;
    s.insert(box(r));
    return s;
}

std::vector<Rect> rects_of(const Set& s) {
    std::vector<Box> boxes;
    s.get_rectangles(boxes);
    std::vector<Rect> out;
    for (const Box& b : boxes) out.push_back(rect(b));
    std::sort(out.begin(), out.end());
    return out;
}

bool touches(const Set& a, const Set& b) {
    Set both = a & b;
    return !both.empty();
}

// Fills same-net gaps narrower than the spacing, which would otherwise be spacing errors. A gap of
// exactly the spacing is legal and stays open, because filling it can leave a sliver below the width.
Set closed(Set s, Coord space) {
    int d = static_cast<int>((space - 1) / 2);
    s.bloat(d, d, d, d);
    s.shrink(d, d, d, d);
    return s;
}

Set bloated(Set s, Coord by) {
    int d = static_cast<int>(by);
    s.bloat(d, d, d, d);
    return s;
}

}  // namespace

std::string full_name(const Template& tmpl, const Cell& cell) { return "kudu_" + tmpl.name + "__" + cell.name; }

std::vector<NetSpec> net_specs(const Grid& grid, std::vector<VertexId>* blocked) {
    const Placement& p = *grid.placement;
    const Template& t = *p.tmpl;
    const Cell& cell = *p.cell;
    std::vector<std::string> names = cell.ports();
    names.insert(names.end(), cell.nets.begin(), cell.nets.end());
    std::vector<NetSpec> nets;
    int poly_track = t.poly_contact_track;

    for (const std::string& name : names) {
        if (name == "VPB" || name == "VNB") continue;
        NetSpec net;
        net.name = name;
        net.clock = !cell.clock.empty() && name == cell.clock;
        int rail = name == "VGND" ? 0 : (name == "VPWR" ? t.track_count - 1 : -1);
        if (rail >= 0) {
            std::vector<VertexId> nodes;
            for (int c = 1; c < p.half_columns; ++c)
                if (grid.has(Layer::Li, c, rail)) nodes.push_back(grid.at(Layer::Li, c, rail));
            net.terminals.push_back(nodes);
            net.reserved = nodes;
        }
        for (const PinStub& stub : p.pins) {
            if (stub.net != name) continue;
            std::vector<VertexId> nodes;
            for (int k : stub.tracks) {
                if (!grid.has(Layer::Li, stub.column, k))
                    throw InputError(cell.file + ": pin " + name + ": stub leaves the li1 grid");
                nodes.push_back(grid.at(Layer::Li, stub.column, k));
            }
            for (size_t i = 1; i < nodes.size(); ++i) net.fixed_edges.push_back({nodes[i - 1], nodes[i]});
            net.fixed.insert(net.fixed.end(), nodes.begin(), nodes.end());
            net.terminals.push_back(nodes);
            // keep the met1 over the stub free for the block's router
            if (blocked)
                for (int k : stub.tracks)
                    for (int c = stub.column - 1; c <= stub.column + 1; ++c)
                        for (Layer layer : {Layer::Met1, Layer::Mcon})
                            if (grid.has(layer, c, k)) blocked->push_back(grid.at(layer, c, k));
        }
        for (size_t i = 0; i < p.terminals.size(); ++i) {
            const DiffTerminal& terminal = p.terminals[i];
            if (terminal.net != name) continue;
            VertexId v = grid.diff[i];
            net.fixed.push_back(v);
            net.terminals.push_back({v});
            int first = terminal.tracks.front();
            if (grid.has(Layer::Li, terminal.column, first)) net.reserved.push_back(grid.at(Layer::Li, terminal.column, first));
        }
        for (const Gate& gate : p.gates) {
            if (gate.net() != name) continue;
            if (!grid.has(Layer::Poly, gate.column, poly_track))
                throw InputError(cell.file + ": gate of " + name + " is outside the poly grid");
            VertexId v = grid.at(Layer::Poly, gate.column, poly_track);
            net.fixed.push_back(v);
            net.terminals.push_back({v});
        }
        nets.push_back(net);
    }
    return nets;
}

CellLayout draw(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, const std::string& name) {
    const Placement& p = *grid.placement;
    const Template& t = *p.tmpl;
    const LayerRules& r = t.rules;
    const Graph& g = grid.graph;
    CellLayout out;
    out.name = name;
    out.width = p.width;
    out.height = t.height;
    Coord W = p.width, H = t.height;
    int poly_track = t.poly_contact_track;
    Coord y_pc = t.track_y(poly_track);

    size_t count = nets.size();
    std::vector<Set> li(count), met1(count), poly(count);
    Set licon_diff_n, licon_diff_p, licon_tap_n, licon_tap_p, licon_poly, mcon;
    std::vector<std::pair<Coord, Coord>> licons_li;  // centres of every licon, for li.5
    std::vector<int> licons_net;

    auto net_index = [&](const std::string& net) -> int {
        for (size_t n = 0; n < count; ++n)
            if (nets[n].name == net) return static_cast<int>(n);
        return -1;
    };

    // routed nodes and wires
    Coord pad_w = r.mcon + 2 * r.met1_mcon_enclosure_one, pad_h = r.mcon + 2 * r.met1_mcon_enclosure;
    for (VertexId v = 0; v < routing.owner.size(); ++v) {
        int n = routing.owner[v];
        if (n < 0) continue;
        const Node& node = g[v];
        switch (node.layer) {
        case Layer::Li: {
            li[n].insert(box(centred(node.x, node.y, r.li_width, r.li_width)));
            if (node.track == 0) li[n].insert(box(Rect{node.x - r.li_width / 2, 0, node.x + r.li_width / 2, node.y}));
            if (node.track == t.track_count - 1)
                li[n].insert(box(Rect{node.x - r.li_width / 2, node.y, node.x + r.li_width / 2, H}));
            break;
        }
        case Layer::Met1: met1[n].insert(box(centred(node.x, node.y, r.met1_width, r.met1_width))); break;
        case Layer::Poly: poly[n].insert(box(centred(node.x, node.y, r.poly_width, r.poly_width))); break;
        case Layer::Mcon:
            met1[n].insert(box(centred(node.x, node.y, pad_w, pad_h)));
            mcon.insert(box(centred(node.x, node.y, r.mcon, r.mcon)));
            break;
        case Layer::PolyContact:
            poly[n].insert(box(centred(node.x, node.y, t.poly_pad_width(), t.poly_pad_height())));
            licon_poly.insert(box(centred(node.x, node.y, r.licon, r.licon)));
            licons_li.push_back({node.x, node.y});
            licons_net.push_back(n);
            break;
        default: break;
        }
    }
    for (size_t n = 0; n < count; ++n)
        for (const auto& [a, b] : routing.edges[n]) {
            const Node& u = g[a];
            const Node& v = g[b];
            if (u.layer != v.layer) continue;
            Rect span{std::min(u.x, v.x), std::min(u.y, v.y), std::max(u.x, v.x), std::max(u.y, v.y)};
            Coord w = u.layer == Layer::Li ? r.li_width : (u.layer == Layer::Met1 ? r.met1_width : r.poly_width);
            Rect wire{span.x1 - w / 2, span.y1 - w / 2, span.x2 + w / 2, span.y2 + w / 2};
            if (u.layer == Layer::Li) li[n].insert(box(wire));
            if (u.layer == Layer::Met1) met1[n].insert(box(wire));
            if (u.layer == Layer::Poly) poly[n].insert(box(wire));
        }

    // rails
    int vgnd = net_index("VGND"), vpwr = net_index("VPWR");
    for (auto [net, y] : {std::pair{vgnd, Coord{0}}, std::pair{vpwr, H}}) {
        li[net].insert(box(Rect{0, y - t.rail_li_width / 2, W, y + t.rail_li_width / 2}));
        met1[net].insert(box(Rect{0, y - t.rail_met1_width / 2, W, y + t.rail_met1_width / 2}));
        for (Coord x = t.rail_mcon_pitch / 2; x < W; x += t.rail_mcon_pitch)
            mcon.insert(box(centred(x, y, r.mcon, r.mcon)));
    }

    // diffusion, gates and contacts
    Set ndiff, pdiff, ngate, pgate, ptap, ntap;
    for (const Strip& strip : p.strips) {
        Rect area{p.x(strip.first_gate - 1) - t.strip_end(), strip.bottom, p.x(strip.last_gate + 1) + t.strip_end(),
                  strip.top};
        (strip.row == DeviceType::Nfet ? ndiff : pdiff).insert(box(area));
    }
    for (const Gate& gate : p.gates) {
        int n = net_index(gate.net());
        Coord length = gate.n_length ? gate.n_length : gate.p_length;
        Coord x = p.x(gate.column);
        Coord low = y_pc - r.poly_width / 2, high = y_pc + r.poly_width / 2;
        if (gate.n_strip) {
            ngate.insert(box(Rect{x - length / 2, gate.n_strip->bottom, x + length / 2, gate.n_strip->top}));
            low = gate.n_strip->bottom - r.poly_endcap;
        }
        if (gate.p_strip) {
            pgate.insert(box(Rect{x - length / 2, gate.p_strip->bottom, x + length / 2, gate.p_strip->top}));
            high = gate.p_strip->top + r.poly_endcap;
        }
        poly[n].insert(box(Rect{x - length / 2, low, x + length / 2, high}));
    }
    for (size_t i = 0; i < p.terminals.size(); ++i) {
        const DiffTerminal& terminal = p.terminals[i];
        int n = net_index(terminal.net);
        Coord x = p.x(terminal.column);
        for (int k : terminal.tracks) {
            if (!grid.has(Layer::Li, terminal.column, k)) continue;
            VertexId v = grid.at(Layer::Li, terminal.column, k);
            if (routing.owner[v] != n) continue;
            Rect cut = centred(x, t.track_y(k), r.licon, r.licon);
            bool nrow = terminal.row == DeviceType::Nfet;
            if (terminal.tap)
                (nrow ? licon_tap_n : licon_tap_p).insert(box(cut));
            else
                (nrow ? licon_diff_n : licon_diff_p).insert(box(cut));
            licons_li.push_back({x, t.track_y(k)});
            licons_net.push_back(n);
        }
        if (terminal.tap)
            (terminal.row == DeviceType::Nfet ? ptap : ntap)
                .insert(box(Rect{x - r.licon / 2 - r.tap_licon_enclosure_one, terminal.bottom,
                                 x + r.licon / 2 + r.tap_licon_enclosure_one, terminal.top}));
    }

    // same-net gaps closed, then li.5 at every licon
    for (size_t n = 0; n < count; ++n) {
        li[n] = closed(li[n], r.li_space);
        met1[n] = closed(met1[n], r.met1_space);
        poly[n] = closed(poly[n], r.poly_space);
    }
    Coord half = r.licon / 2, one = r.li_licon_enclosure_one;
    for (size_t i = 0; i < licons_li.size(); ++i) {
        auto [x, y] = licons_li[i];
        int n = licons_net[i];
        Rect across{x - half - one, y - half, x + half + one, y + half};
        Rect along{x - half, y - half - one, x + half, y + half + one};
        Set covered_across = set_of(across) - li[n], covered_along = set_of(along) - li[n];
        if (covered_across.empty() || covered_along.empty()) continue;
        Set others;
        for (size_t m = 0; m < count; ++m)
            if (static_cast<int>(m) != n) others |= li[m];
        Set keep_out = bloated(others, r.li_space - 1);
        bool done = false;
        for (const Rect& extension : {along, across}) {
            Set grown = set_of(extension);
            bool clear = !touches(grown, keep_out) && extension.x1 >= (r.li_space + 1) / 2 &&
                         extension.x2 <= W - (r.li_space + 1) / 2;
            if (clear) {
                li[n] |= grown;
                li[n] = closed(li[n], r.li_space);
                done = true;
                break;
            }
        }
        if (!done && std::getenv("KUDU_DEBUG")) {
            for (size_t m = 0; m < count; ++m)
                if (static_cast<int>(m) != n)
                    for (const Rect& e : {along, across})
                        if (touches(bloated(li[m], r.li_space - 1), set_of(e)))
                            std::cerr << "li.5 blocked by " << nets[m].name << "\n";
        }
        if (!done)
            throw InputError(name + ": no room for the li1 enclosure (li.5) of the licon at " + um(x) + " " + um(y) +
                             " on net " + nets[n].name);
    }

    // widths after the gaps were closed
    for (size_t n = 0; n < count; ++n)
        for (auto [layer, set, width] : {std::tuple{"li1", &li[n], r.li_width}, std::tuple{"met1", &met1[n], r.met1_width},
                                         std::tuple{"poly", &poly[n], r.poly_width}}) {
            Set opened = *set;
            int d = static_cast<int>(width / 2 - 1);
            opened.shrink(d, d, d, d);
            opened.bloat(d, d, d, d);
            Set narrow = *set - opened;
            if (!narrow.empty())
                throw InputError(name + ": a " + std::string(layer) + " piece of net " + nets[n].name +
                                 " is narrower than " + um(width) + " um");
        }

    // minimum areas
    for (size_t n = 0; n < count; ++n) {
        for (auto [layer, set, least] : {std::tuple{"li1", &li[n], r.li_area_min}, std::tuple{"met1", &met1[n], r.met1_area_min}}) {
            std::vector<gtl::polygon_90_with_holes_data<int>> pieces;
            set->get(pieces);
            for (const auto& piece : pieces) {
                double area = static_cast<double>(gtl::area(piece)) / (kUnitsPerMicron * kUnitsPerMicron);
                if (area + 1e-9 < least)
                    throw InputError(name + ": a " + std::string(layer) + " piece of net " + nets[n].name +
                                     " is below the minimum area");
            }
        }
    }

    // disjoint Magic types, contacts cut out of the layers they join
    Set all_li, all_met1, all_poly;
    for (size_t n = 0; n < count; ++n) {
        all_li |= li[n];
        all_met1 |= met1[n];
        all_poly |= poly[n];
    }
    Set nmos = ndiff & ngate, pmos = pdiff & pgate;
    Set contacts = licon_diff_n | licon_diff_p | licon_tap_n | licon_tap_p | licon_poly;
    auto put = [&](const std::string& role, const Set& s) {
        std::vector<Rect> list = rects_of(s);
        if (!list.empty()) out.rects[t.layer(role)] = list;
    };
    put("nmos", nmos);
    put("pmos", pmos);
    put("ndiff", ndiff - nmos - licon_diff_n);
    put("pdiff", pdiff - pmos - licon_diff_p);
    put("ndiffc", licon_diff_n);
    put("pdiffc", licon_diff_p);
    put("ptap", ptap - licon_tap_n);
    put("ntap", ntap - licon_tap_p);
    put("ptapc", licon_tap_n);
    put("ntapc", licon_tap_p);
    put("poly", all_poly - nmos - pmos - licon_poly);
    put("polycont", licon_poly);
    put("li", all_li - contacts - mcon);
    put("mcon", mcon);
    put("met1", all_met1 - mcon);
    Rect well{-t.nwell_extend, t.nwell_bottom, W + t.nwell_extend, t.nwell_top};
    put("nwell", set_of(well));
    Rect pwell{0, 0, W, std::min(t.n_top_max(), t.nwell_bottom)};
    put("pwell", set_of(pwell));

    // labels in port order
    const Cell& cell = *p.cell;
    std::vector<std::string> ports = cell.ports();
    auto port_of = [&](const std::string& net) {
        return static_cast<int>(std::find(ports.begin(), ports.end(), net) - ports.begin()) + 1;
    };
    for (const PinStub& stub : p.pins) {
        Coord x = p.x(stub.column);
        Rect area{x - r.li_width / 2, t.track_y(stub.tracks.front()) - r.li_width / 2, x + r.li_width / 2,
                  t.track_y(stub.tracks.back()) + r.li_width / 2};
        out.labels.push_back(Label{t.layer("li"), stub.net, "signal", stub.direction, area, port_of(stub.net), true});
    }
    Coord rail_half = t.rail_met1_width / 2;
    out.labels.push_back(Label{t.layer("met1"), "VGND", "ground", "bidirectional", Rect{0, -rail_half, W, rail_half},
                               port_of("VGND"), false});
    Coord site = t.site_width;
    // a tap ties the wells to the rails, so it has no well ports of its own
    if (std::find(ports.begin(), ports.end(), "VNB") != ports.end()) {
        out.labels.push_back(Label{t.layer("pwell"), "VNB", "ground", "bidirectional",
                                   centred(site / 2, 0, r.mcon, r.mcon), port_of("VNB"), true});
        out.labels.push_back(Label{t.layer("nwell"), "VPB", "power", "bidirectional",
                                   centred(site / 2, H, r.mcon, r.mcon), port_of("VPB"), true});
    }
    out.labels.push_back(Label{t.layer("met1"), "VPWR", "power", "bidirectional",
                               Rect{0, H - rail_half, W, H + rail_half}, port_of("VPWR"), false});
    std::sort(out.labels.begin(), out.labels.end(), [](const Label& a, const Label& b) { return a.port < b.port; });
    return out;
}

ClockReport clock_report(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing) {
    const Placement& p = *grid.placement;
    const Cell& cell = *p.cell;
    const Graph& g = grid.graph;
    ClockReport report;
    report.net = cell.clock;
    if (cell.clock.empty()) return report;
    int n = -1;
    for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i].name == cell.clock) n = static_cast<int>(i);
    Coord li = 0, met1 = 0;
    for (const auto& [a, b] : routing.edges[n]) {
        const Node& u = g[a];
        const Node& v = g[b];
        if (u.layer != v.layer) continue;
        Coord length = std::llabs(u.x - v.x) + std::llabs(u.y - v.y);
        if (u.layer == Layer::Li) li += length;
        if (u.layer == Layer::Met1) met1 += length;
    }
    for (VertexId v = 0; v < routing.owner.size(); ++v)
        if (routing.owner[v] == n && g[v].layer == Layer::PolyContact) ++report.poly_contacts;
    report.li_um = to_um(li);
    report.met1_um = to_um(met1);
    report.wire_um = to_um(li + met1);
    report.gate_area_um2 = clock_gate_area(cell);
    return report;
}

double clock_gate_area(const Cell& cell) {
    double area = 0;
    for (const Device& device : cell.devices)
        if (!cell.clock.empty() && device.gate == cell.clock)
            area += to_um(device.width) * to_um(device.length) * device.fingers;
    return area;
}

void build(const Template& tmpl, const Cell& cell, Built& built) {
    built.placement = place(tmpl, cell);
    built.grid = build_grid(built.placement);
    std::vector<VertexId> blocked;
    built.nets = net_specs(built.grid, &blocked);
    try {
        built.routing = route(built.grid, built.nets, tmpl.route_passes, RouteCosts{}, blocked);
    } catch (const RouteError& error) {
        if (std::getenv("KUDU_DEBUG")) std::cerr << debug_map(built.grid, built.nets, error.partial());
        throw;
    }
    std::string name = full_name(tmpl, cell);
    built.layout = draw(built.grid, built.nets, built.routing, name);
    built.clock = clock_report(built.grid, built.nets, built.routing);
}

}  // namespace kudu

namespace kudu {

std::string debug_map(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing) {
    const Placement& p = *grid.placement;
    const Template& t = *p.tmpl;
    std::ostringstream out;
    auto symbol = [&](int n) -> std::string {
        if (n < 0) return " .";
        std::string name = nets[n].name;
        return name.size() >= 2 ? name.substr(name.size() - 2) : " " + name;
    };
    for (Layer layer : {Layer::Li, Layer::Met1}) {
        out << (layer == Layer::Li ? "li1\n" : "met1\n");
        for (int k = t.track_count - 1; k >= 0; --k) {
            for (int c = 1; c < p.half_columns; ++c)
                out << (grid.has(layer, c, k) ? symbol(routing.owner[grid.at(layer, c, k)]) : "  ") << " ";
            out << "\n";
        }
    }
    out << "poly\n";
    for (int c = 1; c < p.half_columns; ++c) {
        int k = t.poly_contact_track;
        std::string s = grid.has(Layer::Poly, c, k) ? symbol(routing.owner[grid.at(Layer::Poly, c, k)]) : "  ";
        bool contact = grid.has(Layer::PolyContact, c, k) && routing.owner[grid.at(Layer::PolyContact, c, k)] >= 0;
        out << s << (contact ? "*" : " ");
    }
    out << "\n";
    return out.str();
}

}  // namespace kudu
