// Paths and scratch folders shared by the unit tests
#pragma once

#include "geometry.hpp"

#include <unistd.h>

#include <filesystem>
#include <functional>
#include <fstream>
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
