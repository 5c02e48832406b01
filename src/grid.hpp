// Routing graph over the track grid
#pragma once

#include "place.hpp"

#include <boost/graph/adjacency_list.hpp>

#include <map>
#include <vector>

namespace kudu {

enum class Layer { Li, Met1, Poly, PolyContact, Mcon, Diff, Source };

struct Node {
    Layer layer;
    int column = 0;  // half column
    int track = 0;
    Coord x = 0, y = 0;
    int terminal = -1;  // index into Placement::terminals for Diff nodes
    int part = -1;      // index into Placement::parts for Poly and PolyContact nodes
    int option = -1;    // index into the part's options for PolyContact nodes
};

struct Link {
    Coord length = 0;  // centre-line length in units, 0 for vias
    bool via = false;
};

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, Node, Link>;
using VertexId = boost::graph_traits<Graph>::vertex_descriptor;
using EdgeId = boost::graph_traits<Graph>::edge_descriptor;

struct Grid {
    Graph graph;
    VertexId source;
    const Placement* placement = nullptr;
    std::map<std::tuple<Layer, int, int>, VertexId> index;  // (layer, column, track)
    std::vector<VertexId> diff;                             // one for each terminal
    std::vector<VertexId> gate;                             // one for each gate part
    // halo[v]: nodes that another net may not use while v is used
    std::vector<std::vector<VertexId>> halo;
    // exclusive[v]: nodes that no net may use while v is used, the same net included
    std::vector<std::vector<VertexId>> exclusive;
    // A diffusion licon under li1 node v needs li.5's enclosure above and below, or left and right.
    // These nodes, used by another net, take away the first or the second.
    std::vector<std::vector<VertexId>> blocks_above_below, blocks_left_right;

    bool has(Layer layer, int column, int track) const { return index.count({layer, column, track}) > 0; }
    VertexId at(Layer layer, int column, int track) const { return index.at({layer, column, track}); }
    const Node& node(VertexId v) const { return graph[v]; }
    const ContactOption& option(VertexId v) const {
        const Node& found = graph[v];
        return placement->parts[found.part].options[found.option];
    }
};

// Shapes that a node adds when a net uses it, by layer
struct NodeShapes {
    std::vector<Rect> li, met1, poly, licon, mcon;
};
NodeShapes node_shapes(const Grid& grid, VertexId v);

Grid build_grid(const Placement& placement);

}  // namespace kudu
