// A* maze router with rip-up, on the grid graph
#pragma once

#include "grid.hpp"

#include <functional>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace kudu {

struct NetSpec {
    std::string name;
    std::vector<std::vector<VertexId>> terminals;  // each terminal: any one of its nodes connects it
    std::vector<VertexId> fixed;                   // owned from the start and never ripped up
    std::vector<std::pair<VertexId, VertexId>> fixed_edges;
    std::vector<VertexId> reserved;                // only this net may use them
    bool clock = false;
};

struct RouteCosts {
    Coord via = 40;           // a via, in units of length
    Coord poly_contact = 40;  // a poly contact on any net
    Coord clock_poly_contact = 2000;
    Coord poly_wire = 4;      // each unit of poly wire costs this many units of length
    Coord met1_percent = 150; // met1 wire against li1 of the same length, so met1 is kept for what li1 cannot do
    Coord present = 300;      // price of sharing a node in the first pass
    Coord present_growth_percent = 110;
    Coord present_limit = 100000;
    Coord history = 100;      // added to a node each pass it stays shared
    Coord history_share_percent = 30;
    bool conflicted_only = false;  // after the first pass, reroute only the nets in conflict
    bool rotate = false;           // start each pass with another net after the clock
};

struct Routing {
    std::vector<int> owner;                                   // net index or -1, for each vertex
    std::vector<std::set<std::pair<VertexId, VertexId>>> edges;  // used edges of each net, lower vertex first
    int passes_used = 0;
    std::vector<VertexId> conflicts;  // of the last pass, in a routing that failed
};

// What the drawing refuses in a routing that shares no node: the net, the message and the nodes to steer away
// from. An empty text accepts the routing.
struct Refusal {
    std::string net, text;
    std::vector<VertexId> nodes;
};
using Acceptance = std::function<Refusal(const Routing&)>;

class RouteError : public std::runtime_error {
public:
    RouteError(const std::string& net, const std::string& text, Routing partial = {})
        : std::runtime_error(text), net_(net), partial_(std::move(partial)) {}
    const std::string& net() const { return net_; }
    const Routing& partial() const { return partial_; }  // the last pass, with its shared nodes

private:
    std::string net_;
    Routing partial_;
};

// Terminals of one net that no path from its first terminal reaches through the nodes that the router never
// gives it (fixed and reserved nodes of other nets, their halos, blocked nodes), whatever else is routed. Of the
// two parts, the smaller one is the victim: its terminal, and the blocked nodes around it.
struct CutOff {
    std::vector<size_t> missed;
    size_t victim = 0;
    std::vector<VertexId> walls;
};
std::vector<CutOff> cut_off_terminals(const Grid& grid, const std::vector<NetSpec>& nets,
                                      const std::vector<VertexId>& blocked);

// KUDU_TRACE and KUDU_DEBUG: unset, empty or 0 is off and 1 is on. Any other value is refused.
bool switched_on(const char* variable);

// The cost schedules that build() tries in turn
std::vector<RouteCosts> route_schedules();

// Nets in routing order: the clock net first, then the others as given. Passes rip up and reroute every net.
// A pass that leaves no node shared ends the routing once accept takes it; a refusal counts its nodes as
// conflicts and negotiation goes on.
Routing route(const Grid& grid, const std::vector<NetSpec>& nets, int passes, const RouteCosts& costs = {},
              const std::vector<VertexId>& blocked = {}, const Acceptance& accept = {});

}  // namespace kudu
