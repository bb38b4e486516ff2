// Runs of boundary pins
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "boundary/case.hpp"
#include "boundary/report.hpp"
#include "kit/kit.hpp"

namespace epoxy::boundary {

// one pin at one corner
struct PinJob {
    PinCase pin;
    kit::Corner corner;
};

struct PinSettings {
    std::filesystem::path build;                 // extracted, char and models
    std::filesystem::path pending;               // signoff/pending, for the marks of cells left out
    std::filesystem::path folder;                // one subfolder a pin and corner
    int workers = 1;
    // the models and temperature of a signoff bench's corner, loaded in place of the cut models
    // when set; the cells are always the extracted netlists, which the sign-off configurations
    // name as the library's netlists
    std::string signoff_header;
};

// the pins in the order given, each pin's views on one worker, the reference decks through a
// pool of as many ngspice processes; a pin that cannot be set up keeps its reason
std::vector<PinRun> run_pins(const std::vector<PinJob>& jobs, const PinSettings& settings, std::ostream& progress);

}
