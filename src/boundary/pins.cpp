// Runs of boundary pins
#include "boundary/pins.hpp"

#include <chrono>
#include <functional>
#include <map>
#include <memory>
#include <mutex>

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "wire/spef.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

std::vector<PinRun> run_pins(const std::vector<PinJob>& jobs, const PinSettings& settings, std::ostream& progress)
{
    std::mutex lock;
    auto say = [&](const std::string& line) {
        std::lock_guard<std::mutex> guard(lock);
        progress << "boundary: " << line << std::endl;
    };

    // read each kit's library once a corner
    std::map<std::pair<std::string, std::string>, std::unique_ptr<KitCorner>> kits;
    std::vector<PinRun> runs(jobs.size());
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const PinJob& job = jobs[index];
        PinRun& run = runs[index];
        run.pin = job.pin;
        run.kit = job.pin.kit;
        run.corner = job.corner.name;
        run.vdd = job.corner.voltage;
        auto key = std::make_pair(job.pin.kit, job.corner.name);
        if (kits.count(key))
            continue;
        try {
            say("reading the " + job.pin.kit + " library at " + job.corner.name);
            kits[key] = std::make_unique<KitCorner>(read_kit_corner(job.pin.kit, job.corner));
        } catch (const std::exception& error) {
            kits[key] = nullptr;
            run.failure = error.what();
        }
    }

    spice::Pool pool(settings.workers);
    std::vector<std::function<void()>> tasks;
    for (std::size_t index = 0; index < jobs.size(); ++index)
        tasks.push_back([&, index] {
            const PinJob& job = jobs[index];
            PinRun& run = runs[index];
            const std::string label = job.pin.name + " " + job.pin.kit + " " + job.corner.name;
            const KitCorner* kit = kits.at({job.pin.kit, job.corner.name}).get();
            if (!kit) {
                if (run.failure.empty())
                    run.failure = "the kit's library at " + job.corner.name + " could not be read";
                say(label + ": failed: " + run.failure);
                return;
            }

            // read the network and the cells
            PinSetup setup;
            try {
                setup.pin = job.pin;
                setup.kit = kit;
                setup.network = pin_network(wire::read_spef(job.pin.spef), job.pin.victim, job.pin.spef.string());
                setup.cells = pin_cells(*kit, job.pin, settings.build, settings.pending);
            } catch (const std::exception& error) {
                run.failure = error.what();
                say(label + ": failed: " + run.failure);
                return;
            }
            for (const PinCell* cell : setup.cells.all())
                if (!cell->left_out.empty())
                    run.marks.push_back(cell->role + " " + cell->short_name + ": " + cell->left_out);
            say(label + ": victim " + job.pin.victim + " with " + std::to_string(setup.network.nets.size() - 1)
                + " aggressors and " + std::to_string(setup.network.victim().sinks.size()) + " sinks, "
                + spice::short_number(pin_coupling(setup.network) * 1e15) + " fF of coupling");

            // run the views asked for
            for (const std::string& name : job.pin.views) {
                if (name == "model") {
                    ViewResult view = model_view(setup);
                    say(label + ": model view, 8 cases in " + spice::short_number(view.seconds) + " s, "
                        + std::to_string(view.steps) + " steps" + (view.failure.empty() ? "" : ", failed: " + view.failure));
                    run.views.push_back(std::move(view));
                } else if (name == "reference") {
                    std::string models, netlists;
                    try {
                        models = settings.signoff_header.empty() ? own_models(setup, settings.build)
                                                                 : ".include \"" + settings.signoff_header + "\"";
                        netlists = own_netlists(setup);
                    } catch (const std::exception& error) {
                        ViewResult view;
                        view.view = "reference";
                        view.failure = error.what();
                        run.views.push_back(view);
                        continue;
                    }
                    const fs::path folder = settings.folder / (job.pin.name + "__" + job.pin.kit + "__" + job.corner.name);
                    ViewResult view = reference_view(setup, pool, folder, models, netlists);
                    say(label + ": reference view, 8 cases in " + spice::short_number(view.seconds) + " core-s"
                        + (view.failure.empty() ? "" : ", failed: " + view.failure));
                    run.views.push_back(std::move(view));
                }
            }
        });
    spice::run_tasks(tasks, settings.workers);
    return runs;
}

}
