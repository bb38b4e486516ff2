// ngspice worker pool
#pragma once

#include <condition_variable>
#include <filesystem>
#include <functional>
#include <future>
#include <map>
#include <mutex>
#include <string>
#include <vector>

namespace epoxy::spice {

struct RunResult {
    int exit_code = -1;
    std::string output;    // the run's log
    std::filesystem::path folder;
    double seconds = 0;    // core-seconds of the ngspice process
};

// what a deck holds, for the run's summary
struct Work {
    std::string kind = "other";   // the summary line it counts in
    long analyses = 1;            // transient and dc analyses
    std::string models;           // the deck's .lib line, empty when it loads no device models
};

struct Tally {
    int decks = 0;
    long analyses = 0;
    double seconds = 0;           // core-seconds of every deck
    double loading = 0;           // core-seconds of those decks spent loading device models
};

// at most `workers` ngspice processes run at once, whichever thread asks
class Pool {
public:
    explicit Pool(int workers);
    int workers() const { return limit; }

    // writes deck.sp into folder, runs ngspice -b there with one thread, returns its log and
    // its core-seconds. The first deck with a given .lib line also runs a probe deck, in a
    // folder of its own beside it, that loads only those models, and that probe's
    // core-seconds are what every deck with the line is counted as spending on loading.
    RunResult run(const std::filesystem::path& folder, const std::string& deck, const Work& work);
    RunResult run(const std::filesystem::path& folder, const std::string& deck, int analyses = 1);

    // decks run and the analyses they held
    int decks() const;
    long points() const;
    std::map<std::string, Tally> tallies() const;
    std::map<std::string, double> load_probes() const;   // .lib line to core-seconds

private:
    RunResult execute(const std::filesystem::path& folder, const std::string& deck);
    double loading_of(const std::filesystem::path& folder, const std::string& models);

    int limit;
    int running = 0;
    std::map<std::string, Tally> kinds;
    std::map<std::string, std::shared_future<double>> probes;
    mutable std::mutex lock;
    std::condition_variable freed;
};

int default_workers();

// one line a kind: decks, analyses and core-seconds, loading apart
std::string format_tallies(const std::map<std::string, Tally>& tallies);

// runs tasks on `workers` threads, each taking the next task in the given order
void run_tasks(std::vector<std::function<void()>>& tasks, int workers);

}
