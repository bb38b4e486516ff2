// bench-drivers subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/bench_drivers.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// the arc A to Y of each cell and its pin A, from the cell groups that characterisation wrote
std::vector<boundary::DriverCell> read_driver_cells(const BenchCorner& bench, const std::vector<std::string>& cells,
                                                    const fs::path& build)
{
    std::vector<boundary::DriverCell> found;
    for (const std::string& cell : cells) {
        const fs::path path = build / "char" / bench.kit->name / bench.corner.name
                              / (full_name(*bench.kit, cell) + ".lib");
        if (!fs::exists(path))
            throw std::runtime_error("no characterised cell group " + path.string());
        found.push_back(boundary::driver_cell(liberty::read_file(path), bench.header, bench.vdd, "A", "Y", "A"));
    }
    return found;
}

}

options::options_description bench_drivers_options()
{
    options::options_description described("bench-drivers");
    described.add_options()("routes", options::value<std::string>(), "route cases (default tests/cases/routes)")(
        "folder", options::value<std::string>(),
        "working folder (default $SIGNOFF_DIR, else build/bench-drivers/KIT/CORNER)");
    return described;
}

int bench_drivers_command(const Context& context)
{
    const BenchCorner bench = bench_corner(context, "bench-drivers");

    boundary::DriverBenchSettings settings;
    settings.thresholds = solver::thresholds_from_header(bench.header, bench.vdd);
    settings.slow_slew = bench.header.default_max_transition * bench.header.seconds_per_time_unit;
    settings.routes = context.values.count("routes") ? fs::path(context.values["routes"].as<std::string>())
                                                     : spice::project_root() / "tests" / "cases" / "routes";
    std::string folder = context.values.count("folder") ? context.values["folder"].as<std::string>()
                                                        : environment("SIGNOFF_DIR");
    settings.folder = folder.empty() ? context.build / "bench-drivers" / bench.kit->name / bench.corner.name
                                     : fs::path(folder);
    settings.workers = context.workers > 0 ? context.workers : spice::default_workers();
    settings.cells = read_driver_cells(bench, context.cells, context.build);

    std::cout << "bench-drivers: " << bench.kit->name << " at " << bench.corner.name << ", vdd " << bench.vdd
              << " V, thresholds " << settings.thresholds.slew_lower_pct << "/" << settings.thresholds.delay_pct << "/"
              << settings.thresholds.slew_upper_pct << "%, slew derate " << settings.thresholds.slew_derate
              << ", slew " << settings.slew * 1e12 << " ps, slow aggressor slew " << settings.slow_slew * 1e12
              << " ps, in " << settings.folder.string() << std::endl;
    for (const boundary::DriverCell& cell : settings.cells)
        std::cout << "bench-drivers: " << cell.stage.name() << ", table resistance "
                  << liberty::table_resistance(cell.stage, true) << " ohm rising, "
                  << liberty::table_resistance(cell.stage, false) << " ohm falling, receiver pin "
                  << cell.receiver_cap * 1e15 << " fF" << std::endl;

    boundary::DriverBenchResult result = boundary::run_driver_bench(settings, std::cout);
    if (!result.comparisons.empty()) {
        boundary::write_comparisons(result.comparisons, settings.folder / "comparisons.csv");
        std::cout << "bench-drivers: wrote every comparison to " << (settings.folder / "comparisons.csv").string()
                  << std::endl;
    }
    boundary::print_driver_bench(result, std::cout);
    return result.failures.empty() ? 0 : 1;
}

}
