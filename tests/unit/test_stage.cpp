// Driver stage table tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>

#include "driver/source.hpp"
#include "liberty/stage.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"

using namespace epoxy;
namespace fs = std::filesystem;

namespace {

// 3 x 4 table whose every value differs, not separable in its two axes
liberty::Stage small_stage()
{
    liberty::Stage stage;
    stage.cell = "toy";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = 1.8;
    stage.input_voltage = {0, 0.9, 1.8};
    stage.output_voltage = {-0.9, 0, 1.2, 2.7};
    stage.current = {1.0e-3, 0.8e-3, 0.3e-3, -0.2e-3,
                     0.5e-3, 0.1e-3, -0.4e-3, -0.9e-3,
                     0.2e-3, -0.3e-3, -1.1e-3, -1.7e-3};
    stage.miller_rise = 1e-15;
    stage.miller_fall = 2e-15;
    stage.output_cap = 3e-15;
    return stage;
}

double by_hand(double u, double v, double f00, double f01, double f10, double f11)
{
    return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11;
}

}

TEST(Stage, BilinearOffGridInBothAxesAndInTheLastInterval)
{
    std::cout << "interpolation inside the first and the last cell" << std::endl;
    liberty::Stage stage = small_stage();
    // first cell, off the grid in both axes
    double first = stage.at(0.3, -0.6).current;
    EXPECT_NEAR(first, by_hand(0.3 / 0.9, 0.3 / 0.9, 1.0e-3, 0.8e-3, 0.5e-3, 0.1e-3), 1e-15);
    // last interval of both axes
    double last = stage.at(1.5, 2.1).current;
    EXPECT_NEAR(last, by_hand(0.6 / 0.9, 0.9 / 1.5, -0.4e-3, -0.9e-3, -1.1e-3, -1.7e-3), 1e-15);
    // grid points and the far corner
    EXPECT_DOUBLE_EQ(stage.at(0.9, 0).current, 0.1e-3);
    EXPECT_DOUBLE_EQ(stage.at(1.8, 2.7).current, -1.7e-3);
}

TEST(Stage, DerivativesMatchFiniteDifferences)
{
    liberty::Stage stage = small_stage();
    for (auto [x, y] : {std::pair{0.3, -0.6}, std::pair{1.5, 2.1}, std::pair{1.1, 0.4}}) {
        liberty::Stage::Sample sample = stage.at(x, y);
        double h = 1e-7;
        EXPECT_NEAR(sample.d_input, (stage.at(x + h, y).current - stage.at(x - h, y).current) / (2 * h), 1e-9);
        EXPECT_NEAR(sample.d_output, (stage.at(x, y + h).current - stage.at(x, y - h).current) / (2 * h), 1e-9);
    }
}

TEST(Stage, PointOutsideTheSweepFails)
{
    liberty::Stage stage = small_stage();
    EXPECT_THROW(stage.at(-0.01, 0), liberty::OutsideTable);
    EXPECT_THROW(stage.at(1.81, 0), liberty::OutsideTable);
    EXPECT_THROW(stage.at(0.5, -0.91), liberty::OutsideTable);
    EXPECT_THROW(stage.at(0.5, 2.71), liberty::OutsideTable);
    EXPECT_NO_THROW(stage.at(1.8, -0.9));
}

TEST(Stage, GarbledTableFails)
{
    liberty::Stage short_values = small_stage();
    short_values.current.pop_back();
    EXPECT_THROW(short_values.check(), std::runtime_error);
    liberty::Stage unordered = small_stage();
    std::swap(unordered.output_voltage[1], unordered.output_voltage[2]);
    EXPECT_THROW(unordered.check(), std::runtime_error);
    liberty::Stage not_a_number = small_stage();
    not_a_number.current[5] = NAN;
    EXPECT_THROW(not_a_number.check(), std::runtime_error);
    liberty::Stage negative = small_stage();
    negative.miller_fall = -1e-15;
    EXPECT_THROW(negative.check(), std::runtime_error);
    EXPECT_NO_THROW(small_stage().check());
}

TEST(Stage, RestLevelIsTheZeroOfTheRow)
{
    liberty::Stage stage = small_stage();
    // input 0: 0.8 mA at 0 V, 0.3 mA at 1.2 V, -0.2 mA at 2.7 V: zero at 1.2 + 1.5 * 0.3 / 0.5
    EXPECT_NEAR(stage.rest_level(0), 2.1, 1e-9);
    EXPECT_NEAR(stage.rest_level(1.8), -0.9 + 0.9 * 0.2 / 0.5, 1e-9);
    liberty::Stage one_signed = small_stage();
    for (double& value : one_signed.current)
        value = std::fabs(value) + 1e-6;
    EXPECT_THROW(one_signed.rest_level(0.9), std::runtime_error);
}

TEST(Stage, CurrentUnits)
{
    EXPECT_DOUBLE_EQ(liberty::amperes_per_current_unit("1mA"), 1e-3);
    EXPECT_DOUBLE_EQ(liberty::amperes_per_current_unit("1uA"), 1e-6);
    EXPECT_DOUBLE_EQ(liberty::amperes_per_current_unit("1A"), 1);
    EXPECT_THROW(liberty::amperes_per_current_unit("1mV"), std::invalid_argument);
    EXPECT_THROW(liberty::amperes_per_current_unit(""), std::invalid_argument);
}

TEST(Stage, NgspiceSourceInterpolatesAsTheTable)
{
    std::cout << "the behavioural source in ngspice against Stage::at at 9 points, and with the rows of an "
                 "input range only"
              << std::endl;
    liberty::Stage stage = small_stage();
    const std::vector<std::pair<double, double>> all = {{0, -0.9}, {0.3, -0.6}, {0.9, 0}, {1.5, 2.1}, {1.8, 2.7},
                                                        {1.1, 0.4}, {0.45, 1.95}, {1.79, -0.85}, {0.9, 1.2}};
    const std::vector<std::pair<double, double>> inside = {{1.1, 0.4}, {1.5, 2.1}, {0.95, -0.5}, {1.7, 1.0}};
    std::string whole = driver::table_source(stage, "drv", "in", "out", true, stage.input_voltage.front(),
                                             stage.input_voltage.back());
    std::string part = driver::table_source(stage, "drv", "in", "out", true, 0.95, 1.7);
    EXPECT_LT(part.size(), whole.size());
    EXPECT_THROW(driver::table_source(stage, "drv", "in", "out", true, 1.7, 0.95), std::invalid_argument);

    auto compare = [&](const std::vector<std::pair<double, double>>& points, const std::string& source) {
        std::string deck = "* table source\nvin in 0 0\nvout out 0 0\n" + source + ".control\nset num_threads=1\n";
        for (std::size_t k = 0; k < points.size(); ++k)
            deck += "alter vin dc = " + spice::number(points[k].first) + "\nalter vout dc = "
                    + spice::number(points[k].second) + "\nop\necho \"i_" + std::to_string(k) + " = $&i(vout)\"\n";
        deck += ".endc\n.end\n";
        fs::path folder = fs::temp_directory_path() / "epoxy-stage-source";
        fs::remove_all(folder);
        spice::Pool pool(1);
        spice::RunResult run = pool.run(folder, deck);
        ASSERT_EQ(run.exit_code, 0) << run.output;
        auto values = spice::measurements(run.output);
        for (std::size_t k = 0; k < points.size(); ++k) {
            // the source pushes current into `out`, which flows into vout's positive terminal
            double ngspice = spice::require(values, "i_" + std::to_string(k), run.output);
            double table = stage.at(points[k].first, points[k].second).current;
            std::cout << "  " << points[k].first << " V, " << points[k].second << " V: table " << table * 1e3
                      << " mA, ngspice " << ngspice * 1e3 << " mA" << std::endl;
            // echo prints six digits
            EXPECT_NEAR(ngspice, table, 1e-12 + 1e-5 * std::fabs(table));
        }
        fs::remove_all(folder);
    };
    compare(all, whole);
    compare(inside, part);
}
