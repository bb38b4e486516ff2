// Shared kit fixtures for unit tests
#pragma once

#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <utility>

#include <unistd.h>

#include "kit/kit.hpp"
#include "kit/models.hpp"
#include "liberty/group.hpp"
#include "spice/deck.hpp"

namespace epoxy::test {

// Find the cases from the project root, so the tests run from any working directory
// (the compiler's __FILE__ is relative when ccache rewrites paths under its base folder).
inline std::filesystem::path case_file(const std::string& relative)
{
    return spice::project_root() / "tests" / "cases" / relative;
}

// Cache each parsed kit library, since tests in one binary ask for the same file many times.
inline const liberty::Group& kit_library(const std::string& kit, const std::string& corner)
{
    static std::map<std::pair<std::string, std::string>, liberty::Group> cache;
    const auto key = std::make_pair(kit, corner);
    auto found = cache.find(key);
    if (found == cache.end())
        found = cache.emplace(key, liberty::read_file(kit::kit(kit).liberty(kit::corner(corner)))).first;
    return found->second;
}

// The kit's device models of one process section for a cell netlist's devices, written once
// into the test scratch folder.
inline std::filesystem::path cell_models(const std::string& section, const std::filesystem::path& netlist)
{
    return kit::cell_models(std::filesystem::temp_directory_path() / "epoxy-test-models", section, netlist);
}

// The whole process section, for decks whose cells use no kit device.
inline std::filesystem::path section_models(const std::string& section)
{
    std::filesystem::path folder = std::filesystem::temp_directory_path() / "epoxy-test-models";
    std::filesystem::create_directories(folder);
    std::filesystem::path path = folder / ("whole_" + section + "_" + std::to_string(::getpid()) + ".lib");
    std::ofstream file(path);
    file << kit::section_text(kit::device_models(), section);
    return path;
}

}
