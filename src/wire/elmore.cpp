// Elmore delay of a tree net
#include "wire/elmore.hpp"

#include <stdexcept>
#include <vector>

namespace epoxy::wire {

double elmore_delay(const Net& net, const std::string& node, double driver_resistance, double coupling_factor,
                    const std::map<std::string, double>& extra)
{
    // gather node capacitance
    std::map<std::string, double> capacitance;
    for (const Capacitor& capacitor : net.capacitors)
        capacitance[capacitor.node] += capacitor.other.empty() ? capacitor.farads : coupling_factor * capacitor.farads;
    for (const auto& [name, farads] : extra)
        capacitance[name] += farads;

    // walk the tree from the driver
    std::map<std::string, std::vector<std::pair<std::string, double>>> adjacent;
    for (const Resistor& resistor : net.resistors) {
        adjacent[resistor.from].emplace_back(resistor.to, resistor.ohms);
        adjacent[resistor.to].emplace_back(resistor.from, resistor.ohms);
    }
    const std::string root = net.driver().node;
    std::map<std::string, std::string> parent;
    std::map<std::string, double> to_root;   // resistance from the source
    std::vector<std::string> order{root};
    parent[root] = "";
    to_root[root] = driver_resistance;
    for (std::size_t next = 0; next < order.size(); ++next) {
        const std::string current = order[next];
        for (const auto& [other, ohms] : adjacent[current]) {
            if (other == parent[current])
                continue;
            if (parent.count(other))
                throw std::runtime_error("net " + net.name + " is not a tree: a loop closes at " + other);
            parent[other] = current;
            to_root[other] = to_root[current] + ohms;
            order.push_back(other);
        }
    }
    if (!parent.count(node))
        throw std::runtime_error("node " + node + " is not reached from the driver of net " + net.name);
    for (const auto& [name, farads] : capacitance)
        if (!parent.count(name))
            throw std::runtime_error("node " + name + " of net " + net.name + " has capacitance but no resistive path "
                                     "to the driver");

    // mark the path to the node
    std::map<std::string, bool> on_path;
    for (std::string step = node; !step.empty(); step = parent[step])
        on_path[step] = true;

    // shared resistance is the root resistance of the deepest common node
    double delay = 0;
    for (const auto& [name, farads] : capacitance) {
        std::string common = name;
        while (!on_path.count(common))
            common = parent[common];
        delay += to_root[common] * farads;
    }
    return delay;
}

}
