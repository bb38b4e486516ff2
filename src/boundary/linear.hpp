// Switching cases on a linear network
#pragma once

#include <string>
#include <vector>

#include "solver/solver.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// quiet: aggressors held; same and opposite: aggressors switch with the victim or against
// it; glitch: the victim is held by its driver while the aggressors switch; floating: the
// victim has no driver at all
enum class Switching { Quiet, Same, Opposite, Glitch, Floating };
std::string switching_name(Switching switching);
const std::vector<Switching>& switchings();

enum class Edge { Rise, Fall };
std::string edge_name(Edge edge);

// ideal ramps through series resistances; slews are library slews (seconds)
struct Sources {
    double victim_resistance = 1000;
    double victim_slew = 100e-12;
    double aggressor_resistance = 500;
    double aggressor_slew = 100e-12;
    double start = 0;
    double aggressor_delay = 0;   // aggressor ramps start this much after the victim's, seconds
    double victim_load = 0;       // capacitance to ground at the victim's one load, farads
};

// the victim's edge; in glitch and floating cases the victim rests at the level it would
// have left (low for Rise) and the aggressors make that edge. Throws std::invalid_argument
// on a negative or infinite delay or load, and on a load for a victim without exactly one
// load connection.
solver::Stimulus stimulus_for(const wire::Spef& network, const std::string& victim, Switching switching, Edge edge,
                              const Sources& sources, const solver::Thresholds& thresholds);

solver::Mode mode_for(Switching switching);

}
