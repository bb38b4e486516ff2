// Solver against ngspice on linear networks
#pragma once

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "boundary/linear.hpp"
#include "boundary/reference.hpp"
#include "solver/solver.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// height, final level and charge sharing are excursions from the net's initial level (volts);
// delay, slew and width are seconds
enum class Figure { Delay, Slew, Height, Width, FinalLevel, ChargeSharing };
std::string figure_name(Figure figure);

// the larger of 5% of the reference and a floor: 2 ps for times, 1% of VDD for levels. Charge
// sharing has the floor alone, because 5% of a level near VDD would pass doubled coupling.
double error_bound(Figure figure, double reference, double vdd);

// |solver - reference| / bound; throws std::invalid_argument naming the figure when a value
// is not a number
double error_share(Figure figure, double solver, double reference, double vdd);

struct Comparison {
    std::string route;
    std::string segment;        // L, pi, T
    int segments = 0;
    std::string method;         // be, trap
    std::string driver;         // cell of the table drives; empty for ideal drives
    std::string case_name;      // "opposite fall", "slow glitch rise", "late opposite rise"
    std::string net;
    Figure figure = Figure::Delay;
    double solver = NAN;
    double reference = NAN;
    double bound = NAN;
    double share = NAN;

    std::string name() const;   // route segment N, driver, case, net, figure, method
};

// "12.345 ps" for times, "6.78 mV" for levels
std::string format_figure(Figure figure, double value);

// a table of worst comparisons: its header line and one row for a group
std::string comparison_header();
std::string comparison_row(const std::string& group, const Comparison& comparison);

// the comparison with the largest share; throws std::runtime_error on an empty list or a
// share that is not a number
const Comparison& worst(const std::vector<Comparison>& comparisons);

// the worst comparison of each group that `key` names
std::map<std::string, const Comparison*> worst_by(const std::vector<Comparison>& comparisons,
                                                  const std::function<std::string(const Comparison&)>& key);

// glitch widths that were not compared because neither run comes back across half height
// (a floating net)
struct WidthsLeftOut {
    int neither = 0;
};

// compares one case's solver run with its reference, net by net; `base` carries the case's
// names. A net with a drive or a table drive is held by its driver. A width found by one run only fails. A floating net's final level is also held to
// charge sharing over the network's totals and the stimulus loads. Throws naming the figure
// when a value is missing.
void compare_case(const solver::Result& result, const std::vector<ReferenceNet>& reference,
                  const wire::Spef& network, const solver::Stimulus& stimulus, double vdd, const Comparison& base,
                  std::vector<Comparison>& comparisons, WidthsLeftOut& widths);

// the final level that charge sharing gives a floating net whose neighbours all swing alike;
// loads (farads at a node) on the net's nodes count as capacitance to ground. Throws naming
// a load that is negative or sits on a node of no net.
double charge_sharing_level(const wire::Spef& network, const std::string& net,
                            const std::map<std::string, double>& loads, double initial, double swing);

struct LinearBenchSettings {
    std::filesystem::path routes;        // folder of *.toml route cases
    std::filesystem::path folder;        // working folder, one subfolder a network
    solver::Thresholds thresholds;
    double slow_slew = 0;                // aggressor library slew of the slow cases, seconds
    std::vector<std::string> slow_routes = {"met3_100_two", "met2_1000_three"};
    std::string late_route = "met2_1000_three";     // aggressors switch against the victim, later
    double late_delay = 0.8e-9;                     // aggressor delay of the late cases, seconds
    std::string loaded_route = "met2_1000_three";   // floating victim loaded by its coupling
    std::string timing_route = "met2_1000_three";
    std::string victim = "victim";
    int workers = 1;
    std::vector<wire::Segment> segment_types = {wire::Segment::L, wire::Segment::Pi, wire::Segment::T};
    std::vector<int> counts = {1, 3, 10, 50};
};

struct LinearBenchResult {
    std::vector<Comparison> comparisons;
    std::vector<std::string> failures;   // case and reason
    int cases = 0;                       // network cases run on both sides
    WidthsLeftOut widths;
    double solver_seconds_50 = NAN;
    double ngspice_seconds_50 = NAN;
};

// runs every route, segment type and count, both methods and ngspice
LinearBenchResult run_linear_bench(const LinearBenchSettings& settings, std::ostream& progress);

// every comparison, one line each
void write_comparisons(const std::vector<Comparison>& comparisons, const std::filesystem::path& path);

// the worst case by method and segment type, then "name = number" figures; prints the
// failures instead of figures when there are any
void print_linear_bench(const LinearBenchResult& result, std::ostream& out);

}
