// Written limits against the tables
#pragma once

#include <string>
#include <vector>

#include "liberty/group.hpp"

namespace epoxy::characterise {

struct MaxCapacitanceCheck {
    std::string pin;
    double written = 0;          // max_capacitance, in the library's capacitance unit
    double worst_slew = 0;       // slowest transition at the fastest input slew and max_capacitance
    std::string worst_table;     // "A rise_transition"
    double ratio = 0;            // worst_slew over default_max_transition
    bool pass = false;
};

// With the fastest input slew, as in the load sweep that set it, the slowest output transition at
// max_capacitance must reach default_max_transition within `tolerance`. The transition tables come from
// runs apart from the sweep, so they serve as the second simulation. Throws when a pin lacks
// max_capacitance or a table, or when a table's axes do not end at default_max_transition and
// max_capacitance.
std::vector<MaxCapacitanceCheck> check_max_capacitance(const liberty::Group& cell, double default_max_transition,
                                                       double tolerance = 0.05);

}
