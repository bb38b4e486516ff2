// Table interpolation tests
#include <gtest/gtest.h>

#include "characterise/table.hpp"

using epoxy::characterise::Table;

namespace {

// f(x, y) = 1 + 2x + 3y + 5xy is bilinear, so interpolation must be exact; every corner differs
double plane(double x, double y) { return 1 + 2 * x + 3 * y + 5 * x * y; }

Table sample_table()
{
    Table table{{0.01, 0.1, 0.5, 1.5}, {0.001, 0.01, 0.2}, {}};
    for (double x : table.index1)
        for (double y : table.index2)
            table.values.push_back(plane(x, y));
    return table;
}

}

TEST(Table, OffGridInBothAxes)
{
    Table table = sample_table();
    EXPECT_NEAR(table.interpolate(0.3, 0.05), plane(0.3, 0.05), 1e-12);
}

TEST(Table, LastIntervalOfBothAxes)
{
    Table table = sample_table();
    EXPECT_NEAR(table.interpolate(1.2, 0.15), plane(1.2, 0.15), 1e-12);
}

TEST(Table, NonPlanarCellUsesItsOwnFourCorners)
{
    Table table{{0, 1}, {0, 1}, {1, 2, 4, 8}};
    EXPECT_DOUBLE_EQ(table.interpolate(0.5, 0.5), (1 + 2 + 4 + 8) / 4.0);
    EXPECT_DOUBLE_EQ(table.interpolate(0.25, 0.0), 1.75);
    EXPECT_DOUBLE_EQ(table.interpolate(0.0, 0.25), 1.25);
}

TEST(Table, ExtrapolatesPastTheLastPoint)
{
    Table table = sample_table();
    EXPECT_NEAR(table.interpolate(2.0, 0.3), plane(2.0, 0.3), 1e-12);
}

TEST(Table, MismatchedSizeFails)
{
    Table table{{0, 1}, {0, 1}, {1, 2, 3}};
    EXPECT_THROW(table.interpolate(0.5, 0.5), std::invalid_argument);
}

TEST(Table, GeometricAxisEndsExactly)
{
    auto axis = epoxy::characterise::geometric(0.005, 1.5, 8);
    ASSERT_EQ(axis.size(), 8u);
    EXPECT_DOUBLE_EQ(axis.front(), 0.005);
    EXPECT_DOUBLE_EQ(axis.back(), 1.5);
    EXPECT_NEAR(axis[1] / axis[0], axis[7] / axis[6], 1e-9);
    EXPECT_THROW(epoxy::characterise::geometric(0, 1, 8), std::invalid_argument);
}
