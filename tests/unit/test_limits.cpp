// max_capacitance check tests
#include <gtest/gtest.h>

#include "characterise/limits.hpp"
#include "kit_library.hpp"

using namespace epoxy;
using characterise::check_max_capacitance;

namespace {

const liberty::Group& cases()
{
    static liberty::Group library = liberty::read_file(test::case_file("liberty/max_capacitance.lib"));
    return library;
}

const liberty::Group& cell(const std::string& name)
{
    const liberty::Group* found = cases().child("cell", name);
    if (!found)
        throw std::runtime_error("no case cell " + name);
    return *found;
}

characterise::MaxCapacitanceCheck only(const std::string& name)
{
    std::cout << "checking " << name << std::endl;
    auto checks = check_max_capacitance(cell(name), 1.5);
    EXPECT_EQ(checks.size(), 1u);
    return checks.at(0);
}

}

TEST(MaxCapacitanceCheck, SlowestEdgeInBothOrders)
{
    auto rise = only("rise_worst");
    EXPECT_EQ(rise.worst_table, "A rise_transition");
    EXPECT_DOUBLE_EQ(rise.worst_slew, 1.5);
    EXPECT_TRUE(rise.pass);

    auto fall = only("fall_worst");
    EXPECT_EQ(fall.worst_table, "A fall_transition");
    EXPECT_DOUBLE_EQ(fall.worst_slew, 1.5);
    EXPECT_TRUE(fall.pass);
}

TEST(MaxCapacitanceCheck, SlowestArcInBothOrders)
{
    auto first = only("first_arc_worst");
    EXPECT_EQ(first.worst_table, "A rise_transition");
    EXPECT_TRUE(first.pass);

    auto second = only("second_arc_worst");
    EXPECT_EQ(second.worst_table, "B rise_transition");
    EXPECT_TRUE(second.pass);
}

TEST(MaxCapacitanceCheck, JustPastEachLimitFails)
{
    EXPECT_TRUE(only("just_inside_above").pass);
    EXPECT_FALSE(only("just_past_above").pass);
    EXPECT_TRUE(only("just_inside_below").pass);
    EXPECT_FALSE(only("just_past_below").pass);
    EXPECT_NEAR(only("just_past_above").ratio, 1.0501, 1e-9);
}

TEST(MaxCapacitanceCheck, SlewAxisNotAtDefaultMaxTransitionFails)
{
    EXPECT_THROW(check_max_capacitance(cell("rise_worst"), 0.75), std::runtime_error);
    EXPECT_THROW(check_max_capacitance(cell("rise_worst"), 3.0), std::runtime_error);
}

TEST(MaxCapacitanceCheck, MissingOrGarbledInputFails)
{
    for (const char* name : {"no_max_capacitance", "load_axis_not_max_capacitance", "no_transition_table",
                             "missing_row"}) {
        std::cout << "checking " << name << std::endl;
        EXPECT_THROW(check_max_capacitance(cell(name), 1.5), std::runtime_error) << name;
    }
    EXPECT_THROW(check_max_capacitance(cell("rise_worst"), 0.0), std::runtime_error);
    liberty::Group empty;
    empty.type = "cell";
    empty.names = {"empty"};
    EXPECT_THROW(check_max_capacitance(empty, 1.5), std::runtime_error);
}
