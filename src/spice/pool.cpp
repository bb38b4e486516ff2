// ngspice worker pool
#include "spice/pool.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace epoxy::spice {

namespace {

std::string find_on_path(const std::string& program)
{
    const char* path = std::getenv("PATH");
    std::stringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        if (folder.empty())
            continue;
        std::filesystem::path candidate = std::filesystem::path(folder) / program;
        if (::access(candidate.c_str(), X_OK) == 0)
            return candidate.string();
    }
    throw std::runtime_error(program + " is not on PATH");
}

struct Finished {
    int exit_code = -1;
    double seconds = 0;
};

// run ngspice -b deck.sp in the folder with HOME set to it, so only the folder's .spiceinit
// is read, and take its core-seconds from wait4
Finished run_ngspice(const std::filesystem::path& folder)
{
    const std::string program = find_on_path("ngspice");

    // build the environment before forking, because the child of a threaded process may
    // only make async-signal-safe calls
    std::vector<std::string> settings;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        if (text.rfind("HOME=", 0) == 0 || text.rfind("OMP_NUM_THREADS=", 0) == 0)
            continue;
        settings.push_back(text);
    }
    settings.push_back("HOME=.");
    settings.push_back("OMP_NUM_THREADS=1");
    std::vector<char*> environment;
    for (std::string& text : settings)
        environment.push_back(text.data());
    environment.push_back(nullptr);
    std::string name = "ngspice", batch = "-b", deck = "deck.sp";
    char* arguments[] = {name.data(), batch.data(), deck.data(), nullptr};
    std::string where = folder.string();

    pid_t child = ::fork();
    if (child < 0)
        throw std::runtime_error(std::string("cannot fork ngspice: ") + std::strerror(errno));
    if (child == 0) {
        if (::chdir(where.c_str()) != 0)
            ::_exit(126);
        int log = ::open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || ::dup2(log, 1) < 0 || ::dup2(log, 2) < 0)
            ::_exit(126);
        ::execve(program.c_str(), arguments, environment.data());
        ::_exit(127);
    }

    int status = 0;
    struct rusage usage {};
    while (::wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR)
            throw std::runtime_error(std::string("cannot wait for ngspice: ") + std::strerror(errno));
    Finished finished;
    finished.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    finished.seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                       usage.ru_stime.tv_usec * 1e-6;
    return finished;
}

void write_file(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
}

}

Pool::Pool(int workers) : limit(workers > 0 ? workers : default_workers()) {}

int default_workers()
{
    unsigned count = std::thread::hardware_concurrency();
    return count > 0 ? static_cast<int>(count) : 1;
}

int Pool::decks() const
{
    std::lock_guard<std::mutex> guard(lock);
    int total = 0;
    for (const auto& [kind, tally] : kinds)
        total += tally.decks;
    return total;
}

long Pool::points() const
{
    std::lock_guard<std::mutex> guard(lock);
    long total = 0;
    for (const auto& [kind, tally] : kinds)
        total += tally.analyses;
    return total;
}

std::map<std::string, Tally> Pool::tallies() const
{
    std::lock_guard<std::mutex> guard(lock);
    return kinds;
}

std::map<std::string, double> Pool::load_probes() const
{
    std::map<std::string, std::shared_future<double>> copy;
    {
        std::lock_guard<std::mutex> guard(lock);
        copy = probes;
    }
    std::map<std::string, double> seconds;
    for (auto& [models, probe] : copy)
        seconds[models] = probe.get();
    return seconds;
}

RunResult Pool::execute(const std::filesystem::path& folder, const std::string& deck)
{
    std::filesystem::create_directories(folder);
    write_file(folder / "deck.sp", deck);

    // set the compatibility mode that the kit's own ngspice set-up asserts, because without it
    // hdll inv_2 at ss came out 14% faster than in signoff's own runs of the same netlist
    write_file(folder / ".spiceinit", "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");

    {
        std::unique_lock<std::mutex> guard(lock);
        freed.wait(guard, [this] { return running < limit; });
        ++running;
    }
    auto release = [this] {
        {
            std::lock_guard<std::mutex> guard(lock);
            --running;
        }
        freed.notify_one();
    };
    Finished finished;
    try {
        finished = run_ngspice(folder);
    } catch (...) {
        release();
        throw;
    }
    release();

    RunResult result;
    result.folder = folder;
    result.exit_code = finished.exit_code;
    result.seconds = finished.seconds;
    std::ifstream log(folder / "run.log");
    std::stringstream text;
    text << log.rdbuf();
    result.output = text.str();
    return result;
}

double Pool::loading_of(const std::filesystem::path& folder, const std::string& models)
{
    // measure the first time only; later callers wait for that measurement
    std::promise<double> promise;
    std::shared_future<double> measured;
    bool first = false;
    {
        std::lock_guard<std::mutex> guard(lock);
        auto found = probes.find(models);
        if (found == probes.end()) {
            measured = promise.get_future().share();
            probes.emplace(models, measured);
            first = true;
        } else {
            measured = found->second;
        }
    }
    if (first) {
        try {
            std::string deck = "* device model loading probe\n" + models +
                               "\nvprobe probe 0 1\nrprobe probe 0 1k\n.control\nop\n.endc\n.end\n";
            std::filesystem::path place = folder.parent_path() / (folder.filename().string() + "_load_probe");
            RunResult probe = execute(place, deck);
            if (probe.exit_code != 0)
                throw std::runtime_error("the model loading probe in " + place.string() + " exited with " +
                                         std::to_string(probe.exit_code));
            promise.set_value(probe.seconds);
        } catch (...) {
            promise.set_exception(std::current_exception());
        }
    }
    return measured.get();
}

RunResult Pool::run(const std::filesystem::path& folder, const std::string& deck, const Work& work)
{
    double loading = work.models.empty() ? 0.0 : loading_of(folder, work.models);
    RunResult result = execute(folder, deck);
    std::lock_guard<std::mutex> guard(lock);
    Tally& tally = kinds[work.kind];
    ++tally.decks;
    tally.analyses += work.analyses;
    tally.seconds += result.seconds;
    tally.loading += loading;
    return result;
}

RunResult Pool::run(const std::filesystem::path& folder, const std::string& deck, int analyses)
{
    Work work;
    work.analyses = analyses;
    return run(folder, deck, work);
}

std::string format_tallies(const std::map<std::string, Tally>& tallies)
{
    std::ostringstream text;
    char line[256];
    for (const auto& [kind, tally] : tallies) {
        std::snprintf(line, sizeof line,
                      "ngspice %s: %d decks, %ld analyses, %.1f core-seconds (%.1f loading device models, %.1f "
                      "in analyses)\n",
                      kind.c_str(), tally.decks, tally.analyses, tally.seconds, tally.loading,
                      tally.seconds - tally.loading);
        text << line;
    }
    return text.str();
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
