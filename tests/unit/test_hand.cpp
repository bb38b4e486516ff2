// Hand calculation tests
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "characterise/bench.hpp"
#include "characterise/hand.hpp"
#include "spice/deck.hpp"

using namespace epoxy::characterise;

namespace {

std::filesystem::path case_file(const std::string& name)
{
    return std::filesystem::path(epoxy::spice::project_root()) / "tests" / "cases" / "netlists" / name;
}

}

TEST(Hand, GateAreaOfAnInverter)
{
    // two 0.65 x 0.15 nfets and two 1.0 x 0.15 pfets on A
    EXPECT_NEAR(gate_area(case_file("inverter.spice"), "A"), 2 * 0.65 * 0.15 + 2 * 1.0 * 0.15, 1e-12);
}

TEST(Hand, OxideCapacitanceOfOneSquareMicrometre)
{
    // 3.9 eps0 / 4.148 nm is 8.32 fF per square micrometre
    auto check = compare_with_gate_area(8.325e-15, 1.0);
    EXPECT_NEAR(check.estimate, 8.325e-15, 0.01e-15);
    EXPECT_TRUE(check.pass);
}

TEST(Hand, RatioJustPastEachLimitFails)
{
    double estimate = compare_with_gate_area(1e-15, 1.0).estimate;
    EXPECT_FALSE(compare_with_gate_area(estimate * 0.749, 1.0).pass);
    EXPECT_TRUE(compare_with_gate_area(estimate * 0.751, 1.0).pass);
    EXPECT_TRUE(compare_with_gate_area(estimate * 1.499, 1.0).pass);
    EXPECT_FALSE(compare_with_gate_area(estimate * 1.501, 1.0).pass);
}

TEST(Hand, MissingOrGarbledInputFails)
{
    EXPECT_THROW(gate_area(case_file("absent.spice"), "A"), std::runtime_error);
    EXPECT_THROW(gate_area(case_file("garbled.spice"), "A"), std::runtime_error);
    EXPECT_THROW(gate_area(case_file("inverter.spice"), "B"), std::runtime_error);
    EXPECT_THROW(compare_with_gate_area(0, 1.0), std::invalid_argument);
}

TEST(Ramp, HdllSlewCarriesTheDerate)
{
    epoxy::kit::Header header;
    header.seconds_per_time_unit = 1e-9;
    header.slew_lower_rise = 20;
    header.slew_upper_rise = 80;
    header.slew_derate = 0.75;
    // a 0.1 ns library slew is a 0.075 ns 20-80 time, so the full swing takes 0.125 ns
    EXPECT_NEAR(ramp_seconds(header, 0.1, true), 0.125e-9, 1e-18);
    header.slew_derate = 1.0;
    EXPECT_NEAR(ramp_seconds(header, 0.1, true), 0.1e-9 / 0.6, 1e-18);
}
