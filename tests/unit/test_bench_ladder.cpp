// Ladder bench tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bench_fixtures.hpp"
#include "boundary/bench_ladder.hpp"
#include "kit/header.hpp"
#include "kit_library.hpp"
#include "liberty/ccsn.hpp"
#include "spice/deck.hpp"
#include "synthetic_stage.hpp"
#include "wire/route.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

using test::plain;
using test::failure;

constexpr double vdd = 1.8;

LadderDriver linear_driver()
{
    LadderDriver driver;
    driver.stage = test::linear_stage(vdd, 800, 1e-15, 1.5e-15, 3e-15);
    driver.receiver_farads = 9.4e-15;
    return driver;
}

fs::path scratch(const std::string& name)
{
    fs::path folder = test::scratch_folder("epoxy-bench-ladder-", name);
    fs::create_directories(folder);
    return folder;
}

const LadderCase& case_named(const std::string& name)
{
    for (const LadderCase& which : ladder_cases())
        if (which.name == name)
            return which;
    throw std::out_of_range(name);
}

Comparison with_share(const std::string& route, const std::string& case_name, double share)
{
    Comparison comparison;
    comparison.route = route;
    comparison.segment = "L";
    comparison.segments = 50;
    comparison.method = "trap";
    comparison.case_name = case_name;
    comparison.share = share;
    return comparison;
}

const kit::Header& hd_header()
{
    static const kit::Header header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    return header;
}

}

TEST(BenchLadderCases, InputRampsOfEveryCase)
{
    std::cout << "input ramps of an inverting stage on three lines, victim in the middle" << std::endl;
    const LadderDriver driver = linear_driver();
    const std::vector<std::string> nets = {"aggressor1", "victim", "aggressor2"};
    const std::map<std::string, std::string> receivers = {
        {"aggressor1", "r_aggressor1:A"}, {"victim", "r_victim:A"}, {"aggressor2", "r_aggressor2:A"}};
    const double duration = solver::ramp_duration(100e-12, plain());

    // victim input from, to; aggressor input from, to
    const std::map<std::string, std::vector<double>> expected = {
        {"quiet rise", {vdd, 0, vdd, vdd}},    {"quiet fall", {0, vdd, 0, 0}},
        {"same rise", {vdd, 0, vdd, 0}},       {"same fall", {0, vdd, 0, vdd}},
        {"opposite rise", {vdd, 0, 0, vdd}},   {"opposite fall", {0, vdd, vdd, 0}},
        {"glitch rise", {vdd, vdd, vdd, 0}},   {"glitch fall", {0, 0, 0, vdd}}};
    ASSERT_EQ(ladder_cases().size(), expected.size());
    for (const LadderCase& which : ladder_cases()) {
        const std::vector<double>& levels = expected.at(which.name);
        const solver::Stimulus stimulus = table_stimulus(nets, receivers, "victim", which, driver, 100e-12, plain());
        EXPECT_TRUE(stimulus.drives.empty());
        ASSERT_EQ(stimulus.tables.size(), 3u);
        for (const solver::TableDrive& table : stimulus.tables) {
            const bool victim = table.net == "victim";
            EXPECT_EQ(table.stage, &driver.stage);
            EXPECT_DOUBLE_EQ(table.input.from, levels[victim ? 0 : 2]) << which.name << " " << table.net;
            EXPECT_DOUBLE_EQ(table.input.to, levels[victim ? 1 : 3]) << which.name << " " << table.net;
            EXPECT_DOUBLE_EQ(table.input.start, 0);
            EXPECT_DOUBLE_EQ(table.input.duration, duration);
        }
        ASSERT_EQ(stimulus.loads.size(), 3u);
        for (const auto& [net, node] : receivers)
            EXPECT_DOUBLE_EQ(stimulus.loads.at(node), 9.4e-15);
    }

    std::cout << "a net without a receiver and a victim that is not a net fail by name" << std::endl;
    std::map<std::string, std::string> short_of = receivers;
    short_of.erase("aggressor2");
    EXPECT_NE(failure([&] { table_stimulus(nets, short_of, "victim", ladder_cases().front(), driver, 100e-12, plain()); })
                  .find("net aggressor2"),
              std::string::npos);
    EXPECT_NE(failure([&] { table_stimulus(nets, receivers, "nobody", ladder_cases().front(), driver, 100e-12, plain()); })
                  .find("victim nobody"),
              std::string::npos);
}

TEST(BenchLadderCompare, TableDrivenNetsAtTheirReceiversJustInsideAndPastTheBound)
{
    std::cout << "victim delay 5% and glitch height 1% of VDD either side of the bound; quiet table nets "
                 "are held, not floating" << std::endl;
    const LadderDriver driver = linear_driver();
    const std::map<std::string, std::string> receivers = {{"victim", "r_victim:A"}, {"aggressor", "r_aggressor:A"}};
    const solver::Stimulus stimulus = table_stimulus({"victim", "aggressor"}, receivers, "victim",
                                                     case_named("quiet rise"), driver, 100e-12, plain());

    std::vector<ReferenceNet> reference(2);
    reference[0].net = "victim";
    reference[0].switching = true;
    reference[0].delay = 200e-12;
    reference[0].slew = 30e-12;
    reference[1].net = "aggressor";
    reference[1].initial = 0;
    reference[1].height = 0.1;
    reference[1].width = 150e-12;
    reference[1].final_level = 0;

    for (const double factor : {0.99, 1.01}) {
        solver::Result result;
        solver::NetResult victim;
        victim.net = "victim";
        victim.switching = true;
        victim.delay = 200e-12 * (1 + 0.05 * factor);
        victim.slew = 30e-12 + 2e-12 * factor;
        solver::NetResult aggressor;
        aggressor.net = "aggressor";
        aggressor.glitch_height = 0.1 - 0.01 * vdd * factor;
        aggressor.glitch_width = 150e-12;
        aggressor.final_level = 0.2;
        result.nets = {victim, aggressor};

        std::vector<Comparison> comparisons;
        WidthsLeftOut widths;
        Comparison base = with_share("hand", "quiet rise", NAN);
        compare_case(result, reference, wire::Spef{}, stimulus, vdd, base, comparisons, widths);
        ASSERT_EQ(comparisons.size(), 4u) << "delay, slew, height and width only";
        for (const Comparison& comparison : comparisons) {
            if (comparison.figure == Figure::Width)
                continue;
            EXPECT_NEAR(comparison.share, factor, 1e-9) << comparison.name();
            EXPECT_EQ(comparison.share > 1, factor > 1);
        }
    }
}

TEST(BenchLadderWorst, PicksTheLargestByRouteAndCaseInEitherOrder)
{
    std::vector<Comparison> list = {with_share("met2_1000_three", "same rise", 0.4),
                                    with_share("met2_1000_three", "opposite fall", 0.9),
                                    with_share("met2_1000_near_driver", "same rise", 0.7),
                                    with_share("met2_1000_near_driver", "glitch fall", 0.2)};
    for (int order = 0; order < 2; ++order) {
        std::cout << (order ? "reversed" : "given") << " order" << std::endl;
        const LadderWorst found = ladder_worst(list);
        EXPECT_DOUBLE_EQ(found.overall->share, 0.9);
        EXPECT_EQ(found.overall->case_name, "opposite fall");
        EXPECT_DOUBLE_EQ(found.by_route.at("met2_1000_three")->share, 0.9);
        EXPECT_DOUBLE_EQ(found.by_route.at("met2_1000_near_driver")->share, 0.7);
        EXPECT_DOUBLE_EQ(found.by_case.at("same rise")->share, 0.7);
        EXPECT_EQ(found.by_case.at("same rise")->route, "met2_1000_near_driver");
        EXPECT_DOUBLE_EQ(found.by_case.at("glitch fall")->share, 0.2);
        std::reverse(list.begin(), list.end());
    }

    std::cout << "an empty list and a share that is not a number fail" << std::endl;
    EXPECT_THROW(ladder_worst({}), std::runtime_error);
    list.push_back(with_share("met2_1000_three", "quiet rise", NAN));
    EXPECT_NE(failure([&] { ladder_worst(list); }).find("met2_1000_three"), std::string::npos);
}

TEST(BenchLadderSpef, InstalledBinaryWritesTheLadder)
{
    std::cout << "the built binary writes met2_1000_three as 50 L segments in a separate process" << std::endl;
    const fs::path folder = scratch("spef");
    const fs::path binary = fs::read_symlink("/proc/self/exe").parent_path() / "epoxy-seam";
    const wire::Spef spef = write_route_spef(binary, spice::project_root(),
                                             test::case_file("routes/met2_1000_three.toml"), 50, folder);
    ASSERT_EQ(spef.nets.size(), 3u);
    for (const wire::Net& net : spef.nets)
        EXPECT_EQ(net.resistors.size(), 50u) << net.name;
    EXPECT_TRUE(fs::is_regular_file(folder / "met2_1000_three.spef"));
    fs::remove_all(folder);
}

TEST(BenchLadderSpef, MissingSpefFailsNamingTheRoute)
{
    const fs::path folder = scratch("missing");
    const fs::path route = test::case_file("routes/met2_1000_near_driver.toml");

    std::cout << "a binary that is not there" << std::endl;
    std::string message = failure([&] { write_route_spef("build/bin/no-such-epoxy-seam", spice::project_root(), route,
                                                         50, folder); });
    EXPECT_NE(message.find("route met2_1000_near_driver"), std::string::npos) << message;
    EXPECT_NE(message.find("status 127"), std::string::npos) << message;

    std::cout << "a binary that exits cleanly and writes nothing" << std::endl;
    message = failure([&] { write_route_spef("/bin/true", spice::project_root(), route, 50, folder); });
    EXPECT_NE(message.find("route met2_1000_near_driver"), std::string::npos) << message;
    EXPECT_NE(message.find("wrote no SPEF"), std::string::npos) << message;

    std::cout << "the bench fails every route by name, and prints no figure" << std::endl;
    LadderBenchSettings settings;
    settings.routes = test::case_file("routes");
    settings.folder = folder;
    settings.binary = "build/bin/no-such-epoxy-seam";
    settings.root = spice::project_root();
    settings.thresholds = plain();
    const LadderDriver driver = linear_driver();
    std::ostringstream progress;
    LadderBenchResult result = run_ladder_bench(settings, driver, progress);
    EXPECT_TRUE(result.comparisons.empty());
    for (const fs::path& file : wire::route_cases(settings.routes)) {
        const std::string name = "route " + file.stem().string() + ": ";
        EXPECT_TRUE(std::any_of(result.failures.begin(), result.failures.end(),
                                [&](const std::string& line) { return line.rfind(name, 0) == 0; }))
            << name;
    }
    std::ostringstream printed;
    print_ladder_bench(result, printed);
    EXPECT_NE(printed.str().find("failed"), std::string::npos);
    EXPECT_EQ(printed.str().find("worst_share"), std::string::npos);

    std::cout << "a folder without the required routes fails naming them" << std::endl;
    const fs::path routes = folder / "routes";
    fs::create_directories(routes);
    fs::copy_file(test::case_file("routes/met3_100_two.toml"), routes / "met3_100_two.toml");
    settings.routes = routes;
    result = run_ladder_bench(settings, driver, progress);
    for (const std::string& needed : settings.required)
        EXPECT_TRUE(std::any_of(result.failures.begin(), result.failures.end(), [&](const std::string& line) {
            return line == "route " + needed + " is missing from " + routes.string();
        })) << needed;
    fs::remove_all(folder);
}

TEST(BenchLadderDriver, ReadsTheStageAndReceiverPinOfACellGroup)
{
    std::cout << "stage A to Y and pin A of a written cell group, in the header's units" << std::endl;
    const fs::path folder = scratch("driver");
    liberty::Stage stage = test::transistor_like_stage("sky130_fd_sc_hd__nand2_4", vdd, 2e-3, 2.5e-3, 1.1e-15,
                                                      1.3e-15, 4e-15);
    auto cell = [&](const std::string& stages, const std::string& capacitance) {
        return "cell (\"sky130_fd_sc_hd__nand2_4\") {\n"
               "    pin (\"A\") {\n        direction : \"input\";\n" + capacitance +
               "    }\n"
               "    pin (\"Y\") {\n        direction : \"output\";\n        timing () {\n"
               "            related_pin : \"A\";\n" + stages + "        }\n    }\n}\n";
    };
    auto write = [&](const std::string& text) {
        std::ofstream(folder / "cell.lib") << text;
        return folder / "cell.lib";
    };
    const std::string group = liberty::write_stage(stage, hd_header(), 12);
    const std::string pin = "        capacitance : 0.0094;\n";

    const LadderDriver read = read_ladder_driver(write(cell(group, pin)), hd_header(), vdd, "A", "Y", "A");
    EXPECT_NEAR(read.receiver_farads, 0.0094 * hd_header().farads_per_capacitance_unit, 1e-21);
    EXPECT_NEAR(read.receiver_farads, 9.4e-15, 1e-21);
    EXPECT_EQ(read.stage.related_pin, "A");
    EXPECT_NEAR(read.stage.miller_fall, 1.3e-15, 1e-20);
    EXPECT_NEAR(read.stage.at(0.5, 0.7).current, stage.at(0.5, 0.7).current, 1e-6 * std::fabs(stage.at(0.5, 0.7).current));

    std::cout << "a missing file, stage, arc or pin capacitance fails naming the file" << std::endl;
    const fs::path missing = folder / "none.lib";
    EXPECT_NE(failure([&] { read_ladder_driver(missing, hd_header(), vdd, "A", "Y", "A"); }).find(missing.string()),
              std::string::npos);
    const fs::path path = write(cell("", pin));
    EXPECT_NE(failure([&] { read_ladder_driver(path, hd_header(), vdd, "A", "Y", "A"); }).find("0 ccsn_first_stage"),
              std::string::npos);
    write(cell(group, pin));
    EXPECT_NE(failure([&] { read_ladder_driver(path, hd_header(), vdd, "B", "Y", "A"); }).find("from B to Y"),
              std::string::npos);
    write(cell(group, ""));
    EXPECT_NE(failure([&] { read_ladder_driver(path, hd_header(), vdd, "A", "Y", "A"); }).find("capacitance"),
              std::string::npos);
    EXPECT_NE(failure([&] { read_ladder_driver(path, hd_header(), vdd, "A", "Y", "C"); }).find("no pin C"),
              std::string::npos);
    fs::remove_all(folder);
}
