// Checked reads from toml++ tables, with file and line in every error
#pragma once

#include "geometry.hpp"

#include <toml++/toml.hpp>

#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>
#include <string>

namespace kudu {

inline std::string where(const std::string& file, const toml::node* node) {
    std::ostringstream text;
    text << file;
    if (node && node->source().begin.line > 0) text << ":" << node->source().begin.line;
    return text.str();
}

inline std::string where(const std::string& file, const toml::source_region& region) {
    std::ostringstream text;
    text << file << ":" << region.begin.line;
    return text.str();
}

[[noreturn]] inline void fail_at(const std::string& file, const toml::node* node, const std::string& item,
                                 const std::string& text) {
    throw InputError(where(file, node) + ": " + item + ": " + text);
}

inline toml::table parse_toml(const std::string& path) {
    std::error_code error_code;
    if (!std::filesystem::exists(path, error_code)) throw InputError(path + ": no such file");
    if (!std::filesystem::is_regular_file(path, error_code)) throw InputError(path + ": not a regular file");
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream text;
        text << path << ":" << error.source().begin.line << ": syntax: " << error.description();
        throw InputError(text.str());
    }
}

// Names become Magic labels, SPICE nodes, LEF pins, Verilog ports and file names, so they keep to the
// characters that all of them accept. Returns what is wrong, or nothing.
inline std::string name_problem(const std::string& name) {
    if (name.empty()) return "empty name";
    auto letter = [](char c) { return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || c == '_'; };
    if (!letter(name.front())) return "name '" + name + "' must start with a letter or underscore";
    for (char c : name)
        if (!letter(c) && !(c >= '0' && c <= '9'))
            return "name '" + name + "' may hold only letters, digits and underscores";
    return "";
}

class TableReader {
public:
    TableReader(std::string file, const toml::table& table, std::string prefix = "")
        : file_(std::move(file)), table_(table), prefix_(std::move(prefix)) {}

    const toml::node* node(const std::string& key) const {
        read_.insert(key);
        return table_.get(key);
    }

    const toml::node& need(const std::string& key) const {
        read_.insert(key);
        const toml::node* found = table_.get(key);
        if (!found) fail_at(file_, &table_, item(key), "missing");
        return *found;
    }

    double number(const std::string& key) const {
        const toml::node& found = need(key);
        auto value = found.value<double>();
        if (!value) fail_at(file_, &found, item(key), "not a number");
        if (!std::isfinite(*value)) fail_at(file_, &found, item(key), "not a finite number");
        return *value;
    }

    // Rule values: positive, or zero where the caller allows it
    double positive_number(const std::string& key, bool zero_allowed = false) const {
        double value = number(key);
        if (value < 0 || (value == 0 && !zero_allowed))
            fail_at(file_, &need(key), item(key), decimal(value) + (zero_allowed ? " is negative" : " is not positive"));
        return value;
    }

    // A positive length in um on the 5 nm grid
    Coord length(const std::string& key, bool zero_allowed = false) const {
        double value = positive_number(key, zero_allowed);
        double units = value * kUnitsPerMicron;
        if (units > 1e9) fail_at(file_, &need(key), item(key), decimal(value) + " um is out of range");
        if (std::fabs(units - std::round(units)) > 1e-6)
            fail_at(file_, &need(key), item(key), "not on the 0.005 um grid");
        return static_cast<Coord>(std::llround(units));
    }

    int integer(const std::string& key) const {
        const toml::node& found = need(key);
        auto value = found.value_exact<std::int64_t>();
        if (!value) fail_at(file_, &found, item(key), "not an integer");
        if (*value < -1000000 || *value > 1000000) fail_at(file_, &found, item(key), "out of range");
        return static_cast<int>(*value);
    }

    int at_least(const std::string& key, int least) const {
        int value = integer(key);
        if (value < least)
            fail_at(file_, &need(key), item(key), std::to_string(value) + " is below " + std::to_string(least));
        return value;
    }

    // Counts that bound a run: a value past most is refused as well
    int within(const std::string& key, int least, int most) const {
        int value = at_least(key, least);
        if (value > most)
            fail_at(file_, &need(key), item(key), std::to_string(value) + " is above " + std::to_string(most));
        return value;
    }

    std::string text(const std::string& key) const {
        const toml::node& found = need(key);
        if (auto value = found.value<std::string>()) return *value;
        fail_at(file_, &found, item(key), "not a string");
    }

    std::string name(const std::string& key) const {
        std::string value = text(key);
        std::string problem = name_problem(value);
        if (!problem.empty()) fail_at(file_, &need(key), item(key), problem);
        return value;
    }

    std::string text_or(const std::string& key, const std::string& fallback) const {
        return table_.get(key) ? text(key) : fallback;
    }

    TableReader sub(const std::string& key) const {
        const toml::node& found = need(key);
        const toml::table* inner = found.as_table();
        if (!inner) fail_at(file_, &found, item(key), "not a table");
        return TableReader(file_, *inner, item(key) + ".");
    }

    // A key that nothing read is a misspelt or unsupported one
    void refuse_unread() const {
        for (const auto& [key, value] : table_)
            if (!read_.count(std::string(key.str()))) fail_at(file_, &value, item(std::string(key.str())), "unknown key");
    }

    const toml::table& table() const { return table_; }
    const std::string& file() const { return file_; }
    std::string item(const std::string& key) const { return prefix_ + key; }

private:
    std::string file_;
    const toml::table& table_;
    std::string prefix_;
    mutable std::set<std::string> read_;
};

}  // namespace kudu
