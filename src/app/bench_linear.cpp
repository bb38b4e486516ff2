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

namespace {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

double parse_supply(const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !(value > 0))
        throw std::runtime_error("SIGNOFF_VDD '" + text + "' is not a supply in volts");
    return value;
}

}

options::options_description bench_linear_options()
{
    options::options_description described("bench-linear");
    described.add_options()("routes", options::value<std::string>(), "route cases (default tests/cases/routes)")(
        "folder", options::value<std::string>(), "working folder (default $SIGNOFF_DIR, else build/bench-linear/KIT/CORNER)");
    return described;
}

int bench_linear_command(const Context& context)
{
    // pick kit, corner and supply
    if (context.kits.size() != 1)
        throw std::runtime_error("bench-linear needs one --kit");
    std::string corner_name = environment("SIGNOFF_CORNER");
    if (corner_name.empty()) {
        if (context.corners.size() != 1)
            throw std::runtime_error("bench-linear needs one --corner when SIGNOFF_CORNER is not set");
        corner_name = context.corners.front();
    }
    const kit::Kit& kit = kit::kit(context.kits.front());
    const kit::Corner& corner = kit::corner(corner_name);
    std::string supply = environment("SIGNOFF_VDD");
    double vdd = supply.empty() ? corner.voltage : parse_supply(supply);

    // read the kit header
    const fs::path liberty = kit.liberty(corner);
    kit::Header header = kit::read_header(liberty::read_file(liberty));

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
