// ngspice worker pool
#include "spice/pool.hpp"

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <sys/wait.h>

namespace epoxy::spice {

Pool::Pool(int workers) : limit(workers > 0 ? workers : default_workers()) {}

int default_workers()
{
    unsigned count = std::thread::hardware_concurrency();
    return count > 0 ? static_cast<int>(count) : 1;
}

int Pool::decks() const
{
    std::lock_guard<std::mutex> guard(lock);
    return decks_run;
}

long Pool::points() const
{
    std::lock_guard<std::mutex> guard(lock);
    return points_run;
}

RunResult Pool::run(const std::filesystem::path& folder, const std::string& deck, int points)
{
    std::filesystem::create_directories(folder);
    {
        std::ofstream file(folder / "deck.sp");
        file << deck;
        if (!file)
            throw std::runtime_error("cannot write " + (folder / "deck.sp").string());
    }

    // set the compatibility mode that the kit's own ngspice set-up asserts, because without it
    // hdll inv_2 at ss came out 14% faster than in signoff's own runs of the same netlist
    {
        std::ofstream init(folder / ".spiceinit");
        init << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
        if (!init)
            throw std::runtime_error("cannot write " + (folder / ".spiceinit").string());
    }

    {
        std::unique_lock<std::mutex> guard(lock);
        freed.wait(guard, [this] { return running < limit; });
        ++running;
    }

    // run with HOME set to the folder, so only the folder's .spiceinit is read
    std::string command = "cd '" + folder.string() +
                          "' && HOME=. OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1";
    int status = std::system(command.c_str());

    {
        std::lock_guard<std::mutex> guard(lock);
        --running;
        ++decks_run;
        points_run += points;
    }
    freed.notify_one();

    RunResult result;
    result.folder = folder;
    result.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream log(folder / "run.log");
    std::stringstream text;
    text << log.rdbuf();
    result.output = text.str();
    return result;
}

void run_tasks(std::vector<std::function<void()>>& tasks, int workers)
{
    std::atomic<std::size_t> next{0};
    auto work = [&] {
        for (std::size_t index = next++; index < tasks.size(); index = next++)
            tasks[index]();
    };
    std::vector<std::thread> threads;
    for (int count = 0; count < std::max(1, workers); ++count)
        threads.emplace_back(work);
    for (std::thread& thread : threads)
        thread.join();
}

}
