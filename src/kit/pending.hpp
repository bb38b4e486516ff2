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

// whether the list holds a row of exactly that key; throws like left_out_cells
bool listed_row(const std::filesystem::path& pending, const std::string& key);

// corners of NAME:liberty:CORNER/present rows and of the project's own epoxy:corner:NAME/CORNER
// rows, which get no library at all; NAME is the configuration's name, hd for sky130_fd_sc_hd.
// signoff raises the first only while nothing else is judged at the corner.
struct LeftOutCorner {
    std::string configuration;
    std::string corner;
    std::string reason;
};
std::vector<LeftOutCorner> left_out_corners(const std::filesystem::path& pending);

// the project's epoxy:driver:KIT/CORNER/CELL/RELATED rows of driver stages left out of the
// library, keyed by KIT/CORNER/CELL/RELATED, with their reasons. Rows without a slash
// (epoxy:driver:select_and_enable) concern the whole area and are not returned; a row with a
// slash in another form throws.
std::map<std::string, std::string> left_out_stages(const std::filesystem::path& pending);

}
