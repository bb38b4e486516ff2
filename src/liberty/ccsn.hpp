// CCS noise stage groups
#pragma once

#include <string>
#include <vector>

#include "driver/stage.hpp"
#include "kit/header.hpp"
#include "liberty/group.hpp"

namespace epoxy::liberty {

// the stage's ccsn_first_stage or ccsn_last_stage group, in the header's units, as it goes
// inside the output pin's timing group; `indent` spaces before each line
std::string write_stage(const driver::Stage& stage, const kit::Header& header, int indent);

// every stage group inside the output pins' timing groups of one cell group, in SI units;
// throws std::runtime_error naming the file, line and group when one is garbled or truncated
std::vector<driver::Stage> read_stages(const Group& cell, const kit::Header& header, double vdd);

// the library-level lines that the stage groups need (template and user attribute), empty when
// no group uses them
std::string stage_declarations(const std::vector<std::string>& cell_groups);

}
