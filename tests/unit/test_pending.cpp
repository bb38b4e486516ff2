// Pending list tests
#include <gtest/gtest.h>

#include "kit/pending.hpp"
#include "spice/deck.hpp"

using namespace epoxy;

namespace {

std::filesystem::path case_file(const std::string& name)
{
    return spice::project_root() / "tests" / "cases" / "pending" / name;
}

}

TEST(Pending, PresentRowsLeaveCellsOut)
{
    auto cells = kit::left_out_cells(case_file("rows"));
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells.at({"sky130_fd_sc_hd__inv_2", "ss_n40C_1v44"}), "left out: kit median 10.6% at this corner");
    EXPECT_EQ(cells.count({"sky130_fd_sc_hd__inv_2", "tt_025C_1v80"}), 0u);
}

TEST(Pending, RowWithoutReasonFails)
{
    EXPECT_THROW(kit::left_out_cells(case_file("no_reason")), std::runtime_error);
}

TEST(Pending, MissingFileFails)
{
    EXPECT_THROW(kit::left_out_cells(case_file("absent")), std::runtime_error);
}

TEST(Pending, CornerRowLeavesTheWholeCornerOut)
{
    auto corners = kit::left_out_corners(case_file("rows"));
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[0].configuration, "hd");
    EXPECT_EQ(corners[0].corner, "ff_100C_1v95");
    EXPECT_EQ(corners[1].configuration, "hdll");
    EXPECT_EQ(corners[1].corner, "ss_n40C_1v44");
    EXPECT_EQ(kit::left_out_cells(case_file("rows")).count({"sky130_fd_sc_hdll__inv_2", "ss_n40C_1v44"}), 0u);
    EXPECT_EQ(kit::left_out_cells(case_file("rows")).count({"sky130_fd_sc_hd__inv_2", "ff_100C_1v95"}), 0u);
}
