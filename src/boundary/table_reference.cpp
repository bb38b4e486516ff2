// ngspice reference with table drivers
#include "boundary/table_reference.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include "boundary/deck_text.hpp"
#include "driver/source.hpp"
#include "liberty/stage.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace epoxy::boundary {

namespace {

// the nets of a deck network: which net each node belongs to, and the sums of its elements
struct Nets {
    std::map<std::string, std::string> net_of;                 // ngspice node -> net
    std::map<std::string, std::vector<std::string>> nodes;     // net -> its nodes, sorted
    std::map<std::string, double> resistance;
    std::map<std::string, double> ground;
    std::map<std::string, double> coupling;
};

double parse_value(const std::string& word, const std::string& line)
{
    std::optional<double> value = whole_number(word);
    if (!value || *value < 0)
        throw std::runtime_error("deck network: value '" + word + "' is not a plain number: " + line);
    return *value;
}

Nets nets_of(const DeckNetwork& network)
{
    struct Element {
        char kind;
        std::string from;
        std::string to;
        double value;
    };
    std::vector<Element> elements;
    std::set<std::string> all;

    // read element lines
    std::istringstream lines(network.elements);
    std::string line;
    while (std::getline(lines, line)) {
        std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
        if (words.size() != 4 || (kind != 'R' && kind != 'C'))
            throw std::runtime_error("deck network: line is not a resistor or capacitor: " + line);
        Element element{kind, words[1], words[2], parse_value(words[3], line)};
        if (element.from == "0" || (kind == 'R' && element.to == "0"))
            throw std::runtime_error("deck network: element starts at ground or is a resistor to ground: " + line);
        all.insert(element.from);
        if (element.to != "0")
            all.insert(element.to);
        elements.push_back(element);
    }

    // join nodes through resistors
    std::map<std::string, std::string> parent;
    for (const std::string& node : all)
        parent[node] = node;
    auto root = [&](std::string node) {
        while (parent.at(node) != node)
            node = parent[node] = parent.at(parent.at(node));
        return node;
    };
    for (const Element& element : elements)
        if (element.kind == 'R')
            parent[root(element.from)] = root(element.to);

    // name each group after the net whose driver it holds
    Nets nets;
    std::map<std::string, std::string> net_of_root;
    for (const std::string& net : network.nets) {
        auto driver = network.driver.find(net);
        auto receiver = network.receiver.find(net);
        if (driver == network.driver.end() || receiver == network.receiver.end())
            throw std::runtime_error("deck network: net " + net + " has no driver or no receiver node");
        for (const std::string* node : {&driver->second, &receiver->second})
            if (!all.count(*node))
                throw std::runtime_error("deck network: node " + *node + " of net " + net + " has no element");
        const std::string group = root(driver->second);
        if (root(receiver->second) != group)
            throw std::runtime_error("deck network: no resistor path joins the driver " + driver->second
                                     + " and the receiver " + receiver->second + " of net " + net);
        if (!net_of_root.emplace(group, net).second)
            throw std::runtime_error("deck network: nets " + net_of_root.at(group) + " and " + net
                                     + " are joined by resistors");
        nets.resistance[net] = nets.ground[net] = nets.coupling[net] = 0;
    }
    for (const std::string& node : all) {
        auto found = net_of_root.find(root(node));
        if (found == net_of_root.end())
            throw std::runtime_error("deck network: node " + node + " belongs to no net's driver");
        nets.net_of[node] = found->second;
        nets.nodes[found->second].push_back(node);
    }

    // sum elements
    for (const Element& element : elements) {
        const std::string& net = nets.net_of.at(element.from);
        if (element.kind == 'R')
            nets.resistance[net] += element.value;
        else if (element.to == "0")
            nets.ground[net] += element.value;
        else if (nets.net_of.at(element.to) != net) {
            nets.coupling[net] += element.value;
            nets.coupling[nets.net_of.at(element.to)] += element.value;
        }
    }
    return nets;
}

const solver::TableDrive* table_of(const solver::Stimulus& stimulus, const std::string& net)
{
    return drive_of_net(stimulus.tables, net, "table drives");
}

// the output edge whose Miller value a drive takes: the edge that ends at its final level. The
// reference works this out itself rather than through the solver, so a slip there shows.
bool edge_rising(const solver::TableDrive& table)
{
    return table.stage->rest_level(table.input.to) > table.stage->vdd / 2;
}

double initial_level(const solver::Stimulus& stimulus, const std::string& net)
{
    if (const solver::TableDrive* table = table_of(stimulus, net))
        return table->stage->rest_level(table->input.from);
    auto level = stimulus.initial.find(net);
    return level == stimulus.initial.end() ? 0 : level->second;
}

bool is_switching(const solver::TableDrive* table)
{
    return table && table->input.from != table->input.to;
}

const std::string& load_node(const DeckNetwork& network, const Nets& nets, const std::string& node)
{
    auto spef = network.spef_nodes.find(node);
    if (spef != network.spef_nodes.end())
        return spef->second;
    auto own = nets.net_of.find(node);
    if (own == nets.net_of.end())
        throw std::runtime_error("load at node " + node + ", which the deck network does not have");
    return own->first;
}

double shortest_ramp(const solver::Stimulus& stimulus)
{
    double shortest = INFINITY;
    for (const solver::TableDrive& table : stimulus.tables)
        if (is_switching(&table))
            shortest = std::min(shortest, table.input.duration);
    return shortest;
}

}

DeckNetwork deck_network(const SpiceNetwork& network)
{
    DeckNetwork deck;
    deck.elements = network.elements;
    deck.nets = network.nets;
    for (const std::string& net : network.nets) {
        deck.driver[net] = network.spice_node(network.driver(net));
        deck.receiver[net] = network.spice_node(network.load(net));
    }
    deck.spef_nodes = network.spice;
    return deck;
}

std::string table_deck_conflict(const solver::Stimulus& first, const solver::Stimulus& other)
{
    if (!first.drives.empty() || !other.drives.empty())
        return "a table deck takes no ideal drives";
    if (other.tables.size() != first.tables.size())
        return "the number of table nets differs (" + std::to_string(other.tables.size()) + " against "
               + std::to_string(first.tables.size()) + ")";
    for (const solver::TableDrive& table : other.tables) {
        const solver::TableDrive* before = table_of(first, table.net);
        if (!before)
            return "it drives net " + table.net + ", which the other leaves undriven";
        if (before->stage != table.stage)
            return "it drives net " + table.net + " with another stage";
    }
    if (other.loads != first.loads)
        return "its loads differ";
    return "";
}

namespace {

// each net's lumped time constant: its table resistance and wire resistance times its ground
// capacitance, twice its coupling, its loads and its stage's output and Miller capacitance
std::map<std::string, double> time_constants(const DeckNetwork& network, const Nets& nets,
                                             const solver::Stimulus& stimulus)
{
    std::map<std::string, double> found;
    for (const std::string& net : network.nets) {
        double resistance = nets.resistance.at(net);
        double capacitance = nets.ground.at(net) + 2 * nets.coupling.at(net);
        if (const solver::TableDrive* table = table_of(stimulus, net)) {
            const bool rising = edge_rising(*table);
            resistance += liberty::table_resistance(*table->stage, rising);
            capacitance += table->stage->output_cap + table->stage->miller(rising);
        }
        for (const auto& [node, farads] : stimulus.loads)
            if (nets.net_of.at(load_node(network, nets, node)) == net)
                capacitance += farads;
        found[net] = resistance * capacitance;
    }
    return found;
}

}

double table_reference_stop(const DeckNetwork& network, const solver::Stimulus& stimulus)
{
    const Nets nets = nets_of(network);
    double last_ramp = 0;
    for (const solver::TableDrive& table : stimulus.tables)
        last_ramp = std::max(last_ramp, table.input.start + table.input.duration);
    double tau = 0;
    for (const auto& [net, constant] : time_constants(network, nets, stimulus))
        tau = std::max(tau, constant);
    return last_ramp + 5 * tau;
}

double table_reference_step(const DeckNetwork& network, const solver::Stimulus& stimulus)
{
    const Nets nets = nets_of(network);
    double step = bench_step(table_reference_stop(network, stimulus), shortest_ramp(stimulus));
    const std::map<std::string, double> constants = time_constants(network, nets, stimulus);
    for (const solver::TableDrive& table : stimulus.tables)
        if (is_switching(&table))
            step = std::min(step, constants.at(table.net) / 5);
    return step;
}

std::string render_table_deck(const DeckNetwork& network, const std::vector<ReferenceCase>& cases,
                              const solver::Thresholds& thresholds, const std::string& title)
{
    if (cases.empty())
        throw std::runtime_error("table deck " + title + " has no case");
    const Nets nets = nets_of(network);
    const ReferenceCase& first = cases.front();
    const double vdd = thresholds.vdd;
    const double middle = vdd * thresholds.delay_pct / 100;
    const double lower = vdd * thresholds.slew_lower_pct / 100;
    const double upper = vdd * thresholds.slew_upper_pct / 100;

    // check the cases share their stages
    std::set<std::string> known(network.nets.begin(), network.nets.end());
    for (const ReferenceCase& entry : cases) {
        if (!entry.stimulus.drives.empty())
            throw std::runtime_error("case " + entry.name + " has an ideal drive, which a table deck does not take");
        for (const solver::TableDrive& table : entry.stimulus.tables) {
            if (!known.count(table.net))
                throw std::runtime_error("case " + entry.name + " drives net " + table.net
                                         + ", which the network does not have");
            if (!table.stage)
                throw std::runtime_error("case " + entry.name + " drives net " + table.net + " with no stage");
            const solver::Ramp& input = table.input;
            if (!(input.duration > 0) || !(input.start >= 0))
                throw std::runtime_error("case " + entry.name + " ramps the input of net " + table.net + " from "
                                         + spice::short_number(input.start) + " s for "
                                         + spice::short_number(input.duration) + " s");
            const std::vector<double>& axis = table.stage->input_voltage;
            for (double level : {input.from, input.to})
                if (!(level >= axis.front() && level <= axis.back()))
                    throw liberty::OutsideTable("case " + entry.name + ", net " + table.net + ": input level of "
                                               + spice::short_number(level) + " V lies outside the table of "
                                               + table.stage->name() + " (" + spice::short_number(axis.front())
                                               + " V to " + spice::short_number(axis.back()) + " V)");
        }
        check_deck_case(entry, first, known, table_deck_conflict);
    }

    // write input ramps and stages
    std::string inputs;
    std::string drivers;
    for (std::size_t index = 0; index < network.nets.size(); ++index) {
        const std::string& net = network.nets[index];
        const std::string tag = std::to_string(index);
        const solver::TableDrive* table = table_of(first.stimulus, net);
        if (!table)
            continue;
        const solver::Ramp& input = table->input;
        const std::string pin = "in" + tag;
        inputs += "vin" + tag + " " + pin + " 0 pwl(" + ramp_points(input) + ")\n";
        double lowest = std::min(input.from, input.to), highest = std::max(input.from, input.to);
        for (const ReferenceCase& entry : cases)
            if (const solver::TableDrive* other = table_of(entry.stimulus, net)) {
                lowest = std::min({lowest, other->input.from, other->input.to});
                highest = std::max({highest, other->input.from, other->input.to});
            }
        drivers += driver::table_source(*table->stage, "drv" + tag, pin, network.driver.at(net),
                                        edge_rising(*table), lowest, highest);
    }
    std::string loads;
    int load_index = 0;
    for (const auto& [node, farads] : first.stimulus.loads) {
        if (!(farads >= 0) || !std::isfinite(farads))
            throw std::runtime_error("load of " + spice::short_number(farads) + " F at node " + node);
        loads += "cpin" + std::to_string(load_index++) + " " + load_node(network, nets, node) + " 0 "
                 + spice::number(farads) + "\n";
    }

    // write one run for each case
    std::string runs;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        const ReferenceCase& entry = cases[which];
        runs += "\n* case " + std::to_string(which) + ": " + entry.name + "\n";
        std::string millers;
        std::string probes;
        std::string measures;
        for (std::size_t index = 0; index < network.nets.size(); ++index) {
            const std::string& net = network.nets[index];
            const std::string tag = std::to_string(index);
            const double level = initial_level(entry.stimulus, net);
            const solver::TableDrive* table = table_of(entry.stimulus, net);
            const std::string receiver = "v(" + network.receiver.at(net) + ")";
            const std::string prefix = measure_prefix(which, index);
            probes += " " + receiver;
            if (!table) {
                measures += quiet_measures(prefix, receiver, level);
                continue;
            }

            // set the ramp and the Miller capacitor of the output edge
            const solver::Ramp& input = table->input;
            runs += "alter @vin" + tag + "[pwl] = [ " + ramp_points(input) + " ]\n";
            const bool rising = edge_rising(*table);
            millers += "alter cdrv" + tag + "_miller = " + spice::number(table->stage->miller(rising)) + "\n";

            // measure the receiver, and the driver node against the table
            const std::string driven = "v(" + network.driver.at(net) + ")";
            probes += " " + driven;
            measures += "meas tran " + prefix + "dmin min " + driven + "\n";
            measures += "meas tran " + prefix + "dmax max " + driven + "\n";
            if (!is_switching(table)) {
                measures += quiet_measures(prefix, receiver, level);
                continue;
            }
            const double final_level = table->stage->rest_level(input.to);
            double low = std::min(level, final_level), high = std::max(level, final_level);
            if (!(low < lower && high > upper))
                throw std::runtime_error("case " + entry.name + " switches net " + net + " from "
                                         + spice::short_number(level) + " V to " + spice::short_number(final_level)
                                         + " V, which does not span the slew thresholds");
            if (!(std::min(input.from, input.to) < middle && std::max(input.from, input.to) > middle))
                throw std::runtime_error("case " + entry.name + " ramps the input of net " + net + " from "
                                         + spice::short_number(input.from) + " V to " + spice::short_number(input.to)
                                         + " V, which does not cross the delay threshold");
            const std::string pin = "v(in" + tag + ")";
            probes += " " + pin;
            measures += switching_measures(prefix, pin, input.to > input.from, receiver, final_level > level,
                                           thresholds);
        }

        // start from the operating point with the inputs at their first level
        const double stop = table_reference_stop(network, entry.stimulus);
        const double step = table_reference_step(network, entry.stimulus);
        runs += millers + "save" + probes + "\ntran " + spice::number(step) + " " + spice::number(stop) + "\n"
                + measures;
    }

    return spice::render(spice::read_template("table"), {{"title", title},
                                                         {"network", trimmed(network.elements)},
                                                         {"inputs", trimmed(inputs)},
                                                         {"drivers", trimmed(drivers)},
                                                         {"loads", trimmed(loads)},
                                                         {"runs", trimmed(runs)}});
}

std::vector<std::vector<ReferenceNet>> read_table_reference(const std::string& log, const DeckNetwork& network,
                                                            const std::vector<ReferenceCase>& cases)
{
    check_clean_run(log);
    const std::map<std::string, double> values = spice::measurements(log);

    std::vector<std::vector<ReferenceNet>> results;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        const ReferenceCase& entry = cases[which];
        std::vector<ReferenceNet> nets;
        for (std::size_t index = 0; index < network.nets.size(); ++index) {
            const std::string prefix = measure_prefix(which, index);
            ReferenceNet net;
            net.net = network.nets[index];
            const std::string where = "case " + entry.name + ", net " + net.net;
            auto require = [&](const std::string& name) {
                try {
                    return spice::require(values, name, log);
                } catch (const spice::RunFailed& failure) {
                    throw spice::RunFailed(where + ": " + failure.what());
                }
            };
            const solver::TableDrive* table = table_of(entry.stimulus, net.net);
            net.initial = initial_level(entry.stimulus, net.net);
            net.switching = is_switching(table);

            // check the driver node stayed inside the table
            if (table) {
                const std::vector<double>& axis = table->stage->output_voltage;
                double least = require(prefix + "dmin");
                double most = require(prefix + "dmax");
                if (least < axis.front() || most > axis.back())
                    throw liberty::OutsideTable(where + ": driver node " + network.driver.at(net.net) + " went from "
                                               + spice::short_number(least) + " V to " + spice::short_number(most)
                                               + " V, outside the table of " + table->stage->name() + " ("
                                               + spice::short_number(axis.front()) + " V to "
                                               + spice::short_number(axis.back()) + " V)");
            }

            try {
                read_measures(net, prefix, require);
            } catch (const spice::RunFailed& failure) {
                const std::string message = failure.what();
                throw spice::RunFailed(message.rfind(where, 0) == 0 ? message : where + ": " + message);
            }
            nets.push_back(net);
        }
        results.push_back(std::move(nets));
    }
    return results;
}

}
