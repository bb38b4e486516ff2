// Transient benches
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "characterise/arc.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace epoxy::characterise {

struct Setup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    kit::Header header;
    kit::Cell cell;
    std::filesystem::path netlist;        // extracted, with the kit schematic's port order
    std::filesystem::path models;         // the corner's process section of the device models
    std::vector<std::string> ports;       // the netlist's subckt ports
};

// the cell's pin of that name, or nullptr for a supply port
const kit::Pin* find_pin(const kit::Cell& cell, const std::string& name);

// the level of a supply port: the corner's voltage for power and nwell, 0 for ground and pwell
double supply_level(const Setup& setup, const std::string& port);

// the dc source line of a supply port, vsupply_PORT
std::string supply_source(const Setup& setup, const std::string& port);

// template fields every cell deck shares: cell, corner, models, process, netlist, temperature, ports;
// throws when the setup names no device models
std::map<std::string, std::string> deck_fields(const Setup& setup);

// the summary line and model loading of a cell deck
spice::Work deck_work(const Setup& setup, const std::string& kind, long analyses);

std::vector<std::string> subckt_ports(const std::filesystem::path& netlist, const std::string& cell);

// seconds of a full-swing straight ramp whose library slew is `slew` (time units)
double ramp_seconds(const kit::Header& header, double slew, bool rising);

struct Run {
    std::size_t state = 0;     // index into the arc's side states
    bool input_rising = true;
    double slew = 0;           // time units
    double load = 0;           // capacitance units
    double stop = 0;           // seconds simulated
};

struct Outcome {
    bool ok = false;
    double delay = 0;          // time units
    double slew = 0;           // time units, after slew_derate_from_library
    std::string reason;
};

// meas lines of one output edge named d_NAME (delay from `input` to `output`), lo_NAME and hi_NAME
// (the slew thresholds), all at the header's thresholds
std::string edge_measures(const kit::Header& header, double vdd, const std::string& input, const std::string& output,
                          bool input_rising, bool output_rising, const std::string& name);

// the same measurements with the delay taken from a known input crossing time (seconds)
std::string edge_measures_from(const kit::Header& header, double vdd, double input_crossing, const std::string& output,
                               bool output_rising, const std::string& name);

// the time (seconds) at which the bench's input ramp for that slew crosses its threshold
double input_crossing(const Setup& setup, double slew, bool rising);

// the control line that ends a transient once its output is 1% of VDD past the last level it
// must cross (the far slew threshold, or the delay threshold should that lie further). Every
// measured crossing comes before that point, so the values are those of the whole window; a
// window that ends first leaves a measurement missing, and the run fails. Throws when that
// level lies outside the rails.
std::string stop_when(const kit::Header& header, double vdd, const std::string& output, bool output_rising);

// delay and slew of the edge NAME in time units, the slew divided by slew_derate; throws
// spice::RunFailed when a measurement is missing
Outcome read_edge(const kit::Header& header, const std::map<std::string, double>& values, const std::string& name,
                  const std::string& log);

// one deck for all runs of one arc
std::vector<Outcome> run_arc(spice::Pool& pool, const Setup& setup, const Arc& arc,
                             const std::vector<Run>& runs, const std::filesystem::path& folder);

struct ChargeRun {
    std::string pin;
    std::map<std::string, bool> levels;   // the other inputs
    bool rising = true;
    double slew = 0;
    double stop = 0;                      // seconds
};

// input charge over swing, in capacitance units; throws spice::RunFailed
std::vector<double> run_capacitance(spice::Pool& pool, const Setup& setup, double load,
                                    const std::vector<ChargeRun>& runs,
                                    const std::filesystem::path& folder);

}
