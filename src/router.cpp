#include "router.hpp"

#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>

namespace kudu {

namespace {

struct Found {
    VertexId vertex;
};

using Pair = std::pair<VertexId, VertexId>;

constexpr Coord kThrough = Coord{1} << 40;
Pair ordered(VertexId a, VertexId b) { return {std::min(a, b), std::max(a, b)}; }

// Negotiated routing: every pass rips up and reroutes every net (or, in some cost schedules, every net left in
// conflict), letting nets share nodes at a price that grows with each pass and with the history of each node,
// until no node is shared.
class Negotiation {
public:
    Negotiation(const Grid& grid, const std::vector<NetSpec>& nets, const RouteCosts& costs,
                const std::vector<VertexId>& blocked)
        : grid_(grid), nets_(nets), costs_(costs), count_(boost::num_vertices(grid.graph)) {
        users_.assign(count_, {});
        fixed_owner_.assign(count_, -1);
        reserved_.assign(count_, -1);
        blocked_.assign(count_, false);
        history_.assign(count_, 0);
        licon_owner_.assign(count_, -1);
        halo_load_.assign(count_, 0);
        halo_nets_.assign(count_, {});
        exclusive_load_.assign(count_, 0);
        fixed_halo_.assign(count_, -1);
        near_licons_.assign(count_, {});
        for (VertexId v = 0; v < count_; ++v)
            for (VertexId u : above_below(v)) near_licons_[u].push_back(v);
        edges_.assign(nets.size(), {});
        nodes_.assign(nets.size(), {});
        for (VertexId v : blocked) blocked_[v] = true;
        for (size_t n = 0; n < nets.size(); ++n) {
            for (VertexId v : nets[n].fixed) fixed_owner_[v] = static_cast<int>(n);
            for (VertexId v : nets[n].reserved) reserved_[v] = static_cast<int>(n);
        }
        // -1: no fixed node of any net in the halo, -2: of two or more nets, else the one net
        for (VertexId v = 0; v < count_; ++v) {
            if (fixed_owner_[v] < 0) continue;
            for (VertexId h : grid.halo[v]) {
                int& mark = fixed_halo_[h];
                if (mark == -1) mark = fixed_owner_[v];
                else if (mark != fixed_owner_[v]) mark = -2;
            }
        }
        for (size_t n = 0; n < nets.size(); ++n) clear(static_cast<int>(n));
    }

    // Reroutes one net; false when no path exists even through other nets
    bool reroute(int net, Coord present) {
        clear(net);
        const NetSpec& spec = nets_[net];
        if (spec.terminals.size() < 2) return true;
        std::vector<char> in_tree(count_, false);
        for (VertexId v : spec.terminals[0]) in_tree[v] = true;
        std::vector<size_t> left;
        for (size_t i = 1; i < spec.terminals.size(); ++i) left.push_back(i);
        while (!left.empty()) {
            std::vector<char> goal(count_, false);
            std::vector<VertexId> goals;
            for (size_t i : left)
                for (VertexId v : spec.terminals[i]) {
                    goal[v] = true;
                    goals.push_back(v);
                }
            std::vector<VertexId> path = search(net, present, in_tree, goal, goals);
            if (path.empty()) {
                unreached_ = left;
                tree_ = in_tree;
                return false;
            }
            for (size_t i = 0; i < path.size(); ++i) {
                use(net, path[i]);
                in_tree[path[i]] = true;
                if (i > 0) {
                    edges_[net].insert(ordered(path[i - 1], path[i]));
                    if (VertexId li = licon_of(path[i - 1], path[i]); li != grid_.source) licon_owner_[li] = net;
                }
            }
            VertexId reached = path.back();
            auto done = std::find_if(left.begin(), left.end(), [&](size_t i) {
                const auto& nodes = spec.terminals[i];
                return std::find(nodes.begin(), nodes.end(), reached) != nodes.end();
            });
            for (VertexId v : spec.terminals[*done]) in_tree[v] = true;
            left.erase(done);
        }
        return true;
    }

    // Nodes in conflict: shared, within another net's halo, or too close to any via of an exclusive kind
    std::vector<VertexId> conflicts() const {
        std::vector<VertexId> found;
        for (VertexId v = 0; v < count_; ++v) {
            if (users_[v].empty()) continue;
            bool bad = users_[v].size() > 1;
            int net = users_[v].front();
            for (VertexId h : grid_.halo[v])
                for (int other : users_[h])
                    if (other != net) bad = true;
            for (VertexId h : grid_.exclusive[v])
                if (!users_[h].empty()) bad = true;
            if (bad) found.push_back(v);
        }
        licon_conflicts(found);
        return found;
    }

    // li.5 wants 0.08 of li1 on two opposite sides of every diffusion licon: above and below, or left and
    // right. Left and right also fails against another net's licon two columns away that cannot stand
    // above and below either.
    void licon_conflicts(std::vector<VertexId>& found) const {
        std::vector<char> upright(count_, false);
        for (VertexId v = 0; v < count_; ++v)
            if (licon_owner_[v] >= 0) upright[v] = others_in(above_below(v), licon_owner_[v]).empty();
        for (VertexId v = 0; v < count_; ++v) {
            int net = licon_owner_[v];
            if (net < 0 || upright[v]) continue;
            std::vector<VertexId> blockers = others_in(above_below(v), net);
            std::vector<VertexId> flat = flat_blockers(v, net, &upright);
            if (!flat.empty()) {
                found.push_back(v);
                found.insert(found.end(), blockers.begin(), blockers.end());
                found.insert(found.end(), flat.begin(), flat.end());
            }
        }
    }

    void add_history(const std::vector<VertexId>& nodes, Coord present) {
        for (VertexId v : nodes) history_[v] += std::max(costs_.history, present * costs_.history_share_percent / 100);
    }

    Routing result() const {
        Routing routing;
        routing.owner.assign(count_, -1);
        for (VertexId v = 0; v < count_; ++v)
            if (!users_[v].empty()) routing.owner[v] = users_[v].front();
        routing.edges = edges_;
        return routing;
    }

    const std::vector<int>& users(VertexId v) const { return users_[v]; }

    // Why the last failed reroute of a net found no path: the fixed nodes of other nets, rails and kept-free
    // met1 that wall in a terminal it could not reach. Empty when the terminal is not walled in.
    std::string walls(int net) const {
        const NetSpec& spec = nets_[net];
        for (size_t i : unreached_) {
            std::vector<char> open;
            std::vector<VertexId> stops;
            flood(net, spec.terminals[i], open, stops);
            bool escapes = false;
            for (VertexId v = 0; v < count_ && !escapes; ++v) escapes = open[v] && tree_[v];
            if (escapes || stops.empty()) continue;
            std::set<std::string> causes;
            for (VertexId w : stops) causes.insert(blocker(net, w));
            std::string text;
            for (const std::string& cause : causes) text += (text.empty() ? "" : " and ") + cause;
            return place_of(spec.terminals[i].front()) + " is walled in by " + text;
        }
        return "";
    }

    std::string net_at(VertexId v) const { return users_[v].empty() ? "" : nets_[users_[v].front()].name; }

    // Terminals of a net that no path from its first terminal reaches, whatever the other nets route. walls gets
    // the hard-blocked nodes around the smaller part, its first terminal or the first one missed, and victim that
    // terminal.
    std::vector<size_t> cut_off(int net, std::vector<VertexId>& walls, size_t& victim) const {
        const NetSpec& spec = nets_[net];
        if (spec.terminals.size() < 2) return {};
        std::vector<char> open;
        std::vector<VertexId> first_walls;
        size_t first_size = flood(net, spec.terminals[0], open, first_walls);
        std::vector<size_t> missed;
        for (size_t i = 1; i < spec.terminals.size(); ++i)
            if (std::none_of(spec.terminals[i].begin(), spec.terminals[i].end(), [&](VertexId v) { return open[v]; }))
                missed.push_back(i);
        if (missed.empty()) return missed;
        std::vector<char> other;
        std::vector<VertexId> other_walls;
        size_t other_size = flood(net, spec.terminals[missed.front()], other, other_walls);
        victim = other_size < first_size ? missed.front() : 0;
        walls = other_size < first_size ? other_walls : first_walls;
        return missed;
    }

private:
    void use(int net, VertexId v) {
        auto& list = users_[v];
        if (std::find(list.begin(), list.end(), net) != list.end()) return;
        list.push_back(net);
        nodes_[net].push_back(v);
        count_use(net, v, 1);
    }

    // li.5 room lists, empty for nodes that a hand-made graph leaves out
    const std::vector<VertexId>& above_below(VertexId v) const {
        static const std::vector<VertexId> none;
        return v < grid_.blocks_above_below.size() ? grid_.blocks_above_below[v] : none;
    }
    const std::vector<VertexId>& left_right(VertexId v) const {
        static const std::vector<VertexId> none;
        return v < grid_.blocks_left_right.size() ? grid_.blocks_left_right[v] : none;
    }

    void count_use(int net, VertexId v, int step) {
        for (VertexId h : grid_.halo[v]) {
            halo_load_[h] += step;
            auto& nets = halo_nets_[h];
            auto found = std::find_if(nets.begin(), nets.end(), [&](const auto& entry) { return entry.first == net; });
            if (found == nets.end()) nets.push_back({net, step});
            else found->second += step;
        }
        for (VertexId h : grid_.exclusive[v]) exclusive_load_[h] += step;
    }

    // nodes of the list that a net other than this one uses
    std::vector<VertexId> others_in(const std::vector<VertexId>& list, int net) const {
        std::vector<VertexId> found;
        for (VertexId h : list)
            for (int other : users_[h])
                if (other != net) found.push_back(h);
        return found;
    }

    // What keeps the licon under v from its left and right enclosure; empty when it can have it
    std::vector<VertexId> flat_blockers(VertexId v, int net, const std::vector<char>* upright) const {
        const Node& node = grid_.graph[v];
        int last_column = grid_.placement->half_columns - 1;
        std::vector<VertexId> found = others_in(left_right(v), net);
        if (node.column <= 1 || node.column >= last_column) found.push_back(v);
        for (int c : {node.column - 2, node.column + 2})
            if (grid_.has(Layer::Li, c, node.track)) {
                VertexId u = grid_.at(Layer::Li, c, node.track);
                if (licon_owner_[u] >= 0 && licon_owner_[u] != net && !(upright && (*upright)[u])) found.push_back(u);
            }
        return found;
    }

    // the li1 end of a licon edge, or the source when the edge is no licon
    VertexId licon_of(VertexId a, VertexId b) const {
        const Graph& g = grid_.graph;
        Layer la = g[a].layer, lb = g[b].layer;
        if (la == Layer::Diff && lb == Layer::Li) return b;
        if (lb == Layer::Diff && la == Layer::Li) return a;
        return grid_.source;
    }

    void clear(int net) {
        for (VertexId v = 0; v < count_; ++v)
            if (licon_owner_[v] == net) licon_owner_[v] = -1;
        for (VertexId v : nodes_[net]) {
            auto& list = users_[v];
            list.erase(std::remove(list.begin(), list.end(), net), list.end());
            count_use(net, v, -1);
        }
        nodes_[net].clear();
        edges_[net].clear();
        const NetSpec& spec = nets_[net];
        for (VertexId v : spec.fixed) use(net, v);
        for (const auto& edge : spec.fixed_edges) edges_[net].insert(ordered(edge.first, edge.second));
    }

    std::string net_or_pin(int owner, VertexId v) const {
        const std::string& name = nets_[owner].name;
        if (grid_.graph[v].layer == Layer::Li && fixed_owner_[v] == owner) return "the stub of pin " + name;
        return "net " + name;
    }

    std::string blocker(int net, VertexId v) const {
        if (blocked_[v]) return "the met1 kept free over a pin";
        if (reserved_[v] != -1 && reserved_[v] != net) {
            const std::string& name = nets_[reserved_[v]].name;
            return name == "VGND" || name == "VPWR" ? "the " + name + " rail" : "the diffusion contacts of net " + name;
        }
        if (fixed_owner_[v] != -1 && fixed_owner_[v] != net) return net_or_pin(fixed_owner_[v], v);
        // in the halo of fixed nodes: name their nets
        std::set<std::string> owners;
        for (VertexId h : grid_.halo[v])
            if (fixed_owner_[h] != -1 && fixed_owner_[h] != net) owners.insert(net_or_pin(fixed_owner_[h], h));
        std::string text;
        for (const std::string& owner : owners) text += (text.empty() ? "" : " and ") + owner;
        return text.empty() ? "fixed nodes of other nets" : text;
    }

    std::string place_of(VertexId v) const {
        const Node& node = grid_.graph[v];
        const Placement* placement = grid_.placement;
        std::string column = placement && placement->tmpl ? column_text(*placement->tmpl, node.column)
                                                           : std::to_string(node.column);
        switch (node.layer) {
        case Layer::Poly: return "its gate at column " + column;
        case Layer::Diff: return "its diffusion at column " + column;
        case Layer::Li: return "its li1 at column " + column + ", track " + std::to_string(node.track);
        default: return "a terminal at column " + column;
        }
    }

    // Nodes open to a net that connect to the start nodes; returns their count
    size_t flood(int net, const std::vector<VertexId>& starts, std::vector<char>& open, std::vector<VertexId>& walls) const {
        const Graph& g = grid_.graph;
        std::vector<char> seen(count_, false);
        open.assign(count_, false);
        std::vector<VertexId> stack;
        size_t count = 0;
        auto visit = [&](VertexId v) {
            seen[v] = true;
            if (hard_blocked(net, v)) {
                walls.push_back(v);
                return;
            }
            open[v] = true;
            ++count;
            stack.push_back(v);
        };
        for (VertexId v : starts)
            if (!seen[v]) visit(v);
        while (!stack.empty()) {
            VertexId v = stack.back();
            stack.pop_back();
            for (auto [edge, end] = boost::out_edges(v, g); edge != end; ++edge) {
                VertexId w = boost::target(*edge, g);
                if (w != grid_.source && !seen[w]) visit(w);
            }
        }
        return count;
    }

    bool hard_blocked(int net, VertexId v) const {
        if (v == grid_.source || blocked_[v]) return true;
        if (reserved_[v] != -1 && reserved_[v] != net) return true;
        if (fixed_owner_[v] != -1 && fixed_owner_[v] != net) return true;
        return fixed_halo_[v] == -2 || (fixed_halo_[v] >= 0 && fixed_halo_[v] != net);
    }

    // how many other uses this node would clash with
    int clashes(int net, VertexId v) const {
        int count = 0;
        for (int other : users_[v])
            if (other != net) ++count;
        int own = 0;
        for (const auto& [other, uses] : halo_nets_[v])
            if (other == net) own = uses;
        count += halo_load_[v] - own + exclusive_load_[v];
        // li1 over the only enclosure that another net's licon has left
        for (VertexId h : near_licons_[v])
            if (licon_owner_[h] >= 0 && licon_owner_[h] != net && !flat_blockers(h, licon_owner_[h], nullptr).empty())
                ++count;
        return count;
    }

    // other nets in the room a licon here would need above and below
    int crowding(int net, VertexId v) const { return static_cast<int>(others_in(above_below(v), net).size()); }

    std::vector<VertexId> search(int net, Coord present, const std::vector<char>& in_tree,
                                 const std::vector<char>& goal, const std::vector<VertexId>& goals) {
        const Graph& g = grid_.graph;
        // open, penalty and licon penalty are worked out for the nodes that the search reaches
        std::vector<char> state(count_, 0);
        std::vector<Coord> penalty(count_, 0), licon_penalty(count_, 0);
        auto open = [&](VertexId v) {
            if (state[v] == 0) {
                state[v] = hard_blocked(net, v) ? 2 : 1;
                if (state[v] == 1) {
                    penalty[v] = present * clashes(net, v) + history_[v];
                    if (g[v].layer == Layer::Li) licon_penalty[v] = present * crowding(net, v) / 2;
                }
            }
            return state[v] == 1;
        };
        VertexId source = grid_.source;
        // a gate takes one poly contact, so a gate that has one is no start of a search
        auto start = [&](VertexId v) {
            if (!in_tree[v] || !open(v)) return false;
            if (g[v].layer != Layer::Poly) return true;
            for (auto [edge, end] = boost::out_edges(v, g); edge != end; ++edge) {
                VertexId w = boost::target(*edge, g);
                if (w != source && in_tree[w]) return false;
            }
            return true;
        };
        auto keep = [&, source](EdgeId e) {
            VertexId a = boost::source(e, g), b = boost::target(e, g);
            if (a == source) return start(b);
            if (b == source) return start(a);
            return open(a) && open(b);
        };
        // a plain reference to the filter, because filtered_graph copies it for every edge iterator
        using Keep = decltype(keep);
        struct Filter {
            const Keep* test = nullptr;
            bool operator()(EdgeId e) const { return (*test)(e); }
        };
        using View = boost::filtered_graph<Graph, Filter>;
        View view(g, Filter{&keep});

        bool clock = nets_[net].clock;
        std::vector<VertexId> predecessor(count_);
        for (VertexId v = 0; v < count_; ++v) predecessor[v] = v;
        auto weight = boost::make_function_property_map<EdgeId, Coord>([&, source, clock](EdgeId e) {
            VertexId a = boost::source(e, g), b = boost::target(e, g);
            if (a == source || b == source) return Coord{0};
            // nor does a path run through a gate from one of its contacts to another
            if (g[a].layer == Layer::Poly && g[b].layer == Layer::PolyContact && predecessor[a] != a &&
                g[predecessor[a]].layer == Layer::PolyContact)
                return kThrough;
            const Link& link = g[e];
            Coord cost = link.length;
            Layer la = g[a].layer, lb = g[b].layer;
            if (la == Layer::Poly && lb == Layer::Poly) cost *= costs_.poly_wire;
            if (link.via) {
                bool contact = (la == Layer::PolyContact && lb == Layer::Poly) || (la == Layer::Poly && lb == Layer::PolyContact);
                if (contact)
                    cost += clock ? costs_.clock_poly_contact : costs_.poly_contact;
                else if (la != Layer::PolyContact && lb != Layer::PolyContact)
                    cost += costs_.via;
            }
            if (la == Layer::Met1 && lb == Layer::Met1) cost = cost * costs_.met1_percent / 100;
            if (VertexId li = licon_of(a, b); li != source) cost += licon_penalty[li];
            // a via too close to another via earlier on this same path
            if (g[b].layer == Layer::Mcon || g[b].layer == Layer::PolyContact) {
                VertexId step = a;
                for (int i = 0; i < 6 && step != source; ++i, step = predecessor[step]) {
                    const auto& near = grid_.exclusive[b];
                    if (std::binary_search(near.begin(), near.end(), step)) {
                        cost += std::max<Coord>(present, costs_.present) * 4;
                        break;
                    }
                }
            }
            return cost + penalty[a] + penalty[b];
        });
        struct Heuristic : boost::astar_heuristic<View, Coord> {
            const Graph* graph;
            const std::vector<std::pair<Coord, Coord>>* points;
            bool zero;
            VertexId source;
            Coord operator()(VertexId v) const {
                if (v == source) return 0;
                const Node& here = (*graph)[v];
                if (points->empty()) return std::numeric_limits<Coord>::max();
                if (zero || here.layer == Layer::Diff) return 0;
                Coord best = std::numeric_limits<Coord>::max();
                for (const auto& [x, y] : *points) best = std::min<Coord>(best, std::llabs(here.x - x) + std::llabs(here.y - y));
                return best;
            }
        } heuristic;
        // diffusion and gate goals are reached through vias whose place the search does not know
        std::vector<std::pair<Coord, Coord>> points;
        bool zero = false;
        for (VertexId t : goals) {
            const Node& there = g[t];
            zero = zero || there.layer == Layer::Diff || there.layer == Layer::Poly;
            points.push_back({there.x, there.y});
        }
        heuristic.graph = &g;
        heuristic.points = &points;
        heuristic.zero = zero;
        heuristic.source = source;
        struct Visitor : boost::default_astar_visitor {
            const std::vector<char>* goal;
            void examine_vertex(VertexId v, const View&) const {
                if ((*goal)[v]) throw Found{v};
            }
        } visitor;
        visitor.goal = &goal;

        std::vector<Coord> distance(count_);
        auto index = boost::get(boost::vertex_index, g);
        try {
            boost::astar_search(view, source, heuristic,
                                boost::visitor(visitor)
                                    .predecessor_map(boost::make_iterator_property_map(predecessor.begin(), index))
                                    .distance_map(boost::make_iterator_property_map(distance.begin(), index))
                                    .weight_map(weight));
        } catch (const Found& found) {
            std::vector<VertexId> path;
            for (VertexId v = found.vertex; v != source; v = predecessor[v]) {
                path.push_back(v);
                if (path.size() > count_) return {};
            }
            std::reverse(path.begin(), path.end());
            return path;
        }
        return {};
    }

    const Grid& grid_;
    const std::vector<NetSpec>& nets_;
    RouteCosts costs_;
    size_t count_;
    std::vector<std::vector<int>> users_;
    std::vector<int> fixed_owner_;
    std::vector<int> reserved_;
    std::vector<char> blocked_;
    std::vector<Coord> history_;
    std::vector<int> licon_owner_;                      // net whose diffusion licon lands on this li1 node
    std::vector<int> halo_load_;                        // uses of the nodes in this node's halo
    std::vector<std::vector<std::pair<int, int>>> halo_nets_;  // the same, by net
    std::vector<int> exclusive_load_;                   // uses of the nodes it excludes
    std::vector<int> fixed_halo_;                       // fixed nodes in its halo: -1 none, -2 of several nets, or the net
    std::vector<std::vector<VertexId>> near_licons_;    // licons whose enclosure above and below this node would take
    std::vector<std::set<Pair>> edges_;
    std::vector<std::vector<VertexId>> nodes_;
    std::vector<size_t> unreached_;  // terminals that the last failed reroute left
    std::vector<char> tree_;         // and the nodes it had joined
};

}  // namespace

bool switched_on(const char* variable) {
    const char* value = std::getenv(variable);
    if (!value || std::string(value).empty() || std::string(value) == "0") return false;
    if (std::string(value) == "1") return true;
    throw InputError(std::string(variable) + ": '" + value + "' is neither 0 nor 1");
}

std::vector<CutOff> cut_off_terminals(const Grid& grid, const std::vector<NetSpec>& nets,
                                      const std::vector<VertexId>& blocked) {
    Negotiation negotiation(grid, nets, RouteCosts{}, blocked);
    std::vector<CutOff> found(nets.size());
    for (size_t n = 0; n < nets.size(); ++n)
        found[n].missed = negotiation.cut_off(static_cast<int>(n), found[n].walls, found[n].victim);
    return found;
}

std::vector<RouteCosts> route_schedules() {
    std::vector<RouteCosts> list;
    auto add = [&](Coord present, Coord growth, Coord history, Coord share, Coord met1, bool only, bool rotate) {
        RouteCosts costs;
        costs.present = present;
        costs.present_growth_percent = growth;
        costs.history = history;
        costs.history_share_percent = share;
        costs.met1_percent = met1;
        costs.conflicted_only = only;
        costs.rotate = rotate;
        list.push_back(costs);
    };
    add(300, 110, 100, 30, 150, false, false);
    add(200, 130, 100, 50, 150, false, false);
    add(300, 110, 50, 30, 150, false, true);
    add(300, 110, 100, 30, 120, true, false);
    add(300, 110, 100, 30, 150, false, true);
    add(300, 110, 50, 30, 150, true, true);
    return list;
}

Routing route(const Grid& grid, const std::vector<NetSpec>& nets, int passes, const RouteCosts& costs,
              const std::vector<VertexId>& blocked, const Acceptance& accept) {
    Negotiation negotiation(grid, nets, costs, blocked);
    std::vector<int> order;
    for (size_t n = 0; n < nets.size(); ++n)
        if (nets[n].clock) order.push_back(static_cast<int>(n));
    for (size_t n = 0; n < nets.size(); ++n)
        if (!nets[n].clock) order.push_back(static_cast<int>(n));

    size_t clocks = 0;
    while (clocks < order.size() && nets[order[clocks]].clock) ++clocks;

    Coord present = costs.present;
    std::vector<char> again(nets.size(), 1);
    Refusal refusal;
    for (int pass = 1; pass <= passes; ++pass) {
        std::vector<int> this_pass = order;
        if (costs.rotate && this_pass.size() > clocks)
            std::rotate(this_pass.begin() + clocks,
                        this_pass.begin() + clocks + (pass - 1) % (this_pass.size() - clocks), this_pass.end());
        for (int net : this_pass) {
            if (costs.conflicted_only && !again[net]) continue;
            if (!negotiation.reroute(net, present)) {
                std::string walls = negotiation.walls(net);
                Routing partial = negotiation.result();
                partial.passes_used = pass;
                throw RouteError(nets[net].name,
                                 "net " + nets[net].name + " has no path at all" + (walls.empty() ? "" : ": " + walls),
                                 partial);
            }
        }
        std::vector<VertexId> conflicts = negotiation.conflicts();
        refusal = Refusal{};
        if (conflicts.empty()) {
            Routing routing = negotiation.result();
            routing.passes_used = pass;
            if (accept) refusal = accept(routing);
            if (refusal.text.empty()) return routing;
            if (refusal.nodes.empty()) throw RouteError(refusal.net, refusal.text, routing);
            conflicts = refusal.nodes;
        }
        std::fill(again.begin(), again.end(), 0);
        for (VertexId v : conflicts)
            for (int net : negotiation.users(v)) again[net] = 1;
        bool trace = switched_on("KUDU_TRACE");
        if (trace)
            std::cerr << "pass " << pass << ": " << conflicts.size() << " conflicts"
                      << (refusal.text.empty() ? "" : ", drawing refused: " + refusal.text) << "\n";
        if (pass == passes) {
            if (trace)
                for (VertexId v : conflicts) {
                    const Node& node = grid.graph[v];
                    std::cerr << "  conflict layer " << int(node.layer) << " column " << node.column << " track "
                              << node.track << " net " << negotiation.net_at(v) << "\n";
                }
            Routing partial = negotiation.result();
            partial.conflicts = conflicts;
            if (!refusal.text.empty()) throw RouteError(refusal.net, refusal.text, partial);
            std::string net = negotiation.net_at(conflicts.front());
            throw RouteError(net,
                             "net " + net + " is left unrouted after " + std::to_string(passes) + " passes (" +
                                 std::to_string(conflicts.size()) + " nodes in conflict)",
                             partial);
        }
        negotiation.add_history(conflicts, present);
        present = std::min<Coord>(present * costs.present_growth_percent / 100, costs.present_limit);
    }
    throw RouteError("", "no routing pass was allowed");
}

}  // namespace kudu
