// Route cases
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace epoxy::wire {

// one line of a route, driven at x = 0 and loaded at x = length
struct Line {
    std::string name;
    std::string layer;
    double length_um = 0;
    double ohms_per_um = 0;
    double ground_farads_per_um = 0;
};

// two neighbouring lines beside each other over [start_um, end_um], measured along the
// first line from its driver; both lines start at the same x
struct Coupling {
    std::string first;
    std::string second;
    double farads_per_um = 0;
    double start_um = 0;
    double end_um = 0;
};

struct Route {
    std::string name;         // the file's stem
    std::string extracted_by; // the command that made the per-unit-length values
    std::vector<Line> lines;
    std::vector<Coupling> couplings;

    const Line& line(const std::string& name) const;   // throws naming it
};

// TOML case file under tests/cases/routes; throws std::runtime_error naming the file and key
Route read_route(const std::filesystem::path& path);

// the *.toml files of a folder, sorted; throws on a missing folder or one with no case
std::vector<std::filesystem::path> route_cases(const std::filesystem::path& folder);

}
