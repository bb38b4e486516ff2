// Hand calculation of pin capacitance
#include "characterise/hand.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace epoxy::characterise {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

double dimension(const std::vector<std::string>& words, const std::string& key, const std::string& line)
{
    for (const std::string& word : words)
        if (lower(word).rfind(key + "=", 0) == 0) {
            std::size_t used = 0;
            std::string text = word.substr(key.size() + 1);
            double value = std::stod(text, &used);
            if (used != text.size() || value <= 0)
                throw std::runtime_error("garbled " + key + " in netlist line: " + line);
            return value;
        }
    throw std::runtime_error("no " + key + "= in netlist line: " + line);
}

}

double gate_area(const std::filesystem::path& netlist, const std::string& pin)
{
    std::ifstream file(netlist);
    if (!file)
        throw std::runtime_error("cannot read netlist " + netlist.string());
    double area = 0;
    int devices = 0;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty() || std::toupper(static_cast<unsigned char>(words[0][0])) != 'X')
            continue;
        if (words.size() < 6 || lower(words[5]).find("fet") == std::string::npos)
            continue;

        // gate is the second terminal of a sky130 MOSFET subcircuit
        if (lower(words[2]) != lower(pin))
            continue;
        area += dimension(words, "w", line) * dimension(words, "l", line);
        ++devices;
    }
    if (devices == 0)
        throw std::runtime_error("no transistor gate on " + pin + " in " + netlist.string());
    return area;
}

HandCheck compare_with_gate_area(double measured, double area, double low, double high)
{
    if (!(measured > 0) || !(area > 0))
        throw std::invalid_argument("capacitance and gate area must be positive");
    HandCheck check;
    check.measured = measured;
    check.estimate = oxide_permittivity / gate_oxide * area * 1e-12;
    check.ratio = measured / check.estimate;
    check.pass = check.ratio >= low && check.ratio <= high;
    return check;
}

}
