// Combinational arcs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/header.hpp"

namespace epoxy::characterise {

struct SideState {
    std::map<std::string, bool> levels;   // every other input of the cell
    bool inverting = false;               // the output falls when the related pin rises
};

struct Arc {
    std::string related_pin;
    std::string output_pin;
    std::string timing_sense;             // positive_unate, negative_unate, non_unate
    std::vector<SideState> states;        // every state in which the related pin moves the output
};

// arcs of every output with a function, for every input it depends on
std::vector<Arc> combinational_arcs(const kit::Cell& cell);

std::vector<std::string> input_pins(const kit::Cell& cell);

// index of the slowest of several side states at one point; the first wins a tie
std::size_t slowest(const std::vector<double>& delays);

}
