// ngspice reference of linear networks
#include "boundary/reference.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "boundary/deck_text.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

double parse_value(const std::string& word, const std::string& where)
{
    std::optional<double> value = whole_number(word);
    if (!value)
        throw std::runtime_error(where + ": value '" + word + "' is not a number");
    return *value;
}

bool driving(const SpiceNetwork::Connection& connection)
{
    return connection.port ? connection.direction == 'I' : connection.direction == 'O';
}

bool loading(const SpiceNetwork::Connection& connection)
{
    return connection.port ? connection.direction == 'O' : connection.direction == 'I';
}

const solver::Drive* drive_of(const solver::Stimulus& stimulus, const std::string& net)
{
    return drive_of_net(stimulus.drives, net, "drives");
}

bool is_switching(const solver::Drive* drive)
{
    return drive && drive->ramp.from != drive->ramp.to;
}

double initial_level(const solver::Stimulus& stimulus, const std::string& net)
{
    if (const solver::Drive* drive = drive_of(stimulus, net))
        return drive->ramp.from;
    auto level = stimulus.initial.find(net);
    return level == stimulus.initial.end() ? 0 : level->second;
}

// a case's deck parameters: one set for each net, by its index
struct Levels {
    double from = 0;
    double to = 0;
    double initial = 0;
};

// the lines of a clean run, other than measurements
bool expected_line(const std::string& line)
{
    static const std::regex measurement(
        R"(^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:\s|$))");
    static const char* const notes[] = {"Using SPARSE", "Using KLU", "Operating point simulation skipped",
                                        "now using transient initial conditions", "Doing analysis at TEMP",
                                        "No. of Data Rows", "Note: Simulation executed from .control section",
                                        "Note: Compatibility modes selected", "Circuit: ", "Reset re-loads circuit",
                                        "Reference value", "option SCALE: Scale is set to",
                                        "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"};
    std::size_t start = line.find_first_not_of(" \t\r");
    if (start == std::string::npos)
        return true;
    for (const char* note : notes)
        if (line.compare(start, std::string(note).size(), note) == 0)
            return true;
    return std::regex_search(line, measurement);
}

double shortest_ramp(const solver::Stimulus& stimulus)
{
    double shortest = INFINITY;
    for (const solver::Drive& drive : stimulus.drives)
        if (is_switching(&drive))
            shortest = std::min(shortest, drive.ramp.duration);
    return shortest;
}

}

const std::string& SpiceNetwork::spice_node(const std::string& spef_node) const
{
    auto found = spice.find(spef_node);
    if (found == spice.end())
        throw std::runtime_error("the converted network has no node " + spef_node);
    return found->second;
}

const std::string& SpiceNetwork::driver(const std::string& net) const
{
    const Connection* found = nullptr;
    int count = 0;
    for (const Connection& connection : connections)
        if (connection.net == net && driving(connection)) {
            found = &connection;
            ++count;
        }
    if (count != 1)
        throw std::runtime_error("net " + net + " has " + std::to_string(count)
                                 + " driving connections in the converted network, not one");
    return found->node;
}

const std::string& SpiceNetwork::load(const std::string& net) const
{
    const Connection* found = nullptr;
    int count = 0;
    for (const Connection& connection : connections)
        if (connection.net == net && loading(connection)) {
            found = &connection;
            ++count;
        }
    if (count != 1)
        throw std::runtime_error("net " + net + " has " + std::to_string(count)
                                 + " loads in the converted network, not one");
    return found->node;
}

double SpiceNetwork::resistance(const std::string& net) const
{
    double sum = 0;
    for (const Element& element : parsed)
        if (element.kind == 'R' && net_of.at(element.from) == net)
            sum += element.value;
    return sum;
}

double SpiceNetwork::ground(const std::string& net) const
{
    double sum = 0;
    for (const Element& element : parsed)
        if (element.kind == 'C' && element.to == "0" && net_of.at(element.from) == net)
            sum += element.value;
    return sum;
}

double SpiceNetwork::coupling(const std::string& net) const
{
    double sum = 0;
    for (const Element& element : parsed) {
        if (element.kind != 'C' || element.to == "0")
            continue;
        const std::string& first = net_of.at(element.from);
        const std::string& second = net_of.at(element.to);
        if (first != second && (first == net || second == net))
            sum += element.value;
    }
    return sum;
}

SpiceNetwork parse_spice_network(const std::string& elements, const std::string& map, const std::string& source)
{
    SpiceNetwork network;
    network.elements = elements;

    // read node map
    std::istringstream map_lines(map);
    std::string line;
    int number = 0;
    while (std::getline(map_lines, line)) {
        ++number;
        const std::string where = source + ".map:" + std::to_string(number);
        std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words[0] == "node" && words.size() == 4) {
            if (!network.spice.emplace(words[1], words[2]).second)
                throw std::runtime_error(where + ": node " + words[1] + " appears twice");
            if (!network.net_of.emplace(words[2], words[3]).second)
                throw std::runtime_error(where + ": ngspice node " + words[2] + " appears twice");
            network.nodes[words[3]].push_back(words[2]);
        } else if (words[0] == "conn" && words.size() == 5 && (words[3] == "P" || words[3] == "I")
                   && (words[4] == "I" || words[4] == "O" || words[4] == "B")) {
            network.connections.push_back({words[1], words[2], words[3] == "P", words[4][0]});
        } else {
            throw std::runtime_error(where + ": line is not 'node SPEF NGSPICE NET' or 'conn NET SPEF P|I I|O|B': "
                                     + line);
        }
    }

    // read elements
    std::istringstream element_lines(elements);
    number = 0;
    while (std::getline(element_lines, line)) {
        ++number;
        const std::string where = source + ".sp:" + std::to_string(number);
        std::vector<std::string> words = words_of(line);
        if (words.empty())
            continue;
        if (words[0][0] == '*') {
            if (words.size() == 3 && words[1] == "net")
                network.nets.push_back(words[2]);
            continue;
        }
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
        if (words.size() != 4 || (kind != 'R' && kind != 'C'))
            throw std::runtime_error(where + ": line is not a resistor or capacitor: " + line);
        SpiceNetwork::Element element{kind, words[1], words[2], parse_value(words[3], where)};
        for (const std::string* node : {&element.from, &element.to})
            if (*node != "0" && !network.net_of.count(*node))
                throw std::runtime_error(where + ": node " + *node + " is not in the node map");
        if (element.from == "0")
            throw std::runtime_error(where + ": element starts at ground: " + line);
        if (kind == 'R' && element.to == "0")
            throw std::runtime_error(where + ": resistor to ground: " + line);
        network.parsed.push_back(element);
    }

    // check nets against the map
    if (network.nets.empty())
        throw std::runtime_error(source + ".sp: no '* net NAME' line");
    std::set<std::string> named(network.nets.begin(), network.nets.end());
    for (const auto& [net, nodes] : network.nodes)
        if (!named.count(net))
            throw std::runtime_error(source + ".map: net " + net + " has nodes but no elements");
    for (const SpiceNetwork::Connection& connection : network.connections) {
        if (!named.count(connection.net))
            throw std::runtime_error(source + ".map: connection of unknown net " + connection.net);
        if (network.net_of.at(network.spice_node(connection.node)) != connection.net)
            throw std::runtime_error(source + ".map: connection " + connection.node + " is not a node of net "
                                     + connection.net);
    }
    return network;
}

SpiceNetwork convert_spef(const fs::path& spef, const fs::path& folder)
{
    fs::create_directories(folder);
    const fs::path script = spice::project_root() / "tcl" / "spef_to_spice.tcl";
    const fs::path elements = folder / "network.sp";
    const fs::path map = folder / "network.map";
    const fs::path log = folder / "convert.log";
    for (const fs::path* path : {&script, &spef, &elements, &map, &log})
        if (path->string().find('\'') != std::string::npos)
            throw std::runtime_error("path " + path->string() + " holds a quote");

    std::string command = "tclsh '" + script.string() + "' '" + spef.string() + "' '" + elements.string() + "' '"
                          + map.string() + "' > '" + log.string() + "' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0) {
        std::string reason = "tclsh exited with status " + std::to_string(status);
        std::istringstream lines(spice::read_text(log));
        std::string line;
        while (std::getline(lines, line))
            if (line.find("error") != std::string::npos)
                reason = line;
        throw std::runtime_error("converting " + spef.string() + ": " + reason);
    }
    return parse_spice_network(spice::read_text(elements), spice::read_text(map), (folder / "network").string());
}

double reference_stop(const SpiceNetwork& network, const solver::Stimulus& stimulus)
{
    double last_ramp = 0;
    for (const solver::Drive& drive : stimulus.drives)
        last_ramp = std::max(last_ramp, drive.ramp.start + drive.ramp.duration);

    double tau = 0;
    for (const std::string& net : network.nets) {
        const solver::Drive* drive = drive_of(stimulus, net);
        double resistance = network.resistance(net) + (drive ? drive->resistance : 0);
        double capacitance = network.ground(net) + 2 * network.coupling(net);
        for (const auto& [node, farads] : stimulus.loads)
            if (network.net_of.at(network.spice_node(node)) == net)
                capacitance += farads;
        tau = std::max(tau, resistance * capacitance);
    }
    return last_ramp + 5 * tau;
}

std::string deck_conflict(const solver::Stimulus& first, const solver::Stimulus& other)
{
    if (other.drives.size() != first.drives.size())
        return "the number of driven nets differs (" + std::to_string(other.drives.size()) + " against "
               + std::to_string(first.drives.size()) + ")";
    for (const solver::Drive& drive : other.drives) {
        const solver::Drive* before = drive_of(first, drive.net);
        if (!before)
            return "it drives net " + drive.net + ", which the other leaves undriven";
        if (before->resistance != drive.resistance)
            return "it drives net " + drive.net + " through " + spice::short_number(drive.resistance) + " ohm, not "
                   + spice::short_number(before->resistance) + " ohm";
        if ((before->ramp.start > 0) != (drive.ramp.start > 0))
            return "it starts the ramp of net " + drive.net + " at " + spice::short_number(drive.ramp.start)
                   + " s, and only one of the two starts at zero";
    }
    if (other.loads != first.loads)
        return "its loads differ";
    return "";
}

std::string switching_measures(const std::string& prefix, const std::string& trigger, bool trigger_rises,
                               const std::string& receiver, bool receiver_rises, const solver::Thresholds& thresholds)
{
    const double vdd = thresholds.vdd;
    const double middle = vdd * thresholds.delay_pct / 100;
    const double lower = vdd * thresholds.slew_lower_pct / 100;
    const double upper = vdd * thresholds.slew_upper_pct / 100;
    const std::string trigger_sense = trigger_rises ? "rise" : "fall";
    const std::string sense = receiver_rises ? "rise" : "fall";
    std::string measures;
    measures += "meas tran " + prefix + "delay trig " + trigger + " val=" + spice::number(middle) + " "
                + trigger_sense + "=1 targ " + receiver + " val=" + spice::number(middle) + " " + sense + "=last\n";
    const double start = receiver_rises ? lower : upper, stop = receiver_rises ? upper : lower;
    measures += "meas tran " + prefix + "slewtime trig " + receiver + " val=" + spice::number(start) + " " + sense
                + "=last targ " + receiver + " val=" + spice::number(stop) + " " + sense + "=last\n";
    measures += "let " + prefix + "slew = " + prefix + "slewtime / " + spice::number(thresholds.slew_derate)
                + "\necho \"" + prefix + "slew = $&" + prefix + "slew\"\n";
    return measures;
}

std::string quiet_measures(const std::string& prefix, const std::string& far, double initial)
{
    return quiet_measures(prefix, far, spice::number(initial));
}

std::string quiet_measures(const std::string& prefix, const std::string& far, const std::string& level)
{
    // largest excursion from the initial level, and its width when the net comes back across
    // half height
    std::string measures;
    measures += "meas tran " + prefix + "max max " + far + "\n";
    measures += "meas tran " + prefix + "min min " + far + "\n";
    measures += "let " + prefix + "end = " + far + "[length(" + far + ") - 1]\n";
    measures += "let " + prefix + "up = " + prefix + "max - " + level + "\n";
    measures += "let " + prefix + "down = " + prefix + "min - " + level + "\n";
    measures += "if abs(" + prefix + "up) >= abs(" + prefix + "down)\n  let " + prefix + "height = " + prefix
                + "up\nelse\n  let " + prefix + "height = " + prefix + "down\nend\n";
    measures += "let " + prefix + "half = " + level + " + " + prefix + "height / 2\n";
    measures += "let " + prefix + "back = 0\n";
    measures += "if abs(" + prefix + "end - " + level + ") < abs(" + prefix + "height) / 2\n";
    measures += "  let " + prefix + "back = 1\n";
    measures += "  if " + prefix + "height > 0\n";
    measures += "    meas tran " + prefix + "width trig " + far + " val=$&" + prefix + "half rise=1 targ " + far
                + " val=$&" + prefix + "half fall=1\n";
    measures += "  else\n";
    measures += "    meas tran " + prefix + "width trig " + far + " val=$&" + prefix + "half fall=1 targ " + far
                + " val=$&" + prefix + "half rise=1\n";
    measures += "  end\nend\n";
    measures += "echo \"" + prefix + "height = $&" + prefix + "height\"\n";
    measures += "echo \"" + prefix + "end = $&" + prefix + "end\"\n";
    measures += "echo \"" + prefix + "back = $&" + prefix + "back\"\n";
    return measures;
}

void read_measures(ReferenceNet& net, const std::string& prefix,
                   const std::function<double(const std::string&)>& require)
{
    if (net.switching) {
        net.delay = require(prefix + "delay");
        net.slew = require(prefix + "slew");
        return;
    }
    net.height = require(prefix + "height");
    net.final_level = require(prefix + "end");
    double back = require(prefix + "back");
    if (back != 0 && back != 1)
        throw spice::RunFailed(prefix + "back is " + spice::short_number(back) + ", not 0 or 1");
    if (back == 1)
        net.width = require(prefix + "width");
}

void check_clean_run(const std::string& log)
{
    // fail on any line that a clean run does not print, such as a warning or an unknown command
    std::vector<std::string> problems = spice::errors(log);
    if (!problems.empty())
        throw spice::RunFailed("ngspice reports: " + problems.front());
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (!expected_line(line))
            throw spice::RunFailed("ngspice printed a line that a clean run does not: " + line);
}

std::string render_reference_deck(const SpiceNetwork& network, const std::vector<ReferenceCase>& cases,
                                  const solver::Thresholds& thresholds, const std::string& title)
{
    if (cases.empty())
        throw std::runtime_error("reference deck " + title + " has no case");
    const ReferenceCase& first = cases.front();
    const double vdd = thresholds.vdd;
    const double lower = vdd * thresholds.slew_lower_pct / 100;
    const double upper = vdd * thresholds.slew_upper_pct / 100;

    // check the cases share their drives
    std::set<std::string> known(network.nets.begin(), network.nets.end());
    for (const ReferenceCase& entry : cases) {
        for (const solver::Drive& drive : entry.stimulus.drives) {
            if (!known.count(drive.net))
                throw std::runtime_error("case " + entry.name + " drives net " + drive.net
                                         + ", which the network does not have");
            if (!(drive.ramp.duration > 0) || !(drive.ramp.start >= 0))
                throw std::runtime_error("case " + entry.name + " ramps net " + drive.net + " from "
                                         + spice::short_number(drive.ramp.start) + " s for "
                                         + spice::short_number(drive.ramp.duration) + " s");
        }
        check_deck_case(entry, first, known, deck_conflict);
    }

    auto levels_of = [&](const ReferenceCase& entry, const std::string& net) {
        Levels levels;
        levels.initial = initial_level(entry.stimulus, net);
        if (const solver::Drive* drive = drive_of(entry.stimulus, net)) {
            levels.from = drive->ramp.from;
            levels.to = drive->ramp.to;
        }
        return levels;
    };

    // write parameters, drives and initial levels
    std::string parameters;
    std::string drives;
    std::string initial;
    for (std::size_t index = 0; index < network.nets.size(); ++index) {
        const std::string& net = network.nets[index];
        const std::string tag = std::to_string(index);
        const Levels levels = levels_of(first, net);
        parameters += " vinit" + tag + "=" + spice::number(levels.initial);
        initial += initial_line(tag, network.nodes.at(net));

        const solver::Drive* drive = drive_of(first.stimulus, net);
        if (!drive)
            continue;
        parameters += ramp_parameters(tag, drive->ramp);
        const std::string& driver = network.spice_node(network.driver(net));
        const std::string source = drive->resistance > 0 ? "src" + tag : driver;
        drives += "vdrive" + tag + " " + source + " 0 " + ramp_pwl(tag, drive->ramp.start > 0) + "\n";
        if (drive->resistance > 0) {
            drives += "rdrive" + tag + " " + source + " " + driver + " " + spice::number(drive->resistance) + "\n";
            initial += ".ic v(" + source + ")={vinit" + tag + "}\n";
        }
    }
    int load_index = 0;
    for (const auto& [node, farads] : first.stimulus.loads)
        drives += "cload" + std::to_string(load_index++) + " " + network.spice_node(node) + " 0 "
                  + spice::number(farads) + "\n";

    // write one run for each case
    std::string runs;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        const ReferenceCase& entry = cases[which];
        runs += "\n* case " + std::to_string(which) + ": " + entry.name + "\n";
        std::string probes;
        std::string measures;
        for (std::size_t index = 0; index < network.nets.size(); ++index) {
            const std::string& net = network.nets[index];
            const std::string tag = std::to_string(index);
            const Levels levels = levels_of(entry, net);
            const solver::Drive* drive = drive_of(entry.stimulus, net);
            runs += "alterparam vinit" + tag + "=" + spice::number(levels.initial) + "\n";
            if (drive)
                runs += ramp_alters(tag, drive->ramp);

            const std::string far = "v(" + network.spice_node(network.load(net)) + ")";
            const std::string prefix = measure_prefix(which, index);
            probes += " " + far;
            if (is_switching(drive)) {
                const std::string source = "v(" + (drive->resistance > 0 ? "src" + tag
                                                                         : network.spice_node(network.driver(net)))
                                           + ")";
                probes += " " + source;
                double low = std::min(levels.from, levels.to), high = std::max(levels.from, levels.to);
                if (!(low < lower && high > upper))
                    throw std::runtime_error("case " + entry.name + " ramps net " + net + " from "
                                             + spice::short_number(levels.from) + " V to " + spice::short_number(levels.to)
                                             + " V, which does not span the slew thresholds");
                const bool rise = levels.to > levels.from;
                measures += switching_measures(prefix, source, rise, far, rise, thresholds);
            } else {
                measures += quiet_measures(prefix, far, levels.initial);
            }
        }

        const double stop = reference_stop(network, entry.stimulus);
        const double step = bench_step(stop, shortest_ramp(entry.stimulus));
        runs += "reset\nsave" + probes + "\ntran " + spice::number(step) + " " + spice::number(stop) + " uic\n"
                + measures;
    }

    return spice::render(spice::read_template("linear"), {{"title", title},
                                                          {"parameters", trimmed(parameters)},
                                                          {"network", trimmed(network.elements)},
                                                          {"drives", trimmed(drives)},
                                                          {"initial", trimmed(initial)},
                                                          {"runs", trimmed(runs)}});
}

std::vector<std::vector<ReferenceNet>> read_reference(const std::string& log, const SpiceNetwork& network,
                                                      const std::vector<ReferenceCase>& cases)
{
    check_clean_run(log);
    const std::map<std::string, double> values = spice::measurements(log);
    auto require = [&](const std::string& name) { return spice::require(values, name, log); };

    std::vector<std::vector<ReferenceNet>> results;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        const ReferenceCase& entry = cases[which];
        std::vector<ReferenceNet> nets;
        for (std::size_t index = 0; index < network.nets.size(); ++index) {
            const std::string prefix = measure_prefix(which, index);
            ReferenceNet net;
            net.net = network.nets[index];
            net.initial = initial_level(entry.stimulus, net.net);
            net.switching = is_switching(drive_of(entry.stimulus, net.net));
            try {
                read_measures(net, prefix, require);
            } catch (const spice::RunFailed& failure) {
                throw spice::RunFailed("case " + entry.name + ": " + failure.what());
            }
            nets.push_back(net);
        }
        results.push_back(std::move(nets));
    }
    return results;
}

}
