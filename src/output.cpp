#include "output.hpp"

#include <fstream>
#include <system_error>

namespace kudu {

namespace fs = std::filesystem;

namespace {

fs::path with_suffix(const fs::path& path, const char* suffix) {
    fs::path result = path;
    result += suffix;
    return result;
}

[[noreturn]] void fail(const std::string& cell, const fs::path& path, const std::string& reason) {
    throw OutputError(cell + ": cannot write " + path.string() + ": " + reason + "; no output of " + cell +
                      " was changed");
}

// A name we may replace: absent, or a plain file
void require_replaceable(const std::string& cell, const fs::path& path) {
    std::error_code error;
    fs::file_status status = fs::symlink_status(path, error);
    if (status.type() == fs::file_type::not_found || status.type() == fs::file_type::regular) return;
    fail(cell, path, error ? error.message() : "it exists and is not a plain file");
}

void remove_quietly(const fs::path& path) {
    std::error_code ignored;
    fs::remove(path, ignored);
}

}  // namespace

void write_outputs(const fs::path& dir, const std::string& cell,
                   const std::vector<std::pair<std::string, std::string>>& files) {
    std::error_code error;
    fs::create_directories(dir, error);
    if (error) fail(cell, dir, error.message());

    std::vector<fs::path> targets, parts, backups;
    for (const auto& [name, text] : files) {
        targets.push_back(dir / name);
        parts.push_back(with_suffix(dir / name, ".part"));
        backups.push_back(with_suffix(dir / name, ".old"));
    }
    for (size_t i = 0; i < files.size(); ++i)
        for (const fs::path& path : {targets[i], parts[i], backups[i]}) require_replaceable(cell, path);

    // new text beside the targets
    for (size_t i = 0; i < files.size(); ++i) {
        std::ofstream out(parts[i], std::ios::binary | std::ios::trunc);
        out << files[i].second;
        out.close();
        if (!out) {
            for (size_t j = 0; j <= i; ++j) remove_quietly(parts[j]);
            fail(cell, parts[i], "write failed");
        }
    }

    // old files aside, new ones in, and back again if a rename fails
    std::vector<bool> saved(files.size(), false), placed(files.size(), false);
    auto undo = [&](const fs::path& failed, const std::string& reason) {
        for (size_t j = 0; j < files.size(); ++j) {
            std::error_code ignored;
            if (placed[j]) fs::remove(targets[j], ignored);
            if (saved[j]) fs::rename(backups[j], targets[j], ignored);
            remove_quietly(parts[j]);
        }
        fail(cell, failed, reason);
    };
    for (size_t i = 0; i < files.size(); ++i) {
        if (!fs::exists(targets[i])) continue;
        fs::rename(targets[i], backups[i], error);
        if (error) undo(targets[i], error.message());
        saved[i] = true;
    }
    for (size_t i = 0; i < files.size(); ++i) {
        fs::rename(parts[i], targets[i], error);
        if (error) undo(targets[i], error.message());
        placed[i] = true;
    }
    for (size_t i = 0; i < files.size(); ++i)
        if (saved[i]) remove_quietly(backups[i]);
}

}  // namespace kudu
