// Nodal network of a SPEF and its stimulus
#include "solver/network.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>
#include <utility>

#include "spice/deck.hpp"
#include "wire/elmore.hpp"

namespace epoxy::solver {

namespace {

void stamp(std::vector<Eigen::Triplet<double>>& entries, int first, int second, double value)
{
    entries.emplace_back(first, first, value);
    if (second < 0)
        return;
    entries.emplace_back(second, second, value);
    entries.emplace_back(first, second, -value);
    entries.emplace_back(second, first, -value);
}

// the input pin as an ideal source, the Miller capacitor from it to the driver node, and the
// output capacitor; the table current itself is left to the Newton loop
void stamp_table(Network& network, NetNodes& entry)
{
    const TableDrive& table = *entry.table;
    const liberty::Stage& stage = *table.stage;
    entry.initial = stage.rest_level(table.input.from);
    entry.final = stage.rest_level(table.input.to);

    Source source;
    source.node = entry.input;
    source.ramp = &table.input;
    source.branch = network.unknowns++;
    network.conductance.emplace_back(entry.input, source.branch, 1.0);
    network.conductance.emplace_back(source.branch, entry.input, 1.0);
    network.sources.push_back(source);

    stamp(network.capacitance, entry.input, entry.driver, stage.miller(output_rising(table)));
    stamp(network.capacitance, entry.driver, -1, stage.output_cap);
}

void check_ramp(const Ramp& ramp, const std::string& what)
{
    if (!std::isfinite(ramp.from) || !std::isfinite(ramp.to) || !std::isfinite(ramp.start)
        || !(ramp.duration >= 0) || !std::isfinite(ramp.duration))
        throw std::runtime_error(what + " has a garbled ramp (from " + spice::short_number(ramp.from) + " V to "
                                 + spice::short_number(ramp.to) + " V at " + spice::short_number(ramp.start)
                                 + " s over " + spice::short_number(ramp.duration) + " s)");
}

}

const wire::Connection& far_end(const wire::Net& net)
{
    std::vector<const wire::Connection*> loads = net.loads();
    if (loads.empty())
        throw std::runtime_error("net " + net.name + " has no load, so it has no far end to measure");
    if (loads.size() == 1)
        return *loads.front();

    // take the slowest load, the first on a tie
    const wire::Connection* slowest = nullptr;
    double longest = 0;
    for (const wire::Connection* load : loads) {
        double delay = 0;
        try {
            delay = wire::elmore_delay(net, load->node, 0, 1);
        } catch (const std::exception& error) {
            throw std::runtime_error("net " + net.name + " has " + std::to_string(loads.size())
                                     + " loads, and the slowest of them is its far end, but " + error.what());
        }
        if (!slowest || delay > longest) {
            slowest = load;
            longest = delay;
        }
    }
    return *slowest;
}

std::map<std::string, const Drive*> drives_by_net(const wire::Spef& spef, const Stimulus& stimulus)
{
    std::set<std::string> names;
    for (const wire::Net& net : spef.nets)
        names.insert(net.name);

    std::map<std::string, const Drive*> drives;
    for (const Drive& drive : stimulus.drives) {
        if (!names.count(drive.net))
            throw std::runtime_error("drive names net " + drive.net + ", which the network does not have");
        if (!drives.emplace(drive.net, &drive).second)
            throw std::runtime_error("net " + drive.net + " has two drives");
        if (!(drive.resistance >= 0) || !std::isfinite(drive.resistance))
            throw std::runtime_error("drive of net " + drive.net + " has a series resistance of "
                                     + spice::short_number(drive.resistance) + " ohm");
        check_ramp(drive.ramp, "drive of net " + drive.net);
    }
    return drives;
}

std::map<std::string, const TableDrive*> tables_by_net(const wire::Spef& spef, const Stimulus& stimulus)
{
    std::set<std::string> names;
    for (const wire::Net& net : spef.nets)
        names.insert(net.name);
    std::set<std::string> driven;
    for (const Drive& drive : stimulus.drives)
        driven.insert(drive.net);

    std::map<std::string, const TableDrive*> tables;
    for (const TableDrive& table : stimulus.tables) {
        const std::string what = "table drive of net " + table.net;
        if (!names.count(table.net))
            throw std::runtime_error("table drive names net " + table.net + ", which the network does not have");
        if (!tables.emplace(table.net, &table).second)
            throw std::runtime_error("net " + table.net + " has two table drives");
        if (driven.count(table.net))
            throw std::runtime_error("net " + table.net + " has both a drive and a table drive");
        if (!table.stage)
            throw std::runtime_error(what + " has no stage");
        check_ramp(table.input, what);

        // check the stage and find both rest levels
        const liberty::Stage& stage = *table.stage;
        try {
            stage.check();
            for (double level : {table.input.from, table.input.to})
                if (!(level >= stage.input_voltage.front() && level <= stage.input_voltage.back()))
                    throw liberty::OutsideTable("input ramp from " + spice::short_number(table.input.from) + " V to "
                                               + spice::short_number(table.input.to) + " V leaves the table's "
                                               + spice::short_number(stage.input_voltage.front()) + " V to "
                                               + spice::short_number(stage.input_voltage.back()) + " V");
            stage.rest_level(table.input.from);
            stage.rest_level(table.input.to);
        } catch (const liberty::OutsideTable& error) {
            throw liberty::OutsideTable(what + " (" + stage.name() + "): " + error.what());
        } catch (const std::exception& error) {
            throw std::runtime_error(what + ": " + error.what());
        }
    }
    return tables;
}

double receiver_input(const liberty::Stage& stage, double level)
{
    // A net that a table holds at a rail rests there only to the rest level's bisection error,
    // so allow the Newton tolerance past either end of the axis.
    const double front = stage.input_voltage.front(), back = stage.input_voltage.back();
    if (level < front && level >= front - 1e-6)
        return front;
    if (level > back && level <= back + 1e-6)
        return back;
    return level;
}

std::vector<ReceiverPlan> receivers_checked(const wire::Spef& spef, const Stimulus& stimulus,
                                            const std::map<std::string, const Drive*>& drives,
                                            const std::map<std::string, const TableDrive*>& tables)
{
    std::vector<ReceiverPlan> plans;
    if (stimulus.receivers.empty())
        return plans;
    std::map<std::string, const wire::Net*> owner;
    for (const wire::Net& net : spef.nets)
        for (const std::string& node : net.nodes())
            owner.emplace(node, &net);

    std::set<std::string> names;
    for (const Receiver& receiver : stimulus.receivers) {
        const std::string what = "receiver " + receiver.name;
        if (receiver.name.empty())
            throw std::runtime_error("a receiver at node " + receiver.node + " has no name");
        if (!names.insert(receiver.name).second)
            throw std::runtime_error("two receivers are named " + receiver.name);
        auto found = owner.find(receiver.node);
        if (found == owner.end())
            throw std::runtime_error(what + " has its input at node " + receiver.node
                                     + ", which no net of the network has");
        if (!receiver.stage)
            throw std::runtime_error(what + " has no stage");
        if (!(receiver.load >= 0) || !std::isfinite(receiver.load))
            throw std::runtime_error(what + " has a load of " + spice::short_number(receiver.load) + " F");

        // take the levels of its net
        ReceiverPlan plan;
        plan.receiver = &receiver;
        plan.net = found->second;
        const std::string& net = plan.net->name;
        const liberty::Stage& stage = *receiver.stage;
        auto drive = drives.find(net);
        auto table = tables.find(net);
        try {
            if (drive != drives.end()) {
                plan.input_initial = drive->second->ramp.from;
                plan.input_final = drive->second->ramp.to;
                plan.switching = plan.input_final != plan.input_initial;
            } else if (table != tables.end()) {
                const TableDrive& driver = *table->second;
                plan.input_initial = driver.stage->rest_level(driver.input.from);
                plan.input_final = driver.stage->rest_level(driver.input.to);
                plan.switching = driver.input.to != driver.input.from;
            } else {
                auto level = stimulus.initial.find(net);
                plan.input_initial = plan.input_final = level == stimulus.initial.end() ? 0 : level->second;
            }

            // check the stage and find both rest levels
            stage.check();
            for (double level : {plan.input_initial, plan.input_final})
                if (!(level >= stage.input_voltage.front() && level <= stage.input_voltage.back())
                    && receiver_input(stage, level) == level)
                    throw liberty::OutsideTable("net " + net + " at " + spice::short_number(level)
                                               + " V leaves the table's input axis of "
                                               + spice::short_number(stage.input_voltage.front()) + " V to "
                                               + spice::short_number(stage.input_voltage.back()) + " V");
            plan.initial = stage.rest_level(receiver_input(stage, plan.input_initial));
            plan.final = stage.rest_level(receiver_input(stage, plan.input_final));
        } catch (const liberty::OutsideTable& error) {
            throw liberty::OutsideTable(what + " (" + stage.name() + "): " + error.what());
        } catch (const std::exception& error) {
            throw std::runtime_error(what + ": " + error.what());
        }

        // take the edge of its output, or the one that ends at its held level
        if (plan.switching)
            plan.rising = (plan.input_final > plan.input_initial) != stage.inverting;
        else
            plan.rising = plan.initial > stage.vdd / 2;
        if (!(stage.output_cap + stage.miller(plan.rising) + receiver.load > 0))
            throw std::runtime_error(what + " has no capacitance at its output (output, Miller and load are all 0 F)");
        plans.push_back(plan);
    }
    return plans;
}

Network assemble(const wire::Spef& spef, const Stimulus& stimulus)
{
    Network network;
    std::map<std::string, const Drive*> drives = drives_by_net(spef, stimulus);
    std::map<std::string, const TableDrive*> tables = tables_by_net(spef, stimulus);
    std::vector<ReceiverPlan> plans = receivers_checked(spef, stimulus, drives, tables);
    if (spef.nets.empty())
        throw std::runtime_error("the network has no net");

    // number nodes by net
    std::map<std::string, std::string> owner;
    for (const wire::Net& net : spef.nets) {
        NetNodes entry;
        entry.net = &net;
        for (const std::string& node : net.nodes()) {
            auto [found, added] = owner.emplace(node, net.name);
            if (!added)
                throw std::runtime_error("node " + node + " is named by net " + found->second + " and by net "
                                         + net.name);
            int index = static_cast<int>(network.names.size());
            network.index[node] = index;
            network.names.push_back(node);
            entry.nodes.push_back(index);
        }
        network.nets.push_back(std::move(entry));
    }

    // add table input pins, named so that no SPEF node can take the name
    for (NetNodes& entry : network.nets) {
        auto table = tables.find(entry.net->name);
        if (table == tables.end())
            continue;
        entry.table = table->second;
        entry.input = static_cast<int>(network.names.size());
        network.names.push_back("(input pin of net " + entry.net->name + ")");
    }

    // add receiver outputs, named the same way
    for (const ReceiverPlan& plan : plans) {
        ReceiverNodes entry;
        entry.plan = plan;
        entry.net = static_cast<int>(plan.net - spef.nets.data());
        entry.input = network.index.at(plan.receiver->node);
        entry.output = static_cast<int>(network.names.size());
        network.names.push_back("(output of receiver " + plan.receiver->name + ")");
        network.receivers.push_back(entry);
    }
    network.nodes = static_cast<int>(network.names.size());
    network.unknowns = network.nodes;

    // check every node reaches its driver
    for (NetNodes& entry : network.nets) {
        const wire::Net& net = *entry.net;
        const std::string& driver = net.driver().node;
        entry.driver = network.index.at(driver);
        entry.far_node = far_end(net).node;
        entry.far = network.index.at(entry.far_node);

        std::map<std::string, std::vector<std::string>> adjacent;
        for (const wire::Resistor& resistor : net.resistors) {
            if (!(resistor.ohms > 0) || !std::isfinite(resistor.ohms))
                throw std::runtime_error("net " + net.name + " has a resistor " + resistor.from + " to " + resistor.to
                                         + " of " + spice::short_number(resistor.ohms) + " ohm");
            adjacent[resistor.from].push_back(resistor.to);
            adjacent[resistor.to].push_back(resistor.from);
        }
        std::set<std::string> reached{driver};
        std::vector<std::string> queue{driver};
        for (std::size_t next = 0; next < queue.size(); ++next)
            for (const std::string& other : adjacent[queue[next]])
                if (reached.insert(other).second)
                    queue.push_back(other);
        if (!reached.count(entry.far_node))
            throw std::runtime_error("net " + net.name + ": far end " + entry.far_node
                                     + " has no resistive path to driver node " + driver);
        for (int node : entry.nodes)
            if (!reached.count(network.names[node]))
                throw std::runtime_error("net " + net.name + ": node " + network.names[node]
                                         + " has no resistive path to driver node " + driver);

        for (const wire::Resistor& resistor : net.resistors)
            stamp(network.conductance, network.index.at(resistor.from), network.index.at(resistor.to),
                  1 / resistor.ohms);
    }

    // merge coupling listed by both nets
    std::map<std::pair<int, int>, std::map<std::string, double>> coupling;
    for (const wire::Net& net : spef.nets)
        for (const wire::Capacitor& capacitor : net.capacitors) {
            if (!(capacitor.farads >= 0) || !std::isfinite(capacitor.farads))
                throw std::runtime_error("net " + net.name + " has a capacitor at " + capacitor.node + " of "
                                         + spice::short_number(capacitor.farads) + " F");
            int node = network.index.at(capacitor.node);
            if (capacitor.other.empty()) {
                stamp(network.capacitance, node, -1, capacitor.farads);
                continue;
            }
            auto other = network.index.find(capacitor.other);
            if (other == network.index.end())
                throw std::runtime_error("net " + net.name + " couples " + capacitor.node + " to node "
                                         + capacitor.other + ", which no net of the network has");
            if (other->second == node)
                throw std::runtime_error("net " + net.name + " has a capacitor from " + capacitor.node
                                         + " to itself");
            coupling[std::minmax(node, other->second)][net.name] += capacitor.farads;
        }
    for (const auto& [pair, listings] : coupling) {
        double farads = listings.begin()->second;
        if (listings.size() > 1) {
            auto first = listings.begin();
            auto second = std::next(first);
            double largest = std::max(std::fabs(first->second), std::fabs(second->second));
            if (std::fabs(first->second - second->second) > 1e-6 * largest)
                throw std::runtime_error("coupling capacitor " + network.names[pair.first] + " to "
                                         + network.names[pair.second] + " is " + spice::short_number(first->second)
                                         + " F in net " + first->first + " but " + spice::short_number(second->second)
                                         + " F in net " + second->first + ", a relative difference of "
                                         + spice::short_number(std::fabs(first->second - second->second) / largest)
                                         + " (limit 1e-06)");
            farads = (first->second + second->second) / 2;
        }
        stamp(network.capacitance, pair.first, pair.second, farads);
    }

    // add load capacitors
    for (const auto& [node, farads] : stimulus.loads) {
        auto found = network.index.find(node);
        if (found == network.index.end())
            throw std::runtime_error("load capacitor at node " + node + ", which no net of the network has");
        if (!(farads >= 0) || !std::isfinite(farads))
            throw std::runtime_error("load capacitor at node " + node + " is " + spice::short_number(farads) + " F");
        stamp(network.capacitance, found->second, -1, farads);
    }

    // stamp receivers
    for (const ReceiverNodes& entry : network.receivers) {
        const liberty::Stage& stage = *entry.plan.receiver->stage;
        stamp(network.capacitance, entry.input, entry.output, stage.miller(entry.plan.rising));
        stamp(network.capacitance, entry.input, -1, stage.input_cap);
        stamp(network.capacitance, entry.output, -1, stage.output_cap + entry.plan.receiver->load);
    }

    // check initial levels
    for (const auto& [name, level] : stimulus.initial) {
        bool known = false;
        for (const wire::Net& net : spef.nets)
            known = known || net.name == name;
        if (!known)
            throw std::runtime_error("initial level given for net " + name + ", which the network does not have");
        if (!std::isfinite(level))
            throw std::runtime_error("initial level of net " + name + " is " + spice::short_number(level));
        auto drive = drives.find(name);
        if (drive != drives.end() && std::fabs(drive->second->ramp.from - level) > 1e-9)
            throw std::runtime_error("net " + name + " is driven from " + spice::short_number(drive->second->ramp.from)
                                     + " V but given an initial level of " + spice::short_number(level) + " V");

        // allow the rest level's bisection error and no more than the Newton tolerance
        auto table = tables.find(name);
        if (table == tables.end())
            continue;
        double rest = table->second->stage->rest_level(table->second->input.from);
        if (std::fabs(rest - level) > 1e-6)
            throw std::runtime_error("net " + name + " rests at " + spice::short_number(rest)
                                     + " V under its table drive but is given an initial level of "
                                     + spice::short_number(level) + " V");
    }

    // stamp drives
    std::vector<double> touching(network.nodes, 0);
    for (const Eigen::Triplet<double>& entry : network.capacitance)
        if (entry.row() == entry.col())
            touching[entry.row()] += entry.value();
    for (NetNodes& entry : network.nets) {
        if (entry.table) {
            stamp_table(network, entry);
            continue;
        }
        auto drive = drives.find(entry.net->name);
        if (drive == drives.end()) {
            auto level = stimulus.initial.find(entry.net->name);
            entry.initial = level == stimulus.initial.end() ? 0 : level->second;
            entry.final = entry.initial;
            double farads = 0;
            for (int node : entry.nodes)
                farads += touching[node];
            if (!(farads > 0))
                throw std::runtime_error("floating net " + entry.net->name + " has no capacitance to hold its level");
            continue;
        }
        entry.drive = drive->second;
        entry.initial = drive->second->ramp.from;
        entry.final = drive->second->ramp.to;
        Source source;
        source.node = entry.driver;
        source.ramp = &drive->second->ramp;
        if (drive->second->resistance > 0) {
            source.conductance = 1 / drive->second->resistance;
            network.conductance.emplace_back(entry.driver, entry.driver, source.conductance);
        } else {
            source.branch = network.unknowns++;
            network.conductance.emplace_back(entry.driver, source.branch, 1.0);
            network.conductance.emplace_back(source.branch, entry.driver, 1.0);
        }
        network.sources.push_back(source);
    }
    return network;
}

}
