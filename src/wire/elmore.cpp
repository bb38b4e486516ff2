// Elmore delay of a tree net
#include "wire/elmore.hpp"

#include <stdexcept>
#include <unordered_map>
#include <vector>

namespace epoxy::wire {

double elmore_delay(const Net& net, const std::string& node, double driver_resistance, double coupling_factor,
                    const std::map<std::string, double>& extra)
{
    // number the nodes
    std::unordered_map<std::string, int> index;
    std::vector<const std::string*> names;
    auto number = [&](const std::string& name) {
        auto [found, added] = index.emplace(name, static_cast<int>(names.size()));
        if (added)
            names.push_back(&found->first);
        return found->second;
    };
    const int root = number(net.driver().node);

    // gather node capacitance
    std::vector<double> capacitance;
    std::vector<bool> loaded;
    auto add_capacitance = [&](const std::string& name, double farads) {
        int at = number(name);
        if (at >= static_cast<int>(capacitance.size())) {
            capacitance.resize(at + 1, 0);
            loaded.resize(at + 1, false);
        }
        capacitance[at] += farads;
        loaded[at] = true;
    };
    for (const Capacitor& capacitor : net.capacitors)
        add_capacitance(capacitor.node, capacitor.other.empty() ? capacitor.farads : coupling_factor * capacitor.farads);
    for (const auto& [name, farads] : extra)
        add_capacitance(name, farads);

    // walk the tree from the driver
    std::vector<std::vector<std::pair<int, double>>> adjacent;
    for (const Resistor& resistor : net.resistors) {
        int from = number(resistor.from), to = number(resistor.to);
        adjacent.resize(names.size());
        adjacent[from].emplace_back(to, resistor.ohms);
        adjacent[to].emplace_back(from, resistor.ohms);
    }
    const int count = static_cast<int>(names.size());
    adjacent.resize(count);
    capacitance.resize(count, 0);
    loaded.resize(count, false);
    std::vector<int> parent(count, -2);   // -2 unreached, -1 the root
    std::vector<double> to_root(count, 0);
    std::vector<int> order{root};
    parent[root] = -1;
    to_root[root] = driver_resistance;
    for (std::size_t next = 0; next < order.size(); ++next) {
        const int current = order[next];
        for (const auto& [other, ohms] : adjacent[current]) {
            if (other == parent[current])
                continue;
            if (parent[other] != -2)
                throw std::runtime_error("net " + net.name + " is not a tree: a loop closes at " + *names[other]);
            parent[other] = current;
            to_root[other] = to_root[current] + ohms;
            order.push_back(other);
        }
    }
    auto target = index.find(node);
    if (target == index.end() || parent[target->second] == -2)
        throw std::runtime_error("node " + node + " is not reached from the driver of net " + net.name);
    for (int at = 0; at < count; ++at)
        if (loaded[at] && parent[at] == -2)
            throw std::runtime_error("node " + *names[at] + " of net " + net.name + " has capacitance but no resistive path "
                                     "to the driver");

    // sum the capacitance below every node, leaves first
    std::vector<double> below = capacitance;
    for (auto step = order.rbegin(); step != order.rend(); ++step)
        if (parent[*step] >= 0)
            below[parent[*step]] += below[*step];

    // each resistance on the path to the node carries the capacitance below it
    double delay = driver_resistance * below[root];
    for (int step = target->second; step != root; step = parent[step])
        delay += (to_root[step] - to_root[parent[step]]) * below[step];
    return delay;
}

}
