// Driver stages against the kit's CCS noise
#pragma once

#include <string>
#include <vector>

#include "liberty/stage.hpp"

namespace epoxy::driver {

// errors of one group of compared points, in percent of the largest |kit current| of that group
struct GroupError {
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
    // Points with the output inside the rails are split by the sign of the kit's current there.
    // Outside the rails the on device conducts backwards (the nfet below ground sources current,
    // the pfet above VDD sinks it), so those points are judged apart whatever their sign.
    GroupError pull_up;             // 0 <= output <= VDD, the kit's current into the net (> 0)
    GroupError pull_down;           // 0 <= output <= VDD, the kit's current into the cell (< 0)
    GroupError outside_rails;       // output below 0 or above VDD
    double miller_rise = 0, miller_fall = 0;            // ours, farads
    double kit_miller_rise = 0, kit_miller_fall = 0;
};

// our stage against the kit's at the kit's grid points inside our sweep, ours interpolated
// there; throws when the supplies differ or a group has no such point
KitComparison compare_with_kit(const liberty::Stage& ours, const liberty::Stage& kit);

// median of the values; throws on none
double median(std::vector<double> values);

// the stage of one arc and stage group; throws naming `where`, the cell and the arc when there is none
const liberty::Stage& stage_of(const std::vector<liberty::Stage>& stages, const std::string& related, const std::string& output,
                      const std::string& group, const std::string& where);

}
