// bench-linear subcommand
#include <cstdlib>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/bench_linear.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;

namespace epoxy::app {

options::options_description bench_linear_options()
{
    options::options_description described("bench-linear");
    described.add_options()("routes", options::value<std::string>(), "route cases (default tests/cases/routes)")(
        "folder", options::value<std::string>(), "working folder (default $SIGNOFF_DIR, else build/bench-linear/KIT/CORNER)");
    return described;
}

int bench_linear_command(const Context& context)
{
    const BenchCorner bench = bench_corner(context, "bench-linear");
    const kit::Kit& kit = *bench.kit;
    const kit::Corner& corner = bench.corner;
    const double vdd = bench.vdd;
    const kit::Header& header = bench.header;

    boundary::LinearBenchSettings settings;
    settings.thresholds = solver::thresholds_from_header(header, vdd);
    settings.slow_slew = header.default_max_transition * header.seconds_per_time_unit;
    settings.routes = context.values.count("routes") ? fs::path(context.values["routes"].as<std::string>())
                                                     : spice::project_root() / "tests" / "cases" / "routes";
    std::string folder = context.values.count("folder") ? context.values["folder"].as<std::string>()
                                                        : environment("SIGNOFF_DIR");
    settings.folder = folder.empty() ? context.build / "bench-linear" / kit.name / corner.name : fs::path(folder);
    settings.workers = context.workers > 0 ? context.workers : spice::default_workers();

    std::cout << "bench-linear: " << kit.name << " at " << corner.name << ", vdd " << vdd << " V, thresholds "
              << settings.thresholds.slew_lower_pct << "/" << settings.thresholds.delay_pct << "/"
              << settings.thresholds.slew_upper_pct << "%, slew derate " << settings.thresholds.slew_derate
              << ", slow aggressor slew " << settings.slow_slew * 1e12 << " ps, in " << settings.folder.string()
              << std::endl;

    boundary::LinearBenchResult result = boundary::run_linear_bench(settings, std::cout);
    if (!result.comparisons.empty()) {
        boundary::write_comparisons(result.comparisons, settings.folder / "comparisons.csv");
        std::cout << "bench-linear: wrote every comparison to " << (settings.folder / "comparisons.csv").string()
                  << std::endl;
    }
    boundary::print_linear_bench(result, std::cout);
    return result.failures.empty() ? 0 : 1;
}

}
