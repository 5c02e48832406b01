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
using Set = Set90;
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

Set bloated(Set s, Coord by) {
    int d = static_cast<int>(by);
    s.bloat(d, d, d, d);
    return s;
}

Rect bounding(const Set& shapes) {
    Box extent;
    gtl::extents(extent, shapes);
    return rect(extent);
}

Rect moved(const Rect& r, Coord dx, Coord dy) { return Rect{r.x1 + dx, r.y1 + dy, r.x2 + dx, r.y2 + dy}; }

Set moved(const Set& s, Coord dx, Coord dy) {
    Set out;
    for (const Rect& r : rects_of(s)) out.insert(box(moved(r, dx, dy)));
    return out;
}

// One-unit strips inside the edges of the shapes, on each side
struct Edges {
    std::vector<Rect> top, bottom, right, left;
};

Edges edges_of(const Set& shapes) {
    auto side = [&](Coord dx, Coord dy) { return rects_of(shapes - moved(shapes, dx, dy)); };
    return Edges{side(0, -1), side(0, 1), side(-1, 0), side(1, 0)};
}

}  // namespace

// Pairs of edges closer than the width across the inside, corner to corner as the decks measure width: a top
// edge above a bottom edge, or a right edge right of a left edge. Each edge is a one-unit strip inside it.
std::vector<Rect> necks(const Set& shapes, Coord width) {
    std::vector<Rect> found;
    auto pair_up = [&](const std::vector<Rect>& high, const std::vector<Rect>& low, bool across) {
        for (const Rect& h : high)
            for (const Rect& l : low) {
                // across: h is a top strip and l a bottom strip, else h is a right strip and l a left strip
                Coord inside = across ? h.y2 - l.y1 : h.x2 - l.x1;
                if (inside <= 0 || inside >= width) continue;
                Coord side = across ? std::max<Coord>({0, l.x1 - h.x2, h.x1 - l.x2})
                                    : std::max<Coord>({0, l.y1 - h.y2, h.y1 - l.y2});
                if (side * side + inside * inside >= width * width) continue;
                found.push_back(Rect{std::min(h.x1, l.x1), std::min(h.y1, l.y1), std::max(h.x2, l.x2),
                                     std::max(h.y2, l.y2)});
            }
    };
    Edges edges = edges_of(shapes);
    pair_up(edges.top, edges.bottom, true);
    pair_up(edges.right, edges.left, false);
    return found;
}

// Pairs of edges closer than the spacing across the outside, corner to corner as the decks measure space and
// notch: a bottom edge above a top edge, or a left edge right of a right edge. Each comes as the one-unit strip
// inside its edge, the lower or left one first.
std::vector<std::pair<Rect, Rect>> gaps(const Set& shapes, Coord space) {
    Edges edges = edges_of(shapes);
    std::vector<std::pair<Rect, Rect>> found;
    auto pair_up = [&](const std::vector<Rect>& low, const std::vector<Rect>& high, bool across) {
        for (const Rect& l : low)
            for (const Rect& h : high) {
                // across: l is under a top edge and h over a bottom edge, else l is left of a right edge and h
                // right of a left edge
                Coord outside = across ? h.y1 - l.y2 : h.x1 - l.x2;
                if (outside < 0 || outside >= space) continue;
                Coord side = across ? std::max<Coord>({0, h.x1 - l.x2, l.x1 - h.x2})
                                    : std::max<Coord>({0, h.y1 - l.y2, l.y1 - h.y2});
                if (side == 0 && outside == 0) continue;
                if (side * side + outside * outside >= space * space) continue;
                found.push_back({l, h});
            }
    };
    pair_up(edges.top, edges.bottom, true);
    pair_up(edges.right, edges.left, false);
    return found;
}

namespace {

// Ways to bridge a gap between a and b, where a lies left of b: the gap alone where the pieces overlap in y, as
// plain closing does, and bars one width tall across the gap at the height of an edge of either piece. Where a
// bar reaches past a piece, that piece's last width of columns grows to meet it.
std::vector<std::vector<Rect>> bridges_across(const Rect& a, const Rect& b, Coord width) {
    std::vector<std::vector<Rect>> found;
    Coord low = std::max(a.y1, b.y1), high = std::min(a.y2, b.y2);
    if (high > low) found.push_back({Rect{a.x2, low, b.x1, high}});
    std::vector<std::pair<Coord, Coord>> heights{
        {b.y1, b.y1 + width}, {b.y2 - width, b.y2}, {a.y1, a.y1 + width}, {a.y2 - width, a.y2}};
    for (auto [y1, y2] : heights) {
        std::vector<Rect> parts{Rect{a.x2 - 1, y1, b.x1 + 1, y2}};
        for (auto [column_x1, column_x2, piece] : {std::tuple{a.x2 - width, a.x2, a}, std::tuple{b.x1, b.x1 + width, b}}) {
            if (y2 > piece.y2) parts.push_back(Rect{column_x1, piece.y2 - 1, column_x2, y2});
            if (y1 < piece.y1) parts.push_back(Rect{column_x1, y1, column_x2, piece.y1 + 1});
        }
        found.push_back(parts);
    }
    return found;
}

Rect transposed(const Rect& r) { return Rect{r.y1, r.x1, r.y2, r.x2}; }
Rect mirrored(const Rect& r) { return Rect{-r.x2, r.y1, -r.x1, r.y2}; }

// Every way to bridge the gap between two pieces: across it in x where they are apart in x, and in y where
// they are apart in y (a diagonal gap takes both)
std::vector<std::vector<Rect>> bridges(const Rect& a, const Rect& b, Coord width) {
    std::vector<std::vector<Rect>> found;
    for (bool turn : {false, true}) {
        Rect one = turn ? transposed(a) : a, two = turn ? transposed(b) : b;
        bool flip = two.x2 <= one.x1;
        if (!flip && one.x2 > two.x1) continue;
        if (flip) one = mirrored(one), two = mirrored(two);
        for (std::vector<Rect> parts : bridges_across(one, two, width)) {
            for (Rect& part : parts) {
                if (flip) part = mirrored(part);
                if (turn) part = transposed(part);
            }
            found.push_back(parts);
        }
    }
    return found;
}

Coord area_of(const Set& s) {
    Coord total = 0;
    for (const Rect& r : rects_of(s)) total += r.width() * r.height();
    return total;
}

// Whether added shapes come closer than its spacing to an obstacle, corner to corner, and the first piece that does
bool near_any(const Set& added, const std::vector<Obstacle>& obstacles, Rect* where = nullptr) {
    std::vector<Rect> mine = rects_of(added);
    for (const Obstacle& obstacle : obstacles)
        for (const Rect& theirs : rects_of(*obstacle.shapes))
            for (const Rect& piece : mine)
                if (closer_than(piece, theirs, obstacle.space)) {
                    if (where) *where = piece;
                    return true;
                }
    return false;
}

}  // namespace

Set90 mend(Set90& shapes, Coord space, Coord width, const std::vector<Obstacle>& obstacles) {
    Set original = shapes;
    std::set<std::pair<Rect, Rect>> unbridged;
    for (int count = 0; count < 64; ++count) {
        std::vector<std::pair<Rect, Rect>> open = gaps(shapes, space);
        auto next = std::find_if(open.begin(), open.end(), [&](const auto& gap) { return !unbridged.count(gap); });
        if (next == open.end()) break;
        const auto& [a, b] = *next;

        // the smallest bridge that keeps clear of the obstacles and leaves no neck beside it
        Set best;
        Coord best_area = -1;
        for (const std::vector<Rect>& parts : bridges(a, b, width)) {
            Set bridge;
            for (const Rect& part : parts) bridge.insert(box(part));
            Set added = bridge - shapes;
            if (added.empty() || near_any(added, obstacles)) continue;
            Set trial = shapes | bridge;
            Rect reach = bounding(bridge);
            reach = Rect{reach.x1 - width, reach.y1 - width, reach.x2 + width, reach.y2 + width};
            std::vector<Rect> left = necks(trial, width);
            if (std::any_of(left.begin(), left.end(), [&](const Rect& neck) { return distance_squared(neck, reach) == 0; }))
                continue;
            Coord area = area_of(added);
            if (best_area < 0 || area < best_area) {
                best = bridge;
                best_area = area;
            }
        }
        if (best_area < 0) unbridged.insert(*next);
        else shapes |= best;
    }
    return shapes - original;
}

std::string full_name(const Template& tmpl, const Cell& cell) { return "kudu_" + tmpl.name + "__" + cell.name; }

namespace {

// The met1 over and beside a stub, kept free for the block's router
std::vector<VertexId> kept_free(const Grid& grid, const PinStub& stub) {
    std::vector<VertexId> nodes;
    for (int track : stub.tracks)
        for (int column = stub.column - 1; column <= stub.column + 1; ++column)
            for (Layer layer : {Layer::Met1, Layer::Mcon})
                if (grid.has(layer, column, track)) nodes.push_back(grid.at(layer, column, track));
    return nodes;
}

}  // namespace

std::vector<NetSpec> net_specs(const Grid& grid, std::vector<VertexId>* blocked) {
    const Placement& placement = *grid.placement;
    const Template& tmpl = *placement.tmpl;
    const Cell& cell = *placement.cell;
    std::vector<std::string> names = cell.ports();
    names.insert(names.end(), cell.nets.begin(), cell.nets.end());
    std::vector<NetSpec> nets;

    for (const std::string& name : names) {
        if (name == "VPB" || name == "VNB") continue;
        NetSpec net;
        net.name = name;
        net.clock = !cell.clock.empty() && name == cell.clock;
        int rail = name == "VGND" ? 0 : (name == "VPWR" ? tmpl.track_count - 1 : -1);
        if (rail >= 0) {
            std::vector<VertexId> nodes;
            for (int column = 1; column < placement.half_columns; ++column)
                if (grid.has(Layer::Li, column, rail)) nodes.push_back(grid.at(Layer::Li, column, rail));
            net.terminals.push_back(nodes);
            net.reserved = nodes;
        }
        for (const PinStub& stub : placement.pins) {
            if (stub.net != name) continue;
            std::vector<VertexId> nodes;
            for (int track : stub.tracks) {
                if (!grid.has(Layer::Li, stub.column, track))
                    throw InputError(cell.file + ": pin " + name + ": stub leaves the li1 grid");
                nodes.push_back(grid.at(Layer::Li, stub.column, track));
            }
            for (size_t i = 1; i < nodes.size(); ++i) net.fixed_edges.push_back({nodes[i - 1], nodes[i]});
            net.fixed.insert(net.fixed.end(), nodes.begin(), nodes.end());
            net.terminals.push_back(nodes);
            if (blocked) {
                std::vector<VertexId> kept = kept_free(grid, stub);
                blocked->insert(blocked->end(), kept.begin(), kept.end());
            }
        }
        for (size_t i = 0; i < placement.terminals.size(); ++i) {
            const DiffTerminal& terminal = placement.terminals[i];
            if (terminal.net != name) continue;
            VertexId v = grid.diff[i];
            net.fixed.push_back(v);
            net.terminals.push_back({v});
            int first = terminal.tracks.front();
            if (grid.has(Layer::Li, terminal.column, first))
                net.reserved.push_back(grid.at(Layer::Li, terminal.column, first));
        }
        for (size_t i = 0; i < placement.parts.size(); ++i) {
            if (placement.parts[i].net != name) continue;
            net.fixed.push_back(grid.gate[i]);
            net.terminals.push_back({grid.gate[i]});
        }
        nets.push_back(net);
    }
    return nets;
}

namespace {

// Shapes of each net and of the devices, before they become Magic types
struct Drawing {
    std::vector<Set> li, met1, poly;
    Set ndiff_licon, pdiff_licon, ptap_licon, ntap_licon, poly_licon, mcon;
    Set ndiff, pdiff, ngate, pgate, ptap, ntap;
    std::vector<std::pair<Coord, Coord>> licon_centres;  // every licon, for li.5
    std::vector<int> licon_nets;
    std::vector<Set> li_added, met1_added, poly_added;   // what mending filled in, for the spacing checks
};

int net_index(const std::vector<NetSpec>& nets, const std::string& name) {
    for (size_t n = 0; n < nets.size(); ++n)
        if (nets[n].name == name) return static_cast<int>(n);
    return -1;
}

// Routed nodes and the wires between them
void draw_routing(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, Drawing& drawing) {
    const Template& tmpl = *grid.placement->tmpl;
    const LayerRules& rules = tmpl.rules;
    const Graph& graph = grid.graph;
    for (VertexId v = 0; v < routing.owner.size(); ++v) {
        int net = routing.owner[v];
        if (net < 0) continue;
        const Node& node = graph[v];
        NodeShapes shapes = node_shapes(grid, v);
        for (const Rect& r : shapes.li) drawing.li[net].insert(box(r));
        for (const Rect& r : shapes.met1) drawing.met1[net].insert(box(r));
        for (const Rect& r : shapes.poly) drawing.poly[net].insert(box(r));
        for (const Rect& r : shapes.mcon) drawing.mcon.insert(box(r));
        for (const Rect& r : shapes.licon) {
            drawing.poly_licon.insert(box(r));
            drawing.licon_centres.push_back({(r.x1 + r.x2) / 2, (r.y1 + r.y2) / 2});
            drawing.licon_nets.push_back(net);
        }
        // the rail tracks run into the rails
        if (node.layer == Layer::Li && node.track == 0)
            drawing.li[net].insert(box(Rect{node.x - rules.li_width / 2, 0, node.x + rules.li_width / 2, node.y}));
        if (node.layer == Layer::Li && node.track == tmpl.track_count - 1)
            drawing.li[net].insert(
                box(Rect{node.x - rules.li_width / 2, node.y, node.x + rules.li_width / 2, tmpl.height}));
    }
    for (size_t net = 0; net < nets.size(); ++net)
        for (const auto& [a, b] : routing.edges[net]) {
            const Node& one = graph[a];
            const Node& two = graph[b];
            if (one.layer != two.layer || (one.layer != Layer::Li && one.layer != Layer::Met1)) continue;
            Coord width = one.layer == Layer::Li ? rules.li_width : rules.met1_width;
            Rect wire{std::min(one.x, two.x) - width / 2, std::min(one.y, two.y) - width / 2,
                      std::max(one.x, two.x) + width / 2, std::max(one.y, two.y) + width / 2};
            (one.layer == Layer::Li ? drawing.li : drawing.met1)[net].insert(box(wire));
        }
}

void draw_rails(const Template& tmpl, const std::vector<NetSpec>& nets, Coord width, Drawing& drawing) {
    const LayerRules& rules = tmpl.rules;
    for (auto [net, y] : {std::pair{net_index(nets, "VGND"), Coord{0}}, std::pair{net_index(nets, "VPWR"), tmpl.height}}) {
        drawing.li[net].insert(box(Rect{0, y - tmpl.rail_li_width / 2, width, y + tmpl.rail_li_width / 2}));
        drawing.met1[net].insert(box(Rect{0, y - tmpl.rail_met1_width / 2, width, y + tmpl.rail_met1_width / 2}));
        for (Coord x = tmpl.rail_mcon_pitch / 2; x < width; x += tmpl.rail_mcon_pitch)
            drawing.mcon.insert(box(centred(x, y, rules.mcon, rules.mcon)));
    }
}

// Diffusion, gates with the poly that every contact option keeps, and diffusion contacts
void draw_devices(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, Drawing& drawing) {
    const Placement& placement = *grid.placement;
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    for (const Strip& strip : placement.strips)
        (strip.row == DeviceType::Nfet ? drawing.ndiff : drawing.pdiff).insert(box(strip.area));
    for (const Gate& gate : placement.gates) {
        Coord x = placement.x(gate.column);
        if (gate.n_strip)
            drawing.ngate.insert(box(Rect{x - gate.n_length / 2, gate.n_strip->bottom, x + gate.n_length / 2, gate.n_strip->top}));
        if (gate.p_strip)
            drawing.pgate.insert(box(Rect{x - gate.p_length / 2, gate.p_strip->bottom, x + gate.p_length / 2, gate.p_strip->top}));
    }
    for (const GatePart& part : placement.parts)
        for (const Rect& r : part.poly) drawing.poly[net_index(nets, part.net)].insert(box(r));

    for (size_t i = 0; i < placement.terminals.size(); ++i) {
        const DiffTerminal& terminal = placement.terminals[i];
        int net = net_index(nets, terminal.net);
        Coord x = placement.x(terminal.column);
        bool n_row = terminal.row == DeviceType::Nfet;
        for (int track : terminal.tracks) {
            if (!grid.has(Layer::Li, terminal.column, track)) continue;
            // a licon only where the route steps from the diffusion to li1, as the router planned it
            VertexId v = grid.at(Layer::Li, terminal.column, track), diffusion = grid.diff[i];
            if (routing.owner[v] != net || !routing.edges[net].count({std::min(v, diffusion), std::max(v, diffusion)}))
                continue;
            Rect cut = centred(x, tmpl.track_y(track), rules.licon, rules.licon);
            if (terminal.tap) (n_row ? drawing.ptap_licon : drawing.ntap_licon).insert(box(cut));
            else (n_row ? drawing.ndiff_licon : drawing.pdiff_licon).insert(box(cut));
            drawing.licon_centres.push_back({x, tmpl.track_y(track)});
            drawing.licon_nets.push_back(net);
        }
        if (terminal.tap) {
            Coord half = rules.licon / 2 + rules.tap_licon_enclosure_one;
            (n_row ? drawing.ptap : drawing.ntap).insert(box(Rect{x - half, terminal.bottom, x + half, terminal.top}));
        }
    }
}

Rect around(Coord x, Coord y, Coord half) { return Rect{x - half, y - half, x + half, y + half}; }

// The shapes of every net but one, each kept at the spacing
std::vector<Obstacle> other_nets(const std::vector<Set>& nets, int net, Coord space) {
    std::vector<Obstacle> found;
    for (size_t other = 0; other < nets.size(); ++other)
        if (static_cast<int>(other) != net) found.push_back(Obstacle{&nets[other], space});
    return found;
}

// li.5: each licon takes its enclosure above and below, or else left and right, where no other net is near,
// neither the enclosure nor what mending it into the net's li1 adds
void enclose_licons(const std::vector<NetSpec>& nets, const LayerRules& rules, Coord width, const std::string& name,
                    Drawing& drawing) {
    Coord half = rules.licon / 2, one = rules.li_licon_enclosure_one;
    for (size_t i = 0; i < drawing.licon_centres.size(); ++i) {
        auto [x, y] = drawing.licon_centres[i];
        int net = drawing.licon_nets[i];
        Rect across{x - half - one, y - half, x + half + one, y + half};
        Rect along{x - half, y - half - one, x + half, y + half + one};
        Set uncovered_across = set_of(across) - drawing.li[net], uncovered_along = set_of(along) - drawing.li[net];
        if (uncovered_across.empty() || uncovered_along.empty()) continue;
        Set others;
        for (size_t other = 0; other < nets.size(); ++other)
            if (static_cast<int>(other) != net) others |= drawing.li[other];
        Set keep_out = bloated(others, rules.li_space - 1);
        std::vector<Obstacle> obstacles = other_nets(drawing.li, net, rules.li_space);
        bool done = false;
        for (const Rect& extension : {along, across}) {
            Set grown = set_of(extension);
            bool clear = !touches(grown, keep_out) && extension.x1 >= (rules.li_space + 1) / 2 &&
                         extension.x2 <= width - (rules.li_space + 1) / 2;
            if (!clear) continue;
            Set trial = drawing.li[net] | grown;
            Set added = mend(trial, rules.li_space, rules.li_width, obstacles);
            drawing.li[net] = trial;
            drawing.li_added[net] |= added;
            done = true;
            break;
        }
        if (!done)
            throw DrawError(nets[net].name,
                            name + ": no room for the li1 enclosure (li.5) of the licon at " + um(x) + " " + um(y) +
                                " um on net " + nets[net].name,
                            around(x, y, half));
    }
}

std::string place_text(const Rect& r) {
    return "at x " + um(r.x1) + " to " + um(r.x2) + ", y " + um(r.y1) + " to " + um(r.y2) + " um";
}

// What mending added keeps the spacing to other nets, and added poly keeps poly.4 from diffusion
void check_added(const std::vector<NetSpec>& nets, const LayerRules& rules, const std::string& name,
                 const Drawing& drawing) {
    Set diffusion = drawing.ndiff | drawing.pdiff | drawing.ptap | drawing.ntap;
    for (size_t net = 0; net < nets.size(); ++net) {
        for (auto [layer, added, shapes, space] :
             {std::tuple{"li1", &drawing.li_added[net], &drawing.li, rules.li_space},
              std::tuple{"met1", &drawing.met1_added[net], &drawing.met1, rules.met1_space},
              std::tuple{"poly", &drawing.poly_added[net], &drawing.poly, rules.poly_space}}) {
            Rect where;
            if (near_any(*added, other_nets(*shapes, static_cast<int>(net), space), &where))
                throw DrawError(nets[net].name,
                                name + ": closing a " + std::string(layer) + " gap of net " + nets[net].name +
                                    " comes closer than " + um(space) + " um to another net " + place_text(where),
                                where);
        }
        Rect where;
        if (near_any(drawing.poly_added[net], {{&diffusion, rules.poly_diff_space}}, &where))
            throw DrawError(nets[net].name,
                            name + ": closing a poly gap of net " + nets[net].name + " comes closer than " +
                                um(rules.poly_diff_space) + " um to diffusion " + place_text(where),
                            where);
    }
}

// No same-net gap under the spacing is left, corner to corner
void check_gaps(const std::vector<NetSpec>& nets, const LayerRules& rules, const std::string& name,
                const Drawing& drawing) {
    for (size_t net = 0; net < nets.size(); ++net)
        for (auto [layer, shapes, space] : {std::tuple{"li1", &drawing.li[net], rules.li_space},
                                            std::tuple{"met1", &drawing.met1[net], rules.met1_space},
                                            std::tuple{"poly", &drawing.poly[net], rules.poly_space}}) {
            auto open = gaps(*shapes, space);
            if (open.empty()) continue;
            const auto& [a, b] = open.front();
            Rect both{std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x2, b.x2), std::max(a.y2, b.y2)};
            throw DrawError(nets[net].name,
                            name + ": a " + std::string(layer) + " gap of net " + nets[net].name + " under " +
                                um(space) + " um stays open " + place_text(both),
                            both);
        }
}

void check_widths(const std::vector<NetSpec>& nets, const LayerRules& rules, const std::string& name,
                  const Drawing& drawing) {
    for (size_t net = 0; net < nets.size(); ++net)
        for (auto [layer, shapes, width] : {std::tuple{"li1", &drawing.li[net], rules.li_width},
                                            std::tuple{"met1", &drawing.met1[net], rules.met1_width},
                                            std::tuple{"poly", &drawing.poly[net], rules.poly_width}}) {
            std::vector<Rect> narrow = necks(*shapes, width);
            if (!narrow.empty()) {
                Rect where = narrow.front();
                throw DrawError(nets[net].name,
                                name + ": a " + std::string(layer) + " piece of net " + nets[net].name +
                                    " is narrower than " + um(width) + " um " + place_text(where),
                                where);
            }
        }
}

void check_areas(const std::vector<NetSpec>& nets, const LayerRules& rules, const std::string& name,
                 const Drawing& drawing) {
    for (size_t net = 0; net < nets.size(); ++net)
        for (auto [layer, shapes, least] : {std::tuple{"li1", &drawing.li[net], rules.li_area_min},
                                            std::tuple{"met1", &drawing.met1[net], rules.met1_area_min}}) {
            std::vector<gtl::polygon_90_with_holes_data<int>> pieces;
            shapes->get(pieces);
            for (const auto& piece : pieces) {
                double area = static_cast<double>(gtl::area(piece)) / (kUnitsPerMicron * kUnitsPerMicron);
                if (area + 1e-9 < least) {
                    Box extent;
                    gtl::extents(extent, piece);
                    throw DrawError(nets[net].name,
                                    name + ": a " + std::string(layer) + " piece of net " + nets[net].name +
                                        " is below the minimum area " + place_text(rect(extent)),
                                    rect(extent));
                }
            }
        }
}

// Disjoint Magic types, contacts cut out of the layers they join
void write_types(const Template& tmpl, Coord width, const Drawing& drawing, CellLayout& out) {
    Set all_li, all_met1, all_poly;
    for (size_t net = 0; net < drawing.li.size(); ++net) {
        all_li |= drawing.li[net];
        all_met1 |= drawing.met1[net];
        all_poly |= drawing.poly[net];
    }
    Set nmos = drawing.ndiff & drawing.ngate, pmos = drawing.pdiff & drawing.pgate;
    Set contacts = drawing.ndiff_licon | drawing.pdiff_licon | drawing.ptap_licon | drawing.ntap_licon | drawing.poly_licon;
    auto put = [&](const std::string& role, const Set& shapes) {
        std::vector<Rect> list = rects_of(shapes);
        if (!list.empty()) out.rects[tmpl.layer(role)] = list;
    };
    put("nmos", nmos);
    put("pmos", pmos);
    put("ndiff", drawing.ndiff - nmos - drawing.ndiff_licon);
    put("pdiff", drawing.pdiff - pmos - drawing.pdiff_licon);
    put("ndiffc", drawing.ndiff_licon);
    put("pdiffc", drawing.pdiff_licon);
    put("ptap", drawing.ptap - drawing.ptap_licon);
    put("ntap", drawing.ntap - drawing.ntap_licon);
    put("ptapc", drawing.ptap_licon);
    put("ntapc", drawing.ntap_licon);
    put("poly", all_poly - nmos - pmos - drawing.poly_licon);
    put("polycont", drawing.poly_licon);
    put("li", all_li - contacts - drawing.mcon);
    put("mcon", drawing.mcon);
    put("met1", all_met1 - drawing.mcon);
    put("nwell", set_of(Rect{-tmpl.nwell_extend, tmpl.nwell_bottom, width + tmpl.nwell_extend, tmpl.nwell_top}));
    put("pwell", set_of(Rect{0, 0, width, std::min(tmpl.n_top_max(), tmpl.nwell_bottom)}));
}

// Port labels in port order
void add_labels(const Placement& placement, CellLayout& out) {
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    const Cell& cell = *placement.cell;
    Coord width = placement.width, height = tmpl.height;
    std::vector<std::string> ports = cell.ports();
    auto port_of = [&](const std::string& net) {
        return static_cast<int>(std::find(ports.begin(), ports.end(), net) - ports.begin()) + 1;
    };
    for (const PinStub& stub : placement.pins) {
        Coord x = placement.x(stub.column);
        Rect area{x - rules.li_width / 2, tmpl.track_y(stub.tracks.front()) - rules.li_width / 2, x + rules.li_width / 2,
                  tmpl.track_y(stub.tracks.back()) + rules.li_width / 2};
        out.labels.push_back(Label{tmpl.layer("li"), stub.net, "signal", stub.direction, area, port_of(stub.net), true});
    }
    Coord rail_half = tmpl.rail_met1_width / 2;
    out.labels.push_back(Label{tmpl.layer("met1"), "VGND", "ground", "bidirectional", Rect{0, -rail_half, width, rail_half},
                               port_of("VGND"), false});
    Coord site = tmpl.site_width;
    // a tap ties the wells to the rails, so it has no well ports of its own
    if (std::find(ports.begin(), ports.end(), "VNB") != ports.end()) {
        out.labels.push_back(Label{tmpl.layer("pwell"), "VNB", "ground", "bidirectional",
                                   centred(site / 2, 0, rules.mcon, rules.mcon), port_of("VNB"), true});
        out.labels.push_back(Label{tmpl.layer("nwell"), "VPB", "power", "bidirectional",
                                   centred(site / 2, height, rules.mcon, rules.mcon), port_of("VPB"), true});
    }
    out.labels.push_back(Label{tmpl.layer("met1"), "VPWR", "power", "bidirectional",
                               Rect{0, height - rail_half, width, height + rail_half}, port_of("VPWR"), false});
    std::sort(out.labels.begin(), out.labels.end(), [](const Label& a, const Label& b) { return a.port < b.port; });
}

}  // namespace

CellLayout draw(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing, const std::string& name) {
    const Placement& placement = *grid.placement;
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    CellLayout out;
    out.name = name;
    out.width = placement.width;
    out.height = tmpl.height;

    Drawing drawing;
    for (auto* layer : {&drawing.li, &drawing.met1, &drawing.poly, &drawing.li_added, &drawing.met1_added,
                        &drawing.poly_added})
        layer->resize(nets.size());
    draw_routing(grid, nets, routing, drawing);
    draw_rails(tmpl, nets, placement.width, drawing);
    draw_devices(grid, nets, routing, drawing);

    // same-net gaps closed before the checks
    Set diffusion = drawing.ndiff | drawing.pdiff | drawing.ptap | drawing.ntap;
    for (size_t net = 0; net < nets.size(); ++net) {
        int index = static_cast<int>(net);
        drawing.li_added[net] =
            mend(drawing.li[net], rules.li_space, rules.li_width, other_nets(drawing.li, index, rules.li_space));
        drawing.met1_added[net] = mend(drawing.met1[net], rules.met1_space, rules.met1_width,
                                       other_nets(drawing.met1, index, rules.met1_space));
        std::vector<Obstacle> poly = other_nets(drawing.poly, index, rules.poly_space);
        poly.push_back(Obstacle{&diffusion, rules.poly_diff_space});
        drawing.poly_added[net] = mend(drawing.poly[net], rules.poly_space, rules.poly_width, poly);
    }
    enclose_licons(nets, rules, placement.width, name, drawing);
    check_added(nets, rules, name, drawing);
    check_gaps(nets, rules, name, drawing);
    check_widths(nets, rules, name, drawing);
    check_areas(nets, rules, name, drawing);
    write_types(tmpl, placement.width, drawing, out);
    add_labels(placement, out);
    return out;
}

int met1_tracks_blocked(const Grid& grid, const Routing& routing) {
    std::set<int> tracks;
    for (VertexId v = 0; v < routing.owner.size(); ++v) {
        const Node& node = grid.graph[v];
        if (routing.owner[v] >= 0 && (node.layer == Layer::Met1 || node.layer == Layer::Mcon)) tracks.insert(node.track);
    }
    return static_cast<int>(tracks.size());
}

ClockReport clock_report(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing) {
    const Cell& cell = *grid.placement->cell;
    const Graph& graph = grid.graph;
    ClockReport report;
    report.net = cell.clock;
    if (cell.clock.empty()) return report;
    int n = -1;
    for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i].name == cell.clock) n = static_cast<int>(i);
    Coord li = 0, met1 = 0;
    for (const auto& [a, b] : routing.edges[n]) {
        const Node& one = graph[a];
        const Node& two = graph[b];
        Coord length = std::llabs(one.x - two.x) + std::llabs(one.y - two.y);
        if (one.layer == Layer::Li && two.layer == Layer::Li) li += length;
        if (one.layer == Layer::Met1 && two.layer == Layer::Met1) met1 += length;
        // the li1 from a poly contact to its track
        if ((one.layer == Layer::PolyContact && two.layer == Layer::Li) ||
            (one.layer == Layer::Li && two.layer == Layer::PolyContact))
            li += length;
    }
    for (VertexId v = 0; v < routing.owner.size(); ++v)
        if (routing.owner[v] == n && graph[v].layer == Layer::PolyContact) ++report.poly_contacts;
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

Cell widen(const Cell& cell, int index) {
    Cell wider = cell;
    wider.p_row.insert(wider.p_row.begin() + index, "-");
    wider.n_row.insert(wider.n_row.begin() + index, "-");
    for (Pin& pin : wider.pins)
        if (pin.half_column >= 2 * index) pin.half_column += 2;
    return wider;
}

namespace {

// Owned nodes near a place that the drawing refused, for the router to steer away from
std::vector<VertexId> nodes_near(const Grid& grid, const Routing& routing, const Rect& place) {
    const Template& tmpl = *grid.placement->tmpl;
    Coord reach = tmpl.rules.li_space + tmpl.track_pitch;
    Rect wide{place.x1 - reach, place.y1 - reach, place.x2 + reach, place.y2 + reach};
    std::vector<VertexId> found;
    for (VertexId v = 0; v < routing.owner.size(); ++v) {
        if (routing.owner[v] < 0) continue;
        const Node& node = grid.graph[v];
        if (node.layer != Layer::Li && node.layer != Layer::Met1 && node.layer != Layer::Mcon &&
            node.layer != Layer::PolyContact)
            continue;
        if (node.x >= wide.x1 && node.x <= wide.x2 && node.y >= wide.y1 && node.y <= wide.y2) found.push_back(v);
    }
    return found;
}

}  // namespace

std::vector<int> widening_places(const Cell& cell) {
    std::vector<int> places;
    size_t count = cell.p_row.size();
    for (size_t i = 0; i < count;) {
        if (cell.p_row[i] != "-" || cell.n_row[i] != "-") {
            ++i;
            continue;
        }
        size_t end = i;
        while (end < count && cell.p_row[end] == "-" && cell.n_row[end] == "-") ++end;
        if (i > 0 && end < count) places.push_back(static_cast<int>(i + (end - i) / 2));
        i = end;
    }
    return places;
}

int widening_place(const Placement& placement, const std::vector<int>& places, const std::vector<Coord>& conflicts) {
    const Template& tmpl = *placement.tmpl;
    int best = -1;
    size_t best_count = 0;
    for (int index : places) {
        Coord x = placement.x(2 * (tmpl.edge_sites + index));
        size_t count = 0;
        for (Coord at : conflicts)
            if (std::llabs(at - x) <= 2 * tmpl.gate_pitch) ++count;
        if (count > best_count) {
            best = index;
            best_count = count;
        }
    }
    return best;
}

namespace {

// A terminal that the stubs of other pins cut off from the rest of its net fails here, naming the first of those
// pins, where the router would only find that the net has no path
void check_stubs(const Grid& grid, const std::vector<NetSpec>& nets, const std::vector<VertexId>& blocked) {
    const Placement& placement = *grid.placement;
    const Template& tmpl = *placement.tmpl;
    const Cell& cell = *placement.cell;
    std::vector<CutOff> cut = cut_off_terminals(grid, nets, blocked);
    if (std::all_of(cut.begin(), cut.end(), [](const CutOff& each) { return each.missed.empty(); })) return;

    // the same with no stub in the way: what stays cut off is not the stubs' doing
    std::vector<std::vector<VertexId>> shadows;
    std::set<VertexId> stub_nodes;
    for (const PinStub& stub : placement.pins) {
        std::vector<VertexId> shadow = kept_free(grid, stub);
        for (int track : stub.tracks) {
            VertexId v = grid.at(Layer::Li, stub.column, track);
            stub_nodes.insert(v);
            shadow.push_back(v);
            shadow.insert(shadow.end(), grid.halo[v].begin(), grid.halo[v].end());
        }
        std::sort(shadow.begin(), shadow.end());
        shadows.push_back(shadow);
    }
    std::vector<NetSpec> free = nets;
    for (NetSpec& net : free)
        net.fixed.erase(std::remove_if(net.fixed.begin(), net.fixed.end(), [&](VertexId v) { return stub_nodes.count(v) > 0; }),
                        net.fixed.end());
    std::vector<CutOff> cut_free = cut_off_terminals(grid, free, {});

    for (size_t n = 0; n < nets.size(); ++n) {
        if (cut[n].missed.empty() || !cut_free[n].missed.empty()) continue;
        std::vector<size_t> blocking;
        for (size_t p = 0; p < placement.pins.size(); ++p)
            if (placement.pins[p].net != nets[n].name &&
                std::any_of(cut[n].walls.begin(), cut[n].walls.end(),
                            [&](VertexId v) { return std::binary_search(shadows[p].begin(), shadows[p].end(), v); }))
                blocking.push_back(p);
        if (blocking.empty()) continue;

        const Node& node = grid.graph[nets[n].terminals[cut[n].victim].front()];
        std::string column = column_text(tmpl, node.column);
        std::string victim = node.layer == Layer::Poly   ? "the gate of " + nets[n].name + " at column " + column
                             : node.layer == Layer::Diff ? "the diffusion of " + nets[n].name + " at column " + column
                             : cell.is_pin(nets[n].name) ? "the stub of pin " + nets[n].name
                                                         : "the " + nets[n].name + " rail";
        const Pin& pin = cell.pins[blocking.front()];
        throw InputError(cell.file + ":" + std::to_string(pin.line) + ": " + pin.key + ": " +
                         stub_blame(placement, blocking) + ", cuts " + victim + " off from the rest of net " +
                         nets[n].name + "; move the pin or put it on another track");
    }
}

}  // namespace

void build(const Template& tmpl, const Cell& cell, Built& built) {
    cell.check_orders(tmpl.file);
    // the maps of every failed schedule are printed only when the cell fails
    bool trace = switched_on("KUDU_TRACE"), debug = switched_on("KUDU_DEBUG");
    std::string maps;
    Cell order = cell.for_template(tmpl.name);
    std::string name = full_name(tmpl, cell);
    std::vector<int> added;
    for (;;) {
        built.cell = order;
        built.placement = place(tmpl, built.cell);
        built.grid = build_grid(built.placement);
        std::vector<VertexId> blocked;
        built.nets = net_specs(built.grid, &blocked);
        check_stubs(built.grid, built.nets, blocked);
        Acceptance accept = [&](const Routing& routing) {
            try {
                draw(built.grid, built.nets, routing, name);
            } catch (const DrawError& error) {
                return Refusal{error.net(), error.what(), nodes_near(built.grid, routing, error.place())};
            }
            return Refusal{};
        };

        // Negotiation can settle in a corner that a slower or faster price growth avoids, so a cell that
        // fails with the first schedule tries the others in turn. The order is fixed, so the result is too.
        std::vector<RouteCosts> schedules = route_schedules();
        std::vector<Coord> conflicts;
        for (size_t i = 0; i < schedules.size(); ++i) {
            std::string label = "cost schedule " + std::to_string(i + 1) + " of " + std::to_string(schedules.size()) +
                                ", " + std::to_string(built.placement.sites) + " sites";
            if (trace) std::cerr << "== " << label << "\n";
            try {
                built.routing = route(built.grid, built.nets, tmpl.route_passes, schedules[i], blocked, accept);
                built.schedule = static_cast<int>(i) + 1;
                break;
            } catch (const RouteError& error) {
                if (debug)
                    maps += "== " + label + ": " + error.what() + "\n" + debug_map(built.grid, built.nets, error.partial());
                for (VertexId v : error.partial().conflicts) conflicts.push_back(built.grid.graph[v].x);
                if (i + 1 < schedules.size()) continue;

                std::string tried = " in the last of " + std::to_string(schedules.size()) + " cost schedules";
                if (!added.empty()) tried += ", with " + std::to_string(added.size()) + " site(s) added";
                int index = -1;
                if (static_cast<int>(added.size()) < tmpl.widen_sites)
                    index = widening_place(built.placement, widening_places(built.cell), conflicts);
                if (index < 0) {
                    std::cerr << maps;
                    throw RouteError(error.net(), std::string(error.what()) + tried, error.partial());
                }
                for (int& column : added)
                    if (column >= index) ++column;
                added.push_back(index);
                order = widen(order, index);
            }
        }
        if (built.schedule > 0) break;
    }
    std::sort(added.begin(), added.end());
    built.added_columns = added;
    built.layout = draw(built.grid, built.nets, built.routing, name);
    built.clock = clock_report(built.grid, built.nets, built.routing);
    built.met1_tracks_blocked = met1_tracks_blocked(built.grid, built.routing);
}

}  // namespace kudu

namespace kudu {

std::string debug_map(const Grid& grid, const std::vector<NetSpec>& nets, const Routing& routing) {
    const Placement& placement = *grid.placement;
    const Template& tmpl = *placement.tmpl;
    std::ostringstream out;
    auto symbol = [&](int net) -> std::string {
        if (net < 0) return " .";
        std::string name = nets[net].name;
        return name.size() >= 2 ? name.substr(name.size() - 2) : " " + name;
    };
    for (Layer layer : {Layer::Li, Layer::Met1}) {
        out << (layer == Layer::Li ? "li1\n" : "met1\n");
        for (int track = tmpl.track_count - 1; track >= 0; --track) {
            for (int column = 1; column < placement.half_columns; ++column)
                out << (grid.has(layer, column, track) ? symbol(routing.owner[grid.at(layer, column, track)]) : "  ")
                    << " ";
            out << "\n";
        }
    }
    out << "poly contacts\n";
    for (VertexId v = 0; v < routing.owner.size(); ++v)
        if (routing.owner[v] >= 0 && grid.graph[v].layer == Layer::PolyContact) {
            const Node& node = grid.graph[v];
            out << "  " << nets[routing.owner[v]].name << " column " << node.column << " at " << um(node.y)
                << " to track " << node.track << "\n";
        }
    return out.str();
}

}  // namespace kudu
