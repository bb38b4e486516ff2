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

// a kit-like table over wider axes than our sweep: input -1 to 2, output -1 to 3, VDD 1.6
driver::Stage kit_like()
{
    driver::Stage stage;
    stage.cell = "toy";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = 1.6;
    stage.input_voltage = {-1, 0, 0.8, 1.6, 2};
    stage.output_voltage = {-1, -0.8, 0, 1.6, 2.4, 3};
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage)
            stage.current.push_back(1e-3 * (1.6 - input) - 0.4e-3 * output + 0.05e-3 * input * output);
    stage.miller_rise = 1.1e-15;
    stage.miller_fall = 1.5e-15;
    return stage;
}

// our sweep: the kit's points inside 0..1.6 and -0.8..2.4, so ours equals the kit on them
driver::Stage ours_like(const driver::Stage& kit)
{
    driver::Stage stage = kit;
    stage.input_voltage = {0, 0.8, 1.6};
    stage.output_voltage = {-0.8, 0, 1.6, 2.4};
    stage.current.clear();
    for (std::size_t i = 1; i <= 3; ++i)
        for (std::size_t j = 1; j <= 4; ++j)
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

double& at(driver::Stage& stage, double input, double output)
{
    return stage.current[index_of(stage.input_voltage, input) * stage.output_voltage.size() +
                         index_of(stage.output_voltage, output)];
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
    driver::Stage kit = kit_like();
    driver::KitComparison comparison = driver::compare_with_kit(ours_like(kit), kit);
    // 12 points inside the sweep, split by the kit's sign; at input 1.6 V and output 0 V the
    // kit's current is exactly 0, which belongs to neither sense
    EXPECT_EQ(comparison.pull_up.count, 8);
    EXPECT_EQ(comparison.pull_down.count, 3);
    EXPECT_EQ(comparison.pull_up.worst, 0);
    EXPECT_EQ(comparison.pull_down.median, 0);
    EXPECT_DOUBLE_EQ(comparison.miller_rise, 1.3e-15);
    EXPECT_DOUBLE_EQ(comparison.kit_miller_rise, 1.1e-15);
    EXPECT_DOUBLE_EQ(comparison.kit_miller_fall, 1.5e-15);
}

TEST(KitCompare, ErrorIsAShareOfTheLargestKitCurrentOfItsSense)
{
    // by hand: the largest pull-up current inside the sweep is at input 0, output -0.8:
    // 1e-3 * 1.6 + 0.4e-3 * 0.8 = 1.92 mA; an error of 0.192 mA there is 10%
    driver::Stage kit = kit_like();
    driver::Stage ours = ours_like(kit);
    at(ours, 0, -0.8) += 0.192e-3;
    driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
    EXPECT_NEAR(comparison.pull_up.scale, 1.92e-3, 1e-12);
    EXPECT_NEAR(comparison.pull_up.worst, 10.0, 1e-9);
    EXPECT_EQ(comparison.pull_up.worst_input, 0);
    EXPECT_EQ(comparison.pull_up.worst_output, -0.8);
    EXPECT_EQ(comparison.pull_up.median, 0);
    EXPECT_EQ(comparison.pull_down.worst, 0);
}

TEST(KitCompare, WorstAndMedianPicksInBothOrders)
{
    driver::Stage kit = kit_like();
    // pull-down points (kit < 0): input 1.6 with output 0, 1.6 and 2.4
    for (bool swapped : {false, true}) {
        driver::Stage ours = ours_like(kit);
        at(ours, 1.6, swapped ? 2.4 : 1.6) -= 0.1e-3;
        at(ours, 1.6, swapped ? 1.6 : 2.4) -= 0.3e-3;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        const driver::SenseError& down = comparison.pull_down;
        std::cout << "pull-down, swapped " << swapped << ": " << down.count << " points, median " << down.median
                  << "%, worst " << down.worst << "% at " << down.worst_output << " V" << std::endl;
        EXPECT_EQ(down.worst_input, 1.6);
        EXPECT_EQ(down.worst_output, swapped ? 1.6 : 2.4);
        EXPECT_NEAR(down.worst, 0.3e-3 / down.scale * 100, 1e-9);
        EXPECT_NEAR(down.worst_ours - down.worst_kit, -0.3e-3, 1e-12);
        EXPECT_NEAR(down.median, 0.1e-3 / down.scale * 100, 1e-9) << "errors 0, 0.1 and 0.3 mA";
        EXPECT_NEAR(down.scale, 0.768e-3, 1e-12) << "input 1.6 V, output 2.4 V";
    }

    // a median of three unequal errors in either order
    for (bool swapped : {false, true}) {
        driver::Stage ours = ours_like(kit);
        at(ours, 0, swapped ? 2.4 : 0) += 0.1e-3;
        at(ours, 0.8, 0) += 0.2e-3;
        at(ours, 0, swapped ? 0 : 2.4) += 0.4e-3;
        driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
        ASSERT_EQ(comparison.pull_up.count, 8);
        EXPECT_EQ(comparison.pull_up.median, 0) << "five of eight points are exact";
        EXPECT_NEAR(comparison.pull_up.worst, 0.4e-3 / comparison.pull_up.scale * 100, 1e-9);
        EXPECT_EQ(comparison.pull_up.worst_output, swapped ? 0 : 2.4);
    }
}

TEST(KitCompare, NoPointOfASenseFails)
{
    driver::Stage kit = kit_like();
    for (double& value : kit.current)
        value = std::fabs(value) + 1e-6;
    EXPECT_THROW(driver::compare_with_kit(ours_like(kit), kit), std::runtime_error);
}

TEST(KitCompare, MissingArcFails)
{
    std::vector<driver::Stage> stages = {kit_like()};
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
    reading.output_cap_optional = true;
    driver::Stage kit = liberty::read_stages(*library.child("cell", "sky130_fd_sc_hd__inv_2"), header, 1.6, reading).front();

    // keep the kit's own points inside 0..1.6 V and -0.8..2.4 V as "ours"
    driver::Stage ours = kit;
    ours.input_voltage.clear();
    ours.output_voltage.clear();
    ours.current.clear();
    std::vector<std::size_t> rows, columns;
    for (std::size_t i = 0; i < kit.input_voltage.size(); ++i)
        if (kit.input_voltage[i] >= 0 && kit.input_voltage[i] <= 1.6)
            rows.push_back(i);
    for (std::size_t j = 0; j < kit.output_voltage.size(); ++j)
        if (kit.output_voltage[j] >= -0.8 && kit.output_voltage[j] <= 2.4)
            columns.push_back(j);
    for (std::size_t i : rows)
        ours.input_voltage.push_back(kit.input_voltage[i]);
    for (std::size_t j : columns)
        ours.output_voltage.push_back(kit.output_voltage[j]);
    for (std::size_t i : rows)
        for (std::size_t j : columns)
            ours.current.push_back(kit.value(i, j));
    ASSERT_EQ(rows.size(), 21u);
    ASSERT_EQ(columns.size(), 27u);

    driver::KitComparison comparison = driver::compare_with_kit(ours, kit);
    std::cout << "pull-up " << comparison.pull_up.count << " points of at most " << comparison.pull_up.scale * 1e3
              << " mA, pull-down " << comparison.pull_down.count << " points of at most "
              << comparison.pull_down.scale * 1e3 << " mA" << std::endl;
    EXPECT_EQ(comparison.pull_up.count + comparison.pull_down.count, 21 * 27);
    EXPECT_EQ(comparison.pull_up.worst, 0);
    EXPECT_EQ(comparison.pull_down.worst, 0);
    // the largest currents inside the sweep, from the kit's text: input 1.6 V with the output
    // at -0.8 V (0.97252 mA) and at 2.4 V
    EXPECT_NEAR(comparison.pull_up.scale, 0.97252e-3, 1e-12);
    EXPECT_LT(comparison.pull_down.scale, comparison.pull_up.scale);
    EXPECT_GT(comparison.pull_down.scale, 0.3e-3);
}
