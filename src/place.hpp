// Placement: diffusion strips, gate columns, poly contact options, terminals and pin stubs
#pragma once

#include "rules.hpp"
#include "symbolic.hpp"

#include <map>
#include <string>
#include <vector>

namespace kudu {

// Half columns: x = index * gate_pitch / 2. Even indices are diffusion columns on site edges,
// odd ones are gate columns on site centres.
struct Strip {
    DeviceType row;
    int first_gate, last_gate;  // half columns of the first and last gate
    Coord bottom, top;
    Rect area;                  // diffusion as drawn, strip ends included
    std::vector<const Device*> fingers;
    std::vector<std::string> nets;  // one for each diffusion column, left to right
};

struct DiffTerminal {
    DeviceType row;
    int column;  // half column
    std::string net;
    std::vector<int> tracks;  // contact rows
    bool tap = false;
    Coord bottom = 0, top = 0;  // tap diffusion only
};

struct Gate {
    int column;  // half column
    std::string n_net, p_net;
    Coord n_length = 0, p_length = 0;
    const Strip* n_strip = nullptr;
    const Strip* p_strip = nullptr;
    bool split() const { return !n_net.empty() && !p_net.empty() && n_net != p_net; }
};

// Shapes that one poly contact adds: its pad and the poly that joins it to the gate, its licon, and
// the li1 from the licon to a track with the licon's li.5 enclosure
struct ContactShape {
    std::vector<Rect> poly, li;
    Rect licon;
};

struct ContactOption {
    int column;         // half column of the licon, the gate's own or a jog column
    Coord x, y;         // licon centre
    int track;          // li1 track that the pad joins
    bool turned;        // pad 0.33 wide and 0.27 tall instead of 0.27 by 0.33
    bool across;        // li.5 enclosure left and right instead of above and below
    ContactShape shape;
};

enum class Level { Any, Low, High };

// The poly of one gate column on one net: the whole column, or the N or P half of a split column
struct GatePart {
    int column;                    // half column of the gate
    DeviceType row;                // the row nearest the contacts; Nfet for a whole column
    bool whole = false;            // poly runs from the N strip to the P strip
    std::string net;
    std::vector<Rect> poly;        // drawn whatever the contact
    std::vector<ContactOption> options;
    int jog_column = -1;           // free gate column that the contact may move into
    Level level = Level::Any;
};

struct PinStub {
    std::string net, direction;
    int column;  // half column
    std::vector<int> tracks;
};

struct Placement {
    const Template* tmpl = nullptr;
    const Cell* cell = nullptr;
    int sites = 0;
    Coord width = 0;
    int half_columns = 0;  // 2 * sites
    std::vector<Strip> strips;
    std::vector<DiffTerminal> terminals;
    std::vector<Gate> gates;
    std::vector<GatePart> parts;
    std::vector<PinStub> pins;

    Coord x(int half_column) const { return half_column * tmpl->half_pitch(); }
    bool is_tap_cell() const { return !cell->taps.empty(); }
};

Placement place(const Template& tmpl, const Cell& cell);

// A half column as the .sym numbers it: "3" for a gate column, "2.5" for a diffusion column
std::string column_text(const Template& tmpl, int half_column);

// What a placement error says of the stubs of the given pins: "its stub on column 2.5, tracks 3 to 4" for the
// first, and ", with the stub of pin X" for each other
std::string stub_blame(const Placement& placement, const std::vector<size_t>& pins);

// Two contact options that cannot both be drawn, for parts on different nets or on the same one
bool contacts_clash(const LayerRules& rules, const ContactOption& a, const ContactOption& b, bool same_net);

}  // namespace kudu
