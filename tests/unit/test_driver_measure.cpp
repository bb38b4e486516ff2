// Driver stage measurement tests
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>

#include <unistd.h>

#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "driver/measure.hpp"
#include "driver/unseen.hpp"
#include "kit/kit.hpp"
#include "inverter_setup.hpp"
#include "kit_library.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"

using namespace epoxy;
using test::inverter_setup;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name)
{
    return test::scratch_folder("driver", name);
}

// the toy stage of tests/cases/driver: one input, one output, both supplies
characterise::Setup toy_setup()
{
    characterise::Setup setup;
    setup.kit = &kit::kit("sky130_fd_sc_hd");
    setup.corner = kit::corner("tt_025C_1v80");
    setup.header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    setup.cell.name = "toy_stage";
    setup.cell.pg_pins = {{"VPWR", "primary_power"}, {"VGND", "primary_ground"}};
    setup.cell.pins = {{"A", "input", "", ""}, {"Y", "output", "!A", ""}};
    setup.netlist = test::case_file("driver/toy_stage.spice");
    setup.models = test::section_models("tt");
    setup.ports = characterise::subckt_ports(setup.netlist, setup.cell.name);
    return setup;
}

characterise::Arc toy_arc()
{
    characterise::Arc arc;
    arc.related_pin = "A";
    arc.output_pin = "Y";
    arc.timing_sense = "negative_unate";
    arc.states = {{{}, true}};
    return arc;
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// the inverter's stage at a ramp, measured once for every test that needs it
const liberty::Stage& inverter_stage(double ramp)
{
    static std::map<double, liberty::Stage> measured;
    auto found = measured.find(ramp);
    if (found == measured.end()) {
        std::cout << "measuring hd inv_2 at tt with a " << ramp * 1e12 << " ps ramp" << std::endl;
        auto start = std::chrono::steady_clock::now();
        spice::Pool pool(1);
        characterise::Setup setup = inverter_setup();
        auto stages = driver::measure_stages(pool, setup, characterise::combinational_arcs(setup.cell),
                                             scratch("inverter-" + std::to_string(int(ramp * 1e12))), ramp);
        std::cout << "  took " << seconds_since(start) << " s" << std::endl;
        if (!stages.at(0).stage)
            throw std::runtime_error(stages[0].reason);
        found = measured.emplace(ramp, *stages[0].stage).first;
    }
    return found->second;
}

// a sweep file as wrdata writes it, with the current -1 mA/V v(A) - v(Y) / 2 kOhm
void write_sweep(const fs::path& path, double vdd, std::size_t lines)
{
    std::ofstream file(path);
    auto inputs = driver::swept_input_axis(vdd), outputs = driver::output_axis(vdd);
    std::size_t written = 0;
    for (double output : outputs)
        for (double input : inputs)
            if (written++ < lines)
                file << " " << input << " " << -1e-3 * input - output / 2000 << " " << input << " " << output << "\n";
}

// charges of a 1.5 fF Miller, 2.7 fF output and 3 fF input capacitor at 1.8 V, with 10 fC of DC
// charge through the output source and 0.2 fC through the input source, at the ramp and at twice it
std::string toy_log(double miller_fall_twice = 1.5e-15, double input_twice = 3e-15)
{
    std::string text;
    for (int length : {1, 2}) {
        std::string end = "_" + std::to_string(length) + " = ";
        double rise = 1.5e-15 * 1.8, fall = (length == 1 ? 1.5e-15 : miller_fall_twice) * 1.8;
        double total = (4.2e-15 + (length == 1 ? 0 : (miller_fall_twice - 1.5e-15) / 2)) * 1.8;
        double input = (length == 1 ? 3e-15 : input_twice) * 1.8;

        // the input source delivers its charge, so the integral of its current is negative
        text += "q0_input_miller_rise_up" + end + spice::number(0.2e-15 - input - rise) + "\n" +
                "q0_input_miller_rise_down" + end + spice::number(0.2e-15 + input + rise) + "\n" +
                "q0_input_miller_fall_up" + end + spice::number(0.2e-15 - input - fall) + "\n" +
                "q0_input_miller_fall_down" + end + spice::number(0.2e-15 + input + fall) + "\n";
        text += "q0_miller_rise_up" + end + spice::number(10e-15 + rise) + "\n" +
                "q0_miller_rise_down" + end + spice::number(10e-15 - rise) + "\n" +
                "q0_miller_fall_up" + end + spice::number(10e-15 + fall) + "\n" +
                "q0_miller_fall_down" + end + spice::number(10e-15 - fall) + "\n" +
                "q0_total_low_up" + end + spice::number(10e-15 - total) + "\n" +
                "q0_total_low_down" + end + spice::number(10e-15 + total) + "\n" +
                "q0_total_high_up" + end + spice::number(10e-15 - total) + "\n" +
                "q0_total_high_down" + end + spice::number(10e-15 + total) + "\n";
    }
    return text;
}

// an arc with a made-up NLDM grid whose middle intervals are 0.05-0.2 ns and 0.004-0.02 pF
characterise::ArcTables gridded(const characterise::Arc& arc)
{
    characterise::ArcTables tables;
    tables.arc = arc;
    tables.ok = true;
    characterise::Table table;
    table.index1 = {0.01, 0.05, 0.2, 0.8, 1.5};
    table.index2 = {0.0005, 0.004, 0.02, 0.1, 0.2};
    table.values.assign(25, 0.2);
    tables.cell_rise = tables.rise_transition = tables.cell_fall = tables.fall_transition = table;
    return tables;
}

}

TEST(DriverMeasure, ToyStageGivesItsOwnCapacitancesAndCurrent)
{
    std::cout << "measuring the linear toy stage" << std::endl;
    spice::Pool pool(1);
    characterise::Setup setup = toy_setup();
    auto start = std::chrono::steady_clock::now();
    auto measured = driver::measure_stages(pool, setup, {toy_arc()}, scratch("toy"));
    std::cout << "  took " << seconds_since(start) << " s" << std::endl;
    ASSERT_EQ(measured.size(), 1u);
    ASSERT_TRUE(measured[0].stage) << measured[0].reason;
    const liberty::Stage& stage = *measured[0].stage;
    ASSERT_EQ(stage.input_voltage.size(), 81u);
    EXPECT_NEAR(stage.input_voltage.front(), -1.8, 1e-12);
    EXPECT_NEAR(stage.input_voltage[20], 0, 1e-12);
    EXPECT_NEAR(stage.input_voltage[21], 1.8 / 40, 1e-12);
    EXPECT_NEAR(stage.input_voltage[60], 1.8, 1e-12);
    EXPECT_NEAR(stage.input_voltage[61], 1.8 + 1.8 / 20, 1e-12);
    EXPECT_NEAR(stage.input_voltage.back(), 3.6, 1e-12);
    ASSERT_EQ(stage.output_voltage.size(), 61u);
    EXPECT_NEAR(stage.output_voltage.front(), -1.8, 1e-12);
    EXPECT_NEAR(stage.output_voltage.back(), 3.6, 1e-12);

    // current out of Y: the VCCS pulls 1 mA/V of v(A) in, the resistor v(Y) / 2 kOhm
    for (auto [i, j] : {std::pair{0, 0}, std::pair{3, 17}, std::pair{40, 60}, std::pair{12, 5}}) {
        double input = stage.input_voltage[i], output = stage.output_voltage[j];
        EXPECT_NEAR(stage.value(i, j), -1e-3 * input - output / 2000, 1e-9) << input << " V in, " << output << " V out";
    }

    // Miller 1.5 fF both ways; output 2 fF to ground plus 0.7 fF to the supply; input 3 fF
    std::cout << "  Miller " << stage.miller_rise << " and " << stage.miller_fall << " F, output " << stage.output_cap
              << " F, input " << stage.input_cap << " F" << std::endl;
    EXPECT_NEAR(stage.miller_rise, 1.5e-15, 0.005 * 1.5e-15);
    EXPECT_NEAR(stage.miller_fall, 1.5e-15, 0.005 * 1.5e-15);
    EXPECT_NEAR(stage.output_cap, 2.7e-15, 0.005 * 2.7e-15);
    EXPECT_NEAR(stage.input_cap, 3e-15, 0.005 * 3e-15);
    EXPECT_TRUE(stage.side.empty());
    EXPECT_TRUE(stage.inverting);
}

TEST(DriverMeasure, HandCheckOfTheInverterAgainstAnOperatingPoint)
{
    const liberty::Stage& stage = inverter_stage(driver::capacitance_ramp);
    characterise::Setup setup = inverter_setup();

    // hold input and output with sources at a pull-up and a pull-down point, both on the grid
    // and unsymmetric, so swapped axes or senses show
    std::cout << "operating points of hd inv_2 at tt" << std::endl;
    std::string deck = "* hand check of the inverter's table\n"
                       ".lib \"" + kit::device_models().string() + "\" tt\n"
                       ".include \"" + setup.netlist.string() + "\"\n"
                       ".temp 25\n"
                       "vpwr VPWR 0 1.8\nvpb VPB 0 1.8\nvgnd VGND 0 0\nvnb VNB 0 0\n"
                       "va A 0 dc 0.36\nvy Y 0 dc 0.54\n"
                       "xcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2\n"
                       ".control\n"
                       "op\nlet pull = i(vy)\necho \"pull_up = $&pull\"\n"
                       "alter va dc = 1.44\nalter vy dc = 1.26\n"
                       "op\nlet pull = i(vy)\necho \"pull_down = $&pull\"\n"
                       ".endc\n.end\n";
    spice::Pool pool(1);
    spice::RunResult result = pool.run(scratch("hand"), deck);
    ASSERT_EQ(result.exit_code, 0) << result.output;
    auto values = spice::measurements(result.output);
    double up = spice::require(values, "pull_up", result.output);
    double down = spice::require(values, "pull_down", result.output);
    std::cout << "  op: " << up << " A pulled up, " << down << " A pulled down; table: "
              << stage.at(0.36, 0.54).current << " A, " << stage.at(1.44, 1.26).current << " A" << std::endl;

    // the pull-up sources current into the net, the pull-down sinks it
    EXPECT_GT(up, 0);
    EXPECT_LT(down, 0);
    EXPECT_NEAR(stage.at(0.36, 0.54).current, up, 0.01 * std::fabs(up));
    EXPECT_NEAR(stage.at(1.44, 1.26).current, down, 0.01 * std::fabs(down));
}

TEST(DriverMeasure, RampAndTwiceTheRampAgreeWithinOnePercent)
{
    const liberty::Stage& ramp = inverter_stage(driver::capacitance_ramp);
    const liberty::Stage& twice = inverter_stage(2 * driver::capacitance_ramp);
    std::cout << "  Miller rise " << ramp.miller_rise << " and " << twice.miller_rise << " F, fall " << ramp.miller_fall
              << " and " << twice.miller_fall << " F, output " << ramp.output_cap << " and " << twice.output_cap
              << " F, input " << ramp.input_cap << " and " << twice.input_cap << " F" << std::endl;
    EXPECT_NEAR(ramp.miller_rise, twice.miller_rise, 0.01 * twice.miller_rise);
    EXPECT_NEAR(ramp.miller_fall, twice.miller_fall, 0.01 * twice.miller_fall);
    EXPECT_NEAR(ramp.output_cap, twice.output_cap, 0.01 * twice.output_cap);
    EXPECT_NEAR(ramp.input_cap, twice.input_cap, 0.01 * twice.input_cap);
}

TEST(DriverMeasure, GarbledOrTruncatedRunFails)
{
    std::cout << "reading made-up stage runs" << std::endl;
    characterise::Setup setup = toy_setup();
    std::vector<characterise::Arc> arcs = {toy_arc()};
    fs::path folder = scratch("garbled");
    fs::create_directories(folder);
    spice::RunResult result;
    result.exit_code = 0;
    result.folder = folder;
    result.output = toy_log();

    // a whole run reads
    write_sweep(folder / "dc_0.txt", 1.8, 7381);
    auto measured = driver::read_stage_run(setup, arcs, result, 100e-12);
    ASSERT_TRUE(measured.at(0).stage) << measured[0].reason;
    EXPECT_NEAR(measured[0].stage->miller_rise, 1.5e-15, 1e-20);
    EXPECT_NEAR(measured[0].stage->output_cap, 2.7e-15, 1e-20);
    EXPECT_NEAR(measured[0].stage->input_cap, 3e-15, 1e-20);
    EXPECT_NEAR(measured[0].stage->at(0.9, 0.45).current, -1e-3 * 0.9 - 0.45 / 2000, 1e-12);

    auto fails_naming_the_arc = [&](const spice::RunResult& run, const std::string& what, const std::string& says) {
        auto read = driver::read_stage_run(setup, arcs, run, 100e-12);
        ASSERT_EQ(read.size(), 1u);
        EXPECT_FALSE(read[0].stage) << what << " was read";
        EXPECT_NE(read[0].reason.find("toy_stage A to Y"), std::string::npos) << read[0].reason;
        EXPECT_NE(read[0].reason.find(says), std::string::npos) << read[0].reason;
        std::cout << "  " << what << ": " << read[0].reason << std::endl;
    };

    // a missing charge
    spice::RunResult missing = result;
    missing.output.erase(missing.output.find("q0_total_high_up_2"), 10);
    fails_naming_the_arc(missing, "missing charge", "q0_total_high_up_2 missing");

    // a truncated and a garbled sweep
    write_sweep(folder / "dc_0.txt", 1.8, 7380);
    fails_naming_the_arc(result, "truncated sweep", "7380 points of 7381");
    write_sweep(folder / "dc_0.txt", 1.8, 7381);
    std::ofstream(folder / "dc_0.txt", std::ios::app) << " 0 abc 0 0\n";
    fails_naming_the_arc(result, "garbled sweep", "is not four numbers");
    fs::remove(folder / "dc_0.txt");
    fails_naming_the_arc(result, "no sweep", "wrote no");

    // a sweep at other voltages
    write_sweep(folder / "dc_0.txt", 1.44, 7381);
    fails_naming_the_arc(result, "sweep at another supply", "where the sweep puts");

    // an output capacitance below zero (0.9 fF in all against 1.5 fF Miller), and ngspice failing
    write_sweep(folder / "dc_0.txt", 1.8, 7381);
    spice::RunResult negative = result;
    for (const char* name : {"q0_total_low_up_1", "q0_total_high_up_1"}) {
        std::size_t at = negative.output.find(name);
        negative.output.replace(at, negative.output.find('\n', at) - at, std::string(name) + " = 14.36e-15");
    }
    fails_naming_the_arc(negative, "negative output capacitance", "output capacitance comes out -");
    spice::RunResult crashed = result;
    crashed.exit_code = 1;
    fails_naming_the_arc(crashed, "ngspice exit code", "exited with 1");

    // Miller at twice the ramp: 1% apart passes, just past it fails
    spice::RunResult moved = result;
    moved.output = toy_log(1.5e-15 / 0.99);
    EXPECT_TRUE(driver::read_stage_run(setup, arcs, moved, 100e-12).at(0).stage);
    moved.output = toy_log(1.5e-15 / 0.9899);
    fails_naming_the_arc(moved, "Miller moving with the ramp", "quasi-statically");
    fs::remove_all(folder);
}

TEST(DriverMeasure, InputCapacitanceFromTheInputSourcesCharge)
{
    std::cout << "reading the input source's charges of made-up stage runs" << std::endl;
    characterise::Setup setup = toy_setup();
    std::vector<characterise::Arc> arcs = {toy_arc()};
    fs::path folder = scratch("input");
    fs::create_directories(folder);
    write_sweep(folder / "dc_0.txt", 1.8, 7381);
    spice::RunResult result;
    result.exit_code = 0;
    result.folder = folder;

    auto read = [&](const std::string& log) {
        spice::RunResult run = result;
        run.output = log;
        auto measured = driver::read_stage_run(setup, arcs, run, 100e-12);
        EXPECT_EQ(measured.size(), 1u);
        return measured.at(0);
    };
    auto fails_naming_the_arc = [&](const std::string& log, const std::string& what, const std::string& says) {
        driver::Measured measured = read(log);
        EXPECT_FALSE(measured.stage) << what << " was read";
        EXPECT_NE(measured.reason.find("toy_stage A to Y"), std::string::npos) << measured.reason;
        EXPECT_NE(measured.reason.find(says), std::string::npos) << measured.reason;
        std::cout << "  " << what << ": " << measured.reason << std::endl;
    };
    // set both input charges of one held level and ramp length to `capacitance` in all
    auto with_input_total = [](std::string log, const std::string& level, int length, double capacitance) {
        for (auto [sense, sign] : {std::pair{"up", -1.0}, std::pair{"down", 1.0}}) {
            std::string name = "q0_input_miller_" + level + "_" + sense + "_" + std::to_string(length);
            std::size_t at = log.find(name + " = ");
            if (at == std::string::npos)
                throw std::logic_error("no " + name + " in the log");
            log.replace(at, log.find('\n', at) - at, name + " = " + spice::number(0.2e-15 + sign * capacitance * 1.8));
        }
        return log;
    };

    // 3 fF of input capacitance, less the Miller capacitance of each held level
    driver::Measured measured = read(toy_log());
    ASSERT_TRUE(measured.stage) << measured.reason;
    EXPECT_NEAR(measured.stage->input_cap, 3e-15, 1e-20);
    EXPECT_NEAR(measured.stage->miller_rise, 1.5e-15, 1e-20);

    // 6.5 fF in all with the output held high: 5 fF there, 3 fF with it low, 4 fF in the mean
    std::string high = with_input_total(with_input_total(toy_log(), "fall", 1, 6.5e-15), "fall", 2, 6.5e-15);
    measured = read(high);
    ASSERT_TRUE(measured.stage) << measured.reason;
    EXPECT_NEAR(measured.stage->input_cap, 4e-15, 1e-20);

    // a missing input charge
    std::string missing = toy_log();
    missing.erase(missing.find("q0_input_miller_fall_down_2"), 12);
    fails_naming_the_arc(missing, "missing input charge", "q0_input_miller_fall_down_2 missing");

    // less charge than the Miller capacitance takes: 1.49 fF in all at both levels is -0.01 fF
    std::string negative = with_input_total(with_input_total(toy_log(), "rise", 1, 1.49e-15), "fall", 1, 1.49e-15);
    fails_naming_the_arc(negative, "negative input capacitance", "input capacitance comes out -0.01 fF");

    // 0.9% apart between the ramps passes either way, 1.1% fails
    for (double factor : {1.009, 0.991}) {
        measured = read(toy_log(1.5e-15, 3e-15 * factor));
        EXPECT_TRUE(measured.stage) << factor << ": " << measured.reason;
    }
    fails_naming_the_arc(toy_log(1.5e-15, 3e-15 * 1.011), "input capacitance growing with the ramp",
                         "input capacitance is 3 fF with a 100 ps ramp and 3.033 fF with twice that");
    fails_naming_the_arc(toy_log(1.5e-15, 3e-15 * 0.989), "input capacitance shrinking with the ramp",
                         "input capacitance is 3 fF with a 100 ps ramp and 2.967 fF with twice that");
    fs::remove_all(folder);
}

TEST(DriverUnseen, MeasuredTablePassesAndHalfTheCurrentMisses)
{
    const liberty::Stage& stage = inverter_stage(driver::capacitance_ramp);
    characterise::Setup setup = inverter_setup();
    characterise::Arc arc = characterise::combinational_arcs(setup.cell).at(0);
    liberty::Stage half = stage;
    for (double& value : half.current)
        value *= 0.5;

    std::cout << "checking hd inv_2 at tt, its table and the table at half current" << std::endl;
    spice::Pool pool(1);
    auto start = std::chrono::steady_clock::now();
    auto verdicts = driver::check_stages(pool, setup, {gridded(arc), gridded(arc)}, {stage, half}, scratch("check"));
    std::cout << "  took " << seconds_since(start) << " s" << std::endl;
    ASSERT_EQ(verdicts.size(), 2u);
    std::cout << driver::format_report(verdicts);
    EXPECT_EQ(verdicts[0].outcome, driver::Outcome::pass);
    EXPECT_LE(verdicts[0].share, 1);
    EXPECT_EQ(verdicts[1].outcome, driver::Outcome::miss);
    EXPECT_GT(verdicts[1].share, 1);
    EXPECT_NE(verdicts[0].detail.find("input slew 100 ps"), std::string::npos) << verdicts[0].detail;
}

TEST(DriverUnseen, GarbledOrOutOfRangeRunFails)
{
    std::cout << "reading made-up check runs" << std::endl;
    characterise::Setup setup = toy_setup();
    liberty::Stage stage;
    stage.cell = "toy_stage";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = 1.8;
    stage.input_voltage = driver::input_axis(1.8);
    stage.output_voltage = driver::output_axis(1.8);

    // delays and slews in seconds; the time unit is 1 ns
    auto log = [](double table_delay, double low) {
        std::string text;
        for (const char* edge : {"0r", "0f"}) {
            text += std::string("d_x") + edge + " = 5.000000e-11\nlo_x" + edge + " = 6.0e-11\nhi_x" + edge +
                    " = 9.0e-11\n";
            text += std::string("d_t") + edge + " = " + spice::number(table_delay) + "\nlo_t" + edge +
                    " = 6.0e-11\nhi_t" + edge + " = 9.0e-11\n";
            text += std::string("low_t") + edge + " = " + spice::number(low) + "\nhigh_t" + edge + " = 1.8\n";
        }
        return text;
    };
    spice::RunResult result;
    result.exit_code = 0;
    result.folder = "made-up";
    std::vector<characterise::ArcTables> arcs = {gridded(toy_arc())};

    // 2.5 ps off a 50 ps delay is a share of 1 exactly; past it misses
    result.output = log(52.5e-12, 0);
    auto verdicts = driver::read_check_run(setup, arcs, {stage}, result);
    EXPECT_EQ(verdicts.at(0).outcome, driver::Outcome::pass)  << verdicts.at(0).detail;
    EXPECT_NEAR(verdicts.at(0).share, 1, 1e-9);
    result.output = log(52.6e-12, 0);
    verdicts = driver::read_check_run(setup, arcs, {stage}, result);
    EXPECT_EQ(verdicts.at(0).outcome, driver::Outcome::miss)  << verdicts.at(0).detail;

    // the table's output below its sweep, a missing figure and a crashed run fail
    result.output = log(50e-12, -1.85);
    verdicts = driver::read_check_run(setup, arcs, {stage}, result);
    EXPECT_EQ(verdicts.at(0).outcome, driver::Outcome::failed);
    EXPECT_TRUE(std::isnan(verdicts.at(0).share));
    EXPECT_NE(verdicts.at(0).detail.find("outside the table"), std::string::npos) << verdicts.at(0).detail;
    std::cout << "  "  << verdicts.at(0).detail;

    result.output = log(50e-12, 0);
    result.output.erase(result.output.find("hi_t0f"), 6);
    verdicts = driver::read_check_run(setup, arcs, {stage}, result);
    EXPECT_EQ(verdicts.at(0).outcome, driver::Outcome::failed);
    std::cout << "  "  << verdicts.at(0).detail;

    result.output = log(50e-12, 0);
    result.exit_code = 1;
    verdicts = driver::read_check_run(setup, arcs, {stage}, result);
    EXPECT_EQ(verdicts.at(0).outcome, driver::Outcome::failed);
    EXPECT_NE(driver::format_report({verdicts.at(0)}).find("\tfailed\tnan\t"), std::string::npos);
}

TEST(DriverUnseen, ShareJustPastEachLimit)
{
    // 5% of 100 ps is 5 ps; 5% of 30 ps is below the 2 ps floor
    EXPECT_NEAR(driver::error_share(105e-12, 100e-12), 1, 1e-9);
    EXPECT_NEAR(driver::error_share(95e-12, 100e-12), 1, 1e-9);
    EXPECT_GT(driver::error_share(105.01e-12, 100e-12), 1);
    EXPECT_GT(driver::error_share(94.99e-12, 100e-12), 1);
    EXPECT_NEAR(driver::error_share(32e-12, 30e-12), 1, 1e-9);
    EXPECT_GT(driver::error_share(32.01e-12, 30e-12), 1);
    EXPECT_LT(driver::error_share(27.99e-12, 30e-12) - 1, 0.01);
    EXPECT_GT(driver::error_share(27.99e-12, 30e-12), 1);
}

TEST(DriverUnseen, WorstFigureInBothOrders)
{
    driver::Figure small{"small", 101e-12, 100e-12}, large{"large", 110e-12, 100e-12};
    EXPECT_EQ(driver::worst_figure({small, large}), 1u);
    EXPECT_EQ(driver::worst_figure({large, small}), 0u);
    // a 3 ps error on 20 ps (floor 2 ps) outweighs 8 ps on 200 ps
    driver::Figure floor{"floor", 23e-12, 20e-12}, relative{"relative", 208e-12, 200e-12};
    EXPECT_EQ(driver::worst_figure({relative, floor}), 1u);
    EXPECT_EQ(driver::worst_figure({floor, relative}), 0u);
    EXPECT_THROW(driver::worst_figure({}), std::invalid_argument);
}

TEST(DriverUnseen, PointInTheMiddleIntervalOfEachAxis)
{
    // eight points: the fourth interval; two points: the only one
    auto point = driver::unseen_point({1, 2, 4, 8, 16, 32, 64, 128}, {0.5, 2});
    EXPECT_NEAR(point.slew, std::sqrt(8.0 * 16.0), 1e-12);
    EXPECT_NEAR(point.load, 1.0, 1e-12);
    point = driver::unseen_point({1, 3, 9}, {1, 2, 4, 8, 16});
    EXPECT_NEAR(point.slew, std::sqrt(3.0), 1e-12);
    EXPECT_NEAR(point.load, std::sqrt(8.0), 1e-12);
    EXPECT_THROW(driver::unseen_point({1}, {1, 2}), std::invalid_argument);
    EXPECT_THROW(driver::unseen_point({1, 2}, {2, 1}), std::invalid_argument);
}

TEST(DriverCorner, NameGivesProcessTemperatureAndVoltage)
{
    kit::Corner corner = kit::parse_corner("ss_n40C_1v60");
    EXPECT_EQ(corner.process, "ss");
    EXPECT_EQ(corner.temperature, -40);
    EXPECT_NEAR(corner.voltage, 1.60, 1e-12);
    corner = kit::parse_corner("ff_100C_1v95");
    EXPECT_EQ(corner.temperature, 100);
    EXPECT_NEAR(corner.voltage, 1.95, 1e-12);
    EXPECT_EQ(kit::parse_corner("tt_025C_1v80").temperature, 25);
    for (const char* garbled : {"ss_40_1v60", "nokit", "ss_n40C_1v", "xx_025C_1v80", "tt_025C_1v80_ccsnoise"})
        EXPECT_THROW(kit::parse_corner(garbled), std::invalid_argument) << garbled;
}
