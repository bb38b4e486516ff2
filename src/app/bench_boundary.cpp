// bench-boundary subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/pins.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;

namespace epoxy::app {

options::options_description bench_boundary_options()
{
    options::options_description described("bench-boundary");
    described.add_options()("cases", options::value<std::string>(),
                            "boundary case file (default tests/cases/boundary/KIT.toml)")(
        "folder", options::value<std::string>(),
        "working folder (default $SIGNOFF_DIR, else build/bench-boundary/KIT/CORNER)");
    return described;
}

int bench_boundary_command(const Context& context)
{
    const BenchCorner bench = bench_corner(context, "bench-boundary");
    const fs::path cases = context.values.count("cases")
                               ? fs::path(context.values["cases"].as<std::string>())
                               : spice::project_root() / "tests" / "cases" / "boundary" / (bench.kit->name + ".toml");

    // every pin of the file at the bench's corner
    std::vector<boundary::PinJob> jobs;
    for (const boundary::PinCase& pin : boundary::read_cases(cases)) {
        if (pin.kit != bench.kit->name)
            throw std::runtime_error(pin.source + ": pin " + pin.name + " is of kit " + pin.kit + ", not "
                                     + bench.kit->name);
        if (!pin.corner.empty())
            throw std::runtime_error(pin.source + ": pin " + pin.name + " names a corner; the bench runs every pin "
                                     "at the corner it is given");
        jobs.push_back({pin, bench.corner});
    }
    if (bench.vdd != bench.corner.voltage)
        throw std::runtime_error("bench-boundary runs at the corner's own supply, not at SIGNOFF_VDD "
                                 + std::to_string(bench.vdd));

    boundary::PinSettings settings;
    settings.build = context.build;
    settings.pending = spice::project_root() / "signoff" / "pending";
    std::string folder = context.values.count("folder") ? context.values["folder"].as<std::string>()
                                                        : environment("SIGNOFF_DIR");
    settings.folder = fs::absolute(folder.empty() ? context.build / "bench-boundary" / bench.kit->name / bench.corner.name
                                                  : fs::path(folder));
    settings.workers = context.workers > 0 ? context.workers : spice::default_workers();
    settings.signoff_header = environment("SIGNOFF_HEADER");
    std::cout << "bench-boundary: " << jobs.size() << " pins of " << cases.string() << " at " << bench.corner.name
              << ", models "
              << (settings.signoff_header.empty() ? "cut from the kit's combined library" : settings.signoff_header)
              << ", in " << settings.folder.string() << std::endl;

    std::vector<boundary::PinRun> runs = boundary::run_pins(jobs, settings, std::cout);
    write_all(settings.folder / "boundary.csv", boundary::report_csv(boundary::report_rows(runs)));
    write_all(settings.folder / "boundary.md", boundary::report_markdown(bench.kit->name + " " + bench.corner.name, runs));
    std::cout << "bench-boundary: wrote " << (settings.folder / "boundary.md").string() << std::endl;

    boundary::BenchFigures figures = boundary::bench_figures(runs);
    boundary::print_bench_figures(figures, std::cout);
    return figures.failures.empty() ? 0 : 1;
}

}
