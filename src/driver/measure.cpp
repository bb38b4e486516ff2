// Driver stage measurement
#include "driver/measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace epoxy::driver {

using characterise::Arc;
using characterise::Setup;
using spice::number;

namespace {

// Between the rails the input axis is twice as fine as the output axis, because bilinear
// interpolation across the switching threshold moved slow-slew delays by up to a third of the
// bound at VDD/20. Both axes reach a full VDD past each rail, as the kits' CCS noise tables do:
// coupling drives a victim's driver node to -0.52 VDD at ss_n40C_1v44, and a receiver's input
// to -0.6 VDD. The sweep runs at VDD/40 over the whole input range, and the axis keeps every
// other point outside the rails.
constexpr int input_steps = 40;    // VDD/40
constexpr int output_steps = 20;   // VDD/20

// indices k of the swept inputs vdd * k / input_steps, from -VDD to 2 VDD
constexpr int first_input = -input_steps;
constexpr int last_input = 2 * input_steps;

bool kept_input(int k)
{
    return (k >= 0 && k <= input_steps) || k % 2 == 0;
}

// supplies, then a dc source with a constant pwl on every input and every output
std::string sources(const Setup& setup)
{
    std::ostringstream text;
    for (const std::string& port : setup.ports) {
        const kit::Pin* pin = characterise::find_pin(setup.cell, port);
        if (!pin)
            text << characterise::supply_source(setup, port);
        else if (pin->direction == "input")
            text << "vin_" << port << " " << port << " 0 dc 0 pwl(0 0 1 0)\n";
        else if (pin->direction == "output")
            text << "vout_" << port << " " << port << " 0 dc 0 pwl(0 0 1 0)\n";
        else
            throw std::runtime_error(setup.cell.name + " pin " + port + " is " + pin->direction +
                                     "; a stage deck drives inputs and holds outputs");
    }
    return text.str();
}

std::string held(const std::string& source, double level)
{
    return "alter @" + source + "[pwl] = [ 0 " + number(level) + " 1 " + number(level) + " ]\n";
}

std::string ramped(const std::string& source, double from, double to, double start, double ramp)
{
    return "alter @" + source + "[pwl] = [ 0 " + number(from) + " " + number(start) + " " + number(from) + " " +
           number(start + ramp) + " " + number(to) + " ]\n";
}

std::string arc_name(const Setup& setup, const Arc& arc)
{
    return setup.cell.name + " " + arc.related_pin + " to " + arc.output_pin;
}

// the eight transients of an arc: which source ramps, the other's level, the ramp's sense
struct ChargeRun {
    const char* name;
    bool input_ramps;
    bool held_high;
    bool rising;
};

constexpr ChargeRun charge_runs[] = {
    {"miller_rise_up", true, false, true},    {"miller_rise_down", true, false, false},
    {"miller_fall_up", true, true, true},     {"miller_fall_down", true, true, false},
    {"total_low_up", false, false, true},     {"total_low_down", false, false, false},
    {"total_high_up", false, true, true},     {"total_high_down", false, true, false},
};

// lengths of the ramp in each arc's transients
constexpr int lengths[] = {1, 2};

std::string charge_name(std::size_t arc, const ChargeRun& run, int length)
{
    return "q" + std::to_string(arc) + "_" + run.name + "_" + std::to_string(length);
}

// the charge through the input source of a run in which the input ramps
std::string input_charge_name(std::size_t arc, const ChargeRun& run, int length)
{
    return "q" + std::to_string(arc) + "_input_" + run.name + "_" + std::to_string(length);
}

struct Capacitances {
    double miller_rise = 0, miller_fall = 0, output = 0, input = 0;
    double total_low = 0, total_high = 0;
    double input_low = 0, input_high = 0;
};

Capacitances capacitances(const std::map<std::string, double>& values, const std::string& log, std::size_t k,
                          int length, double vdd)
{
    std::map<std::string, double> charge, input_charge;
    for (const ChargeRun& run : charge_runs) {
        charge[run.name] = spice::require(values, charge_name(k, run, length), log);
        if (run.input_ramps)
            input_charge[run.name] = spice::require(values, input_charge_name(k, run, length), log);
    }
    auto capacitance = [&](const std::map<std::string, double>& through, const char* up, const char* down) {
        return (through.at(up) - through.at(down)) / (2 * vdd);
    };
    Capacitances result;
    result.miller_rise = capacitance(charge, "miller_rise_up", "miller_rise_down");
    result.miller_fall = capacitance(charge, "miller_fall_up", "miller_fall_down");

    // the source delivers the negative of the charge it takes
    result.total_low = -capacitance(charge, "total_low_up", "total_low_down");
    result.total_high = -capacitance(charge, "total_high_up", "total_high_down");
    result.output = (result.total_low + result.total_high) / 2 - (result.miller_rise + result.miller_fall) / 2;

    // the input source charges the input to ground and the Miller capacitor to the held output
    result.input_low = -capacitance(input_charge, "miller_rise_up", "miller_rise_down");
    result.input_high = -capacitance(input_charge, "miller_fall_up", "miller_fall_down");
    result.input = ((result.input_low - result.miller_rise) + (result.input_high - result.miller_fall)) / 2;
    return result;
}

std::string femtofarads(double farads)
{
    return spice::short_number(farads * 1e15) + " fF";
}

std::string sweep_file(std::size_t arc)
{
    return "dc_" + std::to_string(arc) + ".txt";
}

// the sweep file: one line a point, input voltage inner, with the columns that wrdata writes
// for two vectors (scale, current, scale, output voltage)
std::vector<double> read_sweep(const std::filesystem::path& path, double vdd, const std::string& arc)
{
    std::ifstream file(path);
    if (!file)
        throw spice::RunFailed(arc + ": dc sweep wrote no " + path.string());
    std::vector<double> inputs = input_axis(vdd), outputs = output_axis(vdd);
    std::vector<double> current(inputs.size() * outputs.size());

    // the swept inputs and the axis index of each kept one
    const std::vector<double> swept = swept_input_axis(vdd);
    std::vector<int> kept;
    int next = 0;
    for (int k = first_input; k <= last_input; ++k)
        kept.push_back(kept_input(k) ? next++ : -1);
    const std::size_t points = swept.size() * outputs.size();
    std::size_t count = 0;
    std::string line;
    for (int number_of_line = 1; std::getline(file, line); ++number_of_line) {
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        double input = 0, value = 0, scale = 0, output = 0;
        std::string rest;
        if (!(words >> input >> value >> scale >> output) || (words >> rest))
            throw spice::RunFailed(arc + ": " + path.string() + ":" + std::to_string(number_of_line) +
                                   " is not four numbers: " + line);
        if (count >= points)
            throw spice::RunFailed(arc + ": " + path.string() + " holds more than " + std::to_string(points)
                                   + " points");
        std::size_t i = count % swept.size(), j = count / swept.size();
        double tolerance = 1e-6 * vdd;
        if (std::fabs(input - swept[i]) > tolerance || std::fabs(output - outputs[j]) > tolerance)
            throw spice::RunFailed(arc + ": " + path.string() + ":" + std::to_string(number_of_line) + " is at " +
                                   spice::short_number(input) + " V in, " + spice::short_number(output) +
                                   " V out where the sweep puts " + spice::short_number(swept[i]) + " V, " +
                                   spice::short_number(outputs[j]) + " V");
        if (!std::isfinite(value))
            throw spice::RunFailed(arc + ": " + path.string() + ":" + std::to_string(number_of_line) +
                                   " holds a current that is not a number");
        if (kept[i] >= 0)
            current[kept[i] * outputs.size() + j] = value;
        ++count;
    }
    if (count != points)
        throw spice::RunFailed(arc + ": " + path.string() + " holds " + std::to_string(count) + " points of "
                               + std::to_string(points));
    return current;
}

}

std::vector<double> input_axis(double vdd)
{
    std::vector<double> axis;
    for (int k = first_input; k <= last_input; ++k)
        if (kept_input(k))
            axis.push_back(vdd * k / input_steps);
    return axis;
}

std::vector<double> swept_input_axis(double vdd)
{
    std::vector<double> axis;
    for (int k = first_input; k <= last_input; ++k)
        axis.push_back(vdd * k / input_steps);
    return axis;
}

std::vector<double> output_axis(double vdd)
{
    std::vector<double> axis;
    for (int k = -output_steps; k <= 2 * output_steps; ++k)
        axis.push_back(vdd * k / output_steps);
    return axis;
}

std::string stage_deck(const Setup& setup, const std::vector<Arc>& arcs, double ramp)
{
    double vdd = setup.corner.voltage;
    std::ostringstream control;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        const Arc& arc = arcs[k];
        if (arc.states.empty())
            throw std::invalid_argument(arc_name(setup, arc) + " has no sensitising state");
        std::string input = "vin_" + arc.related_pin, output = "vout_" + arc.output_pin;

        // set the side inputs
        control << "* arc " << k << ": " << arc.related_pin << " to " << arc.output_pin << "\n";
        for (const auto& [pin, high] : arc.states.front().levels)
            control << "alter @vin_" << pin << "[dc] = " << number(high ? vdd : 0) << "\n"
                    << held("vin_" + pin, high ? vdd : 0);

        // sweep input inside output
        control << "dc " << input << " " << number(-vdd) << " " << number(2 * vdd) << " " << number(vdd / input_steps)
                << " " << output << " "
                << number(-vdd) << " " << number(2 * vdd) << " " << number(vdd / output_steps) << "\n"
                << "wrdata " << sweep_file(k) << " i(" << output << ") v(" << arc.output_pin << ")\n"
                << "destroy all\n";

        // ramp one side at fixed bias and take the holding source's charge, at the ramp and twice it
        for (int length : lengths)
            for (const ChargeRun& run : charge_runs) {
                double time = ramp * length;
                double start = time / 10, step = time / 200, stop = start + time + time / 10;
                double level = run.held_high ? vdd : 0;
                double from = run.rising ? 0 : vdd, to = run.rising ? vdd : 0;
                const std::string& moving = run.input_ramps ? input : output;
                const std::string& still = run.input_ramps ? output : input;
                std::string interval = " from=" + number(start) + " to=" + number(start + time) + "\n";
                control << held(still, level) << ramped(moving, from, to, start, time) << "tran " << number(step)
                        << " " << number(stop) << " 0 " << number(step) << "\n"
                        << "meas tran " << charge_name(k, run, length) << " integ i(" << output << ")" << interval;
                if (run.input_ramps)
                    control << "meas tran " << input_charge_name(k, run, length) << " integ i(" << input << ")"
                            << interval;
                control << "destroy all\n";
            }
    }

    auto fields = characterise::deck_fields(setup);
    fields["sources"] = sources(setup);
    fields["runs"] = control.str();
    return spice::render(spice::read_template("driver"), fields);
}

liberty::Stage read_stage(const Setup& setup, const std::vector<Arc>& arcs, std::size_t k, const spice::RunResult& result,
                 double ramp)
{
    double vdd = setup.corner.voltage;
    const Arc& arc = arcs.at(k);
    std::string name = arc_name(setup, arc);
    if (result.exit_code != 0)
        throw spice::RunFailed(name + ": stage deck: ngspice exited with " + std::to_string(result.exit_code) +
                               " in " + result.folder.string() + spice::first_error(result.output));

    liberty::Stage stage;
    stage.cell = setup.cell.name;
    stage.related_pin = arc.related_pin;
    stage.output_pin = arc.output_pin;
    if (arc.states.size() > 1)
        stage.side = arc.states.front().levels;
    stage.inverting = arc.states.front().inverting;
    stage.vdd = vdd;
    stage.input_voltage = input_axis(vdd);
    stage.output_voltage = output_axis(vdd);
    stage.current = read_sweep(result.folder / sweep_file(k), vdd, name);

    // capacitances at the ramp and at twice it
    auto values = spice::measurements(result.output);
    Capacitances once, twice;
    try {
        once = capacitances(values, result.output, k, 1, vdd);
        twice = capacitances(values, result.output, k, 2, vdd);
    } catch (const spice::RunFailed& failure) {
        throw spice::RunFailed(name + ": " + failure.what() + " in " + result.folder.string());
    }
    stage.miller_rise = once.miller_rise;
    stage.miller_fall = once.miller_fall;
    stage.output_cap = once.output;
    stage.input_cap = once.input;
    if (!(stage.miller_rise > 0) || !(stage.miller_fall > 0))
        throw spice::RunFailed(name + ": Miller capacitance comes out " + femtofarads(stage.miller_rise) +
                               " rising, " + femtofarads(stage.miller_fall) + " falling in " +
                               result.folder.string());
    if (!(stage.output_cap >= 0))
        throw spice::RunFailed(name + ": output capacitance comes out " + femtofarads(stage.output_cap) + " (" +
                               femtofarads(once.total_low) + " and " + femtofarads(once.total_high) +
                               " in all, less the Miller capacitance) in " + result.folder.string());
    if (!(stage.input_cap >= 0))
        throw spice::RunFailed(name + ": input capacitance comes out " + femtofarads(stage.input_cap) + " (" +
                               femtofarads(once.input_low) + " with the output held low and " +
                               femtofarads(once.input_high) + " held high, each less its Miller capacitance) in " +
                               result.folder.string());

    // fail a value that moves with the ramp, since the cell then does not follow it quasi-statically
    for (auto [what, short_value, long_value] :
         {std::tuple{"miller_cap_rise", once.miller_rise, twice.miller_rise},
          std::tuple{"miller_cap_fall", once.miller_fall, twice.miller_fall},
          std::tuple{"output capacitance", once.output, twice.output},
          std::tuple{"input capacitance", once.input, twice.input}}) {
        double apart = std::fabs(long_value - short_value) / std::max(std::fabs(short_value), std::fabs(long_value));
        if (!(apart <= ramp_agreement))
            throw spice::RunFailed(name + ": " + what + " is " + femtofarads(short_value) + " with a " +
                                   spice::short_number(ramp * 1e12) + " ps ramp and " + femtofarads(long_value) +
                                   " with twice that, " + spice::short_number(100 * apart) +
                                   "% apart, so the cell does not follow the ramp quasi-statically");
    }
    try {
        stage.check();
    } catch (const std::runtime_error& error) {
        throw spice::RunFailed(error.what());
    }
    return stage;
}

std::vector<Measured> read_stage_run(const Setup& setup, const std::vector<Arc>& arcs,
                                     const spice::RunResult& result, double ramp)
{
    std::vector<Measured> measured(arcs.size());
    for (std::size_t k = 0; k < arcs.size(); ++k)
        try {
            measured[k].stage = read_stage(setup, arcs, k, result, ramp);
        } catch (const spice::RunFailed& failure) {
            measured[k].reason = failure.what();
        }
    return measured;
}

std::vector<Measured> measure_stages(spice::Pool& pool, const Setup& setup, const std::vector<Arc>& arcs,
                                     const std::filesystem::path& folder, double ramp)
{
    std::string deck = stage_deck(setup, arcs, ramp);
    std::filesystem::remove_all(folder);
    spice::RunResult result = pool.run(folder, deck, characterise::deck_work(setup, "driver stages", static_cast<long>(arcs.size() * 17)));
    return read_stage_run(setup, arcs, result, ramp);
}

}
