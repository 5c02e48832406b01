// All outputs of one cell, put in place together
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace kudu {

class OutputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// files: (file name inside dir, text). Either every file is replaced or none is touched.
void write_outputs(const std::filesystem::path& dir, const std::string& cell,
                   const std::vector<std::pair<std::string, std::string>>& files);

}  // namespace kudu
