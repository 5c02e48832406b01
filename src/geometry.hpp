// Database units and small geometry helpers
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace kudu {

// One unit is 5 nm, the internal unit of a Magic file with magscale 1 2.
using Coord = std::int64_t;
constexpr double kUnitsPerMicron = 200.0;

inline double to_um(Coord value) { return static_cast<double>(value) / kUnitsPerMicron; }

// Shortest decimal text, for messages
inline std::string decimal(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

inline std::string um(Coord value) { return decimal(to_um(value)); }

struct Rect {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    bool operator<(const Rect& other) const {
        if (y1 != other.y1) return y1 < other.y1;
        if (x1 != other.x1) return x1 < other.x1;
        if (y2 != other.y2) return y2 < other.y2;
        return x2 < other.x2;
    }
    bool operator==(const Rect& other) const {
        return x1 == other.x1 && y1 == other.y1 && x2 == other.x2 && y2 == other.y2;
    }
};

inline Rect centred(Coord x, Coord y, Coord width, Coord height) {
    return Rect{x - width / 2, y - height / 2, x + (width - width / 2), y + (height - height / 2)};
}

// Distance between rectangles as the kit's decks measure it, corner to corner, squared to stay exact
inline Coord distance_squared(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>({0, a.x1 - b.x2, b.x1 - a.x2});
    Coord dy = std::max<Coord>({0, a.y1 - b.y2, b.y1 - a.y2});
    return dx * dx + dy * dy;
}

inline bool closer_than(const Rect& a, const Rect& b, Coord space) { return distance_squared(a, b) < space * space; }

inline bool closer_than(const std::vector<Rect>& a, const std::vector<Rect>& b, Coord space) {
    for (const Rect& one : a)
        for (const Rect& two : b)
            if (closer_than(one, two, space)) return true;
    return false;
}

// Input error with the place it came from: "file:line: item: text"
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace kudu
