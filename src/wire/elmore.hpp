// Elmore delay of a tree net
#pragma once

#include <map>
#include <string>

#include "wire/spef.hpp"

namespace epoxy::wire {

// sum over the net's nodes of the resistance shared with the path to `node` times the node's
// capacitance; coupling capacitors count `coupling_factor` times, and `driver_resistance` lies
// ahead of the driver node; `extra` adds capacitance to ground at nodes (a receiver's pin)
double elmore_delay(const Net& net, const std::string& node, double driver_resistance, double coupling_factor,
                    const std::map<std::string, double>& extra = {});

}
