// run and characterise subcommands
#include <algorithm>
#include <atomic>
#include <chrono>
#include <future>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "driver/report.hpp"
#include "driver/stages.hpp"
#include "kit/lef.hpp"
#include "kit/models.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// characterise one kit at one corner, writing a cell group or a failure file a cell
bool characterise(spice::Pool& pool, const Job& job, const std::vector<std::string>& cells, const fs::path& build,
                  std::atomic<long>& trials)
{
    liberty::Group library = liberty::read_file(job.kit->liberty(job.corner));
    kit::Header header = kit::read_header(library);
    auto sizes = kit::read_lef_sizes(job.kit->lef());
    fs::path out = build / "char" / job.kit->name / job.corner.name;
    fs::create_directories(out);

    std::vector<std::future<bool>> running;
    for (const std::string& short_name : cells) {
        std::string name = full_name(*job.kit, short_name);
        running.push_back(std::async(std::launch::async, [&, name] {
            characterise::Setup setup;
            setup.kit = job.kit;
            setup.corner = job.corner;
            setup.header = header;
            setup.cell = kit::read_cell(library, name);
            setup.netlist = build / "extracted" / job.kit->name / (name + ".spice");
            setup.models = kit::cell_models(build / "models", job.corner.process, setup.netlist);
            setup.ports = characterise::subckt_ports(setup.netlist, name);
            fs::remove(out / (name + ".lib"));
            fs::remove(out / (name + ".failed"));
            fs::remove(out / (name + ".drivers"));

            const fs::path runs = build / "runs" / job.kit->name / job.corner.name / name;
            characterise::CellResult result = characterise::characterise_cell(pool, setup, {}, runs);
            std::vector<driver::ReportRow> rows;
            if (result.ok)
                rows = driver::add_stages(pool, setup, result.arcs, runs);
            for (const characterise::ArcTables& arc : result.arcs)
                trials += arc.trials;
            if (!result.ok) {
                std::string reasons;
                for (const std::string& reason : result.failures)
                    reasons += reason + "\n";
                write_all(out / (name + ".failed"), reasons);
                std::cout << job.kit->name << " " << job.corner.name << " " << name << ": FAILED\n" << reasons;
                return false;
            }
            auto size = sizes.find(name);
            if (size == sizes.end())
                throw std::runtime_error(name + " is not in " + job.kit->lef().string());
            write_all(out / (name + ".lib"),
                      liberty::write_cell(setup.cell, size->second.area(), characterise::cell_tables(result), header));

            // report every arc's driver stage
            for (driver::ReportRow& row : rows) {
                std::replace_if(row.detail.begin(), row.detail.end(),
                                [](char c) { return c == '\t' || c == '\n' || c == '\r'; }, ' ');
                if (row.detail.empty())
                    row.detail = "no detail";
                std::cout << job.kit->name << " " << job.corner.name << " " << name << ": driver " << row.related
                          << " to " << row.output << " " << driver::outcome_name(row.outcome) << ", share "
                          << row.share << ", " << row.detail << std::endl;
            }
            std::string report = driver::format_report(rows);
            write_all(out / (name + ".drivers"), report);
            return true;
        }));
    }
    bool all = true;
    for (auto& future : running)
        all = future.get() && all;
    return all;
}

int run_jobs(const Context& context, bool extract_first)
{
    using clock = std::chrono::steady_clock;
    auto seconds_since = [](clock::time_point start) {
        return std::chrono::duration_cast<std::chrono::seconds>(clock::now() - start).count();
    };
    std::vector<Job> jobs = jobs_for(context);

    if (extract_first) {
        auto started = clock::now();
        std::vector<std::string> done;
        for (const Job& job : jobs)
            if (std::find(done.begin(), done.end(), job.kit->name) == done.end()) {
                std::vector<std::string> wanted = mission_cells;
                for (const std::string& cell : context.cells)
                    if (std::find(wanted.begin(), wanted.end(), cell) == wanted.end())
                        wanted.push_back(cell);
                extract_cells(*job.kit, wanted, context.build);
                done.push_back(job.kit->name);
            }
        std::cout << "extraction took " << seconds_since(started) << " s" << std::endl;
    }

    spice::Pool pool(context.workers);
    std::cout << "characterise with " << pool.workers() << " ngspice workers" << std::endl;
    auto started = clock::now();
    std::atomic<long> trials{0};
    std::vector<std::future<bool>> running;
    for (const Job& job : jobs)
        running.push_back(std::async(std::launch::async, [&, job] {
            return characterise(pool, job, context.cells, context.build, trials);
        }));
    int failed = 0;
    for (auto& future : running)
        failed += future.get() ? 0 : 1;

    // print counts and core-seconds
    std::cout << "characterisation took " << seconds_since(started) << " s for " << pool.points()
              << " analyses in " << pool.decks() << " decks" << std::endl;
    std::cout << spice::format_tallies(pool.tallies());
    std::cout << "NLDM refinement trials: " << trials.load()
              << " transients at points that the written tables left out" << std::endl;
    for (const auto& [models, seconds] : pool.load_probes())
        std::cout << "model loading probe: " << spice::short_number(seconds) << " core-seconds for " << models
                  << std::endl;

    int left_out = 0;
    for (const Job& job : jobs)
        left_out += write_library(job, context.cells, context.build);
    std::cout << left_out << " cell-corners left out" << std::endl;
    return failed == 0 ? 0 : 1;
}

}

int run_command(const Context& context)
{
    return run_jobs(context, true);
}

int characterise_command(const Context& context)
{
    return run_jobs(context, false);
}

}
