// Ladder builder
#pragma once

#include <map>
#include <string>

#include "wire/route.hpp"
#include "wire/spef.hpp"

namespace epoxy::wire {

enum class Segment { L, Pi, T };

Segment segment_from_name(const std::string& name);   // "L", "pi", "T"; throws on others
std::string segment_name(Segment segment);

// instance and pin names of the cells at each line's ends, as the written SPEF and the
// Verilog netlist of the route name them
std::string driver_instance(const std::string& line);   // d_LINE, output pin Y
std::string receiver_instance(const std::string& line); // r_LINE, input pin A
std::string driver_node(const std::string& line);       // d_LINE:Y
std::string receiver_node(const std::string& line);     // r_LINE:A

// N segments of the given type on every line; each coupling capacitor is put into the
// segments that the neighbour's span covers, in proportion to the overlap
Spef build_ladder(const Route& route, Segment segment, int segments);

// position of every node of that ladder along its line, um from the driver
std::map<std::string, double> node_positions(const Route& route, Segment segment, int segments);

}
