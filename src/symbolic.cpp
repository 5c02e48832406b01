#include "symbolic.hpp"
#include "toml_read.hpp"

#include <algorithm>
#include <filesystem>
#include <cmath>
#include <cctype>
#include <map>

namespace kudu {

const std::vector<std::string> kSupplies = {"VGND", "VNB", "VPB", "VPWR"};

const Device* Cell::device(const std::string& name) const {
    for (const Device& device : devices)
        if (device.name == name) return &device;
    return nullptr;
}

Cell Cell::for_template(const std::string& template_name) const {
    Cell chosen = *this;
    auto found = orders.find(template_name);
    if (found == orders.end()) return chosen;
    const ColumnOrder& order = found->second;
    chosen.p_row = order.p_row;
    chosen.n_row = order.n_row;
    chosen.rows_line = order.line;
    for (Pin& pin : chosen.pins) {
        auto place = order.pins.find(pin.name);
        if (place == order.pins.end()) continue;
        pin.half_column = place->second.half_column;
        pin.track = place->second.track;
        pin.line = place->second.line;
        pin.key = "columns." + template_name + ".pins." + pin.name;
    }
    for (const Pin& pin : chosen.pins)
        for (const Pin& other : chosen.pins)
            if (&pin != &other && pin.half_column == other.half_column)
                throw InputError(file + ":" + std::to_string(order.line) + ": columns." + template_name + ": pins " +
                                 pin.name + " and " + other.name + " share a column");
    return chosen;
}

void Cell::check_orders(const std::string& template_file) const {
    std::filesystem::path folder = std::filesystem::path(template_file).parent_path();
    for (const auto& [name, order] : orders) {
        std::filesystem::path file = folder / (name + ".toml");
        std::error_code error_code;
        bool known = std::filesystem::is_regular_file(file, error_code);
        // the shared rule file sits beside the templates but names no template
        if (known) known = parse_toml(file.string())["name"].value<std::string>() == name;
        if (!known)
            throw InputError(this->file + ":" + std::to_string(order.line) + ": columns." + name + ": no template " +
                             name + " beside " + template_file);
    }
}

bool Cell::is_pin(const std::string& net) const {
    return std::any_of(pins.begin(), pins.end(), [&](const Pin& pin) { return pin.name == net; });
}

std::vector<std::string> Cell::ports() const {
    if (devices.empty() && !taps.empty()) return {"VGND", "VPWR"};
    std::vector<std::string> names;
    for (const Pin& pin : pins) names.push_back(pin.name);
    names.insert(names.end(), kSupplies.begin(), kSupplies.end());
    return names;
}

namespace {

const toml::array* array_of(const TableReader& reader, const std::string& key, bool required) {
    const toml::node* node = reader.node(key);
    if (!node) {
        if (required) fail_at(reader.file(), &reader.table(), reader.item(key), "missing");
        return nullptr;
    }
    const toml::array* array = node->as_array();
    if (!array) fail_at(reader.file(), node, reader.item(key), "not an array");
    return array;
}

std::vector<std::string> strings(const std::string& file, const toml::array& array, const std::string& item) {
    std::vector<std::string> values;
    for (const toml::node& element : array) {
        auto value = element.value<std::string>();
        if (!value) fail_at(file, &element, item, "not a string");
        values.push_back(*value);
    }
    return values;
}

// IEEE 1364-2005 reserved words; pins become ports of the Verilog models
const std::set<std::string> kVerilogWords = {
    "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex", "casez", "cell",
    "cmos", "config", "deassign", "default", "defparam", "design", "disable", "edge", "else", "end", "endcase",
    "endconfig", "endfunction", "endgenerate", "endmodule", "endprimitive", "endspecify", "endtable", "endtask",
    "event", "for", "force", "forever", "fork", "function", "generate", "genvar", "highz0", "highz1", "if", "ifnone",
    "incdir", "include", "initial", "inout", "input", "instance", "integer", "join", "large", "liblist", "library",
    "localparam", "macromodule", "medium", "module", "nand", "negedge", "nmos", "nor", "noshowcancelled", "not",
    "notif0", "notif1", "or", "output", "parameter", "pmos", "posedge", "primitive", "pull0", "pull1", "pulldown",
    "pullup", "pulsestyle_ondetect", "pulsestyle_onevent", "rcmos", "real", "realtime", "reg", "release", "repeat",
    "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "scalared", "showcancelled", "signed", "small", "specify",
    "specparam", "strong0", "strong1", "supply0", "supply1", "table", "task", "time", "tran", "tranif0", "tranif1",
    "tri", "tri0", "tri1", "triand", "trior", "trireg", "unsigned", "use", "uwire", "vectored", "wait", "wand",
    "weak0", "weak1", "while", "wire", "wor", "xnor", "xor"};

// A pin column: whole on a gate column, ending in .5 on the diffusion column to its right
int half_column_of(const std::string& path, const toml::node* node, const std::string& item, double column) {
    if (std::fabs(column) > 10000) fail_at(path, node, item, "column " + decimal(column) + " is outside the cell");
    if (std::fabs(2 * column - std::round(2 * column)) > 1e-9)
        fail_at(path, node, item, "column must be a whole number (gate) or end in .5 (diffusion)");
    return static_cast<int>(std::lround(2 * column));
}

// Pin columns run from the middle of the left edge site (-1) to the middle of the right one, so a stub keeps
// half of li.3 from the cell side
void check_pin_column(const std::string& path, int line, const std::string& item, int half_column, size_t columns,
                      const std::string& rows) {
    int last = 2 * static_cast<int>(columns);
    if (half_column >= -2 && half_column <= last) return;
    throw InputError(path + ":" + std::to_string(line) + ": " + item + ": column " + decimal(half_column / 2.0) +
                     " is outside the cell, whose pins stand on columns -1 to " + decimal(last / 2.0) +
                     " in the rows of [" + rows + "]");
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

Cell load_cell(const std::string& path) {
    toml::table root = parse_toml(path);
    TableReader top(path, root);
    Cell cell;
    cell.file = path;
    cell.name = top.name("name");
    cell.clock = top.text_or("clock", "");
    cell.sites = top.node("sites") ? top.at_least("sites", 1) : 0;

    // Every pin, net and device name, lower case, because SPICE and netgen read A and a as one name.
    // ngspice takes gnd for its ground node.
    std::map<std::string, std::pair<std::string, int>> names;
    auto claim = [&](const std::string& name, const toml::node* node, const std::string& item) {
        std::string problem = name_problem(name);
        if (!problem.empty()) fail_at(path, node, item, problem);
        int line = node ? static_cast<int>(node->source().begin.line) : 0;
        auto [place, fresh] = names.emplace(lower(name), std::pair{name, line});
        if (fresh) return;
        const auto& [first, first_line] = place->second;
        if (first_line == 0) fail_at(path, node, item, "'" + name + "' is reserved for " + first);
        fail_at(path, node, item,
                "duplicate name '" + name + "' (first at line " + std::to_string(first_line) +
                    (first == name ? "" : " as '" + first + "', and SPICE does not tell case apart") + ")");
    };
    for (const std::string& supply : kSupplies) names.emplace(lower(supply), std::pair{"the supply " + supply, 0});
    names.emplace("gnd", std::pair{"ngspice's ground node", 0});

    std::map<std::string, int> column_lines;
    if (const toml::array* pins = array_of(top, "pin", false)) {
        for (const toml::node& node : *pins) {
            const toml::table* table = node.as_table();
            if (!table) fail_at(path, &node, "pin", "not a table");
            TableReader reader(path, *table, "pin.");
            Pin pin{reader.text("name"), reader.text("direction"), 0, -1, static_cast<int>(node.source().begin.line), ""};
            pin.key = "pin " + pin.name;
            double column = reader.number("column");
            pin.half_column = half_column_of(path, &reader.need("column"), pin.key, column);
            column_lines[pin.name] = static_cast<int>(reader.need("column").source().begin.line);
            if (reader.node("track")) pin.track = reader.at_least("track", 1);
            if (pin.direction != "input" && pin.direction != "output")
                fail_at(path, &node, "pin " + pin.name, "direction must be input or output");
            claim(pin.name, &node, "pin " + pin.name);
            if (kVerilogWords.count(pin.name))
                fail_at(path, &node, "pin " + pin.name, "'" + pin.name + "' is a Verilog reserved word");
            for (const Pin& other : cell.pins)
                if (other.half_column == pin.half_column)
                    fail_at(path, &node, "pin " + pin.name,
                            "column " + decimal(column) + " already holds pin " + other.name + " (line " +
                                std::to_string(other.line) + ")");
            reader.refuse_unread();
            cell.pins.push_back(pin);
        }
    }

    if (const toml::array* nets = array_of(top, "nets", false)) {
        for (const toml::node& node : *nets) {
            auto name = node.value<std::string>();
            if (!name) fail_at(path, &node, "nets", "not a string");
            claim(*name, &node, "net " + *name);
            cell.nets.push_back(*name);
        }
    }

    auto known_net = [&](const std::string& net) {
        return std::find(kSupplies.begin(), kSupplies.end(), net) != kSupplies.end() || cell.is_pin(net) ||
               std::find(cell.nets.begin(), cell.nets.end(), net) != cell.nets.end();
    };

    if (const toml::array* devices = array_of(top, "device", false)) {
        for (const toml::node& node : *devices) {
            const toml::table* table = node.as_table();
            if (!table) fail_at(path, &node, "device", "not a table");
            TableReader reader(path, *table, "device.");
            Device device;
            device.name = reader.text("name");
            device.line = static_cast<int>(node.source().begin.line);
            std::string item = "device " + device.name;
            std::string type = reader.text("type");
            if (type == "nfet")
                device.type = DeviceType::Nfet;
            else if (type == "pfet")
                device.type = DeviceType::Pfet;
            else
                fail_at(path, &node, item, "unknown device type '" + type + "'");
            device.width = reader.length("w");
            device.length = reader.length("l");
            device.fingers = reader.integer("fingers");
            if (device.fingers < 1) fail_at(path, &node, item, "fingers must be at least 1");
            device.drain = reader.text("d");
            device.gate = reader.text("g");
            device.source = reader.text("s");
            reader.refuse_unread();
            for (const std::string* net : {&device.drain, &device.gate, &device.source})
                if (!known_net(*net)) fail_at(path, &node, item, "unknown net '" + *net + "'");
            if (device.gate == "VPB" || device.gate == "VNB" || device.drain == "VPB" || device.drain == "VNB" ||
                device.source == "VPB" || device.source == "VNB")
                fail_at(path, &node, item, "VPB and VNB are bodies only");
            claim(device.name, &node, item);
            cell.devices.push_back(device);
        }
    }

    if (const toml::array* taps = array_of(top, "tap", false)) {
        for (const toml::node& node : *taps) {
            const toml::table* table = node.as_table();
            if (!table) fail_at(path, &node, "tap", "not a table");
            TableReader reader(path, *table, "tap.");
            std::string well = reader.text("type");
            Tap tap{DeviceType::Nfet, reader.integer("column"), static_cast<int>(node.source().begin.line)};
            if (well == "ntap")
                tap.well = DeviceType::Pfet;
            else if (well != "ptap")
                fail_at(path, &node, "tap", "unknown tap type '" + well + "'");
            reader.refuse_unread();
            cell.taps.push_back(tap);
        }
    }

    const toml::node* columns_node = top.node("columns");
    top.refuse_unread();
    auto read_rows = [&](const TableReader& reader, const toml::node* node, const std::string& label,
                         std::vector<std::string>& p_row, std::vector<std::string>& n_row) {
        p_row = strings(path, *array_of(reader, "p", true), label + ".p");
        n_row = strings(path, *array_of(reader, "n", true), label + ".n");
        if (p_row.size() != n_row.size())
            fail_at(path, node, label,
                    "p has " + std::to_string(p_row.size()) + " entries and n has " + std::to_string(n_row.size()) +
                        "; both rows need one entry a column, \"-\" where empty");
        // every finger in its own row, as often as it has fingers
        std::map<std::string, int> seen;
        for (auto [row, type, side] : {std::tuple{&p_row, DeviceType::Pfet, ".p"}, std::tuple{&n_row, DeviceType::Nfet, ".n"}})
            for (const std::string& token : *row) {
                if (token == "-") continue;
                const Device* device = cell.device(token);
                if (!device) fail_at(path, node, label + side, "unknown device '" + token + "'");
                if (device->type != type) fail_at(path, node, label + side, "device " + token + " is in the wrong row");
                ++seen[token];
            }
        for (const Device& device : cell.devices) {
            if (seen[device.name] == 0) fail_at(path, node, "device " + device.name, "missing from " + label);
            if (seen[device.name] != device.fingers)
                fail_at(path, node, "device " + device.name,
                        std::to_string(seen[device.name]) + " fingers in " + label + ", " +
                            std::to_string(device.fingers) + " declared");
        }
    };
    if (columns_node) {
        const toml::table* columns = columns_node->as_table();
        if (!columns) fail_at(path, columns_node, "columns", "not a table");
        TableReader reader(path, *columns, "columns.");
        cell.rows_line = static_cast<int>(columns_node->source().begin.line);
        read_rows(reader, columns_node, "columns", cell.p_row, cell.n_row);
        for (const Pin& pin : cell.pins)
            check_pin_column(path, column_lines[pin.name], pin.key, pin.half_column, cell.p_row.size(), "columns");

        // a template's own order: [columns.T] with p, n and the pins that move
        for (const auto& [key, value] : *columns) {
            std::string name(key.str());
            const toml::table* table = value.as_table();
            if (!table) continue;
            reader.node(name);
            std::string label = "columns." + name;
            std::string problem = name_problem(name);
            if (!problem.empty()) fail_at(path, &value, label, problem);
            TableReader order_reader(path, *table, label + ".");
            ColumnOrder order;
            order.line = static_cast<int>(value.source().begin.line);
            read_rows(order_reader, &value, label, order.p_row, order.n_row);
            if (const toml::node* pins = order_reader.node("pins")) {
                const toml::table* list = pins->as_table();
                if (!list) fail_at(path, pins, label + ".pins", "not a table");
                for (const auto& [pin_key, place] : *list) {
                    std::string pin(pin_key.str());
                    if (!cell.is_pin(pin)) fail_at(path, &place, label + ".pins." + pin, "no such pin");
                    double column = 0;
                    int track = -1;
                    if (const toml::table* detail = place.as_table()) {
                        TableReader detail_reader(path, *detail, label + ".pins." + pin + ".");
                        column = detail_reader.number("column");
                        if (detail_reader.node("track")) track = detail_reader.at_least("track", 1);
                        detail_reader.refuse_unread();
                    } else if (auto number = place.value<double>()) {
                        column = *number;
                    } else {
                        fail_at(path, &place, label + ".pins." + pin, "not a column or a table of column and track");
                    }
                    std::string key = label + ".pins." + pin;
                    int half = half_column_of(path, &place, key, column);
                    for (const auto& [other, other_place] : order.pins)
                        if (other_place.half_column == half)
                            fail_at(path, &place, key, "column " + decimal(column) + " already holds pin " + other);
                    int line = static_cast<int>(place.source().begin.line);
                    check_pin_column(path, line, key, half, order.p_row.size(), label);
                    order.pins[pin] = {half, track, line};
                }
            }
            order_reader.refuse_unread();
            for (const Pin& pin : cell.pins)
                if (!order.pins.count(pin.name))
                    check_pin_column(path, column_lines[pin.name], pin.key, pin.half_column, order.p_row.size(), label);
            cell.orders[name] = order;
        }
        reader.refuse_unread();
    } else if (!cell.devices.empty()) {
        fail_at(path, &root, "columns", "missing");
    }

    // every pin reaches a device terminal
    for (const Pin& pin : cell.pins) {
        bool used = std::any_of(cell.devices.begin(), cell.devices.end(), [&](const Device& device) {
            return device.drain == pin.name || device.gate == pin.name || device.source == pin.name;
        });
        if (!used) throw InputError(path + ":" + std::to_string(pin.line) + ": pin " + pin.name +
                                    ": no device terminal");
    }
    for (const std::string& net : cell.nets) {
        int count = 0;
        for (const Device& device : cell.devices)
            count += (device.drain == net) + (device.gate == net) + (device.source == net);
        if (count < 2) fail_at(path, top.node("nets"), "net " + net, "fewer than two device terminals");
    }
    if (!cell.clock.empty() && !cell.is_pin(cell.clock))
        fail_at(path, top.node("clock"), "clock", "'" + cell.clock + "' is not a pin");
    return cell;
}

}  // namespace kudu
