// CCS noise stage groups
#pragma once

#include <string>
#include <vector>

#include "liberty/stage.hpp"
#include "kit/header.hpp"
#include "liberty/group.hpp"

namespace epoxy::liberty {

// the stage's ccsn_first_stage or ccsn_last_stage group, in the header's units, as it goes
// inside the output pin's timing group; `indent` spaces before each line. A stage with side
// inputs gets them as the group's `when`.
std::string write_stage(const Stage& stage, const kit::Header& header, int indent);

struct StageReading {
    // file named in messages; empty takes the cell group's own source (set when it is the root)
    std::string source;
    // The kit's ccsnoise groups carry neither stage_output_cap nor stage_input_cap, which are
    // not Liberty names; only then may they be missing, and a missing one is left at 0 and
    // must not be used.
    bool own_caps_optional = false;
};

// every stage group inside the output pins' timing groups of one cell group, in SI units, with
// the supply `vdd`; a pin without a direction counts as an output. The dc_current table must
// hold its own index_1 and index_2, under the template "ccsn_dc" (the kit's) or
// "ccsn_dc_RxC" of its own size. Throws std::runtime_error naming the file, line and group
// when one is garbled or truncated.
std::vector<Stage> read_stages(const Group& cell, const kit::Header& header, double vdd,
                                       const StageReading& reading = {});

// the library-level lines that the stage groups need (user attribute and templates), empty when
// no group uses them
std::string stage_declarations(const std::vector<std::string>& cell_groups);

}
