// Nets, cells and cases of one boundary pin
#include "boundary/pin.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

#include "boundary/bench_drivers.hpp"
#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "driver/report.hpp"
#include "kit/pending.hpp"
#include "liberty/ccsn.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

bool drives(const wire::Connection& connection)
{
    return connection.port ? connection.direction == 'I' : connection.direction == 'O';
}

std::string connection_text(const wire::Connection& connection)
{
    return std::string(connection.port ? "*P " : "*I ") + connection.node + " " + connection.direction;
}

PinNet read_net(const wire::Net& net, const wire::Spef& spef, const std::string& source)
{
    const std::string where = source + ": net " + net.name + ": ";
    PinNet result;
    result.name = net.name;
    std::vector<std::string> driving;
    for (const wire::Connection& connection : net.connections) {
        if (connection.direction == 'B')
            throw std::runtime_error(where + "connection " + connection_text(connection)
                                     + " is bidirectional, so it is neither the driving point nor a sink");
        if (connection.port)
            for (const wire::Port& port : spef.ports)
                if (port.name == connection.node && port.direction != connection.direction)
                    throw std::runtime_error(where + "connection " + connection_text(connection)
                                             + " differs from its *PORTS direction " + port.direction);
        if (drives(connection)) {
            driving.push_back(connection.node);
            result.driver = connection.node;
        } else {
            result.sinks.push_back(connection.node);
        }
    }
    if (driving.empty())
        throw std::runtime_error(where + "no driving point (no *CONN entry of direction O and no input port)");
    if (driving.size() > 1) {
        std::string names;
        for (const std::string& node : driving)
            names += (names.empty() ? "" : ", ") + node;
        throw std::runtime_error(where + std::to_string(driving.size()) + " driving points (" + names
                                 + "), where a net has one");
    }
    if (result.sinks.empty())
        throw std::runtime_error(where + "no sink (no *CONN entry of direction I and no output port)");
    return result;
}

}

PinNetwork pin_network(const wire::Spef& spef, const std::string& victim, const std::string& source)
{
    // map every node to its net
    std::map<std::string, std::string> owner;
    for (const wire::Net& net : spef.nets)
        for (const std::string& node : net.nodes())
            owner.emplace(node, net.name);
    auto net_of = [&](const wire::Net& net, const wire::Capacitor& capacitor) {
        auto found = owner.find(capacitor.other);
        if (found == owner.end())
            throw std::runtime_error(source + ": net " + net.name + ": coupling capacitor from " + capacitor.node
                                     + " to " + capacitor.other + " names a node of no *D_NET in this file");
        return found->second;
    };

    const wire::Net* found = nullptr;
    for (const wire::Net& net : spef.nets)
        if (net.name == victim)
            found = &net;
    if (!found)
        throw std::runtime_error(source + ": net " + victim + ": the file has no *D_NET of that name");

    // aggressors share a coupling capacitor with the victim, listed in either net
    std::set<std::string> chosen{victim};
    for (const wire::Net& net : spef.nets)
        for (const wire::Capacitor& capacitor : net.capacitors) {
            if (capacitor.other.empty())
                continue;
            std::string other = net_of(net, capacitor);
            if (net.name == victim)
                chosen.insert(other);
            else if (other == victim)
                chosen.insert(net.name);
        }

    PinNetwork result;
    result.spef.design = spef.design;
    result.spef.ports = spef.ports;
    result.nets.push_back(read_net(*found, spef, source));
    result.nets.front().victim = true;
    result.spef.nets.push_back(*found);
    for (const wire::Net& net : spef.nets)
        if (net.name != victim && chosen.count(net.name)) {
            result.nets.push_back(read_net(net, spef, source));
            result.spef.nets.push_back(net);
        }

    // ground couplings to nets outside the pin
    for (wire::Net& net : result.spef.nets)
        for (wire::Capacitor& capacitor : net.capacitors)
            if (!capacitor.other.empty() && !chosen.count(net_of(net, capacitor))) {
                capacitor.other.clear();
                ++result.grounded;
            }
    return result;
}

namespace {

// each coupling pair's value, as its first listing net gives it
std::map<std::pair<std::string, std::string>, double> coupling_pairs(const PinNetwork& network)
{
    std::map<std::pair<std::string, std::string>, std::map<std::string, double>> listed;
    for (const wire::Net& net : network.spef.nets)
        for (const wire::Capacitor& capacitor : net.capacitors)
            if (!capacitor.other.empty())
                listed[std::minmax(capacitor.node, capacitor.other)][net.name] += capacitor.farads;
    std::map<std::pair<std::string, std::string>, double> pairs;
    for (const auto& [pair, by_net] : listed)
        pairs[pair] = by_net.begin()->second;
    return pairs;
}

}

double pin_coupling(const PinNetwork& network)
{
    // one capacitor listed by both nets counts once, as the solver reads it
    double total = 0;
    for (const auto& [pair, farads] : coupling_pairs(network))
        total += farads;
    return total;
}

std::map<std::string, double> net_coupling(const PinNetwork& network)
{
    std::map<std::string, std::string> owner;
    for (const wire::Net& net : network.spef.nets)
        for (const std::string& node : net.nodes())
            owner.emplace(node, net.name);
    std::map<std::string, double> coupling;
    for (const wire::Net& net : network.spef.nets)
        coupling[net.name] = 0;
    for (const auto& [pair, farads] : coupling_pairs(network))
        for (const std::string& node : {pair.first, pair.second})
            coupling[owner.at(node)] += farads;
    return coupling;
}

KitCorner read_kit_corner(const std::string& name, const kit::Corner& corner)
{
    KitCorner result;
    result.kit = &kit::kit(name);
    result.corner = corner;
    result.library = liberty::read_file(result.kit->liberty(corner));
    result.header = kit::read_header(result.library);
    result.thresholds = solver::thresholds_from_header(result.header, corner.voltage);
    return result;
}

PinCell pin_cell(const KitCorner& kit, const CellPin& named, const std::string& role, const fs::path& build,
                 const fs::path& pending)
{
    PinCell result;
    result.role = role;
    result.short_name = named.cell;
    result.name = kit.kit->name + "__" + named.cell;
    const std::string what = role + " " + cell_pin_text(named) + " of " + kit.kit->name;
    std::vector<std::string> names = kit::cell_names(kit.library);
    if (std::find(names.begin(), names.end(), result.name) == names.end())
        throw std::runtime_error(what + ": the kit has no cell " + result.name);
    result.cell = kit::read_cell(kit.library, result.name);

    // find the arc of the named input
    std::vector<std::string> inputs = characterise::input_pins(result.cell);
    if (inputs.empty())
        throw std::runtime_error(what + ": the cell has no input");
    result.input = named.pin.empty() ? inputs.front() : named.pin;
    if (std::find(inputs.begin(), inputs.end(), result.input) == inputs.end()) {
        std::string list;
        for (const std::string& input : inputs)
            list += (list.empty() ? "" : ", ") + input;
        throw std::runtime_error(what + ": " + result.input + " is no input of " + result.name + " (inputs " + list + ")");
    }
    const characterise::Arc* arc = nullptr;
    std::vector<characterise::Arc> arcs = characterise::combinational_arcs(result.cell);
    for (const characterise::Arc& candidate : arcs)
        if (candidate.related_pin == result.input) {
            if (arc)
                throw std::runtime_error(what + ": " + result.input + " drives more than one output");
            arc = &candidate;
        }
    if (!arc || arc->states.empty())
        throw std::runtime_error(what + ": " + result.input + " moves no output of " + result.name);
    result.output = arc->output_pin;
    result.side = arc->states.front().levels;
    result.inverting = arc->states.front().inverting;

    // the netlist that characterisation simulated
    result.netlist = build / "extracted" / kit.kit->name / (result.name + ".spice");
    if (!fs::exists(result.netlist))
        throw std::runtime_error(what + ": no extracted netlist " + result.netlist.string()
                                 + " (run epoxy-seam extract first)");
    result.ports = characterise::subckt_ports(result.netlist, result.name);

    // the stage of the characterised cell group
    const fs::path folder = build / "char" / kit.kit->name / kit.corner.name;
    const fs::path group = folder / (result.name + ".lib");
    if (!fs::exists(group)) {
        result.no_stage = "no characterised cell group " + group.string();
    } else {
        std::vector<liberty::Stage> stages =
            liberty::read_stages(liberty::read_file(group), kit.header, kit.corner.voltage);
        for (const liberty::Stage& stage : stages)
            if (stage.related_pin == result.input && stage.output_pin == result.output
                && stage.group == "ccsn_first_stage")
                result.stage = stage;
        if (!result.stage) {
            result.no_stage = "the characterised cell group " + group.string() + " holds no stage of " + result.input
                              + " to " + result.output;
            const fs::path report = folder / (result.name + ".drivers");
            if (fs::exists(report))
                for (const driver::ReportRow& row : driver::read_report(report))
                    if (row.related == result.input && row.output == result.output)
                        result.no_stage = driver::outcome_name(row.outcome) + ": " + row.detail;
        }
    }

    // the kit error of a cell that the written library leaves out
    if (fs::exists(pending)) {
        kit::LeftOut left = kit::left_out_cells(pending);
        auto found = left.find({result.name, kit.corner.name});
        if (found != left.end())
            result.left_out = found->second;
    }
    return result;
}

std::vector<const PinCell*> PinCells::all() const
{
    std::vector<const PinCell*> cells;
    for (const PinCell* cell : {&victim_driver, &victim_receiver, &aggressor_driver, &aggressor_receiver}) {
        bool seen = false;
        for (const PinCell* earlier : cells)
            seen = seen || (earlier->name == cell->name && earlier->input == cell->input);
        if (!seen)
            cells.push_back(cell);
    }
    return cells;
}

PinCells pin_cells(const KitCorner& kit, const PinCase& pin, const fs::path& build, const fs::path& pending)
{
    PinCells cells;
    cells.victim_driver = pin_cell(kit, pin.driver, "victim driver", build, pending);
    cells.victim_receiver = pin_cell(kit, pin.receiver, "victim receiver", build, pending);
    cells.aggressor_driver = pin_cell(kit, pin.aggressor_driver.cell.empty() ? pin.driver : pin.aggressor_driver,
                                      "aggressor driver", build, pending);
    cells.aggressor_receiver = pin_cell(
        kit, pin.aggressor_receiver.cell.empty() ? pin.receiver : pin.aggressor_receiver, "aggressor receiver", build,
        pending);
    return cells;
}

const std::vector<BoundaryCase>& boundary_cases()
{
    static const std::vector<BoundaryCase> cases = {
        {"quiet_rise", Switching::Quiet, Edge::Rise},       {"quiet_fall", Switching::Quiet, Edge::Fall},
        {"same_rise", Switching::Same, Edge::Rise},         {"same_fall", Switching::Same, Edge::Fall},
        {"opposite_rise", Switching::Opposite, Edge::Rise}, {"opposite_fall", Switching::Opposite, Edge::Fall},
        {"glitch_low", Switching::Glitch, Edge::Rise},      {"glitch_high", Switching::Glitch, Edge::Fall},
    };
    return cases;
}

const BoundaryCase& boundary_case(const std::string& name)
{
    for (const BoundaryCase& entry : boundary_cases())
        if (entry.name == name)
            return entry;
    throw std::invalid_argument("unknown boundary case '" + name + "'");
}

bool net_switches(const BoundaryCase& entry, bool victim)
{
    if (victim)
        return entry.switching != Switching::Glitch;
    return entry.switching != Switching::Quiet;
}

solver::Ramp input_ramp(const BoundaryCase& entry, bool victim, const PinCell& driver, double slew,
                        const solver::Thresholds& thresholds)
{
    const double vdd = thresholds.vdd;
    solver::Ramp ramp;
    ramp.start = 0;
    ramp.duration = solver::ramp_duration(slew, thresholds);

    // the net's edge, or the level it is held at
    bool rises = entry.edge == Edge::Rise;
    if (!victim && entry.switching == Switching::Opposite)
        rises = !rises;
    if (!net_switches(entry, victim)) {
        if (!victim) {
            ramp.from = ramp.to = 0;
            return ramp;
        }
        // a held victim rests where its edge would start
        bool high = !rises;
        double level = (high != driver.inverting) ? vdd : 0;
        ramp.from = ramp.to = level;
        return ramp;
    }
    bool input_rises = rises != driver.inverting;
    ramp.from = input_rises ? 0 : vdd;
    ramp.to = input_rises ? vdd : 0;
    return ramp;
}

}
