// Arc and side state tests
#include <gtest/gtest.h>

#include <cmath>

#include "characterise/arc.hpp"
#include "characterise/cell.hpp"
#include "characterise/function.hpp"

using namespace epoxy::characterise;

namespace {

epoxy::kit::Cell cell_with(const std::string& function, const std::vector<std::string>& inputs)
{
    epoxy::kit::Cell cell;
    cell.name = "test_cell";
    for (const std::string& name : inputs)
        cell.pins.push_back({name, "input", "", ""});
    cell.pins.push_back({"Y", "output", function, ""});
    return cell;
}

}

TEST(Function, EvaluatesLibertyOperators)
{
    Function function("!((A1&A2) | B1)");
    EXPECT_TRUE(function.evaluate({{"A1", false}, {"A2", true}, {"B1", false}}));
    EXPECT_FALSE(function.evaluate({{"A1", true}, {"A2", true}, {"B1", false}}));
    EXPECT_FALSE(Function("A B'").evaluate({{"A", true}, {"B", true}}));
    EXPECT_TRUE(Function("A ^ B").evaluate({{"A", true}, {"B", false}}));
    EXPECT_TRUE(Function("A + B * 0").evaluate({{"A", true}, {"B", false}}));
}

TEST(Function, GarbledFunctionFails)
{
    EXPECT_THROW(Function("(A & B"), std::invalid_argument);
    EXPECT_THROW(Function("A & & B"), std::invalid_argument);
    EXPECT_THROW(Function("A $ B"), std::invalid_argument);
}

TEST(Arc, NandHasOneInvertingStateAPin)
{
    auto arcs = combinational_arcs(cell_with("!(A&B)", {"A", "B"}));
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].related_pin, "A");
    EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_TRUE(arcs[0].states[0].levels.at("B"));
    EXPECT_TRUE(arcs[0].states[0].inverting);
}

TEST(Arc, A21oiHasThreeStatesFromB1)
{
    auto arcs = combinational_arcs(cell_with("(!A1&!B1) | (!A2&!B1)", {"A1", "A2", "B1"}));
    ASSERT_EQ(arcs.size(), 3u);
    EXPECT_EQ(arcs[2].related_pin, "B1");
    EXPECT_EQ(arcs[2].states.size(), 3u);
}

TEST(Arc, XorIsNonUnate)
{
    auto arcs = combinational_arcs(cell_with("A^B", {"A", "B"}));
    EXPECT_EQ(arcs[0].timing_sense, "non_unate");
    EXPECT_EQ(arcs[0].states.size(), 2u);
}

TEST(Arc, FunctionNamingAnUnknownPinFails)
{
    EXPECT_THROW(combinational_arcs(cell_with("!(A&C)", {"A", "B"})), std::runtime_error);
}

TEST(Arc, SlowestPickInBothOrders)
{
    EXPECT_EQ(slowest({0.120, 0.135}), 1u);
    EXPECT_EQ(slowest({0.135, 0.120}), 0u);
    EXPECT_EQ(slowest({0.1, 0.1}), 0u);
    EXPECT_THROW(slowest({}), std::invalid_argument);
}

TEST(MaxCapacitance, LoadAtSlewInterpolatesInLogs)
{
    double load = load_at_slew({0.01, 0.1, 1.0}, {0.1, 1.0, 10.0}, 1.5);
    EXPECT_NEAR(load, 0.15, 1e-9);
}

TEST(MaxCapacitance, NoBracketFails)
{
    EXPECT_THROW(load_at_slew({0.01, 0.1}, {0.1, 1.0}, 1.5), std::runtime_error);
    EXPECT_THROW(load_at_slew({0.01, 0.1, 1.0}, {0.1, std::nan(""), 10.0}, 1.5), std::runtime_error);
}
