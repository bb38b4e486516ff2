// Route ladder against the fine line
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "liberty/stage.hpp"
#include "kit/header.hpp"
#include "solver/solver.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// the stage that drives every line, and the pin capacitance that loads every line's receiver
struct LadderDriver {
    liberty::Stage stage;
    double receiver_farads = 0;
};

// the RELATED-to-OUTPUT first stage and the capacitance of pin RECEIVER of one characterised
// cell group (build/char/KIT/CORNER/CELL.lib), read through liberty::read_stages; throws naming
// the file when the cell, the stage or the pin is missing or garbled
LadderDriver read_ladder_driver(const std::filesystem::path& cell_file, const kit::Header& header, double vdd,
                                const std::string& related, const std::string& output, const std::string& receiver);

// one switching case of the bench; in glitch cases the victim is held at the level it would
// have left (low for Rise) and the aggressors make that edge
struct LadderCase {
    std::string name;
    Switching switching = Switching::Quiet;
    Edge edge = Edge::Rise;
};
const std::vector<LadderCase>& ladder_cases();   // quiet, same, opposite and glitch, rise and fall

// a table drive on every net, starting together, each input ramp made from the library slew;
// the victim's output makes the case's edge, quiet aggressors rest where the victim starts.
// Every net's receiver node (net -> node) is loaded with the receiver pin capacitance. Throws
// naming the net when a receiver is missing or the victim is not among the nets.
solver::Stimulus table_stimulus(const std::vector<std::string>& nets, const std::map<std::string, std::string>& receivers,
                                const std::string& victim, const LadderCase& which, const LadderDriver& driver,
                                double slew, const solver::Thresholds& thresholds);

// runs `BINARY spef ROUTE_FILE --segment L --segments N -o FOLDER/ROUTE.spef` in `root` as a
// separate process, so that the installed binary writes the network, and reads the file back;
// throws std::runtime_error naming the route when the process fails or writes no file
wire::Spef write_route_spef(const std::filesystem::path& binary, const std::filesystem::path& root,
                            const std::filesystem::path& route_file, int segments, const std::filesystem::path& folder);

struct LadderBenchSettings {
    std::filesystem::path routes;        // folder of *.toml route cases
    std::filesystem::path folder;        // working folder
    std::filesystem::path binary;        // the installed epoxy-seam, relative to root or absolute
    std::filesystem::path root;          // the project's root, where the binary runs
    solver::Thresholds thresholds;
    double slew = 100e-12;               // library slew of every input, seconds
    int ladder_segments = 50;
    int fine_segments = 400;
    std::string victim = "victim";
    std::vector<std::string> required = {"met2_1000_three", "met2_1000_near_driver", "met2_1000_near_receiver"};
    int workers = 1;
};

struct LadderBenchResult {
    std::vector<Comparison> comparisons;
    std::vector<std::string> failures;   // route and case, and the reason
    int routes = 0;
    int cases = 0;                       // cases compared on both sides
    double solver_seconds = 0;           // summed over the solver runs
    double ngspice_seconds = 0;          // summed over the decks
    double wall_seconds = 0;
};

// every route case with the driver's stage: the installed binary's ladder in the solver
// (trapezoidal) against ngspice on the fine line; failures are collected, never skipped
LadderBenchResult run_ladder_bench(const LadderBenchSettings& settings, const LadderDriver& driver,
                                   std::ostream& progress);

// the worst comparison overall, of each route and of each case; throws on an empty list or a
// share that is not a number
struct LadderWorst {
    const Comparison* overall = nullptr;
    std::map<std::string, const Comparison*> by_route;
    std::map<std::string, const Comparison*> by_case;
};
LadderWorst ladder_worst(const std::vector<Comparison>& comparisons);

// the worst by route and by case, then "name = number" figures; prints the failures instead
// of figures when there are any
void print_ladder_bench(const LadderBenchResult& result, std::ostream& out);

}
