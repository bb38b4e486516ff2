// Driver stages against the kit's CCS noise
#pragma once

#include <string>
#include <vector>

#include "driver/stage.hpp"

namespace epoxy::driver {

// errors of one sense, in percent of the largest |kit current| of that sense over the compared points
struct SenseError {
    int count = 0;                  // compared grid points
    double scale = 0;               // largest |kit current|, amperes
    double median = 0;              // median |error|, percent
    double worst = 0;               // worst |error|, percent
    double worst_input = 0;         // volts, where the worst lies
    double worst_output = 0;
    double worst_ours = 0;          // amperes at that point
    double worst_kit = 0;
};

struct KitComparison {
    std::string cell;
    std::string related;
    std::string output;
    SenseError pull_up;             // points where the kit's current flows into the net (> 0)
    SenseError pull_down;           // points where it flows into the cell (< 0)
    double miller_rise = 0, miller_fall = 0;            // ours, farads
    double kit_miller_rise = 0, kit_miller_fall = 0;
};

// our stage against the kit's at the kit's grid points inside our sweep, ours interpolated
// there; throws when a sense has no such point
KitComparison compare_with_kit(const Stage& ours, const Stage& kit);

// median of the values; throws on none
double median(std::vector<double> values);

// the stage of one arc and stage group; throws naming `where`, the cell and the arc when there is none
const Stage& stage_of(const std::vector<Stage>& stages, const std::string& related, const std::string& output,
                      const std::string& group, const std::string& where);

}
