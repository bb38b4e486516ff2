// Driver stages of a characterised cell
#include "driver/stages.hpp"

#include <chrono>
#include <cmath>
#include <iostream>
#include <mutex>

#include "driver/measure.hpp"
#include "driver/unseen.hpp"
#include "spice/deck.hpp"

namespace epoxy::driver {

using characterise::Arc;
using characterise::ArcTables;
using characterise::Setup;

namespace {

std::mutex print_lock;

void report(const Setup& setup, const std::string& text)
{
    std::lock_guard<std::mutex> guard(print_lock);
    std::cout << setup.kit->name << " " << setup.corner.name << " " << setup.cell.name << ": " << text << std::endl;
}

}

std::vector<ReportRow> add_stages(spice::Pool& pool, const Setup& setup, std::vector<ArcTables>& arcs,
                                  const std::filesystem::path& folder)
{
    using clock = std::chrono::steady_clock;
    auto seconds_since = [](clock::time_point start) {
        return spice::short_number(std::chrono::duration<double>(clock::now() - start).count());
    };
    std::vector<ReportRow> rows(arcs.size());
    std::vector<Arc> plain;
    for (const ArcTables& tables : arcs)
        plain.push_back(tables.arc);

    for (std::size_t k = 0; k < arcs.size(); ++k)
        rows[k] = {arcs[k].arc.related_pin, arcs[k].arc.output_pin, Outcome::failed, std::nan(""), "", 0};
    try {
        auto started = clock::now();
        auto measured = measure_stages(pool, setup, plain, folder / "stages");
        std::string measuring = seconds_since(started);

        // check the measured ones in one deck
        std::vector<ArcTables> checked;
        std::vector<liberty::Stage> stages;
        std::vector<std::size_t> indices;
        for (std::size_t k = 0; k < arcs.size(); ++k) {
            if (measured[k].stage) {
                checked.push_back(arcs[k]);
                stages.push_back(*measured[k].stage);
                indices.push_back(k);
            } else {
                rows[k].detail = measured[k].reason;
            }
        }
        started = clock::now();
        if (!checked.empty()) {
            auto verdicts = check_stages(pool, setup, checked, stages, folder / "stage_check");
            for (std::size_t m = 0; m < indices.size(); ++m) {
                rows[indices[m]] = verdicts.at(m);
                if (verdicts[m].outcome == Outcome::pass)
                    arcs[indices[m]].stage = stages[m];
            }
        }
        report(setup, "driver stages measured in " + measuring + " s, checked in " + seconds_since(started) +
                          " s, waits for a free ngspice worker included");
    } catch (const std::exception& error) {
        for (std::size_t k = 0; k < arcs.size(); ++k)
            if (rows[k].detail.empty())
                rows[k].detail = setup.cell.name + " " + arcs[k].arc.related_pin + " to " + arcs[k].arc.output_pin + ": "
                                 + error.what();
    }

    // give the stages left out their reason
    for (std::size_t k = 0; k < arcs.size(); ++k)
        if (!arcs[k].stage)
            arcs[k].stage_reason = outcome_name(rows[k].outcome) + ", share " + spice::short_number(rows[k].share) + ": "
                                   + rows[k].detail;
    return rows;
}

}
