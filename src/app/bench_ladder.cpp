// bench-ladder subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/bench_ladder.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;

namespace epoxy::app {

options::options_description bench_ladder_options()
{
    options::options_description described("bench-ladder");
    described.add_options()("routes", options::value<std::string>(), "route cases (default tests/cases/routes)")(
        "folder", options::value<std::string>(),
        "working folder (default $SIGNOFF_DIR, else build/bench-ladder/KIT/CORNER)");
    return described;
}

int bench_ladder_command(const Context& context)
{
    const BenchCorner bench = bench_corner(context, "bench-ladder");
    const kit::Kit& kit = *bench.kit;
    const kit::Corner& corner = bench.corner;

    // read the driver stage and receiver pin that characterisation wrote
    const fs::path cell = context.build / "char" / kit.name / corner.name / (full_name(kit, "nand2_4") + ".lib");
    const boundary::LadderDriver driver = boundary::read_ladder_driver(cell, bench.header, bench.vdd, "A", "Y", "A");

    boundary::LadderBenchSettings settings;
    settings.thresholds = solver::thresholds_from_header(bench.header, bench.vdd);
    settings.root = spice::project_root();
    settings.binary = "build/bin/epoxy-seam";
    settings.routes = context.values.count("routes") ? fs::path(context.values["routes"].as<std::string>())
                                                     : settings.root / "tests" / "cases" / "routes";
    std::string folder = context.values.count("folder") ? context.values["folder"].as<std::string>()
                                                        : environment("SIGNOFF_DIR");
    settings.folder = folder.empty() ? context.build / "bench-ladder" / kit.name / corner.name : fs::path(folder);
    settings.folder = fs::absolute(settings.folder);
    settings.workers = context.workers > 0 ? context.workers : spice::default_workers();

    std::cout << "bench-ladder: " << kit.name << " at " << corner.name << ", vdd " << bench.vdd << " V, driver "
              << driver.stage.name() << " from " << cell.string() << ", receiver pin A "
              << driver.receiver_farads * 1e15 << " fF, library slew " << settings.slew * 1e12 << " ps, "
              << settings.ladder_segments << " L segments against " << settings.fine_segments << " pi sections, in "
              << settings.folder.string() << std::endl;

    boundary::LadderBenchResult result = boundary::run_ladder_bench(settings, driver, std::cout);
    if (!result.comparisons.empty()) {
        boundary::write_comparisons(result.comparisons, settings.folder / "comparisons.csv");
        std::cout << "bench-ladder: wrote every comparison to " << (settings.folder / "comparisons.csv").string()
                  << std::endl;
    }
    boundary::print_ladder_bench(result, std::cout);
    return result.failures.empty() && !result.comparisons.empty() ? 0 : 1;
}

}
