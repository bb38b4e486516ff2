// Pending list
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace epoxy::kit {

// cell and corner of every NAME:liberty:CELL/CORNER/present row, with its reason;
// these cells are left out of the written library
using LeftOut = std::map<std::pair<std::string, std::string>, std::string>;

LeftOut left_out_cells(const std::filesystem::path& pending);   // throws on a row without a reason

// corners of NAME:liberty:CORNER/present rows and of the project's own epoxy:corner:NAME/CORNER
// rows, which get no library at all; NAME is the configuration's name, hd for sky130_fd_sc_hd.
// signoff raises the first only while nothing else is judged at the corner.
struct LeftOutCorner {
    std::string configuration;
    std::string corner;
    std::string reason;
};
std::vector<LeftOutCorner> left_out_corners(const std::filesystem::path& pending);

}
