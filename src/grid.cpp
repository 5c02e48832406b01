#include "grid.hpp"

#include <algorithm>

namespace kudu {

NodeShapes node_shapes(const Grid& grid, VertexId v) {
    const Template& tmpl = *grid.placement->tmpl;
    const LayerRules& rules = tmpl.rules;
    const Node& node = grid.graph[v];
    NodeShapes shapes;
    switch (node.layer) {
    case Layer::Li: shapes.li.push_back(centred(node.x, node.y, rules.li_width, rules.li_width)); break;
    case Layer::Met1: shapes.met1.push_back(centred(node.x, node.y, rules.met1_width, rules.met1_width)); break;
    case Layer::Mcon:
        shapes.met1.push_back(centred(node.x, node.y, rules.mcon + 2 * rules.met1_mcon_enclosure_one,
                                      rules.mcon + 2 * rules.met1_mcon_enclosure));
        shapes.mcon.push_back(centred(node.x, node.y, rules.mcon, rules.mcon));
        break;
    case Layer::PolyContact: {
        const ContactOption& option = grid.option(v);
        shapes.li = option.shape.li;
        shapes.poly = option.shape.poly;
        shapes.licon.push_back(option.shape.licon);
        break;
    }
    default: break;
    }
    return shapes;
}

namespace {

Rect bounds(const NodeShapes& shapes) {
    Rect box{0, 0, 0, 0};
    bool first = true;
    for (const auto* list : {&shapes.li, &shapes.met1, &shapes.poly, &shapes.licon, &shapes.mcon})
        for (const Rect& r : *list) {
            if (first) box = r;
            box = Rect{std::min(box.x1, r.x1), std::min(box.y1, r.y1), std::max(box.x2, r.x2), std::max(box.y2, r.y2)};
            first = false;
        }
    return box;
}

bool overlap(const std::vector<Rect>& one, const std::vector<Rect>& two) {
    for (const Rect& a : one)
        for (const Rect& b : two)
            if (std::min(a.x2, b.x2) > std::max(a.x1, b.x1) && std::min(a.y2, b.y2) > std::max(a.y1, b.y1)) return true;
    return false;
}

bool empty(const NodeShapes& shapes) {
    return shapes.li.empty() && shapes.met1.empty() && shapes.poly.empty() && shapes.licon.empty() &&
           shapes.mcon.empty();
}

}  // namespace

Grid build_grid(const Placement& placement) {
    const Template& tmpl = *placement.tmpl;
    const LayerRules& rules = tmpl.rules;
    Grid grid;
    grid.placement = &placement;
    Graph& graph = grid.graph;

    auto add = [&](Layer layer, int column, int track, Coord y) {
        VertexId v = boost::add_vertex(Node{layer, column, track, placement.x(column), y, -1}, graph);
        grid.index[{layer, column, track}] = v;
        return v;
    };
    // a shape of this width at this column keeps half of its spacing from both cell sides
    auto inside = [&](int column, Coord width, Coord space) {
        Coord x = placement.x(column);
        return x - width / 2 >= (space + 1) / 2 && x + width / 2 <= placement.width - (space + 1) / 2;
    };
    auto link = [&](VertexId a, VertexId b, Coord length, bool via) { boost::add_edge(a, b, Link{length, via}, graph); };

    // li1 and met1 tracks, with mcon between them
    Coord pad_width = rules.mcon + 2 * rules.met1_mcon_enclosure_one;
    int last = tmpl.track_count - 1;
    for (int column = 1; column < placement.half_columns; ++column) {
        if (inside(column, rules.li_width, rules.li_space))
            for (int track = 0; track <= last; ++track) add(Layer::Li, column, track, tmpl.track_y(track));
        if (inside(column, pad_width, rules.met1_space))
            for (int track = 1; track < last; ++track) {
                add(Layer::Met1, column, track, tmpl.track_y(track));
                add(Layer::Mcon, column, track, tmpl.track_y(track));
            }
    }
    for (int column = 1; column < placement.half_columns; ++column) {
        for (int track = 0; track <= last; ++track) {
            if (!grid.has(Layer::Li, column, track)) continue;
            VertexId here = grid.at(Layer::Li, column, track);
            if (track > 0 && track < last && grid.has(Layer::Li, column + 1, track))
                link(here, grid.at(Layer::Li, column + 1, track), tmpl.half_pitch(), false);
            if (track < last && grid.has(Layer::Li, column, track + 1))
                link(here, grid.at(Layer::Li, column, track + 1), tmpl.track_pitch, false);
            if (grid.has(Layer::Mcon, column, track)) {
                VertexId via = grid.at(Layer::Mcon, column, track);
                link(here, via, 0, true);
                link(via, grid.at(Layer::Met1, column, track), 0, true);
            }
        }
        for (int track = 1; track < last; ++track) {
            if (!grid.has(Layer::Met1, column, track)) continue;
            VertexId here = grid.at(Layer::Met1, column, track);
            if (grid.has(Layer::Met1, column + 1, track))
                link(here, grid.at(Layer::Met1, column + 1, track), tmpl.half_pitch(), false);
            if (grid.has(Layer::Met1, column, track + 1))
                link(here, grid.at(Layer::Met1, column, track + 1), tmpl.track_pitch, false);
        }
    }

    // gate parts and their contact options; an option joins the li1 track it reaches
    for (size_t i = 0; i < placement.parts.size(); ++i) {
        const GatePart& part = placement.parts[i];
        VertexId gate = boost::add_vertex(Node{Layer::Poly, part.column, -1, placement.x(part.column), 0, -1,
                                               static_cast<int>(i), -1},
                                          graph);
        grid.gate.push_back(gate);
        for (size_t j = 0; j < part.options.size(); ++j) {
            const ContactOption& option = part.options[j];
            if (!grid.has(Layer::Li, option.column, option.track)) continue;
            VertexId contact = boost::add_vertex(Node{Layer::PolyContact, option.column, option.track, option.x,
                                                      option.y, -1, static_cast<int>(i), static_cast<int>(j)},
                                                 graph);
            Coord stub = std::llabs(option.y - tmpl.track_y(option.track)) + std::llabs(option.x - placement.x(option.column));
            link(gate, contact, 0, true);
            link(contact, grid.at(Layer::Li, option.column, option.track), stub, false);
        }
    }

    for (size_t i = 0; i < placement.terminals.size(); ++i) {
        const DiffTerminal& terminal = placement.terminals[i];
        VertexId v = boost::add_vertex(Node{Layer::Diff, terminal.column, -1, placement.x(terminal.column), 0,
                                            static_cast<int>(i)},
                                       graph);
        grid.diff.push_back(v);
        for (int track : terminal.tracks)
            if (grid.has(Layer::Li, terminal.column, track)) link(v, grid.at(Layer::Li, terminal.column, track), 0, true);
    }

    grid.source = boost::add_vertex(Node{Layer::Source, 0, 0, 0, 0, -1}, graph);
    size_t count = boost::num_vertices(graph);
    for (VertexId v = 0; v < count; ++v)
        if (v != grid.source) link(grid.source, v, 0, false);

    // Halos from the layer rules, corner to corner as the decks measure, over the shapes that each node
    // draws. Nodes are swept left to right, so only neighbours in x are compared.
    grid.halo.assign(count, {});
    grid.exclusive.assign(count, {});
    std::vector<NodeShapes> shapes(count);
    std::vector<VertexId> drawn;
    for (VertexId v = 0; v < count; ++v) {
        shapes[v] = node_shapes(grid, v);
        if (!empty(shapes[v])) drawn.push_back(v);
    }
    std::vector<Rect> box(count);
    for (VertexId v : drawn) box[v] = bounds(shapes[v]);
    std::sort(drawn.begin(), drawn.end(), [&](VertexId a, VertexId b) {
        return box[a].x1 != box[b].x1 ? box[a].x1 < box[b].x1 : a < b;
    });
    Coord reach = std::max({rules.li_space, rules.met1_space, rules.poly_space, rules.licon_space, rules.mcon_space});
    for (size_t i = 0; i < drawn.size(); ++i) {
        VertexId a = drawn[i];
        const NodeShapes& one = shapes[a];
        for (size_t j = i + 1; j < drawn.size(); ++j) {
            VertexId b = drawn[j];
            if (box[b].x1 >= box[a].x2 + reach) break;
            if (box[b].y1 >= box[a].y2 + reach || box[a].y1 >= box[b].y2 + reach) continue;
            const NodeShapes& two = shapes[b];
            const Node& p = graph[a];
            const Node& q = graph[b];
            bool same_part = p.layer == Layer::PolyContact && q.layer == Layer::PolyContact && p.part == q.part;
            if (same_part) continue;
            // same-net pads closer than poly.2 would be joined by a sliver, so they never pair up
            bool exclusive = closer_than(one.mcon, two.mcon, rules.mcon_space) ||
                             closer_than(one.licon, two.licon, rules.licon_space) ||
                             (closer_than(one.poly, two.poly, rules.poly_space) && !overlap(one.poly, two.poly));
            bool conflict = closer_than(one.li, two.li, rules.li_space) ||
                            closer_than(one.met1, two.met1, rules.met1_space) ||
                            closer_than(one.poly, two.poly, rules.poly_space);
            if (exclusive) {
                grid.exclusive[a].push_back(b);
                grid.exclusive[b].push_back(a);
            } else if (conflict) {
                grid.halo[a].push_back(b);
                grid.halo[b].push_back(a);
            }
        }
    }
    // a gate takes one contact, however far apart its options stand
    std::vector<std::vector<VertexId>> options(placement.parts.size());
    for (VertexId v = 0; v < count; ++v)
        if (graph[v].layer == Layer::PolyContact) options[graph[v].part].push_back(v);
    for (const auto& list : options)
        for (VertexId a : list)
            for (VertexId b : list)
                if (a != b) grid.exclusive[a].push_back(b);
    for (auto* lists : {&grid.halo, &grid.exclusive})
        for (auto& list : *lists) {
            std::sort(list.begin(), list.end());
            list.erase(std::unique(list.begin(), list.end()), list.end());
        }

    // li.5 room of every diffusion licon
    grid.blocks_above_below.assign(count, {});
    grid.blocks_left_right.assign(count, {});
    Coord enclosed = rules.licon + 2 * rules.li_licon_enclosure_one;
    for (size_t i = 0; i < placement.terminals.size(); ++i)
        for (int track : placement.terminals[i].tracks) {
            if (!grid.has(Layer::Li, placement.terminals[i].column, track)) continue;
            VertexId v = grid.at(Layer::Li, placement.terminals[i].column, track);
            if (!grid.blocks_above_below[v].empty() || !grid.blocks_left_right[v].empty()) continue;
            const Node& node = graph[v];
            Rect above_below = centred(node.x, node.y, rules.licon, enclosed);
            Rect left_right = centred(node.x, node.y, enclosed, rules.licon);
            for (VertexId u : drawn) {
                if (u == v || shapes[u].li.empty()) continue;
                if (std::binary_search(grid.halo[v].begin(), grid.halo[v].end(), u)) continue;
                if (closer_than(shapes[u].li, {above_below}, rules.li_space)) grid.blocks_above_below[v].push_back(u);
                if (closer_than(shapes[u].li, {left_right}, rules.li_space)) grid.blocks_left_right[v].push_back(u);
            }
        }
    return grid;
}

}  // namespace kudu
