// Model and reference views of a boundary pin
#include "boundary/views.hpp"

#include <algorithm>
#include <chrono>
#include <set>
#include <sstream>
#include <stdexcept>

#include "boundary/deck_text.hpp"
#include "kit/models.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

const PinCell& driver_of(const PinSetup& setup, const PinNet& net)
{
    return net.victim ? setup.cells.victim_driver : setup.cells.aggressor_driver;
}

const PinCell& receiver_of(const PinSetup& setup, const PinNet& net)
{
    return net.victim ? setup.cells.victim_receiver : setup.cells.aggressor_receiver;
}

// whether the victim ends high in a switching case
bool victim_rises(const BoundaryCase& entry)
{
    return entry.edge == Edge::Rise;
}

std::string missing_stage(const PinCell& cell)
{
    return cell.role + " " + cell.short_name + " " + cell.input + " to " + cell.output + " has no passing stage ("
           + cell.no_stage + ")";
}

// a node's largest signed excursion from its level at the start, as a quiet net's
std::string glitch_measures(const std::string& prefix, const std::string& node)
{
    return "let " + prefix + "init = " + node + "[0]\n" + quiet_measures(prefix, node, prefix + "init") + "echo \""
           + prefix + "init = $&" + prefix + "init\"\n";
}

std::string case_prefix(std::size_t which, std::size_t sink, char side)
{
    return "c" + std::to_string(which) + "s" + std::to_string(sink) + side;
}

// the instance line of a cell: supplies by their pg_type, the named input on `input`, the
// side inputs at their levels and the output on `output`
std::string instance(const std::string& name, const PinCell& cell, const std::string& input,
                     const std::string& output)
{
    std::string line = name;
    for (const std::string& port : cell.ports) {
        std::string node;
        for (const kit::PgPin& pg : cell.cell.pg_pins)
            if (pg.name == port)
                node = pg.pg_type == "primary_power" || pg.pg_type == "nwell" ? "vpwr" : "0";
        if (node.empty()) {
            if (port == cell.input)
                node = input;
            else if (port == cell.output)
                node = output;
            else if (auto side = cell.side.find(port); side != cell.side.end())
                node = side->second ? "vpwr" : "0";
        }
        if (node.empty())
            throw std::runtime_error(cell.role + " " + cell.name + ": port " + port
                                     + " is no supply, input or output of the arc");
        line += " " + node;
    }
    return line + " " + cell.name + "\n";
}

double resistance_of(const PinCell& cell)
{
    if (!cell.stage)
        return 20e3;
    return std::max(liberty::table_resistance(*cell.stage, true), liberty::table_resistance(*cell.stage, false));
}

double input_load_of(const PinCell& cell)
{
    if (!cell.stage)
        return 10e-15;
    return cell.stage->input_cap + 2 * std::max(cell.stage->miller_rise, cell.stage->miller_fall);
}

double output_load_of(const PinCell& cell)
{
    if (!cell.stage)
        return 10e-15;
    return cell.stage->output_cap + std::max(cell.stage->miller_rise, cell.stage->miller_fall);
}

}

double output_excursion(double input_peak, bool inverting, double up, double down)
{
    if (std::isnan(input_peak) || input_peak == 0)
        return NAN;
    return (input_peak > 0) != inverting ? up : down;
}

std::string receiver_name(const std::string& net, const std::string& sink)
{
    return net + " at " + sink;
}

solver::Stimulus model_stimulus(const PinSetup& setup, const BoundaryCase& entry)
{
    for (const PinCell* cell : setup.cells.all())
        if (!cell->stage)
            throw std::runtime_error(missing_stage(*cell));

    solver::Stimulus stimulus;
    for (const PinNet& net : setup.network.nets) {
        const PinCell& driver = driver_of(setup, net);
        const PinCell& receiver = receiver_of(setup, net);
        solver::TableDrive table;
        table.net = net.name;
        table.stage = &*driver.stage;
        table.input = input_ramp(entry, net.victim, driver, setup.pin.slew, setup.kit->thresholds);
        stimulus.tables.push_back(table);
        for (const std::string& sink : net.sinks)
            stimulus.receivers.push_back({receiver_name(net.name, sink), sink, &*receiver.stage, setup.pin.load});
    }
    return stimulus;
}

ViewResult model_view(const PinSetup& setup)
{
    ViewResult view;
    view.view = "model";
    auto started = std::chrono::steady_clock::now();
    const PinNet& victim = setup.network.victim();
    for (const BoundaryCase& entry : boundary_cases()) {
        CaseResult result;
        result.name = entry.name;
        try {
            solver::Stimulus stimulus = model_stimulus(setup, entry);
            solver::Mode mode = entry.switching == Switching::Glitch ? solver::Mode::Glitch : solver::Mode::Switching;
            solver::Result solved = solver::simulate(setup.network.spef, stimulus, mode, solver::Method::Trapezoidal,
                                                     setup.kit->thresholds);
            view.steps += solved.steps;
            for (const std::string& sink : victim.sinks) {
                const solver::ReceiverResult& receiver = solved.receiver(receiver_name(victim.name, sink));
                SinkFigures figures;
                figures.sink = sink;
                if (mode == solver::Mode::Switching) {
                    figures.delay_in = receiver.input.delay;
                    figures.slew_in = receiver.input.slew;
                    figures.delay_out = receiver.output.delay;
                    figures.slew_out = receiver.output.slew;
                } else {
                    figures.peak = receiver.input.glitch_height;
                    figures.width = receiver.input.glitch_width;
                    figures.output_peak = output_excursion(figures.peak, setup.cells.victim_receiver.inverting,
                                                           receiver.output.glitch_up, receiver.output.glitch_down);
                }
                result.sinks.push_back(figures);
            }
        } catch (const std::exception& error) {
            result.failure = error.what();
            result.sinks.clear();
        }
        view.cases.push_back(std::move(result));
    }

    // a missing stage fails the view, not each case
    for (const PinCell* cell : setup.cells.all())
        if (!cell->stage)
            view.failure = missing_stage(*cell);
    view.seconds = seconds_since(started);
    return view;
}

double reference_stop(const PinSetup& setup)
{
    const double ramp = solver::ramp_duration(setup.pin.slew, setup.kit->thresholds);
    double slowest_net = 0, slowest_receiver = 0;
    const std::map<std::string, double> coupling = net_coupling(setup.network);
    for (const PinNet& pin_net : setup.network.nets) {
        const wire::Net& net = setup.network.spef.net(pin_net.name);
        double wire_ohms = 0;
        for (const wire::Resistor& resistor : net.resistors)
            wire_ohms += resistor.ohms;
        const PinCell& receiver = receiver_of(setup, pin_net);
        double farads = net.ground_farads() + 2 * coupling.at(net.name)
                        + pin_net.sinks.size() * input_load_of(receiver);
        slowest_net = std::max(slowest_net, (resistance_of(driver_of(setup, pin_net)) + wire_ohms) * farads);
        slowest_receiver =
            std::max(slowest_receiver, resistance_of(receiver) * (setup.pin.load + output_load_of(receiver)));
    }
    return ramp + 6 * (slowest_net + slowest_receiver);
}

std::string own_models(const PinSetup& setup, const fs::path& build)
{
    std::vector<fs::path> netlists;
    for (const PinCell* cell : setup.cells.all())
        netlists.push_back(cell->netlist);
    const kit::Corner& corner = setup.kit->corner;
    fs::path models = kit::cell_models(build / "models", corner.process, netlists);
    return kit::models_line(models, corner.process) + "\n.temp " + spice::number(corner.temperature);
}

std::string own_netlists(const PinSetup& setup)
{
    std::set<fs::path> seen;
    std::string lines;
    for (const PinCell* cell : setup.cells.all())
        if (seen.insert(cell->netlist).second)
            lines += ".include \"" + fs::absolute(cell->netlist).string() + "\"\n";
    return lines;
}

std::string reference_deck(const PinSetup& setup, const SpiceNetwork& network, const std::string& models,
                           const std::string& netlists)
{
    const solver::Thresholds& thresholds = setup.kit->thresholds;
    const double stop = reference_stop(setup);
    const double ramp = solver::ramp_duration(setup.pin.slew, thresholds);
    const double step = time_step(stop, ramp);

    // name each net's input by its place in the pin
    std::string parameters, inputs, cells, loads;
    std::set<std::string> pin_nets;
    const std::vector<BoundaryCase>& cases = boundary_cases();
    for (std::size_t index = 0; index < setup.network.nets.size(); ++index) {
        const PinNet& net = setup.network.nets[index];
        pin_nets.insert(net.name);
        const std::string tag = "n" + std::to_string(index);
        const PinCell& driver = driver_of(setup, net);
        const PinCell& receiver = receiver_of(setup, net);
        solver::Ramp first = input_ramp(cases.front(), net.victim, driver, setup.pin.slew, thresholds);
        parameters += ramp_parameters(tag, first);
        inputs += "vin_" + tag + " in_" + tag + " 0 " + ramp_pwl(tag, false) + "\n";
        cells += instance("xdrv_" + tag, driver, "in_" + tag, network.spice_node(net.driver));
        for (std::size_t sink = 0; sink < net.sinks.size(); ++sink) {
            const std::string out = "out_" + tag + "_" + std::to_string(sink);
            cells += instance("xrcv_" + tag + "_" + std::to_string(sink), receiver, network.spice_node(net.sinks[sink]),
                              out);
            loads += "cload_" + tag + "_" + std::to_string(sink) + " " + out + " 0 " + spice::number(setup.pin.load)
                     + "\n";
        }
    }

    // hold a net outside the pin at ground through its driving point, as the model view
    // grounds its couplings
    for (const SpiceNetwork::Connection& connection : network.connections) {
        if (pin_nets.count(connection.net))
            continue;
        bool drives = connection.port ? connection.direction == 'I' : connection.direction == 'O';
        if (drives)
            loads += "vhold_" + std::to_string(&connection - network.connections.data()) + " "
                     + network.spice_node(connection.node) + " 0 0\n";
    }

    // run every case
    const PinNet& victim = setup.network.victim();
    const std::string trigger = "v(in_n0)";
    std::string runs;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        const BoundaryCase& entry = cases[which];
        runs += "* case " + entry.name + "\n";
        std::string probes = " " + trigger;
        for (std::size_t index = 0; index < setup.network.nets.size(); ++index) {
            const PinNet& net = setup.network.nets[index];
            runs += ramp_alters("n" + std::to_string(index),
                                input_ramp(entry, net.victim, driver_of(setup, net), setup.pin.slew, thresholds));
        }
        std::string measures;
        const solver::Ramp victim_input = input_ramp(entry, true, setup.cells.victim_driver, setup.pin.slew, thresholds);
        for (std::size_t sink = 0; sink < victim.sinks.size(); ++sink) {
            const std::string in = "v(" + network.spice_node(victim.sinks[sink]) + ")";
            const std::string out = "v(out_n0_" + std::to_string(sink) + ")";
            probes += " " + in + " " + out;
            if (entry.switching == Switching::Glitch) {
                measures += glitch_measures(case_prefix(which, sink, 'i'), in);
                measures += glitch_measures(case_prefix(which, sink, 'o'), out);
                continue;
            }
            bool input_rises = victim_input.to > victim_input.from;
            bool rises = victim_rises(entry);
            bool out_rises = rises != setup.cells.victim_receiver.inverting;
            measures += switching_measures(case_prefix(which, sink, 'i'), trigger, input_rises, in, rises, thresholds);
            measures += switching_measures(case_prefix(which, sink, 'o'), trigger, input_rises, out, out_rises, thresholds);
        }
        runs += "reset\nsave" + probes + "\ntran " + spice::number(step) + " " + spice::number(stop) + "\n" + measures;
    }

    return spice::render(spice::read_template("boundary"),
                         {{"title", setup.pin.name + " " + setup.kit->kit->name + " " + setup.kit->corner.name},
                          {"models", trimmed(models)},
                          {"netlists", trimmed(netlists)},
                          {"parameters", trimmed(parameters)},
                          {"vdd", spice::number(thresholds.vdd)},
                          {"network", trimmed(network.elements)},
                          {"inputs", trimmed(inputs)},
                          {"cells", trimmed(cells)},
                          {"loads", trimmed(loads)},
                          {"runs", trimmed(runs)}});
}

ViewResult read_reference_view(const PinSetup& setup, const spice::RunResult& run)
{
    ViewResult view;
    view.view = "reference";
    view.seconds = run.seconds;
    if (run.exit_code != 0) {
        view.failure = "ngspice exited with " + std::to_string(run.exit_code) + " in " + run.folder.string()
                       + spice::first_error(run.output);
        return view;
    }
    try {
        check_clean_run(run.output);
    } catch (const std::exception& error) {
        view.failure = std::string(error.what()) + " in " + run.folder.string();
        return view;
    }
    const std::map<std::string, double> values = spice::measurements(run.output);
    auto require = [&](const std::string& name) { return spice::require(values, name, run.output); };

    const PinNet& victim = setup.network.victim();
    const std::vector<BoundaryCase>& cases = boundary_cases();
    for (std::size_t which = 0; which < cases.size(); ++which) {
        CaseResult result;
        result.name = cases[which].name;
        try {
            for (std::size_t sink = 0; sink < victim.sinks.size(); ++sink) {
                SinkFigures figures;
                figures.sink = victim.sinks[sink];
                const std::string in = case_prefix(which, sink, 'i'), out = case_prefix(which, sink, 'o');
                if (cases[which].switching == Switching::Glitch) {
                    figures.peak = require(in + "height");
                    const double start = require(out + "init");
                    figures.output_peak =
                        output_excursion(figures.peak, setup.cells.victim_receiver.inverting,
                                         std::max(require(out + "max") - start, 0.0),
                                         std::min(require(out + "min") - start, 0.0));
                    double back = require(in + "back");
                    if (back != 0 && back != 1)
                        throw spice::RunFailed(in + "back is " + spice::short_number(back) + ", not 0 or 1");
                    if (back == 1)
                        figures.width = require(in + "width");
                } else {
                    figures.delay_in = require(in + "delay");
                    figures.slew_in = require(in + "slew");
                    figures.delay_out = require(out + "delay");
                    figures.slew_out = require(out + "slew");
                }
                result.sinks.push_back(figures);
            }
        } catch (const std::exception& error) {
            result.failure = "case " + result.name + ": " + error.what();
            result.sinks.clear();
        }
        view.cases.push_back(std::move(result));
    }
    return view;
}

ViewResult reference_view(const PinSetup& setup, spice::Pool& pool, const fs::path& folder, const std::string& models,
                          const std::string& netlists)
{
    ViewResult view;
    view.view = "reference";
    try {
        fs::remove_all(folder);
        fs::create_directories(folder);
        SpiceNetwork network = convert_spef(setup.pin.spef, folder / "network");
        std::string deck = reference_deck(setup, network, models, netlists);
        spice::Work work;
        work.kind = "boundary reference";
        work.analyses = static_cast<long>(boundary_cases().size());
        spice::RunResult run = pool.run(folder / "deck", deck, work);
        return read_reference_view(setup, run);
    } catch (const std::exception& error) {
        view.failure = error.what();
        return view;
    }
}

}
