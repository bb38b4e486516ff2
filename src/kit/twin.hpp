// Twin cell mapping
#pragma once

#include <string>
#include <vector>

namespace epoxy::kit {

struct TwinCell {
    std::string cell;        // full name in the target kit
    bool fallback = false;   // true when the drive differs
    std::string note;        // says which drive was taken and why
};

// maps sky130_fd_sc_hdll__nand2_6 to the nearest drive of nand2 in the target kit's cell list
TwinCell twin_cell(const std::string& cell, const std::string& target_kit,
                   const std::vector<std::string>& target_cells);

}
