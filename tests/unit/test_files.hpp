// Paths and scratch folders shared by the unit tests
#pragma once

#include "geometry.hpp"

#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <functional>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

inline std::string path(const std::string& relative) { return std::string(KUDU_SOURCE_DIR) + "/" + relative; }

inline std::string read_text(const std::filesystem::path& file) {
    std::ifstream in(file);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// ctest runs test cases side by side, so each process has its own folders
inline std::filesystem::path scratch(const std::string& name) {
    return std::filesystem::temp_directory_path() / (name + "-" + std::to_string(getpid()));
}

// The message of the input error that an action throws, or nothing
inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const kudu::InputError& error) {
        return error.what();
    }
    return "";
}

// The tool run as a command, with its exit status (-1 for a signal) and what it printed
struct ToolRun {
    int status = -1;
    std::string out, err;
};

inline ToolRun run_tool(const std::string& arguments, const std::string& environment = "") {
    std::filesystem::path dir = scratch("kudu-tool-run");
    std::filesystem::create_directories(dir);
    std::string command = environment + " " + std::string(KUDU_SHIFT) + " " + arguments + " >" + (dir / "out").string() +
                          " 2>" + (dir / "err").string();
    int raw = std::system(command.c_str());
    ToolRun run;
    run.status = raw != -1 && WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    run.out = read_text(dir / "out");
    run.err = read_text(dir / "err");
    std::filesystem::remove_all(dir);
    return run;
}

// A copy of templates/T.toml and sky130_rules.toml in a scratch folder, with one value of one of them replaced.
// The other template goes beside it, so that a cell's order for it is still an order for a known template.
inline std::filesystem::path edited_template(const std::string& file, const std::string& key, const std::string& value,
                                             const std::string& name = "t272.toml") {
    std::filesystem::path dir = scratch("kudu-rule-values");
    std::filesystem::remove_all(dir);
    std::filesystem::create_directories(dir);
    for (const std::string& each : {std::string("t272.toml"), std::string("t333.toml"), std::string("sky130_rules.toml")}) {
        std::string text = read_text(path("templates/" + each));
        if (file == each) {
            std::regex line("^" + key + " *= *[^#\n]*?( *#|$)", std::regex::multiline);
            std::string edited = std::regex_replace(text, line, key + " = " + value + "$1",
                                                    std::regex_constants::format_first_only);
            REQUIRE(edited != text);
            text = edited;
        }
        std::ofstream(dir / each) << text;
    }
    return dir / name;
}
