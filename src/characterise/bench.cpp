// Transient benches
#include "characterise/bench.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "kit/models.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace epoxy::characterise {

using spice::number;

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool is_input(const Setup& setup, const std::string& port)
{
    for (const kit::Pin& pin : setup.cell.pins)
        if (pin.name == port)
            return pin.direction == "input";
    return false;
}

bool is_pin(const Setup& setup, const std::string& port)
{
    for (const kit::Pin& pin : setup.cell.pins)
        if (pin.name == port)
            return true;
    return false;
}

// supplies, a ramp source on `driven`, and a dc source on every other input
std::string sources(const Setup& setup, const std::string& driven)
{
    std::ostringstream text;
    for (const std::string& port : setup.ports) {
        if (is_pin(setup, port)) {
            if (!is_input(setup, port))
                continue;
            if (port == driven)
                text << "vin " << port << " 0 pwl(0 0 1e-9 0)\n";
            else
                text << "vside_" << lower(port) << " " << port << " 0 dc 0\n";
        } else {
            text << supply_source(setup, port);
        }
    }
    return text.str();
}

constexpr double ramp_start = 10e-12;

std::string pwl(const Setup& setup, double slew, bool rising)
{
    double start = ramp_start;
    double ramp = ramp_seconds(setup.header, slew, rising);
    double from = rising ? 0.0 : setup.corner.voltage;
    double to = rising ? setup.corner.voltage : 0.0;
    return "alter @vin[pwl] = [ 0 " + number(from) + " " + number(start) + " " + number(from) + " " +
           number(start + ramp) + " " + number(to) + " ]\n";
}

std::string side_levels(const Setup& setup, const std::map<std::string, bool>& levels)
{
    std::string text;
    for (const auto& [pin, high] : levels)
        text += "alter @vside_" + lower(pin) + "[dc] = " + number(high ? setup.corner.voltage : 0.0) + "\n";
    return text;
}

// cap the step at a 300th of the window; finer caps cost more than they change
std::string transient(double stop)
{
    double step = stop / 300;
    return "tran " + number(step) + " " + number(stop) + " 0 " + number(step) + "\n";
}

// delay from the trigger to the output threshold, and the two slew thresholds
std::string output_measures(const kit::Header& header, double vdd, const std::string& trigger,
                            const std::string& output, bool output_rising, const std::string& name)
{
    std::string out_edge = output_rising ? "rise=1" : "fall=1";
    double out_threshold = vdd * (output_rising ? header.output_threshold_rise : header.output_threshold_fall) / 100;
    double lower_level = vdd * (output_rising ? header.slew_lower_rise : header.slew_lower_fall) / 100;
    double upper_level = vdd * (output_rising ? header.slew_upper_rise : header.slew_upper_fall) / 100;
    std::ostringstream text;
    text << "meas tran d_" << name << " trig " << trigger << " targ v(" << output << ") val=" << number(out_threshold)
         << " " << out_edge << "\n"
         << "meas tran lo_" << name << " when v(" << output << ")=" << number(lower_level) << " " << out_edge << "\n"
         << "meas tran hi_" << name << " when v(" << output << ")=" << number(upper_level) << " " << out_edge << "\n";
    return text.str();
}

}

const kit::Pin* find_pin(const kit::Cell& cell, const std::string& name)
{
    for (const kit::Pin& pin : cell.pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

double supply_level(const Setup& setup, const std::string& port)
{
    for (const kit::PgPin& pg : setup.cell.pg_pins)
        if (pg.name == port) {
            if (pg.pg_type == "primary_power" || pg.pg_type == "nwell")
                return setup.corner.voltage;
            if (pg.pg_type == "primary_ground" || pg.pg_type == "pwell")
                return 0.0;
            throw std::runtime_error(setup.cell.name + " pg_pin " + port + " has pg_type " + pg.pg_type);
        }
    throw std::runtime_error(setup.cell.name + " port " + port + " is no pg_pin");
}

std::string supply_source(const Setup& setup, const std::string& port)
{
    return "vsupply_" + lower(port) + " " + port + " 0 dc " + number(supply_level(setup, port)) + "\n";
}

std::map<std::string, std::string> deck_fields(const Setup& setup)
{
    if (setup.models.empty())
        throw std::logic_error("a deck of " + setup.cell.name + " names no device models");
    std::string ports;
    for (const std::string& port : setup.ports)
        ports += (ports.empty() ? "" : " ") + port;
    return {{"cell", setup.cell.name},
            {"corner", setup.corner.name},
            {"models", setup.models.string()},
            {"process", setup.corner.process},
            {"netlist", std::filesystem::absolute(setup.netlist).string()},
            {"temperature", number(setup.corner.temperature)},
            {"ports", ports}};
}

spice::Work deck_work(const Setup& setup, const std::string& kind, long analyses)
{
    spice::Work work;
    work.kind = kind;
    work.analyses = analyses;
    work.models = kit::models_line(setup.models, setup.corner.process);
    return work;
}

std::string edge_measures(const kit::Header& header, double vdd, const std::string& input, const std::string& output,
                          bool input_rising, bool output_rising, const std::string& name)
{
    std::string in_edge = input_rising ? "rise=1" : "fall=1";
    double in_threshold = vdd * (input_rising ? header.input_threshold_rise : header.input_threshold_fall) / 100;
    return output_measures(header, vdd, "v(" + input + ") val=" + number(in_threshold) + " " + in_edge, output,
                           output_rising, name);
}

std::string stop_when(const kit::Header& header, double vdd, const std::string& output, bool output_rising)
{
    double percent = output_rising ? std::max(header.slew_upper_rise, header.output_threshold_rise) + 1.0
                                   : std::min(header.slew_lower_fall, header.output_threshold_fall) - 1.0;
    if (!(percent > 0.0 && percent < 100.0))
        throw std::runtime_error("the stop level " + spice::short_number(percent) + "% of VDD lies outside the rails");
    return "stop when v(" + output + ") " + (output_rising ? "> " : "< ") + number(vdd * percent / 100) + "\n";
}

std::string edge_measures_from(const kit::Header& header, double vdd, double input_crossing, const std::string& output,
                               bool output_rising, const std::string& name)
{
    return output_measures(header, vdd, "at=" + number(input_crossing), output, output_rising, name);
}

double input_crossing(const Setup& setup, double slew, bool rising)
{
    double ramp = ramp_seconds(setup.header, slew, rising);
    double fraction = rising ? setup.header.input_threshold_rise / 100 : 1 - setup.header.input_threshold_fall / 100;
    return ramp_start + ramp * fraction;
}

Outcome read_edge(const kit::Header& header, const std::map<std::string, double>& values, const std::string& name,
                  const std::string& log)
{
    double delay = spice::require(values, "d_" + name, log);
    double low = spice::require(values, "lo_" + name, log);
    double high = spice::require(values, "hi_" + name, log);
    Outcome outcome;
    outcome.delay = delay / header.seconds_per_time_unit;
    outcome.slew = std::fabs(high - low) / header.slew_derate / header.seconds_per_time_unit;
    outcome.ok = true;
    return outcome;
}

std::vector<std::string> subckt_ports(const std::filesystem::path& netlist, const std::string& cell)
{
    std::ifstream file(netlist);
    if (!file)
        throw std::runtime_error("cannot read netlist " + netlist.string());
    std::string line, joined;
    bool inside = false;
    while (std::getline(file, line)) {
        if (inside) {
            if (!line.empty() && line[0] == '+') {
                joined += " " + line.substr(1);
                continue;
            }
            break;
        }
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) == ".subckt" && lower(name) == lower(cell)) {
            inside = true;
            joined = line;
        }
    }
    if (!inside)
        throw std::runtime_error(netlist.string() + " has no subckt " + cell);
    std::istringstream words(joined);
    std::string word;
    std::vector<std::string> ports;
    words >> word >> word;
    while (words >> word)
        if (word.find('=') == std::string::npos)
            ports.push_back(word);
    return ports;
}

double ramp_seconds(const kit::Header& header, double slew, bool rising)
{
    double span = rising ? header.slew_upper_rise - header.slew_lower_rise
                         : header.slew_upper_fall - header.slew_lower_fall;
    if (span <= 0)
        throw std::runtime_error("slew thresholds leave no span");
    return slew * header.seconds_per_time_unit * header.slew_derate / (span / 100.0);
}

std::vector<Outcome> run_arc(spice::Pool& pool, const Setup& setup, const Arc& arc,
                             const std::vector<Run>& runs, const std::filesystem::path& folder)
{
    const kit::Header& header = setup.header;
    double vdd = setup.corner.voltage;
    std::ostringstream control;

    // write one transient a run
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const Run& run = runs[k];
        const SideState& state = arc.states.at(run.state);
        bool output_rising = run.input_rising != state.inverting;
        control << "* run " << k << "\n"
                << pwl(setup, run.slew, run.input_rising) << side_levels(setup, state.levels)
                << "alter cload = " << number(run.load * header.farads_per_capacitance_unit) << "\n"
                << stop_when(header, vdd, arc.output_pin, output_rising) << transient(run.stop)
                << edge_measures_from(header, vdd, input_crossing(setup, run.slew, run.input_rising), arc.output_pin,
                                      output_rising, std::to_string(k))
                << "destroy all\ndelete all\n";
    }

    auto fields = deck_fields(setup);
    fields["related"] = arc.related_pin;
    fields["output"] = arc.output_pin;
    fields["sources"] = sources(setup, arc.related_pin);
    fields["runs"] = control.str();
    std::string deck = spice::render(spice::read_template("arc"), fields);
    spice::RunResult result = pool.run(folder, deck, deck_work(setup, "NLDM", static_cast<long>(runs.size())));

    // read every run's measurements
    auto values = spice::measurements(result.output);
    std::vector<Outcome> outcomes(runs.size());
    for (std::size_t k = 0; k < runs.size(); ++k) {
        Outcome& outcome = outcomes[k];
        if (result.exit_code != 0) {
            outcome.reason = "ngspice exited with " + std::to_string(result.exit_code) + " in " + folder.string();
            continue;
        }
        try {
            outcome = read_edge(header, values, std::to_string(k), result.output);
        } catch (const spice::RunFailed& failure) {
            outcome.reason = std::string(failure.what()) + " in " + folder.string();
        }
    }
    return outcomes;
}

std::vector<double> run_capacitance(spice::Pool& pool, const Setup& setup, double load,
                                    const std::vector<ChargeRun>& runs, const std::filesystem::path& folder)
{
    if (runs.empty())
        return {};
    const kit::Header& header = setup.header;
    std::ostringstream control;

    // measure charge over each swing
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const ChargeRun& run = runs[k];
        if (run.pin != runs.front().pin)
            throw std::invalid_argument("one capacitance deck drives one pin");
        control << "* run " << k << "\n"
                << pwl(setup, run.slew, run.rising) << side_levels(setup, run.levels)
                << transient(run.stop)
                << "meas tran q_" << k << " integ i(vin) from=0 to=" << number(run.stop) << "\n"
                << "destroy all\n";
    }

    std::string loads;
    for (const kit::Pin& pin : setup.cell.pins)
        if (pin.direction == "output")
            loads += "cload_" + lower(pin.name) + " " + pin.name + " 0 " +
                     number(load * header.farads_per_capacitance_unit) + "\n";

    auto fields = deck_fields(setup);
    fields["sources"] = sources(setup, runs.front().pin);
    fields["loads"] = loads;
    fields["runs"] = control.str();
    std::string deck = spice::render(spice::read_template("capacitance"), fields);
    spice::RunResult result = pool.run(folder, deck, deck_work(setup, "NLDM", static_cast<long>(runs.size())));
    if (result.exit_code != 0)
        throw spice::RunFailed("ngspice exited with " + std::to_string(result.exit_code) + " in " +
                               folder.string());

    auto values = spice::measurements(result.output);
    std::vector<double> capacitances;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        double charge = spice::require(values, "q_" + std::to_string(k), result.output);
        capacitances.push_back(std::fabs(charge) / setup.corner.voltage / header.farads_per_capacitance_unit);
    }
    return capacitances;
}

}
