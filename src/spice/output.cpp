// ngspice output
#include "spice/output.hpp"

#include <algorithm>
#include <cctype>
#include <regex>
#include <sstream>

namespace epoxy::spice {

std::map<std::string, double> measurements(const std::string& log)
{
    static const std::regex line_pattern(
        R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?:\s|$))");
    std::map<std::string, double> values;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!std::regex_search(line, match, line_pattern))
            continue;
        std::string name = match[1];
        std::transform(name.begin(), name.end(), name.begin(),
                       [](unsigned char c) { return std::tolower(c); });
        values[name] = std::stod(match[2]);
    }
    return values;
}

std::vector<std::string> errors(const std::string& log)
{
    std::vector<std::string> found;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::string lower = line;
        std::transform(lower.begin(), lower.end(), lower.begin(),
                       [](unsigned char c) { return std::tolower(c); });
        if (lower.find("error") != std::string::npos || lower.find("failed") != std::string::npos ||
            lower.find("timestep too small") != std::string::npos)
            found.push_back(line);
    }
    return found;
}

std::string first_error(const std::string& log)
{
    auto lines = errors(log);
    return lines.empty() ? std::string() : ": " + lines.front();
}

double require(const std::map<std::string, double>& values, const std::string& name,
               const std::string& log)
{
    auto found = values.find(name);
    if (found != values.end())
        return found->second;
    std::string reason = "measurement " + name + " missing";
    for (const std::string& line : errors(log))
        if (line.find(name) != std::string::npos) {
            reason += ": " + line;
            break;
        }
    throw RunFailed(reason);
}

}
