// Steps the boundary benches share
#pragma once

#include <chrono>
#include <filesystem>
#include <functional>
#include <mutex>
#include <optional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "boundary/reference.hpp"
#include "solver/solver.hpp"
#include "spice/pool.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// prints "NAME: N failed:" and one indented line a failure, then the extra lines; returns
// false, printing nothing, when there is no failure and no extra line
bool print_failures(const std::string& bench, const std::vector<std::string>& failures,
                    const std::vector<std::string>& extra, std::ostream& out);

// progress lines under the bench's name, failures and summed times, from any worker
class BenchLog {
public:
    BenchLog(std::string bench, std::ostream& progress);

    void say(const std::string& line);
    void fail(const std::string& what);
    void spent(double& total, double seconds);
    std::vector<std::string> failures() const;

private:
    std::string bench;
    std::ostream& progress;
    mutable std::mutex lock;
    std::vector<std::string> failed;
};

double seconds_since(std::chrono::steady_clock::time_point start);

// throws spice::RunFailed when ngspice exited with other than 0
void check_exit(const spice::RunResult& ran);

// every route case of the folder; throws naming the first of `needed` that is missing
std::vector<wire::Route> read_routes(const std::filesystem::path& folder, const std::vector<std::string>& needed);

// a route's ladder written as FOLDER/network.spef, read back and converted there; the folder
// is emptied first
struct WrittenNetwork {
    wire::Spef spef;
    SpiceNetwork spice;
};
WrittenNetwork write_network(const wire::Route& route, wire::Segment segment, int segments,
                             const wire::SpefUnits& units, const std::filesystem::path& folder);

// one deck of a run that holds several: its folder and its text
struct SharedDeck {
    std::filesystem::path folder;
    std::string text;
    int analyses = 1;
};

// writes each deck as FOLDER/deck.sp and runs them all in one ngspice process in `folder`,
// whose own deck sources them in turn with an echoed line before each; returns each deck's part
// of the log and adds the process's core-seconds to `seconds` when it is given. Throws
// spice::RunFailed on a nonzero exit, a missing part, or a line anywhere in the log that a clean
// run does not print.
std::vector<std::string> run_shared(spice::Pool& pool, const std::filesystem::path& folder,
                                    const std::vector<SharedDeck>& decks, double* seconds = nullptr);

// one deck of a route's shared run: its cases, where their measurements go, and how its part of
// the log is read
struct RouteDeck {
    std::string title;                                   // names it in failures
    std::filesystem::path folder;
    std::string text;
    std::vector<ReferenceCase> cases;
    std::vector<std::size_t> chosen;                     // the cases' places in `reference`
    std::vector<std::vector<ReferenceNet>>* reference = nullptr;
    std::function<std::vector<std::vector<ReferenceNet>>(const std::string&)> read;
};

// runs a route's decks in one process (run_shared) and files each deck's measurements; a deck
// that fails, or the run as a whole, goes to the log as a failure
void run_route(spice::Pool& pool, const std::filesystem::path& folder, const std::string& route,
               const std::vector<RouteDeck>& decks, BenchLog& log, double* seconds = nullptr);

// runs every labelled step on `workers` threads, then throws the first failure in the steps'
// order as "LABEL: reason"
void run_steps(const std::vector<std::pair<std::string, std::function<void()>>>& steps, int workers);

// one switching case of a network
struct CaseSpec {
    std::string name;
    Switching switching = Switching::Quiet;
    Edge edge = Edge::Rise;
    bool slow = false;
    bool late = false;
    bool loaded = false;
};

struct CaseRun {
    CaseSpec spec;
    solver::Stimulus stimulus;
    std::optional<solver::Result> results[2];   // be, trap
};

extern const solver::Method bench_methods[2];

// groups the cases into decks: a case joins the first deck whose first case it has no
// conflict with, else starts a deck of its own
using DeckConflict = std::string (*)(const solver::Stimulus&, const solver::Stimulus&);
std::vector<std::vector<std::size_t>> group_decks(const std::vector<CaseRun>& cases, DeckConflict conflict);

// the reference cases of one deck
std::vector<ReferenceCase> deck_cases(const std::vector<CaseRun>& cases, const std::vector<std::size_t>& chosen);

// solves a case with both methods; a failure goes to the log as "LABEL, CASE, solver METHOD:
// reason", and each run's seconds are added to `seconds` when it is given
void solve_case(CaseRun& entry, const wire::Spef& network, const solver::Thresholds& thresholds,
                const std::string& label, BenchLog& log, double* seconds);

// compares both methods of every case that both sides ran; a failure goes to `failures` as
// "LABEL, CASE: reason". Returns the cases compared.
int compare_cases(const std::vector<CaseRun>& cases, const std::vector<std::vector<ReferenceNet>>& reference,
                  const wire::Spef& network, double vdd, const Comparison& base, const std::string& label,
                  std::vector<Comparison>& comparisons, WidthsLeftOut& widths, std::vector<std::string>& failures);

}
