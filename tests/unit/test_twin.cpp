// Twin cell mapping tests
#include <gtest/gtest.h>

#include <algorithm>
#include <map>

#include "kit/header.hpp"
#include "kit/twin.hpp"
#include "kit_library.hpp"

namespace epoxy {
namespace {

const std::string hd = "sky130_fd_sc_hd";
const std::string hdll = "sky130_fd_sc_hdll";

// the cell list read from a kit's tt library
const std::vector<std::string>& cells(const std::string& kit)
{
    static std::map<std::string, std::vector<std::string>> lists;
    auto found = lists.find(kit);
    if (found == lists.end())
        found = lists.emplace(kit, kit::cell_names(test::kit_library(kit, "tt_025C_1v80"))).first;
    return found->second;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

TEST(Twin, HdllDrivesMissingFromHdFallBack)
{
    struct Case {
        std::string drive;
        std::string expected;
    };
    for (const Case& item : {Case{"nand2_6", "nand2_4"}, Case{"nand2_12", "nand2_8"}, Case{"nand2_16", "nand2_8"}}) {
        const std::string source = hdll + "__" + item.drive;
        const std::string expected = hd + "__" + item.expected;
        SCOPED_TRACE(source);
        ASSERT_NE(std::find(cells(hdll).begin(), cells(hdll).end(), source), cells(hdll).end());
        ASSERT_EQ(std::find(cells(hd).begin(), cells(hd).end(), hd + "__" + item.drive), cells(hd).end());

        const kit::TwinCell twin = kit::twin_cell(source, hd, cells(hd));
        EXPECT_EQ(twin.cell, expected);
        EXPECT_TRUE(twin.fallback);
        EXPECT_TRUE(contains(twin.note, source)) << twin.note;
        EXPECT_TRUE(contains(twin.note, expected)) << twin.note;
    }
}

TEST(Twin, TieTakesSmallerDriveAndSaysSo)
{
    const kit::TwinCell twin = kit::twin_cell(hdll + "__nand2_6", hd, cells(hd));
    EXPECT_EQ(twin.cell, hd + "__nand2_4");
    EXPECT_TRUE(contains(twin.note, "smaller")) << twin.note;
    EXPECT_TRUE(contains(twin.note, "4 and 8")) << twin.note;

    const kit::TwinCell near = kit::twin_cell(hdll + "__nand2_12", hd, cells(hd));
    EXPECT_FALSE(contains(near.note, "smaller")) << near.note;
}

TEST(Twin, CommonCellsMapBothWaysWithoutFallback)
{
    for (const std::string cell : {"inv_2", "nand2_4", "a21oi_2", "mux2i_1", "ebufn_2", "dfrtp_1"}) {
        SCOPED_TRACE(cell);
        const kit::TwinCell forward = kit::twin_cell(hd + "__" + cell, hdll, cells(hdll));
        EXPECT_EQ(forward.cell, hdll + "__" + cell);
        EXPECT_FALSE(forward.fallback);
        EXPECT_FALSE(forward.note.empty());

        const kit::TwinCell backward = kit::twin_cell(hdll + "__" + cell, hd, cells(hd));
        EXPECT_EQ(backward.cell, hd + "__" + cell);
        EXPECT_FALSE(backward.fallback);
    }
}

TEST(Twin, MissingBaseThrows)
{
    EXPECT_THROW(kit::twin_cell(hdll + "__clkmux2_1", hd, cells(hd)), std::runtime_error);
    try {
        kit::twin_cell(hdll + "__clkmux2_1", hd, cells(hd));
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "clkmux2")) << error.what();
    }
    EXPECT_THROW(kit::twin_cell(hd + "__nand2_4", hdll, {}), std::runtime_error);
}

TEST(Twin, MalformedNameThrows)
{
    EXPECT_THROW(kit::twin_cell("nand2_4", hdll, cells(hdll)), std::invalid_argument);
}

TEST(Twin, DriveIsTrailingNumber)
{
    const std::vector<std::string> target = {"kit_b__dlygate4sd1_1", "kit_b__dlygate4sd3_1", "kit_b__conb_1"};
    const kit::TwinCell twin = kit::twin_cell("kit_a__dlygate4sd1_2", "kit_b", target);
    EXPECT_EQ(twin.cell, "kit_b__dlygate4sd1_1");
    EXPECT_TRUE(twin.fallback);
    EXPECT_THROW(kit::twin_cell("kit_a__tap", "kit_b", target), std::runtime_error);
}

}
}
