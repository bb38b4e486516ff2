// ngspice worker pool
#pragma once

#include <condition_variable>
#include <filesystem>
#include <functional>
#include <mutex>
#include <string>
#include <vector>

namespace epoxy::spice {

struct RunResult {
    int exit_code = -1;
    std::string output;    // the run's log
    std::filesystem::path folder;
};

// at most `workers` ngspice processes run at once, whichever thread asks
class Pool {
public:
    explicit Pool(int workers);
    int workers() const { return limit; }

    // writes deck.sp into folder, runs ngspice -b there with one thread, returns its log
    RunResult run(const std::filesystem::path& folder, const std::string& deck, int points = 1);

    // decks run and the analyses they held, for the run's summary
    int decks() const;
    long points() const;

private:
    int limit;
    int running = 0;
    int decks_run = 0;
    long points_run = 0;
    mutable std::mutex lock;
    std::condition_variable freed;
};

int default_workers();

// runs tasks on `workers` threads, each taking the next task in the given order
void run_tasks(std::vector<std::function<void()>>& tasks, int workers);

}
