// Steps the boundary benches share
#include "boundary/bench_common.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/output.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

const solver::Method bench_methods[2] = {solver::Method::BackwardEuler, solver::Method::Trapezoidal};

BenchLog::BenchLog(std::string bench, std::ostream& progress) : bench(std::move(bench)), progress(progress) {}

void BenchLog::say(const std::string& line)
{
    std::lock_guard<std::mutex> guard(lock);
    progress << bench << ": " << line << std::endl;
}

void BenchLog::fail(const std::string& what)
{
    std::lock_guard<std::mutex> guard(lock);
    failed.push_back(what);
}

void BenchLog::spent(double& total, double seconds)
{
    std::lock_guard<std::mutex> guard(lock);
    total += seconds;
}

std::vector<std::string> BenchLog::failures() const
{
    std::lock_guard<std::mutex> guard(lock);
    return failed;
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

void check_exit(const spice::RunResult& ran)
{
    if (ran.exit_code != 0)
        throw spice::RunFailed("ngspice exited with " + std::to_string(ran.exit_code) + " in " + ran.folder.string());
}

std::vector<wire::Route> read_routes(const fs::path& folder, const std::vector<std::string>& needed)
{
    std::vector<wire::Route> routes;
    for (const fs::path& file : wire::route_cases(folder))
        routes.push_back(wire::read_route(file));
    for (const std::string& name : needed)
        if (std::none_of(routes.begin(), routes.end(), [&](const wire::Route& route) { return route.name == name; }))
            throw std::runtime_error("route " + name + " is missing from " + folder.string());
    return routes;
}

WrittenNetwork write_network(const wire::Route& route, wire::Segment segment, int segments,
                             const wire::SpefUnits& units, const fs::path& folder)
{
    fs::remove_all(folder);
    fs::create_directories(folder);
    const fs::path file = folder / "network.spef";
    {
        std::ofstream out(file);
        out << wire::write_spef(wire::build_ladder(route, segment, segments), units);
        if (!out)
            throw std::runtime_error("cannot write " + file.string());
    }
    WrittenNetwork written;
    written.spef = wire::read_spef(file);
    written.spice = convert_spef(file, folder);
    return written;
}

std::vector<std::string> run_shared(spice::Pool& pool, const fs::path& folder, const std::vector<SharedDeck>& decks,
                                    double* seconds)
{
    if (decks.empty())
        throw std::runtime_error("no deck to run in " + folder.string());

    // write each deck and a deck that sources them
    const std::string marker = "epoxy-seam shared deck ";
    std::string top = "* epoxy-seam decks run in one process\n.control\n";
    int analyses = 0;
    for (std::size_t index = 0; index < decks.size(); ++index) {
        const fs::path path = fs::absolute(decks[index].folder / "deck.sp");
        for (char letter : path.string())
            if (std::isspace(static_cast<unsigned char>(letter)) || letter == '"' || letter == '\'')
                throw std::runtime_error("deck path " + path.string() + " holds a space or a quote");
        fs::create_directories(decks[index].folder);
        std::ofstream out(path);
        out << decks[index].text;
        if (!out)
            throw std::runtime_error("cannot write " + path.string());
        top += "echo \"" + marker + std::to_string(index) + "\"\nsource " + path.string() + "\nremcirc\n";
        analyses += decks[index].analyses;
    }
    top += "echo \"" + marker + "end\"\n.endc\n.end\n";
    spice::RunResult ran = pool.run(folder, top, analyses);
    if (seconds)
        *seconds += ran.seconds;
    check_exit(ran);

    // judge the whole log first, since ngspice buffers its output and not its errors, so a line
    // can land in another deck's part
    std::string unmarked;
    {
        std::istringstream lines(ran.output);
        std::string line;
        while (std::getline(lines, line))
            if (line.rfind(marker, 0) != 0)
                unmarked += line + "\n";
    }
    try {
        check_clean_run(unmarked);
    } catch (const spice::RunFailed& failure) {
        throw spice::RunFailed("the shared run of " + folder.string() + ": " + failure.what());
    }

    // split the log at the echoed lines
    std::vector<std::string> parts(decks.size());
    std::vector<bool> seen(decks.size(), false);
    bool ended = false;
    int current = -1;
    std::istringstream lines(ran.output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind(marker, 0) == 0) {
            const std::string tail = line.substr(marker.size());
            if (tail == "end") {
                ended = true;
                current = -1;
                continue;
            }
            std::size_t used = 0;
            int index = -1;
            try {
                index = std::stoi(tail, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != tail.size() || index < 0 || index >= static_cast<int>(decks.size()) || seen[index])
                throw spice::RunFailed("unexpected line in the shared run of " + folder.string() + ": " + line);
            seen[index] = true;
            current = index;
            continue;
        }
        if (current >= 0)
            parts[current] += line + "\n";
        else if (line.find_first_not_of(" \t\r") != std::string::npos)
            parts.front() += line + "\n";
    }
    for (std::size_t index = 0; index < decks.size(); ++index)
        if (!seen[index])
            throw spice::RunFailed("the shared run of " + folder.string() + " never reached deck "
                                   + decks[index].folder.string());
    if (!ended)
        throw spice::RunFailed("the shared run of " + folder.string() + " stopped before its last deck ended");
    return parts;
}

void run_route(spice::Pool& pool, const fs::path& folder, const std::string& route, const std::vector<RouteDeck>& decks,
               BenchLog& log, double* seconds)
{
    if (decks.empty())
        return;
    std::vector<SharedDeck> shared;
    for (const RouteDeck& deck : decks)
        shared.push_back({deck.folder, deck.text, static_cast<int>(deck.cases.size())});
    std::vector<std::string> logs;
    double spent = 0;
    try {
        logs = run_shared(pool, folder, shared, &spent);
    } catch (const std::exception& error) {
        log.fail("route " + route + ", ngspice: " + error.what());
        return;
    }
    if (seconds)
        log.spent(*seconds, spent);

    // file each deck's measurements
    for (std::size_t index = 0; index < decks.size(); ++index) {
        const RouteDeck& deck = decks[index];
        try {
            std::vector<std::vector<ReferenceNet>> measured = deck.read(logs[index]);
            for (std::size_t which = 0; which < deck.chosen.size(); ++which)
                (*deck.reference)[deck.chosen[which]] = std::move(measured[which]);
        } catch (const std::exception& error) {
            log.fail(deck.title + ", ngspice: " + error.what());
        }
    }
}

void run_steps(const std::vector<std::pair<std::string, std::function<void()>>>& steps, int workers)
{
    std::vector<std::string> failures(steps.size());
    std::vector<std::function<void()>> tasks;
    for (std::size_t index = 0; index < steps.size(); ++index)
        tasks.push_back([&steps, &failures, index] {
            try {
                steps[index].second();
            } catch (const std::exception& error) {
                failures[index] = error.what();
            }
        });
    spice::run_tasks(tasks, workers);
    for (std::size_t index = 0; index < steps.size(); ++index)
        if (!failures[index].empty())
            throw std::runtime_error(steps[index].first + ": " + failures[index]);
}

std::vector<std::vector<std::size_t>> group_decks(const std::vector<CaseRun>& cases, DeckConflict conflict)
{
    std::vector<std::vector<std::size_t>> decks;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        auto shares = [&](const std::vector<std::size_t>& deck) {
            return conflict(cases[deck.front()].stimulus, cases[index].stimulus).empty();
        };
        auto found = std::find_if(decks.begin(), decks.end(), shares);
        if (found == decks.end())
            decks.push_back({index});
        else
            found->push_back(index);
    }
    return decks;
}

std::vector<ReferenceCase> deck_cases(const std::vector<CaseRun>& cases, const std::vector<std::size_t>& chosen)
{
    std::vector<ReferenceCase> found;
    for (std::size_t index : chosen)
        found.push_back({cases[index].spec.name, cases[index].stimulus});
    return found;
}

void solve_case(CaseRun& entry, const wire::Spef& network, const solver::Thresholds& thresholds,
                const std::string& label, BenchLog& log, double* seconds)
{
    for (int which = 0; which < 2; ++which) {
        try {
            auto started = std::chrono::steady_clock::now();
            entry.results[which] = solver::simulate(network, entry.stimulus, mode_for(entry.spec.switching),
                                                    bench_methods[which], thresholds);
            if (seconds)
                log.spent(*seconds, seconds_since(started));
        } catch (const std::exception& error) {
            log.fail(label + ", " + entry.spec.name + ", solver " + solver::method_name(bench_methods[which]) + ": "
                     + error.what());
        }
    }
}

int compare_cases(const std::vector<CaseRun>& cases, const std::vector<std::vector<ReferenceNet>>& reference,
                  const wire::Spef& network, double vdd, const Comparison& base, const std::string& label,
                  std::vector<Comparison>& comparisons, WidthsLeftOut& widths, std::vector<std::string>& failures)
{
    int compared = 0;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const CaseRun& entry = cases[index];
        if (reference[index].empty() || !entry.results[0] || !entry.results[1])
            continue;
        try {
            for (int which = 0; which < 2; ++which) {
                Comparison named = base;
                named.method = solver::method_name(bench_methods[which]);
                named.case_name = entry.spec.name;
                compare_case(*entry.results[which], reference[index], network, entry.stimulus, vdd, named,
                             comparisons, widths);
            }
            ++compared;
        } catch (const std::exception& error) {
            failures.push_back(label + ", " + entry.spec.name + ": " + error.what());
        }
    }
    return compared;
}

bool print_failures(const std::string& bench, const std::vector<std::string>& failures,
                    const std::vector<std::string>& extra, std::ostream& out)
{
    if (failures.empty() && extra.empty())
        return false;
    out << bench << ": " << failures.size() << " failed:\n";
    for (const std::string& failure : failures)
        out << "  " << failure << "\n";
    for (const std::string& line : extra)
        out << "  " << line << "\n";
    out.flush();
    return true;
}

}
