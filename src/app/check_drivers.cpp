// check-drivers subcommand
#include <algorithm>
#include <iostream>
#include <set>

#include "app/common.hpp"
#include "driver/report.hpp"
#include "liberty/ccsn.hpp"
#include "spice/deck.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

std::string share_text(double share)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", share);
    return text;
}

void print(const std::string& prefix, const driver::ArcVerdict& verdict)
{
    std::cout << prefix << " " << verdict.related << " to " << verdict.output << ": "
              << driver::outcome_name(verdict.outcome) << ", share " << share_text(verdict.share) << " ("
              << verdict.detail << ")";
    if (verdict.listed)
        std::cout << ", listed in signoff/pending";
    if (verdict.in_library)
        std::cout << ", " << (*verdict.in_library ? "stage in the library" : "no stage in the library");
    if (verdict.ok()) {
        std::cout << ": ok\n";
        return;
    }
    std::cout << ": FAIL";
    for (const std::string& problem : verdict.problems)
        std::cout << "; " << problem;
    std::cout << "\n";
}

// characterised cells of one job: those with a cell group in the folder
std::vector<std::string> characterised(const fs::path& folder)
{
    if (!fs::is_directory(folder))
        throw std::runtime_error("no characterisation in " + folder.string());
    std::vector<std::string> cells;
    for (const fs::directory_entry& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".lib")
            cells.push_back(entry.path().stem().string());
    std::sort(cells.begin(), cells.end());
    if (cells.empty())
        throw std::runtime_error("no characterised cell in " + folder.string());
    return cells;
}

}

// driver reports against signoff/pending and the written libraries
int check_drivers_command(const Context& context)
{
    const fs::path pending = spice::project_root() / "signoff" / "pending";
    const std::map<std::string, std::string> stages = kit::left_out_stages(pending);
    const kit::LeftOut cells_left_out = kit::left_out_cells(pending);
    int judged = 0, failures = 0;
    std::set<std::string> judged_jobs, judged_cells, skipped_cells;

    for (const Job& job : jobs_for(context)) {
        const std::string job_key = job.kit->name + "/" + job.corner.name;
        if (corner_left_out(job)) {
            std::cout << job.kit->name << " " << job.corner.name << ": left out by signoff/pending, not judged\n";
            continue;
        }
        judged_jobs.insert(job_key);
        const fs::path folder = context.build / "char" / job.kit->name / job.corner.name;

        // read the written library
        std::optional<liberty::Group> library;
        std::optional<kit::Header> header;
        const fs::path library_file = library_path(job, context.build);
        try {
            library = liberty::read_file(library_file);
            header = kit::read_header(*library);
        } catch (const std::exception& error) {
            std::cout << job.kit->name << " " << job.corner.name << ": FAIL: " << error.what() << "\n";
            ++failures;
        }

        std::vector<std::string> cells;
        try {
            cells = characterised(folder);
        } catch (const std::exception& error) {
            std::cout << job.kit->name << " " << job.corner.name << ": FAIL: " << error.what() << "\n";
            ++failures;
        }
        for (const std::string& cell : cells) {
            const std::string key = job_key + "/" + cell;
            const std::string prefix = job.kit->name + " " + job.corner.name + " " + cell;
            if (cells_left_out.count({cell, job.corner.name})) {
                std::cout << prefix << ": left out of the library by signoff/pending, not judged\n";
                skipped_cells.insert(key);
                continue;
            }
            judged_cells.insert(key);
            try {
                driver::CellEvidence evidence;
                evidence.key = key;
                evidence.arcs = driver::timing_stages(liberty::read_file(folder / (cell + ".lib")));
                evidence.rows = driver::read_report(folder / (cell + ".drivers"));
                for (const auto& [name, reason] : stages)
                    if (name.rfind(key + "/", 0) == 0)
                        evidence.pending[name.substr(key.size() + 1)] = reason;

                // the library's timing groups, whose stages must read
                if (library) {
                    const liberty::Group* written = library->child("cell", cell);
                    if (!written)
                        throw std::runtime_error("not in the written library " + library_file.string());
                    liberty::StageReading reading;
                    reading.source = library_file.string();
                    liberty::read_stages(*written, *header, job.corner.voltage, reading);
                    evidence.library = driver::timing_stages(*written);
                }

                for (const driver::ArcVerdict& verdict : driver::judge_cell(evidence)) {
                    print(prefix, verdict);
                    ++judged;
                    failures += verdict.ok() ? 0 : 1;
                }
            } catch (const std::exception& error) {
                std::cout << prefix << ": FAIL: " << error.what() << "\n";
                ++failures;
            }
        }
    }

    // rows for judged corners whose cell has no characterisation
    for (const auto& [name, reason] : stages) {
        std::size_t cell_end = name.rfind('/');
        std::size_t job_end = name.rfind('/', cell_end - 1);
        std::string cell_key = name.substr(0, cell_end);
        if (!judged_jobs.count(name.substr(0, job_end)) || judged_cells.count(cell_key) || skipped_cells.count(cell_key))
            continue;
        std::cout << "epoxy:driver:" << name << ": FAIL; stale row: no characterised cell " << cell_key << "\n";
        ++failures;
    }

    bool pass = failures == 0 && judged > 0;
    std::cout << "check-drivers: " << judged << " arcs judged, " << failures << " failures: "
              << (pass ? "PASS" : judged == 0 ? "FAIL, nothing judged" : "FAIL") << std::endl;
    return pass ? 0 : 1;
}

}
