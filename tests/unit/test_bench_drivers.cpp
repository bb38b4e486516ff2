// Driver bench tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "bench_fixtures.hpp"
#include "boundary/bench_drivers.hpp"
#include "kit_library.hpp"
#include "liberty/ccsn.hpp"
#include "liberty/group.hpp"
#include "synthetic_stage.hpp"
#include "wire/spef.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

using test::plain;

constexpr double vdd = 1.8;

DriverCell synthetic_cell(const std::string& name)
{
    DriverCell cell;
    cell.name = name;
    cell.stage = test::transistor_like_stage(name, vdd, 1.0e-3, 1.2e-3, 2e-15, 1.5e-15, 3e-15);
    cell.receiver_cap = 2e-15;
    return cell;
}

Comparison with_case(const std::string& case_name, const std::string& driver, double share)
{
    Comparison comparison;
    comparison.route = "hand";
    comparison.method = "be";
    comparison.segment = "L";
    comparison.driver = driver;
    comparison.case_name = case_name;
    comparison.share = share;
    return comparison;
}

}

TEST(BenchDriversStimulus, InvertingInputsMakeTheNetsEdge)
{
    std::cout << "table stimuli of the hand network" << std::endl;
    const wire::Spef network = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    const DriverCell cell = synthetic_cell("toy");
    Sources sources;
    sources.victim_slew = 100e-12;
    sources.aggressor_slew = 300e-12;
    const double victim_ramp = solver::ramp_duration(100e-12, plain());
    const double aggressor_ramp = solver::ramp_duration(300e-12, plain());

    struct Expected {
        Switching switching;
        Edge edge;
        double victim_from, victim_to, aggressor_from, aggressor_to;   // input levels
    };
    for (const Expected& expected : {Expected{Switching::Quiet, Edge::Rise, vdd, 0, vdd, vdd},
                                     Expected{Switching::Same, Edge::Fall, 0, vdd, 0, vdd},
                                     Expected{Switching::Opposite, Edge::Rise, vdd, 0, 0, vdd},
                                     Expected{Switching::Glitch, Edge::Rise, vdd, vdd, vdd, 0},
                                     Expected{Switching::Glitch, Edge::Fall, 0, 0, 0, vdd}}) {
        solver::Stimulus stimulus =
            table_stimulus_for(network, "victim", expected.switching, expected.edge, sources, cell, plain());
        std::cout << "  " << switching_name(expected.switching) << " " << edge_name(expected.edge) << std::endl;
        EXPECT_TRUE(stimulus.drives.empty());
        ASSERT_EQ(stimulus.tables.size(), 2u);
        for (const solver::TableDrive& table : stimulus.tables) {
            const bool victim = table.net == "victim";
            EXPECT_EQ(table.stage, &cell.stage);
            EXPECT_DOUBLE_EQ(table.input.from, victim ? expected.victim_from : expected.aggressor_from) << table.net;
            EXPECT_DOUBLE_EQ(table.input.to, victim ? expected.victim_to : expected.aggressor_to) << table.net;
            EXPECT_DOUBLE_EQ(table.input.duration, victim ? victim_ramp : aggressor_ramp) << table.net;
        }
        EXPECT_EQ(stimulus.loads, (std::map<std::string, double>{{"r_victim:A", 2e-15}, {"r_aggressor:A", 2e-15}}));
    }

    // no floating case, and no stage of another supply
    EXPECT_THROW(table_stimulus_for(network, "victim", Switching::Floating, Edge::Rise, sources, cell, plain()),
                 std::invalid_argument);
    solver::Thresholds other = plain();
    other.vdd = 1.6;
    EXPECT_THROW(table_stimulus_for(network, "victim", Switching::Quiet, Edge::Rise, sources, cell, other),
                 std::invalid_argument);
}

TEST(BenchDriversCells, PicksTheArcsFirstStage)
{
    std::cout << "the arc's stage among a cell's stages" << std::endl;
    liberty::Stage first = synthetic_cell("toy").stage;
    liberty::Stage second = first;
    second.related_pin = "B";
    second.miller_rise = 9e-15;
    liberty::Stage last = first;
    last.group = "ccsn_last_stage";
    for (int order = 0; order < 2; ++order) {
        std::vector<liberty::Stage> stages = order == 0 ? std::vector<liberty::Stage>{first, second, last}
                                                       : std::vector<liberty::Stage>{last, second, first};
        EXPECT_DOUBLE_EQ(arc_stage(stages, "toy", "A", "Y").miller_rise, 2e-15);
        EXPECT_DOUBLE_EQ(arc_stage(stages, "toy", "B", "Y").miller_rise, 9e-15);
    }
    EXPECT_THROW(arc_stage({second, last}, "toy", "A", "Y"), std::runtime_error);
    EXPECT_THROW(arc_stage({first, first}, "toy", "A", "Y"), std::runtime_error);
    liberty::Stage garbled = first;
    garbled.current.pop_back();
    EXPECT_THROW(arc_stage({garbled}, "toy", "A", "Y"), std::runtime_error);
}

TEST(BenchDriversCells, ReceiverPinCapacitanceInFarads)
{
    std::cout << "pin capacitance by the header's unit" << std::endl;
    liberty::Group cell = liberty::parse(R"(cell ("nokit__inv_2") {
  pin ("A") { direction : "input"; capacitance : 0.0047; }
  pin ("B") { direction : "input"; }
  pin ("C") { direction : "input"; capacitance : 0.0O47; }
  pin ("Y") { direction : "output"; }
})", "hand cell");
    kit::Header header;
    header.farads_per_capacitance_unit = 1e-12;
    EXPECT_NEAR(pin_capacitance(cell, "A", header), 4.7e-15, 1e-24);
    header.farads_per_capacitance_unit = 1e-15;
    EXPECT_NEAR(pin_capacitance(cell, "A", header), 4.7e-18, 1e-27);
    for (const char* pin : {"B", "C", "D"}) {
        try {
            pin_capacitance(cell, pin, header);
            ADD_FAILURE() << "pin " << pin << " gave a capacitance";
        } catch (const std::runtime_error& error) {
            std::cout << "  " << error.what() << std::endl;
        }
    }
    header.farads_per_capacitance_unit = 0;
    EXPECT_THROW(pin_capacitance(cell, "A", header), std::runtime_error);
}

TEST(BenchDriversCells, ReadsACharacterisedCellGroup)
{
    std::cout << "stage and receiver pin of a cell group with a written stage" << std::endl;
    const kit::Header header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    liberty::Stage written = synthetic_cell("sky130_fd_sc_hd__nand2_4").stage;
    auto cell_text = [&](const std::string& stages) {
        return "cell (\"sky130_fd_sc_hd__nand2_4\") {\n"
               "  pin (\"A\") { direction : \"input\"; capacitance : 0.0088; }\n"
               "  pin (\"B\") { direction : \"input\"; capacitance : 0.0087; }\n"
               "  pin (\"Y\") { direction : \"output\";\n"
               "    timing () { related_pin : \"A\";\n" + stages + "    }\n"
               "  }\n"
               "}\n";
    };
    liberty::Group cell = liberty::parse(cell_text(liberty::write_stage(written, header, 6)), "hand cell");
    DriverCell found = driver_cell(cell, header, vdd, "A", "Y", "A");
    EXPECT_EQ(found.name, "nand2_4");
    EXPECT_NEAR(found.receiver_cap, 8.8e-15, 1e-21);
    EXPECT_NEAR(found.stage.miller_rise, written.miller_rise, 1e-6 * written.miller_rise);
    EXPECT_NEAR(found.stage.output_cap, written.output_cap, 1e-6 * written.output_cap);
    for (auto [input, output] : {std::pair{0.37, -0.61}, std::pair{1.75, 2.6}}) {
        double expected = written.at(input, output).current;
        EXPECT_NEAR(found.stage.at(input, output).current, expected, 1e-6 * std::fabs(expected) + 1e-12);
    }

    // no stage for the arc fails
    EXPECT_THROW(driver_cell(liberty::parse(cell_text(""), "hand cell"), header, vdd, "A", "Y", "A"),
                 std::runtime_error);
    EXPECT_THROW(driver_cell(cell, header, vdd, "B", "Y", "A"), std::runtime_error);
}

TEST(BenchDriversWorst, CaseTypeDropsTheEdge)
{
    EXPECT_EQ(case_type(with_case("opposite fall", "", 0)), "opposite");
    EXPECT_EQ(case_type(with_case("slow glitch rise", "", 0)), "slow glitch");
    EXPECT_EQ(case_type(with_case("quiet", "", 0)), "quiet");
}

TEST(BenchDriversWorst, PicksTheLargestOfEachCaseTypeAndCellInEitherOrder)
{
    std::cout << "worst of each case type and driver cell in both orders" << std::endl;
    std::vector<Comparison> comparisons = {with_case("glitch rise", "inv_2", 0.4), with_case("glitch fall", "nand2_4", 0.9),
                                           with_case("same rise", "nand2_4", 0.3), with_case("same fall", "inv_2", 0.1)};
    for (int order = 0; order < 2; ++order) {
        auto types = worst_by(comparisons, case_type);
        auto cells = worst_by(comparisons, [](const Comparison& comparison) { return comparison.driver; });
        ASSERT_EQ(types.size(), 2u);
        EXPECT_DOUBLE_EQ(types.at("glitch")->share, 0.9);
        EXPECT_DOUBLE_EQ(types.at("same")->share, 0.3);
        EXPECT_DOUBLE_EQ(cells.at("inv_2")->share, 0.4);
        EXPECT_DOUBLE_EQ(cells.at("nand2_4")->share, 0.9);
        std::reverse(comparisons.begin(), comparisons.end());
    }
}

TEST(BenchDriversPrint, FiguresOrFailures)
{
    std::cout << "printed figures, and failures in place of figures" << std::endl;
    DriverBenchResult result;
    result.comparisons = {with_case("glitch rise", "inv_2", 0.4), with_case("same fall", "nand2_4", 0.7)};
    result.comparisons[1].method = "trap";
    result.comparisons[1].segment = "T";
    result.cases = 2;
    std::ostringstream out;
    print_driver_bench(result, out);
    std::cout << out.str();
    EXPECT_NE(out.str().find("\nworst_share = 0.7\n"), std::string::npos);
    EXPECT_NE(out.str().find("\nworst_share_be = 0.4\n"), std::string::npos);
    EXPECT_NE(out.str().find("\nworst_share_T = 0.7\n"), std::string::npos);
    EXPECT_NE(out.str().find("\ncases = 2\n"), std::string::npos);

    result.failures = {"met2_1000_three L 50, driver nand2_4, opposite rise, solver trap: Newton failed"};
    std::ostringstream failed;
    print_driver_bench(result, failed);
    std::cout << failed.str();
    EXPECT_EQ(failed.str().find("worst_share"), std::string::npos);
    EXPECT_NE(failed.str().find("opposite rise, solver trap: Newton failed"), std::string::npos);
}

TEST(BenchDriversRun, SyntheticStageOnOneRoute)
{
    std::cout << "met3_100_two pi 10 driven by a synthetic stage: solver against ngspice" << std::endl;
    const fs::path folder = fs::temp_directory_path() / "epoxy-bench-drivers-run";
    fs::remove_all(folder);
    fs::create_directories(folder / "routes");
    fs::copy_file(test::case_file("routes/met3_100_two.toml"), folder / "routes" / "met3_100_two.toml");

    DriverBenchSettings settings;
    settings.routes = folder / "routes";
    settings.folder = folder / "work";
    settings.thresholds = plain();
    settings.cells = {synthetic_cell("toy")};
    settings.slow_slew = 1.5e-9;
    settings.slow_routes = {"met3_100_two"};
    settings.segment_types = std::vector<wire::Segment>(1, wire::Segment::Pi);
    settings.segments = 10;
    settings.workers = 2;
    DriverBenchResult result = run_driver_bench(settings, std::cout);
    std::ostringstream out;
    print_driver_bench(result, out);
    std::cout << out.str();
    ASSERT_TRUE(result.failures.empty());
    EXPECT_EQ(result.cases, 14);
    EXPECT_LT(worst(result.comparisons).share, 0.5);

    // a Miller capacitor that kicks the driver node out of a narrow table fails the bench by case
    DriverCell narrow = synthetic_cell("narrow");
    liberty::Stage& stage = narrow.stage;
    stage.miller_rise = stage.miller_fall = 40e-15;
    std::vector<double> columns, current;
    for (std::size_t i = 0; i < stage.input_voltage.size(); ++i)
        for (std::size_t j = 0; j < stage.output_voltage.size(); ++j)
            if (stage.output_voltage[j] > -0.1 && stage.output_voltage[j] < 1.9)
                current.push_back(stage.value(i, j));
    for (double output : stage.output_voltage)
        if (output > -0.1 && output < 1.9)
            columns.push_back(output);
    stage.output_voltage = columns;
    stage.current = current;
    settings.cells = {narrow};
    settings.slow_routes = {};
    settings.slew = 10e-12;
    result = run_driver_bench(settings, std::cout);
    ASSERT_FALSE(result.failures.empty());
    bool reference_failed = false;
    for (const std::string& failure : result.failures) {
        std::cout << "  " << failure << std::endl;
        reference_failed = reference_failed
                           || (failure.find("met3_100_two pi 10, driver narrow") != std::string::npos
                               && failure.find("ngspice: case ") != std::string::npos
                               && failure.find("outside the table of narrow A to Y") != std::string::npos);
    }
    EXPECT_TRUE(reference_failed);
    fs::remove_all(folder);
}
