// Solver with table drivers against ngspice
#pragma once

#include <cmath>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "liberty/stage.hpp"
#include "kit/header.hpp"
#include "liberty/group.hpp"
#include "solver/solver.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// one cell that drives every net of a route, and the pin capacitance of the same cell as each
// net's receiver
struct DriverCell {
    std::string name;            // short name: "nand2_4"
    liberty::Stage stage;         // arc A to Y
    double receiver_cap = 0;     // input pin A, farads
};

// the one ccsn_first_stage of the arc from `related` to `output` among a cell's stages; throws
// naming the cell when there is none or more than one
liberty::Stage arc_stage(std::vector<liberty::Stage> stages, const std::string& cell, const std::string& related,
                        const std::string& output);

// an input pin's `capacitance` in farads; throws naming the cell and pin when it is missing
double pin_capacitance(const liberty::Group& cell, const std::string& pin, const kit::Header& header);

// the stage of the arc from `related` to `output` (liberty::read_stages) and the capacitance of
// input pin `receiver` in a characterised cell group, in SI units
DriverCell driver_cell(const liberty::Group& cell, const kit::Header& header, double vdd, const std::string& related,
                       const std::string& output, const std::string& receiver);

// the linear case's stimulus with every ideal drive replaced by a table drive of `cell`'s
// stage, whose input ramp makes the same edge of the net (the other way for an inverting
// stage), and `cell`'s pin capacitance at every net's load. A floating case, a stage of
// another supply, or a net without exactly one load throws std::invalid_argument.
solver::Stimulus table_stimulus_for(const wire::Spef& network, const std::string& victim, Switching switching,
                                    Edge edge, const Sources& sources, const DriverCell& cell,
                                    const solver::Thresholds& thresholds);

// "opposite" from "opposite fall", "slow glitch" from "slow glitch rise"
std::string case_type(const Comparison& comparison);

struct DriverBenchSettings {
    std::filesystem::path routes;        // folder of *.toml route cases
    std::filesystem::path folder;        // working folder, one subfolder a network and cell
    solver::Thresholds thresholds;
    std::vector<DriverCell> cells;       // each drives every route
    double slew = 100e-12;               // library slew of every input ramp, seconds
    double slow_slew = 0;                // aggressor library slew of the slow cases, seconds
    std::vector<std::string> slow_routes = {"met3_100_two", "met2_1000_three"};
    std::string victim = "victim";
    int workers = 1;
    std::vector<wire::Segment> segment_types = {wire::Segment::L, wire::Segment::Pi, wire::Segment::T};
    int segments = 50;
};

struct DriverBenchResult {
    std::vector<Comparison> comparisons;
    std::vector<std::string> failures;   // case and reason
    int cases = 0;                       // cases run on both sides
    WidthsLeftOut widths;
    double solver_seconds = 0;           // summed over runs, on any worker
    double ngspice_seconds = 0;
    double wall_seconds = 0;
    int decks = 0;
    long transients = 0;
};

// runs every route, segment type and cell, both methods and ngspice
DriverBenchResult run_driver_bench(const DriverBenchSettings& settings, std::ostream& progress);

// the worst case by method, segment type, case type and cell, then "name = number" figures;
// prints the failures instead of figures when there are any
void print_driver_bench(const DriverBenchResult& result, std::ostream& out);

}
