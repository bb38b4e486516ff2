// ngspice output
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace epoxy::spice {

struct RunFailed : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// every "name = value" line that .meas or echo printed, names in lower case
std::map<std::string, double> measurements(const std::string& log);

// lines in which ngspice reports an error or a failed measurement
std::vector<std::string> errors(const std::string& log);

// ": " and the first of those lines, or nothing when there is none, to end a message
std::string first_error(const std::string& log);

// the named measurement; throws RunFailed with ngspice's own error line when it is missing
double require(const std::map<std::string, double>& values, const std::string& name,
               const std::string& log);

}
