// Kit comparison tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "driver/kit_compare.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "liberty/ccsn.hpp"

using namespace epoxy;

namespace {

// a kit-like table over wider axes than our sweep: input -1 to 2, output -1 to 3, VDD 1.6.
// In mA, I = (1.6 - input) - 0.4 output + 0.05 input output; `ground` is the column at 0 V.
liberty::Stage kit_like(double ground = 0)
{
    liberty::Stage stage;
    stage.cell = "toy";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = 1.6;
    stage.input_voltage = {-1, 0, 0.8, 1.2, 1.6, 2};
    stage.output_voltage = {-1, -0.8, ground, 0.8, 1.6, 2.4, 3};
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage)
            stage.current.push_back(1e-3 * (1.6 - input) - 0.4e-3 * output + 0.05e-3 * input * output);
    stage.miller_rise = 1.1e-15;
    stage.miller_fall = 1.5e-15;
    return stage;
}

// our sweep: the kit's points with the input from 0 to 1.6 V and the output from `low` to
// `high`, so ours equals the kit on them
liberty::Stage ours_like(const liberty::Stage& kit, double low = -0.8, double high = 2.4)
{
    liberty::Stage stage = kit;
    stage.input_voltage.clear();
    stage.output_voltage.clear();
    stage.current.clear();
    std::vector<std::size_t> rows, columns;
    for (std::size_t i = 0; i < kit.input_voltage.size(); ++i)
        if (kit.input_voltage[i] >= 0 && kit.input_voltage[i] <= 1.6)
            rows.push_back(i);
    for (std::size_t j = 0; j < kit.output_voltage.size(); ++j)
        if (kit.output_voltage[j] >= low && kit.output_voltage[j] <= high)
            columns.push_back(j);
    for (std::size_t i : rows)
        stage.input_voltage.push_back(kit.input_voltage[i]);
    for (std::size_t j : columns)
        stage.output_voltage.push_back(kit.output_voltage[j]);
    for (std::size_t i : rows)
        for (std::size_t j : columns)
            stage.current.push_back(kit.value(i, j));
    stage.miller_rise = 1.3e-15;
    stage.miller_fall = 1.2e-15;
    stage.output_cap = 2e-15;
    return stage;
}

std::size_t index_of(const std::vector<double>& axis, double value)
{
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (axis[k] == value)
            return k;
    throw std::logic_error("no such grid point");
}

double& at(liberty::Stage& stage, double input, double output)
{
    return stage.current[index_of(stage.input_voltage, input) * stage.output_voltage.size() +
                         index_of(stage.output_voltage, output)];
}

struct GridPoint {
    double input, output;
};

// the toy's points of each group inside the default sweep, with the kit's current in mA
const std::vector<GridPoint> toy_pull_up = {{0, 0},   {0, 0.8},   {0, 1.6},   {0.8, 0},
                                            {0.8, 0.8}, {0.8, 1.6}, {1.2, 0}, {1.2, 0.8}};
const std::vector<GridPoint> toy_pull_down = {{1.2, 1.6}, {1.6, 0.8}, {1.6, 1.6}};
const std::vector<GridPoint> toy_outside = {{0, -0.8},   {0, 2.4},   {0.8, -0.8}, {0.8, 2.4},
                                            {1.2, -0.8}, {1.2, 2.4}, {1.6, -0.8}, {1.6, 2.4}};

void print(const char* what, const driver::GroupError& error)
{
    std::cout << what << ": " << error.count << " points of at most " << error.scale * 1e3 << " mA, median "
              << error.median << "%, worst " << error.worst << "% at input " << error.worst_input << " V, output "
              << error.worst_output << " V" << std::endl;
}

}

TEST(KitCompare, MedianOfOddAndEvenCounts)
{
    EXPECT_DOUBLE_EQ(driver::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(driver::median({4, 1, 3, 2}), 2.5);
    EXPECT_THROW(driver::median({}), std::invalid_argument);
}

TEST(KitCompare, EqualTablesInsideTheSweepGiveNoError)
{
    liberty::Stage kit = kit_like();
    driver::KitComparison comparison = driver::compare_with_kit(ours_like(kit), kit);
    // 20 points inside the sweep. Inside the rails they split by the kit's sign, and at input
    // 1.6 V and output 0 V the kit's current is exactly 0, which belongs to neither sense.
    EXPECT_EQ(comparison.pull_up.count, 8);
    EXPECT_EQ(comparison.pull_down.count, 3);
    EXPECT_EQ(comparison.outside_rails.count, 8);
    EXPECT_EQ(comparison.pull_up.worst, 0);
    EXPECT_EQ(comparison.pull_down.median, 0);
    EXPECT_EQ(comparison.outside_rails.worst, 0);

    // by hand: input 0 V, output 0 V; input 1.6 V, output 1.6 V; input 0 V, output -0.8 V
    EXPECT_NEAR(comparison.pull_up.scale, 1.6e-3, 1e-12);
    EXPECT_NEAR(comparison.pull_down.scale, 0.512e-3, 1e-12);
    EXPECT_NEAR(comparison.outside_rails.scale, 1.92e-3, 1e-12);
    EXPECT_DOUBLE_EQ(comparison.miller_rise, 1.3e-15);
    EXPECT_DOUBLE_EQ(comparison.kit_miller_rise, 1.1e-15);
    EXPECT_DOUBLE_EQ(comparison.kit_miller_fall, 1.5e-15);
}

TEST(KitCompare, ErrorIsAShareOfTheLargestKitCurrentOfItsGroup)
{
    liberty::Stage kit = kit_like();

    // pull-up: 0.16 mA at input 0.8 V, output 0.8 V (kit 0.512 mA) is 10% of 1.6 mA
    {
        liberty::Stage ours = ours_like(kit);
        at(ours, 0.8, 0.8) += 0.16e-3;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        print("pull-up off by 0.16 mA", comparison.pull_up);
        EXPECT_NEAR(comparison.pull_up.worst, 10.0, 1e-9);
        EXPECT_EQ(comparison.pull_up.worst_input, 0.8);
        EXPECT_EQ(comparison.pull_up.worst_output, 0.8);
        EXPECT_NEAR(comparison.pull_up.worst_kit, 0.512e-3, 1e-12);
        EXPECT_NEAR(comparison.pull_up.worst_ours, 0.672e-3, 1e-12);
        EXPECT_EQ(comparison.pull_up.median, 0);
        EXPECT_EQ(comparison.pull_down.worst, 0);
        EXPECT_EQ(comparison.outside_rails.worst, 0);
    }

    // pull-down: 0.0512 mA at input 1.2 V, output 1.6 V (kit -0.144 mA) is 10% of 0.512 mA
    {
        liberty::Stage ours = ours_like(kit);
        at(ours, 1.2, 1.6) -= 0.0512e-3;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        print("pull-down off by 0.0512 mA", comparison.pull_down);
        EXPECT_NEAR(comparison.pull_down.worst, 10.0, 1e-9);
        EXPECT_EQ(comparison.pull_down.worst_input, 1.2);
        EXPECT_EQ(comparison.pull_down.worst_output, 1.6);
        EXPECT_NEAR(comparison.pull_down.worst_kit, -0.144e-3, 1e-12);
        EXPECT_EQ(comparison.pull_down.median, 0);
        EXPECT_EQ(comparison.pull_up.worst, 0);
        EXPECT_EQ(comparison.outside_rails.worst, 0);
    }

    // outside the rails: 0.192 mA at input 1.6 V, output -0.8 V is 10% of 1.92 mA. The kit's
    // current there is +0.256 mA (the pull-down conducting backwards), which is no pull-up.
    {
        liberty::Stage ours = ours_like(kit);
        at(ours, 1.6, -0.8) += 0.192e-3;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        print("outside the rails off by 0.192 mA", comparison.outside_rails);
        EXPECT_NEAR(comparison.outside_rails.worst, 10.0, 1e-9);
        EXPECT_EQ(comparison.outside_rails.worst_input, 1.6);
        EXPECT_EQ(comparison.outside_rails.worst_output, -0.8);
        EXPECT_NEAR(comparison.outside_rails.worst_kit, 0.256e-3, 1e-12);
        EXPECT_EQ(comparison.outside_rails.median, 0);
        EXPECT_EQ(comparison.pull_up.worst, 0);
        EXPECT_EQ(comparison.pull_down.worst, 0);
    }

    // a pull-up table low by a factor of 2 at its largest point reads as 50%, not as a share
    // of the larger currents outside the rails
    {
        liberty::Stage ours = ours_like(kit);
        at(ours, 0, 0) *= 0.5;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        EXPECT_NEAR(comparison.pull_up.worst, 50.0, 1e-9);
    }
}

TEST(KitCompare, RailsBoundTheGroups)
{
    // the kit's columns at 0 V and at VDD lie inside the rails
    liberty::Stage kit = kit_like();
    driver::KitComparison comparison = driver::compare_with_kit(ours_like(kit), kit);
    EXPECT_EQ(comparison.outside_rails.count, 8);

    // a column just below ground lies outside: its points at inputs 0, 0.8, 1.2 and 1.6 V move
    // there, three of them from pull-up and one with a current of 0.32 nA that was exactly 0
    std::cout << "move the ground column to -1 uV" << std::endl;
    kit = kit_like(-1e-6);
    comparison = driver::compare_with_kit(ours_like(kit), kit);
    EXPECT_EQ(comparison.pull_up.count, 5);
    EXPECT_EQ(comparison.pull_down.count, 3);
    EXPECT_EQ(comparison.outside_rails.count, 12);

    // a column just above ground stays inside
    kit = kit_like(1e-6);
    comparison = driver::compare_with_kit(ours_like(kit), kit);
    EXPECT_EQ(comparison.pull_up.count, 8);
    EXPECT_EQ(comparison.pull_down.count, 4) << "input 1.6 V, output 1 uV sinks 0.32 nA";
    EXPECT_EQ(comparison.outside_rails.count, 8);

    // VDD just below the 1.6 V column puts it outside, just above keeps it inside
    for (double vdd : {1.6 - 1e-6, 1.6 + 1e-6}) {
        std::cout << "supply 1 uV " << (vdd < 1.6 ? "below" : "above") << " the 1.6 V column" << std::endl;
        kit = kit_like();
        kit.vdd = vdd;
        liberty::Stage ours = ours_like(kit);
        comparison = driver::compare_with_kit(ours, kit);
        bool below = vdd < 1.6;
        EXPECT_EQ(comparison.pull_up.count, below ? 6 : 8);
        EXPECT_EQ(comparison.pull_down.count, below ? 1 : 3);
        EXPECT_EQ(comparison.outside_rails.count, below ? 12 : 8);
    }
}

TEST(KitCompare, WorstAndMedianPicksInBothOrders)
{
    liberty::Stage kit = kit_like();
    struct Case {
        const char* name;
        const std::vector<GridPoint>& points;
        driver::GroupError driver::KitComparison::*group;
        double scale;       // amperes, by hand
    };
    const Case cases[] = {{"pull-up", toy_pull_up, &driver::KitComparison::pull_up, 1.6e-3},
                          {"pull-down", toy_pull_down, &driver::KitComparison::pull_down, 0.512e-3},
                          {"outside rails", toy_outside, &driver::KitComparison::outside_rails, 1.92e-3}};

    // errors of 0.01, 0.02 ... mA on the group's points, first to last and last to first
    for (const Case& test : cases)
        for (bool reversed : {false, true}) {
            liberty::Stage ours = ours_like(kit);
            std::size_t count = test.points.size();
            for (std::size_t k = 0; k < count; ++k) {
                const GridPoint& point = test.points[reversed ? count - 1 - k : k];
                at(ours, point.input, point.output) += 0.01e-3 * static_cast<double>(k + 1);
            }
            driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
            const driver::GroupError& error = comparison.*test.group;
            print((std::string(test.name) + (reversed ? ", last to first" : ", first to last")).c_str(), error);

            ASSERT_EQ(error.count, static_cast<int>(count));
            EXPECT_NEAR(error.scale, test.scale, 1e-12);
            const GridPoint& worst = test.points[reversed ? 0 : count - 1];
            EXPECT_EQ(error.worst_input, worst.input);
            EXPECT_EQ(error.worst_output, worst.output);
            EXPECT_NEAR(error.worst, 0.01e-3 * static_cast<double>(count) / test.scale * 100, 1e-9);
            EXPECT_NEAR(error.worst_ours - error.worst_kit, 0.01e-3 * static_cast<double>(count), 1e-12);
            // 8 points: the middle two of 0.01 ... 0.08 mA; 3 points: 0.02 mA
            double middle = count % 2 ? 0.01e-3 * static_cast<double>(count / 2 + 1)
                                      : 0.01e-3 * (static_cast<double>(count) + 1) / 2;
            EXPECT_NEAR(error.median, middle / test.scale * 100, 1e-9);
        }
}

TEST(KitCompare, NoPointOfAGroupFails)
{
    auto expect_failure = [](const liberty::Stage& ours, const liberty::Stage& kit, const std::string& message) {
        try {
            driver::compare_with_kit(ours, kit);
            ADD_FAILURE() << "no failure, expected " << message;
        } catch (const std::runtime_error& error) {
            std::cout << "fails: " << error.what() << std::endl;
            EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
        }
    };

    // every current out of the cell: no pull-down
    liberty::Stage kit = kit_like();
    for (double& value : kit.current)
        value = std::fabs(value) + 1e-6;
    expect_failure(ours_like(kit), kit, "no pull-down point");

    // every current into the cell: no pull-up
    for (double& value : kit.current)
        value = -value;
    expect_failure(ours_like(kit), kit, "no pull-up point");

    // our sweep inside the rails: no point outside them
    kit = kit_like();
    expect_failure(ours_like(kit, 0, 1.6), kit, "no outside-rails point");

    // supplies that differ
    liberty::Stage ours = ours_like(kit);
    ours.vdd = 1.8;
    expect_failure(ours, kit, "supply");
}

TEST(KitCompare, MissingArcFails)
{
    std::vector<liberty::Stage> stages = {kit_like()};
    EXPECT_EQ(&driver::stage_of(stages, "A", "Y", "ccsn_first_stage", "ours"), &stages.front());
    try {
        driver::stage_of(stages, "B", "Y", "ccsn_first_stage", "the kit's toy");
        FAIL() << "a missing arc was found";
    } catch (const std::runtime_error& error) {
        EXPECT_STREQ(error.what(), "the kit's toy has no ccsn_first_stage from B to Y");
    }
    EXPECT_THROW(driver::stage_of(stages, "A", "Y", "ccsn_last_stage", "ours"), std::runtime_error);
}

TEST(KitCompare, KitInverterAgainstItsOwnSweepGivesNoError)
{
    std::cout << "read the kit's inv_2 and compare it with its own points inside our sweep" << std::endl;
    auto path = kit::pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib";
    liberty::Group library = liberty::read_file(path);
    kit::Header header = kit::read_header(library);
    liberty::StageReading reading;
    reading.own_caps_optional = true;
    liberty::Stage kit = liberty::read_stages(*library.child("cell", "sky130_fd_sc_hd__inv_2"), header, 1.6, reading).front();

    // keep the kit's own points with the input from 0 to VDD and the output from -VDD to 2 VDD
    // (the kit's whole output axis) as "ours"
    liberty::Stage ours = ours_like(kit, -1.6, 3.2);
    ASSERT_EQ(ours.input_voltage.size(), 21u);
    ASSERT_EQ(ours.output_voltage.size(), 29u);

    driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
    print("pull-up", comparison.pull_up);
    print("pull-down", comparison.pull_down);
    print("outside rails", comparison.outside_rails);
    // 21 by 21 points inside the rails, none of them exactly 0, and 21 by 8 outside
    EXPECT_EQ(comparison.pull_up.count + comparison.pull_down.count, 21 * 21);
    EXPECT_EQ(comparison.pull_up.count, 205);
    EXPECT_EQ(comparison.outside_rails.count, 21 * 8);
    EXPECT_EQ(comparison.pull_up.worst, 0);
    EXPECT_EQ(comparison.pull_down.worst, 0);
    EXPECT_EQ(comparison.outside_rails.worst, 0);

    // the largest currents of each group, from the kit's text: input 0 V, output 0 V; input
    // 1.6 V, output 1.6 V; input 1.6 V, output -1.6 V (the nfet conducting backwards)
    EXPECT_NEAR(comparison.pull_up.scale, 0.129031e-3, 1e-12);
    EXPECT_NEAR(comparison.pull_down.scale, 0.368419e-3, 1e-12);
    EXPECT_NEAR(comparison.outside_rails.scale, 4.79467e-3, 1e-12);

    // a pull-up low by a factor of 2 at that point reads as 50%
    at(ours, 0, 0) *= 0.5;
    comparison = driver::compare_with_kit(ours, kit);
    EXPECT_NEAR(comparison.pull_up.worst, 50.0, 1e-9);
    EXPECT_EQ(comparison.pull_up.worst_output, 0);
}
