// boundary subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/pins.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// the pin that the options name
boundary::PinCase pin_from_options(const Context& context)
{
    auto text = [&](const char* key) {
        return context.values.count(key) ? context.values[key].as<std::string>() : std::string();
    };
    for (const char* key : {"spef", "victim", "driver", "receiver"})
        if (text(key).empty())
            throw std::runtime_error(std::string("boundary needs --") + key + " (or a case file)");
    if (context.kits.size() != 1)
        throw std::runtime_error("boundary needs one --kit (or a case file)");

    boundary::PinCase pin;
    pin.source = "options";
    pin.kit = context.kits.front();
    pin.spef = text("spef");
    pin.victim = text("victim");
    pin.name = text("run").empty() ? pin.victim : text("run");
    pin.driver = boundary::parse_cell_pin(text("driver"));
    pin.receiver = boundary::parse_cell_pin(text("receiver"));
    if (!text("aggressor-driver").empty())
        pin.aggressor_driver = boundary::parse_cell_pin(text("aggressor-driver"));
    if (!text("aggressor-receiver").empty())
        pin.aggressor_receiver = boundary::parse_cell_pin(text("aggressor-receiver"));
    pin.slew = context.values["slew"].as<double>() * 1e-12;
    pin.load = context.values["load"].as<double>() * 1e-15;
    pin.views = split_list(context.values["views"].as<std::string>());
    boundary::check_case(pin);
    return pin;
}

}

options::options_description boundary_options()
{
    options::options_description described("boundary [CASES.toml]");
    described.add_options()("spef", options::value<std::string>(), "SPEF of the route")(
        "victim", options::value<std::string>(), "victim net, a *D_NET of the SPEF")(
        "driver", options::value<std::string>(), "victim driver cell, CELL or CELL:PIN (inv_2)")(
        "receiver", options::value<std::string>(), "victim receiver, CELL:PIN (nand2_4:A)")(
        "slew", options::value<double>()->default_value(100), "library slew of every input ramp, ps")(
        "load", options::value<double>()->default_value(5), "load at every receiver output, fF")(
        "aggressor-driver", options::value<std::string>(), "aggressor driver (default: the victim's)")(
        "aggressor-receiver", options::value<std::string>(), "aggressor receiver (default: the victim's)")(
        "views", options::value<std::string>()->default_value("model,reference"), "views: model, reference")(
        "run", options::value<std::string>(), "run name of the report (default: the case file's or the victim's)")(
        "folder", options::value<std::string>(), "working folder (default build/boundary/RUN)");
    return described;
}

int boundary_command(const Context& context)
{
    // read the pins
    std::vector<boundary::PinCase> pins;
    std::string run;
    if (context.subject) {
        for (const char* key : {"spef", "victim", "driver", "receiver", "aggressor-driver", "aggressor-receiver"})
            if (context.values.count(key))
                throw std::runtime_error(std::string("boundary takes --") + key + " or a case file, not both");
        fs::path file = *context.subject;
        pins = boundary::read_cases(file);
        run = file.stem().string();
    } else {
        pins.push_back(pin_from_options(context));
        run = pins.front().name;
    }
    if (context.values.count("run"))
        run = context.values["run"].as<std::string>();

    // each pin at its own corner, else at the command's
    std::vector<boundary::PinJob> jobs;
    for (const boundary::PinCase& pin : pins) {
        if (!pin.corner.empty()) {
            jobs.push_back({pin, kit::corner(pin.corner)});
            continue;
        }
        for (const std::string& corner : context.corners)
            jobs.push_back({pin, kit::corner(corner)});
    }

    boundary::PinSettings settings;
    settings.build = context.build;
    settings.pending = spice::project_root() / "signoff" / "pending";
    settings.folder = context.values.count("folder") ? fs::path(context.values["folder"].as<std::string>())
                                                     : context.build / "boundary" / run;
    settings.folder = fs::absolute(settings.folder);
    settings.workers = context.workers > 0 ? context.workers : spice::default_workers();
    std::cout << "boundary: " << jobs.size() << " pins and corners of run " << run << ", " << settings.workers
              << " workers, in " << settings.folder.string() << std::endl;

    std::vector<boundary::PinRun> runs = boundary::run_pins(jobs, settings, std::cout);

    // write the report
    const fs::path report = context.build / "report";
    write_all(report / (run + ".csv"), boundary::report_csv(boundary::report_rows(runs)));
    write_all(report / (run + ".md"), boundary::report_markdown(run, runs));
    std::cout << "boundary: wrote " << (report / (run + ".md")).string() << " and " << (report / (run + ".csv")).string()
              << std::endl;

    int failed = 0;
    for (const boundary::PinRun& pin : runs) {
        bool bad = !pin.failure.empty();
        for (const boundary::ViewResult& view : pin.views) {
            bad = bad || !view.failure.empty();
            for (const boundary::CaseResult& entry : view.cases)
                bad = bad || !entry.failure.empty();
        }
        failed += bad;
    }
    if (failed)
        std::cout << "boundary: " << failed << " of " << runs.size() << " pins and corners failed; the report says why"
                  << std::endl;
    return failed ? 1 : 0;
}

}
