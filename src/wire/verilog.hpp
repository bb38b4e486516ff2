// Route netlist in Verilog
#pragma once

#include <string>

#include "wire/route.hpp"

namespace epoxy::wire {

// structural netlist of a route: module named as the route (the SPEF's *DESIGN), ports
// in_LINE and out_LINE, and on every line KIT__inv_2 instances d_LINE (driving the line)
// and r_LINE (loading it); throws on a line name that Verilog can't hold unescaped
std::string route_verilog(const Route& route, const std::string& kit);

std::string input_port(const std::string& line);    // in_LINE
std::string output_port(const std::string& line);   // out_LINE

}
