// check-boundary subcommand
#include <cstdio>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/case.hpp"
#include "boundary/receiver_check.hpp"
#include "boundary/views.hpp"
#include "kit/models.hpp"
#include "kit/pending.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "wire/spef.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// the two runs of one case may differ by no more than ngspice's own tolerances
constexpr double second_simulation_bound = 0.01;

const char* const light_load_row = "epoxy:test:receiver_light_load";

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
    return text;
}

double relative_share(const boundary::CheckFigure& figure)
{
    return std::fabs(figure.ours - figure.other) / std::fabs(figure.other) / second_simulation_bound;
}

// prints every figure and the worst; returns false when the worst share is past 1 or not a number
bool judge(const std::string& label, const std::vector<boundary::CheckFigure>& figures,
           double (*share)(const boundary::CheckFigure&), const std::string& bound, const char* missed = "FAIL")
{
    for (const boundary::CheckFigure& figure : figures)
        std::cout << "check-boundary: " << label << ", " << figure.name << ": " << picoseconds(figure.ours)
                  << " against " << picoseconds(figure.other) << ", share " << share(figure) << std::endl;
    const boundary::CheckFigure& worst = figures[boundary::worst_check(figures, share)];
    const double found = share(worst);
    const bool passed = found <= 1;
    std::cout << "check-boundary: " << label << ": " << (passed ? "pass" : missed) << ", worst " << worst.name
              << " at share " << found << " of " << bound << std::endl;
    return passed;
}

}

int check_boundary_command(const Context& context)
{
    const fs::path root = spice::project_root();
    const fs::path pending = root / "signoff" / "pending";
    const int workers = context.workers > 0 ? context.workers : spice::default_workers();
    spice::Pool pool(workers);
    int failed = 0;
    int light_misses = 0;

    for (const Job& job : jobs_for(context)) {
        const boundary::KitCorner kit = boundary::read_kit_corner(job.kit->name, job.corner);
        const fs::path folder = context.build / "check-boundary" / job.kit->name / job.corner.name;

        // each receiver stage against the transistor receiver at the driver check's point off the
        // grid, and at the light load of a boundary pin, whose miss is listed
        for (const char* name : {"inv_2", "nand2_4"})
            for (bool light : {false, true}) {
                const std::string label = job.kit->name + " " + job.corner.name + " receiver " + name + " A"
                                          + (light ? " at a light load" : "");
                try {
                    boundary::PinCell receiver =
                        boundary::pin_cell(kit, {name, "A"}, "receiver", context.build, pending);
                    const fs::path group =
                        context.build / "char" / job.kit->name / job.corner.name / (receiver.name + ".lib");
                    boundary::ReceiverPoint point =
                        boundary::receiver_point(group, "A", "Y", kit.header, light ? 5e-15 : 0);
                    const fs::path models =
                        kit::cell_models(context.build / "models", job.corner.process, receiver.netlist);
                    std::string lines = kit::models_line(models, job.corner.process) + "\n.temp "
                                        + spice::number(job.corner.temperature);
                    boundary::ReceiverCheck check = boundary::check_receiver(
                        kit, receiver, point, root / "tests" / "cases" / "boundary" / "short_line.spef", pool,
                        folder / ("receiver_" + std::string(name) + (light ? "_light" : "")), lines);
                    if (!check.failure.empty())
                        throw std::runtime_error(check.failure);
                    std::cout << "check-boundary: " << label << " through a 100 um line, slew "
                              << picoseconds(point.slew) << ", load " << point.load * 1e15 << " fF" << std::endl;
                    bool passed =
                        judge(label, check.figures, boundary::stage_share, "5% or 2 ps", light ? "miss" : "FAIL");
                    if (!light) {
                        failed += !passed;
                        continue;
                    }
                    light_misses += !passed;
                } catch (const std::exception& error) {
                    std::cout << "check-boundary: " << label << ": FAIL: " << error.what() << std::endl;
                    ++failed;
                }
            }

        // one pin's reference delays against a deck of each case alone
        const std::string label = job.kit->name + " " + job.corner.name + " met3_100_two reference";
        try {
            std::vector<boundary::PinCase> pins =
                boundary::read_cases(root / "tests" / "cases" / "boundary" / (job.kit->name + ".toml"));
            const boundary::PinCase* pin = nullptr;
            for (const boundary::PinCase& candidate : pins)
                if (candidate.name == "met3_100_two")
                    pin = &candidate;
            if (!pin)
                throw std::runtime_error("the case file has no pin met3_100_two");
            boundary::PinSetup setup;
            setup.pin = *pin;
            setup.kit = &kit;
            setup.network = boundary::pin_network(wire::read_spef(pin->spef), pin->victim, pin->spef.string());
            setup.cells = boundary::pin_cells(kit, *pin, context.build, pending);
            const std::string models = boundary::own_models(setup, context.build);
            const std::string netlists = boundary::own_netlists(setup);
            boundary::ViewResult reference =
                boundary::reference_view(setup, pool, folder / "reference", models, netlists);
            if (!reference.failure.empty())
                throw std::runtime_error("reference view: " + reference.failure);

            std::vector<boundary::CheckFigure> figures;
            boundary::SpiceNetwork network = boundary::convert_spef(pin->spef, folder / "single" / "network");
            for (const char* name : {"quiet_rise", "opposite_fall"}) {
                const boundary::BoundaryCase& entry = boundary::boundary_case(name);
                std::string deck = boundary::single_case_deck(setup, network, entry, models, netlists);
                spice::RunResult run = pool.run(folder / "single" / name, deck, 1);
                if (run.exit_code != 0)
                    throw std::runtime_error(std::string(name) + ": ngspice exited with " + std::to_string(run.exit_code)
                                             + spice::first_error(run.output));
                boundary::check_clean_run(run.output);
                const auto values = spice::measurements(run.output);
                const boundary::CaseResult* result = nullptr;
                for (const boundary::CaseResult& candidate : reference.cases)
                    if (candidate.name == name)
                        result = &candidate;
                if (!result || !result->failure.empty() || result->sinks.empty())
                    throw std::runtime_error(std::string(name) + ": the reference view has no figures"
                                             + (result ? " (" + result->failure + ")" : std::string()));
                figures.push_back({std::string(name) + " delay to the receiver output", result->sinks.front().delay_out,
                                   spice::require(values, "singledelay", run.output)});
                figures.push_back({std::string(name) + " receiver output slew", result->sinks.front().slew_out,
                                   spice::require(values, "singleslew", run.output)});
            }
            failed += !judge(label, figures, relative_share, "1%");
        } catch (const std::exception& error) {
            std::cout << "check-boundary: " << label << ": FAIL: " << error.what() << std::endl;
            ++failed;
        }
    }

    // the light-load misses stand on signoff/pending as one row, which must go once none misses
    const bool listed = kit::listed_row(pending, light_load_row);
    if (light_misses && listed)
        std::cout << "check-boundary: " << light_misses << " receivers miss at a light load, listed in signoff/pending as "
                  << light_load_row << std::endl;
    if (light_misses && !listed) {
        std::cout << "check-boundary: " << light_misses << " receivers miss at a light load and signoff/pending has no row "
                  << light_load_row << std::endl;
        ++failed;
    }
    if (!light_misses && listed) {
        std::cout << "check-boundary: signoff/pending lists " << light_load_row << " but no receiver misses at a light load"
                  << std::endl;
        ++failed;
    }

    if (failed) {
        std::cout << "check-boundary: " << failed << " checks failed" << std::endl;
        return 1;
    }
    std::cout << "check-boundary: every check passed" << std::endl;
    return 0;
}

}
