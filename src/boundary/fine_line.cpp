// Fine reference line
#include "boundary/fine_line.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <utility>
#include <vector>

#include "spice/deck.hpp"

namespace epoxy::boundary {

namespace {

// Write every value to 17 digits, so the deck's totals are the route's to rounding.
std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

bool positive(double value)
{
    return std::isfinite(value) && value > 0;
}

// sums capacitors between the same two nodes, in the order they first appear
class Capacitors {
public:
    void add(const std::string& node, const std::string& other, double farads)
    {
        const auto key = std::make_pair(node, other);
        const auto found = index_.find(key);
        if (found != index_.end()) {
            values_[found->second] += farads;
            return;
        }
        index_.emplace(key, keys_.size());
        keys_.push_back(key);
        values_.push_back(farads);
    }

    std::size_t size() const { return keys_.size(); }
    const std::pair<std::string, std::string>& key(std::size_t index) const { return keys_[index]; }
    double farads(std::size_t index) const { return values_[index]; }

private:
    std::map<std::pair<std::string, std::string>, std::size_t> index_;
    std::vector<std::pair<std::string, std::string>> keys_;
    std::vector<double> values_;
};

}

std::string fine_node(const std::string& line, int index)
{
    return "fine_" + lower(line) + "_" + std::to_string(index);
}

DeckNetwork fine_line(const wire::Route& route, int segments)
{
    const std::string where = "fine line of route " + route.name;
    if (segments < 1)
        throw std::invalid_argument(where + ": " + std::to_string(segments) + " segments, at least 1 is needed");
    if (route.lines.empty())
        throw std::invalid_argument(where + ": no lines");

    // check lines
    std::map<std::string, std::string> spelled;
    for (const wire::Line& line : route.lines) {
        const std::string name = where + ", line " + line.name;
        if (line.name.empty())
            throw std::invalid_argument(where + ": a line has no name");
        if (!spelled.emplace(lower(line.name), line.name).second)
            throw std::invalid_argument(name + ": ngspice cannot tell it from line " + spelled.at(lower(line.name))
                                        + ", because node names ignore case");
        if (!positive(line.length_um) || !positive(line.ohms_per_um) || !positive(line.ground_farads_per_um))
            throw std::invalid_argument(name + ": length " + spice::short_number(line.length_um) + " um, "
                                        + spice::short_number(line.ohms_per_um) + " ohm/um and "
                                        + spice::short_number(line.ground_farads_per_um)
                                        + " F/um must all be positive");
    }

    // check couplings
    for (const wire::Coupling& coupling : route.couplings) {
        const std::string name = where + ", coupling of " + coupling.first + " and " + coupling.second;
        const wire::Line* first = nullptr;
        const wire::Line* second = nullptr;
        for (const wire::Line& line : route.lines) {
            if (line.name == coupling.first)
                first = &line;
            if (line.name == coupling.second)
                second = &line;
        }
        if (!first || !second)
            throw std::invalid_argument(name + ": names a line that the route does not have");
        if (first == second)
            throw std::invalid_argument(name + ": couples a line to itself");
        if (!positive(coupling.farads_per_um))
            throw std::invalid_argument(name + ": " + spice::short_number(coupling.farads_per_um)
                                        + " F/um is not positive");
        if (first->length_um != second->length_um)
            throw std::invalid_argument(name + ": the lines are " + spice::short_number(first->length_um) + " and "
                                        + spice::short_number(second->length_um)
                                        + " um long, so their sections do not line up");
        if (!std::isfinite(coupling.start_um) || !std::isfinite(coupling.end_um) || coupling.start_um < 0
            || coupling.end_um > first->length_um || !(coupling.start_um < coupling.end_um))
            throw std::invalid_argument(name + ": span [" + spice::short_number(coupling.start_um) + ", "
                                        + spice::short_number(coupling.end_um) + "] um is empty or leaves the "
                                        + spice::short_number(first->length_um) + " um lines");
    }

    DeckNetwork network;
    std::string& text = network.elements;
    int resistors = 0;
    int capacitors = 0;

    // expand each line into pi sections
    for (const wire::Line& line : route.lines) {
        network.nets.push_back(line.name);
        network.driver[line.name] = fine_node(line.name, 0);
        network.receiver[line.name] = fine_node(line.name, segments);

        Capacitors ground;
        text += "* net " + line.name + "\n";
        for (int section = 0; section < segments; ++section) {
            const double begin = line.length_um * section / segments;
            const double end = line.length_um * (section + 1) / segments;
            const std::string near = fine_node(line.name, section);
            const std::string far = fine_node(line.name, section + 1);
            text += "rfine" + std::to_string(++resistors) + " " + near + " " + far + " "
                    + exact(line.ohms_per_um * (end - begin)) + "\n";
            const double half = line.ground_farads_per_um * (end - begin) / 2;
            ground.add(near, "0", half);
            ground.add(far, "0", half);
        }
        for (std::size_t index = 0; index < ground.size(); ++index)
            text += "cfine" + std::to_string(++capacitors) + " " + ground.key(index).first + " 0 "
                    + exact(ground.farads(index)) + "\n";
    }

    // join both lines at the ends of each section, half the section's share at each
    Capacitors coupled;
    for (const wire::Coupling& coupling : route.couplings) {
        const double length = route.line(coupling.first).length_um;
        for (int section = 0; section < segments; ++section) {
            const double begin = length * section / segments;
            const double end = length * (section + 1) / segments;
            const double overlap = std::min(end, coupling.end_um) - std::max(begin, coupling.start_um);
            if (overlap <= 0)
                continue;
            const double half = coupling.farads_per_um * overlap / 2;
            for (int node : {section, section + 1})
                coupled.add(fine_node(coupling.first, node), fine_node(coupling.second, node), half);
        }
    }
    if (coupled.size() > 0)
        text += "* coupling\n";
    for (std::size_t index = 0; index < coupled.size(); ++index)
        text += "cfine" + std::to_string(++capacitors) + " " + coupled.key(index).first + " "
                + coupled.key(index).second + " " + exact(coupled.farads(index)) + "\n";
    return network;
}

}
