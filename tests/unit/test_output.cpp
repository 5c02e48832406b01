#include "output.hpp"

#include "test_files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

fs::path fresh_folder(const char* name) {
    fs::path dir = scratch(name);
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// Files left in dir other than the given ones
int strays(const fs::path& dir, std::initializer_list<const char*> expected) {
    int count = 0;
    for (const auto& entry : fs::directory_iterator(dir)) {
        std::string name = entry.path().filename().string();
        bool known = false;
        for (const char* file : expected) known = known || name == file;
        if (!known) {
            UNSCOPED_INFO("stray " << name);
            ++count;
        }
    }
    return count;
}

const char* const kInvFiles[] = {"kudu_t272__inv_1.mag", "kudu_t272__inv_1.report.json",
                                 "kudu_t272__inv_1.clock.rst"};

}  // namespace

// The probe's case: the .spice name is taken by a folder with a file in it
TEST_CASE("a write that fails part way changes no output of the cell and leaves no temporary file") {
    fs::path dir = fresh_folder("kudu-output-test");
    for (const char* name : kInvFiles) std::ofstream(dir / name) << "old\n";
    fs::create_directories(dir / "kudu_t272__inv_1.spice");
    std::ofstream(dir / "kudu_t272__inv_1.spice" / "keep") << "keep\n";

    fs::path log = dir.string() + ".log";
    std::string command = std::string(KUDU_SHIFT) + " --template " + path("templates/t272.toml") + " --cell " +
                          path("cells/inv_1.sym") + " --out " + dir.string() + " >/dev/null 2>" + log.string();
    CHECK(std::system(command.c_str()) != 0);
    std::string message = read_text(log);
    CHECK_THAT(message, ContainsSubstring("kudu_t272__inv_1: cannot write " + (dir / "kudu_t272__inv_1.spice").string()));

    for (const char* name : kInvFiles) CHECK(read_text(dir / name) == "old\n");
    CHECK(read_text(dir / "kudu_t272__inv_1.spice" / "keep") == "keep\n");
    CHECK(strays(dir, {kInvFiles[0], kInvFiles[1], kInvFiles[2], "kudu_t272__inv_1.spice"}) == 0);
}

// The file size limit stops the third write after two temporary files are written
TEST_CASE("a write that fails after others were written removes them and changes nothing") {
    fs::path dir = fresh_folder("kudu-output-limit-test");
    std::ofstream(dir / "a.mag") << "old a\n";
    pid_t child = fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        std::signal(SIGXFSZ, SIG_IGN);
        rlimit limit{1024, 1024};
        setrlimit(RLIMIT_FSIZE, &limit);
        try {
            kudu::write_outputs(dir, "cell_x",
                                {{"a.mag", "new a\n"}, {"b.spice", "new b\n"}, {"c.rst", std::string(4096, 'c')}});
        } catch (const kudu::OutputError& error) {
            std::string text = error.what();
            _exit(text.find("cell_x: cannot write " + (dir / "c.rst.part").string()) == 0 ? 0 : 2);
        }
        _exit(1);
    }
    int status = 0;
    waitpid(child, &status, 0);
    CHECK(WIFEXITED(status));
    CHECK(WEXITSTATUS(status) == 0);
    CHECK(read_text(dir / "a.mag") == "old a\n");
    CHECK(strays(dir, {"a.mag"}) == 0);
}

TEST_CASE("a temporary name that is taken stops the write before any file changes") {
    fs::path dir = fresh_folder("kudu-output-part-test");
    std::ofstream(dir / "a.mag") << "old a\n";
    std::ofstream(dir / "c.rst") << "old c\n";
    fs::create_directories(dir / "c.rst.part" / "x");
    std::string text;
    try {
        kudu::write_outputs(dir, "cell_x", {{"a.mag", "new a\n"}, {"b.spice", "new b\n"}, {"c.rst", "new c\n"}});
    } catch (const kudu::OutputError& error) {
        text = error.what();
    }
    CHECK_THAT(text, ContainsSubstring("cell_x: cannot write " + (dir / "c.rst.part").string()));
    CHECK(read_text(dir / "a.mag") == "old a\n");
    CHECK(read_text(dir / "c.rst") == "old c\n");
    CHECK(!fs::exists(dir / "b.spice"));
    CHECK(strays(dir, {"a.mag", "c.rst", "c.rst.part"}) == 0);
}

TEST_CASE("a write that succeeds replaces every file and leaves nothing else") {
    fs::path dir = fresh_folder("kudu-output-good-test");
    std::ofstream(dir / "a.mag") << "old a\n";
    kudu::write_outputs(dir, "cell_x", {{"a.mag", "new a\n"}, {"b.spice", "new b\n"}});
    CHECK(read_text(dir / "a.mag") == "new a\n");
    CHECK(read_text(dir / "b.spice") == "new b\n");
    CHECK(strays(dir, {"a.mag", "b.spice"}) == 0);
}
